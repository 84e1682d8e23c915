Osavia supply power: the macro's VDD alone, stem selected, stem from {rstem}
.param rstem=10k
.param tper_s={1.386*rstem*1n}
.param ten=2u tsel=1 toff=1 tstop={ten+16*tper_s}
.param tmax={tper_s/400}
.include fixture.inc
.csparam tstop_c={tstop} tmax_c={tmax} vlog_c={vlogic}
.save v(osc) v(vdda) i(vimeas)
.control
let half = vlog_c/2
tran $&tmax_c $&tstop_c 0 $&tmax_c
meas tran tp_a when v(osc)=$&half rise=3
meas tran tp_b when v(osc)=$&half rise=11
let p_vdd = v(vdda)*i(vimeas)
meas tran p_avg avg p_vdd from=$&tp_a to=$&tp_b
let supply_uw = p_avg*1e6
print supply_uw
.endc
.end
