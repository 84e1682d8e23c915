Osavia shorted stem: STEM tied to CT (tie = 1) or to VSS (tie = 2), loop frequency and supply current
* tie = 0 is the board as the rows use it, stem {rstem}. The tie is a 1 mOhm wire; the untied
* position holds 1 TOhm. EN rises at 2 us with SEL = 1 (stem selected); the figures are taken over
* twin after tset of settling. osc_mhz is from the first and last rising OSC edge in that window
* (0 with fewer than two edges); the supply current is the macro's own VDD pin (mean and peak).
.param rstem=10k tie=1 tset=5u twin=20u
.param ten=2u tsel=1 toff=1 tstop={ten+tset+twin}
.include fixture.inc

Rtie_ct  stem ct {tie == 1 ? 1m : 1e12}
Rtie_vss stem 0  {tie == 2 ? 1m : 1e12}

.csparam tie_c={tie} t1_c={ten+tset} t2_c={tstop} vlog_c={vlogic}
.save v(osc) i(vimeas)
.control
tran 0.1n $&t2_c 0 0.5n
let half = vlog_c/2
let hi = v(osc) gt half
let n = length(hi)
let up = hi[1,n-1] gt hi[0,n-2]
let tu = time[1,n-1]
let inwin = up and (tu ge t1_c) and (tu le t2_c)
let osc_edges = mean(inwin)*length(inwin)
let t_first = vecmin(tu + 1 - inwin)
let t_last = vecmax(tu - 1 + inwin)
if osc_edges ge 2
  let osc_mhz = (osc_edges - 1)/(t_last - t_first)/1e6
else
  let osc_mhz = 0
end
meas tran idd_avg avg i(vimeas) from=$&t1_c to=$&t2_c
meas tran idd_max max i(vimeas) from=$&t1_c to=$&t2_c
let idd_mean_ma = idd_avg*1e3
let idd_peak_ma = idd_max*1e3
print tie_c osc_edges
print osc_mhz idd_mean_ma idd_peak_ma
.endc
.end
