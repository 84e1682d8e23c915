Osavia capacitance across the stem: {c_across} from STEM to CT, stem {rstem}
* c_across = 0: the same board with a zero capacitor across the stem
.param rstem=47k c_across=22p
.param tper_s={1.386*rstem*1n} tper_r={1.386*100k*1n}
.param ten=2u tsel={ten+16*tper_s} toff=1 tstop={tsel+16*tper_r}
.param tmax={min(min(tper_s,tper_r)/1600, 43.3n)}
.include fixture.inc
.include channels.inc

* stem capacitance, electrode to electrode
Ccross stem ct {c_across}

.control
let err_pct = 100*(ratio_c - 1)
print err_pct
.endc
.end
