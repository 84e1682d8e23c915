Osavia disabled supply current, from a transient after settling, stem 10 kOhm
* Taken from a transient, since an operating point can leave a node unsettled.
.param rstem=10k
.param ten=2u tsel=1 toff={ten+10*1.386*rstem*1n} tstop={toff+3m}
.include fixture.inc
.csparam toff_c={toff} tstop_c={tstop}
.save v(osc) v(ct) v(xdut.vddi) i(vimeas)
.control
tran 50n $&tstop_c 0 1u
let t_a = tstop_c - 1m
meas tran i_off avg i(vimeas) from=$&t_a to=$&tstop_c
let off_current_na = i_off*1e9
print off_current_na
.endc
.end
