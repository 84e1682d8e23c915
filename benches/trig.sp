* trig: osavia_trig switching points, hysteresis and delay from ideal input ramps
* Ideal sources, so the gate-drain kick of M2 and M4 cannot move IN at the switch.
.include ../circuits/osavia_trig.spice
.param tw60 = {0.3*vdd/60e3}
.param tw3 = {0.3*vdd/3e3}
.param tw = {0.3*vdd/30}
.param dvhi = 20m

Vdd vdd 0 {vdd}

* 60 mV/us (10 kOhm loop) through the same windows
V1 in1 0 PWL(0 0 2u {0.5*vdd} {2u+tw60} {0.8*vdd} {4u+tw60} {vdd} {6u+tw60} {vdd} {8u+tw60} {0.5*vdd} {8u+2*tw60} {0.2*vdd} {10u+2*tw60} 0)
X1 in1 out1 vdd 0 osavia_trig
C1 out1 0 30f

* 3 mV/us (200 kOhm loop) through 0.5..0.8 vdd up and 0.5..0.2 vdd down, fast elsewhere: the
* switching points, IN when OUT crosses vdd/2
V2 in2 0 PWL(0 0 10u {0.5*vdd} {10u+tw3} {0.8*vdd} {20u+tw3} {vdd} {30u+tw3} {vdd} {40u+tw3} {0.5*vdd} {40u+2*tw3} {0.2*vdd} {50u+2*tw3} 0)
X2 in2 out2 vdd 0 osavia_trig
C2 out2 0 30f

* static points: 0.03 mV/us through the same windows; a dc sweep would not follow the branch,
* since under hsa each point restarts with gmin stepping
V3 in3 0 PWL(0 0 10u {0.5*vdd} {10u+tw} {0.8*vdd} {20u+tw} {vdd} {30u+tw} {vdd} {40u+tw} {0.5*vdd} {40u+2*tw} {0.2*vdd} {50u+2*tw} 0)
X3 in3 out3 vdd 0 osavia_trig
C3 out3 0 30f

* osavia_trig wire loads, estimated until drawn
Cwn1 x1.n 0 3f
Cwx1 x1.x 0 4f
Cwy1 x1.y 0 3f
Cwp1 x1.p 0 2f
Cwo1 out1 0 3f
Cwn2 x2.n 0 3f
Cwx2 x2.x 0 4f
Cwy2 x2.y 0 3f
Cwp2 x2.p 0 2f
Cwo2 out2 0 3f
Cwn3 x3.n 0 3f
Cwx3 x3.x 0 4f
Cwy3 x3.y 0 3f
Cwp3 x3.p 0 2f
Cwo3 out3 0 3f

.csparam vsup={vdd}
.csparam dvh={dvhi}
.csparam t1end={10u+2*tw60}
.csparam t3end={60u+2*tw3}
.csparam t4end={60u+2*tw}
.save v(in1) v(out1) v(in2) v(out2) v(in3) v(out3)
.control
let vhalf = 0.5*vsup
set vhalfs = "$&vhalf"

* static switching points; 0.5 us steps are 15 uV of ramp
tran 10n $&t4end 0 0.5u
meas tran vsph_dc find v(in3) when v(out3)=$vhalfs fall=1
meas tran vspl_dc find v(in3) when v(out3)=$vhalfs rise=1
set vsphs = "$&vsph_dc"
set vspls = "$&vspl_dc"

* the slews, each run with steps that resolve its delay
tran 0.1n $&t1end 0 1n
meas tran ti1 when v(in1)=$vsphs rise=1
meas tran to1 when v(out1)=$vhalfs fall=1
meas tran ti2 when v(in1)=$vspls fall=1
meas tran to2 when v(out1)=$vhalfs rise=1
let delay_up_60mv_ns = (to1 - ti1)*1e9
let delay_dn_60mv_ns = (to2 - ti2)*1e9
set p = "$curplot"
setplot const
let delay_up_60mv_ns = {$p}.delay_up_60mv_ns
let delay_dn_60mv_ns = {$p}.delay_dn_60mv_ns
tran 1n $&t3end 0 5n
meas tran vspl_t find v(in2) when v(out2)=$vhalfs rise=1
meas tran vsph_t find v(in2) when v(out2)=$vhalfs fall=1
let vsph_v = vsph_t
let vspl_v = vspl_t
let hyst_v = vsph_v - vspl_v

* delays: IN at the static point to OUT at vdd/2, up for IN rising
meas tran ti3 when v(in2)=$vsphs rise=1
meas tran to3 when v(out2)=$vhalfs fall=1
meas tran ti4 when v(in2)=$vspls fall=1
meas tran to4 when v(out2)=$vhalfs rise=1
let delay_up_3mv_ns = (to3 - ti3)*1e9
let delay_dn_3mv_ns = (to4 - ti4)*1e9
let vsph_static_v = $vsphs
let vspl_static_v = $vspls
print vsph_v vspl_v hyst_v vsph_static_v vspl_static_v
print delay_up_60mv_ns delay_dn_60mv_ns delay_up_3mv_ns delay_dn_3mv_ns

* upper switching point over the supply (first edge within 400 us)
let vsph_frac = vsph_v/vsup
print vsph_frac

* the static points again on a supply dvhi higher (model fit: the points' supply coefficients),
* last, so that the figures above are those of the deck without it
let vdd_hi = vsup + dvh
let t4hi = 60u + 2*0.3*vdd_hi/30
let vhalf_hi = 0.5*vdd_hi
set vdd_his = "$&vdd_hi"
set t4his = "$&t4hi"
set vhalf_his = "$&vhalf_hi"
set vsup_los = "$&vsup"
alterparam vdd=$vdd_his
reset
tran 10n $t4his 0 0.5u
meas tran vsph_hi_dc find v(in3) when v(out3)=$vhalf_his fall=1
meas tran vspl_hi_dc find v(in3) when v(out3)=$vhalf_his rise=1
let dvsup_hi_v = $vdd_his - $vsup_los
let vsph_static_hi_v = vsph_hi_dc
let vspl_static_hi_v = vspl_hi_dc
print dvsup_hi_v vsph_static_hi_v vspl_static_hi_v
.endc
.end
