Osavia supply step: VDD steps by {dvsup} between the stem and the reference window, stem {rstem}
* The step is a current of -dvsup/(1 Ohm) into the fixture's 1 Ohm supply path, starting at SEL's
* fall and complete 1 us later: the supply's Thevenin equivalent of a source step of dvsup, with
* the same 1 Ohm behind it. step_mv is the change of the supply node's mean from the stem window to
* the reference window, as simulated (it includes the macro's own current through the 1 Ohm).
.param rstem=10k dvsup=10m
.param tper_s={1.386*rstem*1n} tper_r={1.386*100k*1n}
.param ten=2u tsel={ten+16*tper_s} toff=1 tstop={tsel+16*tper_r}
.param tmax={min(min(tper_s,tper_r)/1600, 43.3n)}
.include fixture.inc
.include channels.inc

Istep vdda_r 0 PWL(0 0 {tsel} 0 {tsel+1u} {-dvsup/1})

.save v(vdda_r)
.control
meas tran vs_mean avg v(vdda_r) from=$&ts_a to=$&ts_b
meas tran vr_mean avg v(vdda_r) from=$&tr_a to=$&tr_b
let step_mv = (vr_mean - vs_mean)*1e3
let err_pct = 100*(ratio_c - 1)
print step_mv
print err_pct
.endc
.end
