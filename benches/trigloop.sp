* trigloop: osavia_trig in a 47 kOhm relaxation loop, its period, duty and own supply current
.include ../circuits/osavia_trig.spice
.param rloop=47k c0=1n

Vdd  vdd  0 {vdd}
* the trigger's own ammeter
Vit  vdd  vddt 0
Xdut in out vddt 0 osavia_trig
* kit inverters stand in for osavia_drv
Xi1  out 0 0 vdd vdd mid sky130_fd_sc_hd__inv_2
Xi2  mid 0 0 vdd vdd drv sky130_fd_sc_hd__inv_8
Cdrv drv 0 5p
Rl   drv in {rloop}
C0   in 0 {c0}

* osavia_trig wire loads, estimated until drawn
Cwn xdut.n 0 3f
Cwx xdut.x 0 4f
Cwy xdut.y 0 3f
Cwp xdut.p 0 2f
Cwo out 0 3f

.ic v(in)=0

.csparam vsup={vdd}
* 24 nominal periods: falls 3..11 stay inside the run with VSPH far off (the model bench fits a slipped trigger too)
.csparam tstop={24*1.386*rloop*c0}
.save v(in) v(out) v(drv) i(vit)
.control
let vh = 0.5*vsup
set vhalfs = "$&vh"
tran 5n $&tstop 0 20n uic
* DRV falls when IN reaches VSPH; fall 1 is the first edge from reset. Skip falls 1..2 (settling)
meas tran tf3 when v(drv)=$vhalfs fall=3
meas tran tf11 when v(drv)=$vhalfs fall=11
set t3s = "$&tf3"
set t11s = "$&tf11"
meas tran hi integ v(drv) from=$t3s to=$t11s
meas tran iavg avg i(vit) from=$t3s to=$t11s
let period_us = (tf11 - tf3)/8*1e6
let duty_pct = 100*hi/(vsup*(tf11 - tf3))
let i_trig_ua = iavg*1e6
print period_us duty_pct i_trig_ua
.endc
.end
