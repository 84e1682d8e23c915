Osavia lead capacitance: {clead} more on STEM, stem {rstem}
* Both windows in one run, measured by channels.inc; clead = 0 is the plain board (fixture.inc) with
* a zero capacitor beside the STEM pad.
.param rstem=10k clead=30p
.param tper_s={1.386*rstem*1n} tper_r={1.386*100k*1n}
.param ten=2u tsel={ten+16*tper_s} toff=1 tstop={tsel+16*tper_r}
.param tmax={min(min(tper_s,tper_r)/1600, 43.3n)}
.include fixture.inc
.include channels.inc

Clead stem 0 {clead}

.control
let err_pct = 100*(ratio_c - 1)
print err_pct
.endc
.end
