* Osavia channel measurement from OSC edges, included by the recorded decks
* Needs, from the deck: rstem, and the schedule tsel, tstop, tmax (.csparam'd as *_c below).
* Stem window from EN to tsel (SEL=1), reference window from tsel (SEL=0). In each window the
* first 2 rising OSC edges are settling (start-up, or the partial period cut by SEL), and the mean
* period is taken over the next 8 periods: rising edges 3 to 11 of the window.
* Duty of the drive: share of time with DRV above VDD/2, over the same 8 periods.
* err = 100 * ((Tstem/Tref) / (Rstem/Rref) - 1), in percent.
.csparam tsel_c={tsel} tstop_c={tstop} tmax_c={tmax} rstem_c={rstem} rref_c={rref} vsup_c={vdd} vlog_c={vlogic}
.save v(osc) v(xdut.drv)
.control
let half = vlog_c/2
let drvhalf = vsup_c/2
tran $&tmax_c $&tstop_c 0 $&tmax_c
meas tran ts_a when v(osc)=$&half rise=3
meas tran ts_b when v(osc)=$&half rise=11
meas tran tr_a when v(osc)=$&half rise=3 td=$&tsel_c
meas tran tr_b when v(osc)=$&half rise=11 td=$&tsel_c
let drv_high = v(xdut.drv) gt drvhalf
meas tran duty_s avg drv_high from=$&ts_a to=$&ts_b
meas tran duty_r avg drv_high from=$&tr_a to=$&tr_b
let period_stem_us = (ts_b - ts_a)/8*1e6
let period_ref_us = (tr_b - tr_a)/8*1e6
let ratio_c = (period_stem_us/period_ref_us)/(rstem_c/rref_c)
let duty_stem_pct = 100*duty_s
let duty_ref_pct = 100*duty_r
print period_stem_us period_ref_us
.endc
