Osavia whole circuit: stem then reference, count-ratio error from OSC edges
* Runs the macro as the sequencer will: EN rises with SEL=1 (stem, 47 kOhm), then SEL falls
* (reference), each window 16 nominal periods long, enough for periods up to 1.45 times nominal.
* ratio_err_pct = 100 * ((Tstem/Tref) / (Rstem/Rref) - 1), from OSC edges until the sequencer
* exists (channels.inc). A figure from this deck is the schematic's unless signoff names a layout.
.param rstem=47k
.param tper_s={1.386*rstem*1n} tper_r={1.386*100k*1n}
.param ten=2u tsel={ten+16*tper_s} toff=1 tstop={tsel+16*tper_r}
.param tmax={min(min(tper_s,tper_r)/1600, 43.3n)}
.include fixture.inc
.include channels.inc
.control
let ratio_err_pct = 100*(ratio_c - 1)
print ratio_err_pct
.endc
.end
