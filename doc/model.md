# osavia_afe: the Verilog-A model

model/osavia_afe.va describes the analog macro osavia_afe for OpenVAF, with the circuit's ports in
the circuit's order (VDD VSS EN SEL CT STEM REF OSC), so that a deck puts it where the transistor
macro was. `make build` compiles it into build/osavia_afe.osdi (not committed). Its parameters are
fitted at each corner from the leaves' block benches by scripts/model.py, which is also the command
bench `model` of signoff/osavia.toml (row model: the model's period against the extracted macro's
within 2 %, every corner). The long records at the end of this page run on the model.

## Equations

The trigger is a bistable state x, whose folds are placed exactly at the switching points:

    u  = (V(CT) - (vh + vl)/2) / ((vh - vl)/2)          CT normalised; the folds are at u = +-1
    tau dx/dt = tanh(g (x - k u)) - x                    g = 2, tau = 20 ps
    k  = xf - atanh(xf)/g,  xf = sqrt(1 - 1/g)

The equilibria x = tanh(g (x - k u)) give k u = x - atanh(x)/g, whose extremes (d/dx = 0) lie at
x = +-xf; dividing by k puts them at u = +-1. The upper branch (x > 0, drive high, CT rising) ends at
u = +1, that is at CT = vh, and the lower branch at CT = vl.

The thresholds follow the trigger's gated supply:

    vddi = V(VDD) - rhdr (i_up + en iq)
    vh = vsph + ksph (vddi - vnom),   vl = vspl + kspl (vddi - vnom)

The decision q = (1 + tanh(x/xw))/2 passes through a first-order lag with time constant td/ln 2, and
the drive switches where the lag's output qd crosses 1/2, that is td after the decision:

    (td/ln 2) dqd/dt = q - qd,     d = (1 + tanh((qd - 1/2)/wd))/2

The drive is a pair of switched conductances to the selected pad P (STEM while SEL is high, REF
while it is low); the other pad draws no current:

    i(VDD -> P) = en sp d V(VDD,P)/rup,     i(P -> VSS) = en sp (1 - d) V(P,VSS)/rdn

with en and sel the logic levels of EN and SEL against V(VDD)/2 (tanh of width vlw = 20 mV), and
sp = sel for STEM, 1 - sel for REF. While EN is low, CT discharges through rdis, the pads float and
OSC sits high:

    i(CT -> VSS)  = (1 - en) V(CT,VSS)/rdis
    i(VDD -> VSS) = en (iq + cdyn V(VDD,VSS) max(dd/dt, 0))
    OSC: oh = 1 - en (1 - d), through rosc to VDD and (1 - oh) through rosc to VSS

**Why a lag and a threshold for td.** OpenVAF compiles absdelay, transition and events but gets
them wrong, so the model holds no delay element. A lag alone also delays the charge that the drive delivers by exactly td, whatever the
slew, but its slow edge holds both conductances half on: the first cut drew 244 uW at 10 kOhm, tt,
where the transistors draw 104 uW (design failure 3 below). With the narrow threshold the drive
switches in about a nanosecond, td after the decision, and the bistable itself is fast (tau = 20 ps)
so that its own passage through a fold adds little.

**Steps.** The model bounds the step to tfine = 1 ns while the state passes a fold (|x| < xf + 0.02)
and while the drive switches (|qd - 1/2| < 0.15); elsewhere the deck's step holds (ratio.sp's rule,
min(tper/3200, 21.65 ns)). A deck uses `.option method=gear` and `.ic v(ct)=0`, and loads the model
with `pre_osdi osavia_afe.osdi` in its .control (a path from the deck's folder).

## Parameters

| name | meaning | fitted from (scripts/model.py, fit()) |
|---|---|---|
| vsph, vspl | static switching points (V) | trig.sp: vsph_static_v, vspl_static_v (0.03 mV/us ramps, trigger on an ideal supply vdd) |
| vnom | supply of those points (V) | the corner's vdd |
| ksph, kspl | supply coefficients of the points (V/V) | trig.sp: (vsph_static_hi_v - vsph_static_v)/dvsup_hi_v, and the same for vspl; the static ramp run again last, on vdd + 20 mV |
| td | trigger-to-drive delay (s) | (trig delay_up_60mv_ns + drv delay_fall_ns + trig delay_dn_60mv_ns + drv delay_rise_ns)/2: the 10 kOhm loop's slew, where delay weighs most |
| rup | drive resistance up: header + driver + switch (Ohm) | hdr ron_ohm + drv rout_up_ohm + sw ron_stem_p_ohm |
| rdn | drive resistance down: driver + switch (Ohm) | drv rout_dn_ohm + sw ron_stem_n_ohm |
| rhdr | header resistance (Ohm), lowers vddi | hdr ron_ohm |
| iq | supply current while enabled (A) | trigloop i_trig_ua, the trigger's mean current in its 47 kOhm loop; the other blocks draw nA |
| cdyn | driver's own charge a cycle over VDD (F) | drv.sp: (i_mean_ua - i_load_ua)/72 kHz/vdd, less the 5 pF pad that the fixture holds (0 if negative) |
| rdis | CT discharge while EN is low (Ohm) | hdr tau_dis_us / 1 nF |
| rosc | OSC output resistance (Ohm) | fixed, 2 kOhm (drives one flip-flop input) |
| g, tau, xw, wd, vlw, gs, tfine | bistable gain and time constant, decision and drive widths, logic width, conductance scale of the state nodes, step bound | fixed: 2, 20 ps, 0.05, 0.005, 20 mV, 1 mS, 1 ns |

The fitted values at the three corners, as the model bench printed them (model, fitted from the
leaves' schematics; `signoff sim signoff/osavia.toml model --corner C --samples 0 -j 1`, run by
`make model-records` on 2026-12-25, folder build/model_records/signoff_C):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| vsph_v (V) | 1.2003 | 1.1331 | 1.2315 |
| vspl_v (V) | 0.59322 | 0.5308 | 0.66228 |
| ksph (V/V) | 0.606 | 0.649 | 0.596 |
| kspl (V/V) | 0.279 | 0.248 | 0.298 |
| td_ns | 30.48 | 82.12 | 23.13 |
| rup_ohm | 62.82 | 73.00 | 55.99 |
| rdn_ohm | 37.99 | 37.48 | 41.05 |
| rhdr_ohm | 21.10 | 24.57 | 19.01 |
| iq_ua | 14.08 | 8.00 | 21.21 |
| cdyn_pf | 1.70 | 1.35 | 12.67 |
| rdis_ohm | 733.8 | 780.5 | 703.2 |

cdyn at ff_hot is large because the driver's share of the drive bench's supply current, from which
it is taken, includes its leakage at 70 C, which the model then draws as charge a cycle.

## Comparison with the transistors (row model)

At each corner the command bench `model` (scripts/model.py), in signoff's run folder:
1. compiles model/osavia_afe.va with openvaf into the folder (its own copy);
2. runs trig.sp, drv.sp, sw.sp, hdr.sp and trigloop.sp in ngspice -b, each with signoff's header
   and netlist included in place of its `.include ../circuits/...` lines, and fits the parameters
   above from their printed figures;
3. runs the stem channel (SEL high throughout, EN at 2 us) in the board fixture (benches/fixture.inc)
   at 10, 100 and 200 kOhm, once with the extracted osavia_afe (the transistors) and once with the
   model in its place, with ratio.sp's step rule (min(tper/3200, 21.65 ns)) and the fixture's
   reltol 1e-5;
4. takes the mean period from rising OSC edge 3 to edge 5 (edges 1 and 2 settle) and prints each
   stem's periods and error, the fitted parameters, and period_err_pct = 100 (T_model -
   T_transistors)/T_transistors of largest magnitude. It exits non-zero when a simulation fails, a
   figure is missing or not a number.

Results, `signoff sim signoff/osavia.toml model --corner C --samples 0 -j 1` (model against the
extracted macro, leaves' schematics for the fit; run by `make model-records` on 2026-12-25):

| corner | T transistors 10k / 100k / 200k (us) | T model (us) | error 10k / 100k / 200k (%) | period_err_pct |
|---|---|---|---|---|
| tt | 14.326 / 142.03 / 283.87 | 14.329 / 141.95 / 283.73 | +0.017 / -0.058 / -0.047 | -0.058 |
| ss_cold | 15.205 / 149.41 / 298.32 | 15.186 / 149.10 / 297.89 | -0.123 / -0.205 / -0.145 | -0.205 |
| ff_hot | 12.669 / 125.75 / 251.28 | 12.675 / 125.67 / 251.22 | +0.045 / -0.060 / -0.025 | -0.060 |

The model runs short by up to 0.21 % at ss_cold: td is fitted at the 10 kOhm loop's slew (60 mV/us),
while the trigger's delay grows at the slower slews of 100 and 200 kOhm (83 ns against 30 ns at
3 mV/us, tt; trig.sp). CPU time of the bench's simulations: 183 to 190 s a corner (openvaf and
ngspice, as the bench reports on stderr; about 3.3 CPU-minutes with signoff's extraction); under the
planted fault 194 to 210 s.

Step halving, model alone at tt (the records' stem deck, build/model_records/tt/stem_10k.sp, at
steps of 4.33, 2.17 and 1.08 ns): 14.328868, 14.328873 and 14.328928 us; at 200 kOhm (stem_200k.sp,
21.65 and 10.8 ns): 283.73255 and 283.73273 us. Each moves by at most 4 ppm on halving.

**Planted fault trig_vsph_model** (faults/trig_vsph_model.patch): one finger of the trigger's
feedback device M3 (XM3a) with its width typed as 42 um for 0.42 um. The block benches see VSPH out
of its window, the extracted macro keeps the right device, and row model fails at every corner
(model fitted from the slipped leaf, against the extracted macro; the patch applied to a copy,
`signoff sim signoff/osavia.toml model --corner C --samples 0 -j 1` in that copy, 2026-12-25):

| corner | vsph_v (V) | error 10k / 100k / 200k (%) | period_err_pct |
|---|---|---|---|
| tt | 1.5232 | +73.72 / +72.04 / +71.97 | +73.72 |
| ss_cold | 1.4535 | +73.00 / +71.64 / +71.67 | +73.00 |
| ff_hot | 1.5616 | +75.67 / +74.87 / +74.90 | +75.67 |

## Records on the model

`make model-records` (scripts/model_records.py) runs, at each corner, the model bench through
`signoff sim` (which gives the agreement above and leaves the corner's header, netlist and ngspice
start-up file), fits the model again in build/model_records/CORNER by importing scripts/model.py's
fit(), and then runs the model in the board fixture. Each channel runs from EN as ratio.sp runs it
(stem: SEL high throughout; reference: SEL low from 1 ns), with ratio.sp's step rule; the period is
the mean from rising OSC edge 3 to edge 7. The ratio error is 100 ((Tstem/Tref)/(Rstem/100 kOhm) -
1). Tables go to build/model_records/ (records.md and one CSV a record). The run of 2026-12-25 took
22 minutes on two cores (38 CPU-minutes, of which 9.5 are the three model bench runs). Every figure in this section is from the model, fitted at
its corner, unless it says transistors.

### (a) Ratio error against Rref = 100 kOhm (model)

| stem (kOhm) | 5 | 10 | 15 | 22 | 33 | 47 | 68 | 100 | 200 | 330 | 470 | 1000 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (%) | 1.962 | 0.944 | 0.599 | 0.377 | 0.217 | 0.121 | 0.051 | 0.000 | -0.053 | -0.071 | -0.078 | -0.073 |
| ss_cold (%) | 3.865 | 1.846 | 1.167 | 0.733 | 0.421 | 0.234 | 0.098 | 0.000 | -0.103 | -0.142 | -0.158 | -0.167 |
| ff_hot (%) | 1.768 | 0.853 | 0.542 | 0.342 | 0.197 | 0.110 | 0.046 | 0.000 | -0.047 | -0.063 | -0.067 | -0.057 |

The error grows as 1/Rstem below the reference, from the drive resistance and the delay, which the
reference's period carries ten times less of at 10 kOhm: 3.86 % at 5 kOhm, ss_cold, is over the
3 % that the rows hold at 10 and 200 kOhm. For comparison, the ratio bench on the extracted macro
(transistors) gives 1.75 % at 10 kOhm, ss_cold, and -0.17 % at 200 kOhm, ss_cold (README's table);
the model gives 1.85 and -0.10 %.

### (b) Supply sensitivity (model; R3, R9)

VSPH moved by 1 mV (parameter vsph + 1 mV), against R C0 (1/(VDD - VSPH) + 1/VSPH) per volt, and the
period against VDD (the fixture's supply source at VDD +- 10 mV, per mV):

| corner | stem (kOhm) | dT/dVSPH (R C0 per V) | expected (per V) | measured/expected | dT/dVDD (% per mV) |
|---|---|---|---|---|---|
| tt | 10 | 2.538 | 2.501 | 1.015 | -0.0017 |
| tt | 200 | 2.527 | 2.501 | 1.011 | -0.0017 |
| ss_cold | 10 | 2.655 | 2.616 | 1.015 | +0.0089 |
| ss_cold | 200 | 2.644 | 2.616 | 1.011 | +0.0090 |
| ff_hot | 10 | 2.373 | 2.331 | 1.018 | -0.0005 |
| ff_hot | 200 | 2.355 | 2.331 | 1.011 | -0.0005 |

The 1 to 1.8 % over R C0 is the 10 pF of the CT and REF pads on C0 and the delay's overshoot. The
period's supply coefficient is 0.0005 to 0.009 % per mV, far under the review's 0.05 to 0.11 %/mV
(R9): the fitted upper point tracks 0.60 to 0.65 V/V of the supply and the lower 0.25 to 0.30 V/V,
and with VDD - VSPH and VSPH - VSPL changing together the two halves' changes nearly cancel.

### (c) Supply 10 mV higher in the second window (model; R9)

The second window's channel runs with the supply source 10 mV higher; the shift is against the
ratio error with no step:

| corner | stem (kOhm) | error, no step (%) | stem, then reference +10 mV: shift (points) | reference, then stem +10 mV: shift (points) |
|---|---|---|---|---|
| tt | 10 | 0.944 | +0.0172 | -0.0172 |
| tt | 200 | -0.053 | +0.0171 | -0.0169 |
| ss_cold | 10 | 1.846 | -0.0913 | +0.0897 |
| ss_cold | 200 | -0.103 | -0.0897 | +0.0898 |
| ff_hot | 10 | 0.853 | +0.0051 | -0.0052 |
| ff_hot | 200 | -0.047 | +0.0051 | -0.0051 |

At tt this agrees with the recorded transistor run (rec_step, on the schematic of the first circuit,
doc/design_review.rst: +0.016 points at 10 kOhm, +0.014 at 200 kOhm for +10 mV). ss_cold is the
model's worst corner, 0.09 points for 10 mV.

### (d) Lead capacitance on STEM beyond REF's 5 pF (model; R10)

| corner | stem (kOhm) | 10 pF: error (%) | 30 pF: error (%) | shift per pF, 10 / 30 pF (%) |
|---|---|---|---|---|
| tt | 10 | -0.032 | -1.923 | -0.098 / -0.096 |
| tt | 200 | -0.984 | -2.636 | -0.093 / -0.086 |
| ss_cold | 10 | 0.862 | -1.044 | -0.098 / -0.096 |
| ss_cold | 200 | -1.038 | -2.713 | -0.094 / -0.087 |
| ff_hot | 10 | -0.121 | -2.003 | -0.097 / -0.095 |
| ff_hot | 200 | -0.965 | -2.545 | -0.092 / -0.083 |

About 0.1 % per pF, as R10 estimates; the transistors' recorded run (rec_lead, 30 pF, on the
schematic of the first circuit, doc/design_review.rst) gave -0.086 to -0.095 %/pF at tt.

### (e) Supply power against the stem, tt (model, and transistor points)

Mean power of the macro's VDD pin (voltage times current of the fixture's ammeter) over the measured
periods of the stem channel:

| stem (kOhm) | 5 | 10 | 15 | 22 | 33 | 47 | 68 | 100 | 200 | 330 | 470 | 1000 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| model (uW) | 184.6 | 105.4 | 78.8 | 62.0 | 49.8 | 42.5 | 37.1 | 33.4 | 29.4 | 27.8 | 27.0 | 26.1 |
| transistors (uW) | | 104.1 | | | | | | | 29.26 | | | |

The transistor points are the power bench on the extracted macro (`signoff sim signoff/osavia.toml
power --corner tt --samples 0 -j 1 --at rstem=R`, run by `make model-records`, build/model_records/power_tt_R).

## Use in other benches

    Ndut vdd 0 en sel ct stem ref osc osavia_afe_fit
    .model osavia_afe_fit osavia_afe vsph=1.2003 vspl=0.59322 vnom=1.8 ksph=0.606 kspl=0.279
    + td=30.48n rup=62.8 rdn=38.0 rhdr=21.1 iq=14.08u cdyn=1.70p rdis=734
    .option method=gear
    .ic v(ct)=0
    .control
    pre_osdi osavia_afe.osdi
    ...

(tt values above; scripts/model.py's fit() and model_card() give them at any corner.) The model
leaves out: the header's soft start and VDDI's wake-up (VDDI is there at once when EN rises), the
unselected gate's leakage, the trigger's slew-dependent delay (td is taken at 60 mV/us), noise and
mismatch, the switch's current limit (a short from STEM to VSS draws VDD/rup, where the transistors
saturate at 4 to 14 mA, R7), and temperature, which enters only through each corner's fit.

## Design failures met while building the model

1. **A command bench must read $SIGNOFF_NETLIST**, or signoff discards its figures ("never read
   $SIGNOFF_NETLIST"): the first probe printed a figure without simulating.
2. **Run length.** The first estimate of the loop's length counted the first charge and 2 + n
   periods but not the first discharge before rising OSC edge 1, and the 10 kOhm transistor run
   ended before edge 6 ("out of interval"); the bench stopped, as it should. Fixed in run_length().
3. **Crowbar current of a slow drive edge.** The first drive weighted the conductances by the lag's
   output itself, so both were half on for tens of ns at each edge: 244 uW at 10 kOhm, tt, against
   104 uW on the transistors. Fix: the drive switches through a narrow threshold on the lag's output
   (wd = 0.005), with the lag's time constant td/ln 2: 105.4 uW.
4. **Steps through the fold.** With the fast drive the period moved 0.04 % on halving the deck's step
   (14.3215, 14.3277, 14.3289 us at 10 kOhm, tt), against 0.01 % allowed (R6): the fold passage and
   the drive edge last about a nanosecond, under the 4.33 ns step. Fix: $bound_step(1 ns) while the
   state is near a fold or the drive switches; halving then moves the period by 3 ppm.
5. **Plot prefixes.** trig.sp prints its delays as const.delay_up_60mv_ns and tran3.delay_up_3mv_ns;
   the bench's parser takes the prefix off, as signoff's does.
6. **The slipped trigger broke trigloop.sp.** With VSPH at 1.52 V its period is 1.8 times longer and
   falling edge 11 fell outside the 14-period run, so the model bench stopped without figures under
   the fault. Fix: trigloop.sp runs 24 nominal periods (its figures are unchanged).
7. **Fault size.** A width of 4.2 um for 0.42 um (the first candidate) moved VSPH to 1.41 V at tt and
   1.45 V at ff_hot but only to 1.30 V at ss_cold, inside the window; 42 um moves it out at every
   corner (1.45 to 1.56 V).
8. **A second trigger in trig.sp moved the deck's other figures.** The supply coefficients were
   first read from a fourth trigger instance on vdd + 20 mV in the same transients. Through the
   shared time steps it moved delay_dn_60mv_ns from 29.13 to 29.09 ns and delay_dn_3mv_ns from 79.7
   to 78.6 ns at tt, and vspl_v in its sixth digit. Fix: the static ramp runs again at the end of
   the deck (alterparam vdd, reset), so every figure above it is the deck's own as before.
9. **Transistor runs set from the fit.** The transistors' run length first followed the fitted
   thresholds, so under the fault the unchanged macro was simulated 1.7 times longer (290 s a
   corner). It now follows the design's 1.2 and 0.6 V with 8 % to spare.
