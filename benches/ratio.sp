Osavia ratio: stem-to-reference period ratio error and drive duty, stem from {rstem}
* As whole.sp, with the stem a parameter (the rows run 10 and 200 kOhm, and the mismatch row
* 30 fixed-seed samples at 10 kOhm). Prints err_pct once a run and duty_pct once for each channel
* (stem first, then reference).
.param rstem=10k
.param tper_s={1.386*rstem*1n} tper_r={1.386*100k*1n}
.param ten=2u tsel={ten+16*tper_s} toff=1 tstop={tsel+16*tper_r}
.param tmax={min(min(tper_s,tper_r)/1600, 43.3n)}
.include fixture.inc
.include channels.inc
.control
let err_pct = 100*(ratio_c - 1)
let duty_pct = duty_stem_pct
print err_pct
print duty_pct
let duty_pct = duty_ref_pct
print duty_pct
.endc
.end
