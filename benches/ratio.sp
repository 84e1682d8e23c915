Osavia ratio: stem-to-reference period ratio error and drive duty, stem from {rstem}
* Each channel gets its own step limit, so the reference window of a 10 kOhm run is not stepped at
* the stem's fine step. A reset between the channels keeps the mismatch draw.
.param rstem=10k
.param tper_s={1.386*rstem*1n} tper_r={1.386*100k*1n}
.param nper=14
.param ten=2u tsel=1 toff=1
.param tstop_s={ten+nper*tper_s} tstop_r={ten+nper*tper_r}
.param tmax_s={min(tper_s/3200, 21.65n)} tmax_r={min(tper_r/3200, 21.65n)}
.include fixture.inc
.csparam tstop_s_c={tstop_s} tstop_r_c={tstop_r} tmax_s_c={tmax_s} tmax_r_c={tmax_r}
.csparam rstem_c={rstem} rref_c={rref} vsup_c={vdd} vlog_c={vlogic}
.save v(osc) v(xdut.drv)
.control
let half = vlog_c/2
let drvhalf = vsup_c/2
set halfs = "$&half"
set drvhalfs = "$&drvhalf"

* stem window, SEL high throughout
tran $&tmax_s_c $&tstop_s_c 0 $&tmax_s_c
meas tran ts_a when v(osc)=$halfs rise=3
meas tran ts_b when v(osc)=$halfs rise=11
let drv_high = v(xdut.drv) gt $drvhalfs
meas tran duty_s avg drv_high from=$&ts_a to=$&ts_b
let tstem = (ts_b - ts_a)/8
set tstems = "$&tstem"
set dutys = "$&duty_s"

* reference window, SEL low before EN rises
alterparam tsel=1n
reset
tran $&tmax_r_c $&tstop_r_c 0 $&tmax_r_c
meas tran tr_a when v(osc)=$halfs rise=3
meas tran tr_b when v(osc)=$halfs rise=11
let drv_high = v(xdut.drv) gt $drvhalfs
meas tran duty_r avg drv_high from=$&tr_a to=$&tr_b
let tref = (tr_b - tr_a)/8

let period_stem_us = $tstems*1e6
let period_ref_us = tref*1e6
print period_stem_us period_ref_us
let err_pct = 100*((period_stem_us/period_ref_us)/(rstem_c/rref_c) - 1)
print err_pct
let duty_pct = 100*$dutys
print duty_pct
let duty_pct = 100*duty_r
print duty_pct
.endc
.end
