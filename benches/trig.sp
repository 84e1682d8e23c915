* trig: osavia_trig switching points, hysteresis and delay (block bench)
* Three instances on one ideal supply {vdd}, each OUT loaded with 30 fF (osavia_drv inverter 1's gate,
* NMOS 4/0.15 + PMOS 10/0.15, and wire):
*  X1: triangle ramp 0 -> vdd -> 0 at 60 mV/us (10 kOhm loop) through 1 kOhm
*  X2: triangle ramp 0 -> vdd -> 0 at 3 mV/us (200 kOhm loop) through 1 kOhm
*      vsph_v, vspl_v, hyst_v are read here: IN when OUT crosses vdd/2
*  X3: quasi-static ramp (0.03 mV/us) through the two windows: vsph_static_v, vspl_static_v.
* delay_*_ns = time from IN crossing the static switching point to OUT at vdd/2, at each slew
* (up = IN rising through VSPH, OUT falling; dn = IN falling through VSPL, OUT rising).
* The delay is that of slow passage through the fold (it grows as slew^-1/3), so IN overshoots the
* static point by slew*delay; that overshoot, not the OUT edge, is what moves the loop's period.
.include ../circuits/osavia_trig.spice
.param tr60 = {vdd/60e3}
.param tr3  = {vdd/3e3}

Vdd vdd 0 {vdd}

V1 s1 0 PWL(0 0 {tr60} {vdd} {tr60+5u} {vdd} {2*tr60+5u} 0)
R1 s1 in1 1k
X1 in1 out1 vdd 0 osavia_trig
C1 out1 0 30f

V2 s2 0 PWL(0 0 {tr3} {vdd} {tr3+5u} {vdd} {2*tr3+5u} 0)
R2 s2 in2 1k
X2 in2 out2 vdd 0 osavia_trig
C2 out2 0 30f

* X3: static (quasi-DC) switching points, ramp at 0.03 mV/us through the windows 0.5..0.8 vdd (up)
* and 0.5..0.2 vdd (down), fast elsewhere; its overshoot past the fold is ~20x below that at 3 mV/us.
* (A dc sweep is not used: under hsa each dc point restarts with gmin stepping, so the branch is
* not followed.)
.param tw = {0.3*vdd/30}
V3 s3 0 PWL(0 0 10u {0.5*vdd} {10u+tw} {0.8*vdd} {20u+tw} {vdd} {30u+tw} {vdd} {40u+tw} {0.5*vdd} {40u+2*tw} {0.2*vdd} {50u+2*tw} 0)
R3 s3 in3 1k
X3 in3 out3 vdd 0 osavia_trig
C3 out3 0 30f

.csparam vsup={vdd}
.csparam t3end={2*tr3+10u}
.csparam t4end={60u+2*tw}
.save v(in1) v(out1) v(in2) v(out2) v(in3) v(out3)
.control
let vhalf = 0.5*vsup
set vhalfs = "$&vhalf"
* static switching points
tran 10n $&t4end 0 1u
meas tran vsph_dc find v(in3) when v(out3)=$vhalfs fall=1
meas tran vspl_dc find v(in3) when v(out3)=$vhalfs rise=1
set vsphs = "$&vsph_dc"
set vspls = "$&vspl_dc"
* slow ramps: both slews in one run; step limit 20 ns
tran 1n $&t3end 0 20n
meas tran vspl_t find v(in2) when v(out2)=$vhalfs rise=1
meas tran vsph_t find v(in2) when v(out2)=$vhalfs fall=1
let vsph_v = vsph_t
let vspl_v = vspl_t
let hyst_v = vsph_v - vspl_v
* delays: IN crossing the static point to OUT at vdd/2
meas tran ti1 when v(in1)=$vsphs rise=1
meas tran to1 when v(out1)=$vhalfs fall=1
meas tran ti2 when v(in1)=$vspls fall=1
meas tran to2 when v(out1)=$vhalfs rise=1
meas tran ti3 when v(in2)=$vsphs rise=1
meas tran to3 when v(out2)=$vhalfs fall=1
meas tran ti4 when v(in2)=$vspls fall=1
meas tran to4 when v(out2)=$vhalfs rise=1
let delay_up_60mv_ns = (to1 - ti1)*1e9
let delay_dn_60mv_ns = (to2 - ti2)*1e9
let delay_up_3mv_ns = (to3 - ti3)*1e9
let delay_dn_3mv_ns = (to4 - ti4)*1e9
let vsph_static_v = $vsphs
let vspl_static_v = $vspls
print vsph_v vspl_v hyst_v vsph_static_v vspl_static_v
print delay_up_60mv_ns delay_dn_60mv_ns delay_up_3mv_ns delay_dn_3mv_ns
* upper switching point as a share of the supply (budget: at most 0.80, for the start-up time)
let vsph_frac = vsph_v/vsup
print vsph_frac
.endc
.end
