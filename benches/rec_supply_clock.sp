Osavia clocked supply load: a 10 MHz clock-synchronous load of {iseq} peaks on the supply, stem {rstem}
* The sequencer shares the macro's supply path: the fixture's 1 Ohm (board trace, and package and
* bond wire of a shared VDD pin) between the ideal source and node vdda_r, which feeds the macro
* through its ammeter, and a package inductance lpkg that carries the sequencer's current. Its
* drop lpkg di/dt is applied as an equivalent current through the 1 Ohm (Gpkg), since the fixture
* has no series element to insert; the macro's own current through lpkg is not modelled. VSS is
* the package's ground paddle and is taken as ideal. At each rising
* clock edge the sequencer draws a pulse of iseq peak, 0.3 ns up, 10 ps flat, 0.7 ns down: 2 pC at
* 4 mA, 20 uA mean, about 80 flip-flops at 10 MHz (37 uW). iseq = 0 keeps the source
* and its breakpoints, so both runs take the same time steps around each clock edge.
* The flat top is 10 ps because ngspice reads a zero width as the whole run, and with 1 ps it lost
* the pulses' breakpoints after a few hundred microseconds (a bare source, 43.3 ns steps).
* ripple_*_mv: peak-to-peak of VDD (vdda_r) and of the gated rail VDDI over 1 us in the middle of
* the first measured half-period of each window, where the drive holds still (_ref: reference
* window, which also shows that the pulses are still resolved at the end of the run).
.param rstem=10k iseq=4m lpkg=0
.param tper_s={1.386*rstem*1n} tper_r={1.386*100k*1n}
.param ten=2u tsel={ten+16*tper_s} toff=1 tstop={tsel+16*tper_r}
.param tmax={min(min(tper_s,tper_r)/1600, 43.3n)}
.include fixture.inc
.include channels.inc

Iseq vdda_r 0 PULSE(0 {iseq} 50n 0.3n 0.7n 10p 100n)
* package inductance: the sequencer's current through lpkg gives lpkg di/dt across it, drawn from
* vdda_r as an equivalent current through the 1 Ohm (a B-source derivative stopped the run with a
* time step too small)
Iseqc 0 nl PULSE(0 {iseq} 50n 0.3n 0.7n 10p 100n)
Lseqc nl 0 {max(lpkg, 1e-18)}
Rseqc nl 0 1meg
Gpkg vdda_r 0 nl 0 1

.save v(vdda_r) v(xdut.vddi)
.csparam tper_s_c={tper_s} tper_r_c={tper_r}
.control
let tq_a = ts_a + 0.25*tper_s_c
let tq_b = tq_a + 1u
meas tran vdd_hi max v(vdda_r) from=$&tq_a to=$&tq_b
meas tran vdd_lo min v(vdda_r) from=$&tq_a to=$&tq_b
meas tran vddi_hi max v(xdut.vddi) from=$&tq_a to=$&tq_b
meas tran vddi_lo min v(xdut.vddi) from=$&tq_a to=$&tq_b
let tq_c = tr_a + 0.25*tper_r_c
let tq_d = tq_c + 1u
meas tran vdd_ref_hi max v(vdda_r) from=$&tq_c to=$&tq_d
meas tran vdd_ref_lo min v(vdda_r) from=$&tq_c to=$&tq_d
let ripple_vdd_mv = (vdd_hi - vdd_lo)*1e3
let ripple_vddi_mv = (vddi_hi - vddi_lo)*1e3
let ripple_vdd_ref_mv = (vdd_ref_hi - vdd_ref_lo)*1e3
let err_pct = 100*(ratio_c - 1)
print ripple_vdd_mv ripple_vddi_mv ripple_vdd_ref_mv
print err_pct
.endc
.end
