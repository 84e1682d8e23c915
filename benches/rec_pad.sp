Osavia pad path: {rpad} in series with STEM and with REF, stem {rnom}
* A GPIO analog path between each drive pin and its pad. Its resistance adds to the board's stem
* and reference resistors; the 5 pF pads stay on the macro's side of it (150 Ohm x 5 pF = 0.75 ns,
* against half-periods of 6.9 us and more). The error is taken against the nominal Rstem/Rref, so
* rpad = 0 is the plain board (fixture.inc) at rstem = rnom, both windows in one run (channels.inc).
.param rnom=10k rpad=150
.param rstem={rnom+rpad}
.param tper_s={1.386*rnom*1n} tper_r={1.386*100k*1n}
.param ten=2u tsel={ten+16*tper_s} toff=1 tstop={tsel+16*tper_r}
.param tmax={min(min(tper_s,tper_r)/1600, 43.3n)}
.include fixture.inc
.param rref={100k+rpad}
.include channels.inc
.csparam rnom_c={rnom}
.control
let err_pct = 100*((period_stem_us/period_ref_us)/(rnom_c/100e3) - 1)
print err_pct
.endc
.end
