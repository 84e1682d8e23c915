# Osavia design notes

Each design failure met on the way: what failed, its cause, and the fix. Figures are from the
schematic unless a note says otherwise (the first circuit's transistors in the older notes); each
names the command that made it.

## Benches and tools

- **A downward DC sweep misread the trigger's thresholds.** A `dc` sweep from VDD down to 0 gave
  `meas` results with the two switching points swapped (hysteresis -0.57 V) under signoff's
  ngspice set-up (`set ngbehavior=hsa`), while the same deck without it read +0.57 V. Cause: under
  hsa each DC point restarts with gmin stepping, so the branch is not followed, and the reversed
  sweep is misread. Fix: thresholds are read from slow transient ramps, up and down
  (benches/trig.sp, benches/jitter.sp).
- **A deck's own `.param vdd` shadowed the corner's supply.** A scratch deck that set
  `.param vdd=1.8` after signoff's line ran every corner at 1.8 V. Fix: no deck defines vdd.
- **`.csparam` inside `.control` is an ngspice error** ("no such command"). Fix: `.csparam` lines
  stand in the netlist part, before `.control`.
- **A `meas` inside `.control` prints its own "name = value" line**, which signoff also reads as a
  figure. Decks give such intermediate results names that no row uses (t_first, ts_a, ...), and
  print each row's figure once under its own name. Redirecting `meas` to /dev/null was tried in two
  block benches and taken out: it would also hide a failed measure from signoff.
- **A stand-in trigger with every device at L = 4 um made the loop slow.** During bench bring-up,
  before the trigger was sized, a stand-in Dokic cell with all six devices 1/4 um gave a ratio error
  of +14.4% at 10 kOhm at ss_cold and a duty of 71..82% (`signoff run signoff/osavia.toml -j 4`,
  first run, with stand-in leaves). Cause: the switches M2/M4 at L = 4 um regenerate slowly, so the
  crossing-to-drive delay is microseconds, which lengthens the short (10 kOhm) period far more than
  the reference's. Fix: the sized trigger (circuits/osavia_trig.spice), whose switches are short.

- **A `>` inside `let` is a redirection in ngspice's control language.** The first duty measure,
  `let drv_high = v(xdut.drv) > drvhalf`, wrote a file named drvhalf and averaged DRV itself: the
  duty read 88% at tt while the waveform's own edges gave 49%. Fix: the comparison operator `gt`
  (benches/channels.inc); the jitter deck's state checks use `lt` and `gt` too.
- **Held .noise point on the wrong branch.** In benches/jitter.sp the op ran out of Newton
  iterations (itl1 = 100), fell back to gmin and source stepping, which drop the nodesets, and the
  instance held below VSPH sat low; the deck's own check printed its "Error:" line and voided the run.
  Fix: `.options itl1=1000` and nodesets on the trigger's internal nodes as well as on its output.

- **A PULSE of zero width lasts the whole run.** The first clock-synchronous supply current of the
  R5 deck (benches/rec_supply_clock.sp) used a width of 0, which ngspice reads as the whole period
  setting, and a 1 ps width lost its breakpoints after about 400 us, so the clock pulses were
  missed. Those runs were discarded; the deck uses a 10 ps flat top.
- **An `.if` in a deck breaks the kit's model parameters.** Making the recorded cases switches of
  benches/fixture.inc with `.if` gave "Undefined parameter [rrdl]" and a fatal ngspice error, and
  0 H bond-wire inductors moved the power row in its fifth digit. Fix: each recorded case adds its
  elements in its own deck, and the fixture is unchanged.

- **The kit's plain diode models lose a pad's current to rounding.** The pw2nd and pd2nw models
  carry a series resistance of about 10 pOhm at 50 um2, and a reverse-biased pd2nw read -7.6 uA at
  0.6 V and -15.3 uA at 1.2 V, exactly V x 1.27e-5 S. Fix: the board's clamps use the kit's _esd
  variants of the same junctions, which set the internal resistance to zero and put 1.11 Ohm in
  series (20 pA a diode at 70 C).

## Transient accuracy (review R6)

The period must converge to 0.01% a period, shown once by halving the step. The first settings
(reltol 1e-4, steps up to 1/400 of the shorter nominal period) did not: at 10 kOhm, ss_cold, the
stem period moved 0.21% on halving (15.156 -> 15.188 us, ratio error 1.46 -> 1.65%), and at
200 kOhm the reference period moved 0.13% (step 346 ns -> 35 ns). Cause: the trigger's passage
through its fold lasts some tens of ns; a step of that size lets the crossing be found late or
early. Runs of the same 10 kOhm ss_cold deck, by hand from signoff's run.sp, stem period in us:
reltol 1e-4: 34.7 ns 15.156, 17.3 ns 15.188, 8.7 ns 15.199, 4.3 ns 15.210; reltol 1e-5: 34.7 ns
15.196, 17.3 ns 15.201, 8.7 ns 15.2123, 4.3 ns 15.2130. Fix: reltol 1e-5 (benches/fixture.inc)
and steps of at most 1/1600 of the shorter nominal period and 43.3 ns (ratio.sp, whole.sp).
Recorded halving with the final decks (schematic, ss_cold):

| stem | command (from the project's root) | step | Tstem (us) | Tref (us) | err_pct |
|---|---|---|---|---|---|
| 10 kOhm | `signoff sim signoff/osavia.toml ratio --corner ss_cold --samples 0 --at rstem=10e3` | 8.66 ns | 15.21225 | 149.4420 | 1.7937 |
| 10 kOhm | the same with `--at tmax=4.33125e-9` | 4.33 ns | 15.21296 | 149.4454 | 1.7961 |
| 200 kOhm | `signoff sim signoff/osavia.toml ratio --corner ss_cold --samples 0 --at rstem=200e3` | 43.3 ns | 298.2902 | 149.4141 | -0.1801 |
| 200 kOhm | the same with `--at tmax=21.65e-9` | 21.65 ns | 298.3162 | 149.4125 | -0.1703 |

Each period moves by at most 0.0087% on halving (10 kOhm: stem 0.0047%, reference 0.0023%;
200 kOhm: stem 0.0087%, reference 0.0011%), and the ratio error by at most 0.01 points.

**On the extraction the first circuit's steps were not enough.** Once the ratio bench ran each
channel from EN with its own step limit (tmax_s, tmax_r) on the drawn macro, halving the step at
10 kOhm, ss_cold moved the stem period by 0.012% and the reference period by 0.014%, over the
0.01% aim, while the ratio error moved by only 0.0025 points. Fix: steps of at most 1/3200 of each
channel's nominal period and 21.65 ns (benches/ratio.sp), which doubles the ratio runs' cost.
Recorded halving on the extraction, two-finger trigger, `signoff sim signoff/osavia.toml ratio
--corner ss_cold --samples 0 -j 1 --at rstem=R --at tmax_s=S --at tmax_r=T`:

| stem | tmax_s | tmax_r | Tstem (us) | Tref (us) | err_pct |
|---|---|---|---|---|---|
| 10 kOhm | 8.66 ns | 43.3 ns | 15.2026 | 149.40520 | 1.7542 |
| 10 kOhm | 4.33 ns (kept) | 21.65 ns (kept) | 15.2044 | 149.42655 | 1.7517 |
| 10 kOhm | 2.17 ns | 10.8 ns | 15.2056 | 149.43609 | 1.7532 |
| 200 kOhm | 21.65 ns (kept) | 21.65 ns (kept) | 298.336 | 149.42069 | -0.1691 |
| 200 kOhm | 10.8 ns | 10.8 ns | 298.349 | 149.42841 | -0.1699 |

From the kept steps, halving moves each period by at most 0.0079% (10 kOhm: stem 0.0079%,
reference 0.0064%; 200 kOhm: stem 0.0044%, reference 0.0052%), and the ratio error by at most
0.0015 points.

## osavia_trig

- **First cut too slow: ratio_10k +9.2% at ss_cold.** The first cut (all devices W = 0.42 um,
  L 0.84..4.76 um, 1.7 uA) met its thresholds, hysteresis and current, but from IN crossing its
  static switching point to OUT at 50% took 200/330 ns at 60 mV/us (tt) and 490/880 ns at ss_cold
  (`signoff sim signoff/osavia.toml trig --corner ss_cold`), against a budget of about 10 ns. In the
  loop, `signoff sim signoff/osavia.toml ratio --corner ss_cold --samples 0` gave +9.19% at 10 kOhm
  and -0.98% at 200 kOhm. Cause: slow passage through the fold of each switching point, which grows
  as slew^-1/3 and as (C/gm)^2/3 of the regenerating node; with long devices gm there is small and
  the core node carried the long feedback gates and the driver's input (about 50 fF). A first
  sizing at W 0.5..2 um had been slower still (325/365 ns); doubling W changed little.
  Fix (second cut): the reference paper's two output inverters inside osavia_trig take the load off
  the core node N (which keeps the feedback gates, about 9 fF in all); lengths cut by four; a
  low-threshold NMOS for M1..M3, so that the down-edge fold happens at a useful current. Delay
  34/29 ns at tt and 107/61 ns at ss_cold (60 mV/us); ratio_10k within 1.8% at every corner. Cost:
  mean current 7.1 uA at tt (plan 3 uA), which takes the 200 kOhm supply power over its 15 uW
  stretch target.
- **Feedback taken from the buffered output.** Driving M3/M6 from behind the inverters moved VSPH
  to 1.25 V and made the ss_cold loop error worse (6.5% excess period at 10 kOhm): without
  regeneration until N reaches the inverter's threshold, N slews only as gm * slew * t allows.
  Fix: the feedback stays on the core node N.
- **Standard-threshold M4 (to remove the contention at VSPH).** The up edge got slower (94 against
  36 ns at tt) and VSPL fell to 0.37 V; the contention at the fold speeds the switch. Kept lvt.
- **Mean current at ff_hot 3.91 uA with the first cut's compact sizes** (budget 3 uA). Lengths
  x1.4 brought it to 2.66 uA; the second cut then traded current for speed (above).
- **Jitter row missed under the first method, three recorded attempts.** The locked row asks period
  jitter <= 0.05% at every corner. The first method held the trigger 5 mV before each threshold and
  integrated the noise at N from 50 Hz to 1 GHz; it was later found wrong (J1, R19, R20) and
  replaced (next note). First cut: 0.063% at tt (0.092% ss_cold,
  0.060% ff_hot), output loaded by 30 fF. Second cut: 0.141% tt, 0.163% ss_cold, 0.152% ff_hot,
  read at the core node N. Second cut with 20 fF more on N: 0.074% at tt, but ratio_10k +3.27% at
  ss_cold. Analysis: the integrated noise at the held node is about kT/C of that node, and the gain
  5 mV before the fold is only 1..5 V/V; 0.05% needs sigma <= about 0.12 mV per threshold, so
  about 130 fF on the regenerating node at these gains, which is the slow first cut's load. Under
  this estimate, speed (ratio_10k) and jitter trade directly through the core node's capacitance.
  The row stays pending with its best figure (0.063% at tt, first cut; 0.141% with the design that
  meets the ratio rows).

- **Jitter method revised; the row met (J1, R19, R20).** The 5 mV hold sat where the gain CT->N is
  1.7 V/V and the figure moved with the hold; a static point read through 1 kOhm was moved by the
  gate-drain kick of M2 and M4. Fix: the fold from ideal-source ramps on an osavia_afe instance
  (coarse at the loop's slew, then at 0.01 mV/us), t_d from a noiseless ramp at (VDD-VSPH)/(R C0)
  or VSPL/(R C0), a hold 0.05 mV before the fold (corrected once for the leakage through 200 kOhm),
  and .noise at N integrated from 50 Hz to B = 1/(4 t_d) over the gain at 50 Hz. The figure hardly
  depends on the hold: 0.0325, 0.0337, 0.0341 and 0.0365 % for holds of 0.02, 0.05, 0.1 and 0.5 mV
  at tt on the first trigger (`signoff sim signoff/osavia.toml jitter --corner tt`). The fold must
  be found on the macro itself: on the first trigger at tt the header's drop put VSPH 0.23 mV under
  the trigger-alone value, more than the hold window. The attempts that gave the row its margin,
  and the seeded transient that reads 17 to 28 % above this estimate, are in
  doc/design_review.rst ("Jitter estimate and its transient check").
- **Held operating point on the wrong branch at ss_cold.** A nodeset that contradicted the only
  possible state at t = 0 (N forced low with CT at 0) made Newton fail; gmin stepping then dropped
  the nodesets and the held instance settled on the wrong branch, which the deck's own check caught.
  Fix: the ramps start at a rail with a matching nodeset, and the held instance's nodeset always
  agrees with its state.
- **Step size moved t_d.** At tt t_d read 86.0, 88.0, 89.0 and 89.3 ns at 2, 1, 0.5 and 0.25 ns
  maximum step; the decks use 0.5 ns. The trigger bench's delays were wrong at 20 ns steps
  (delay_dn at 60 mV/us read 2 ns); the 60 mV/us ramp now runs alone at 1 ns steps and reads 29 ns.
- **ngspice control-language traps met in the jitter decks.** `$&vec` carries only six significant
  digits, so precise levels are set with `alter` on vectors; `meas ac ... integ` crashed ngspice, so
  the integral is summed by trapezoids in .control; a trrandom source with TS = 1 ns forces 1 ns
  steps on every transient of the deck, so TS stays long until the noise run; a .noise sweep by
  decades stops at the last grid point at or below fstop, which rounded B down by up to 4.7 %, so
  the sweep starts where a grid point falls on B; `if $x eq up` never matches a string, so loops
  run over numbers.
- **A deck's own seed is ignored under signoff.** signoff's header sets `.option seed=1` first and
  ngspice keeps the first, and `setseed` is refused. The transient deck states seed 1 and fails with
  an "Error:" line if `$rndseed` is anything else.
- **Leaf wire loads removed (R18).** On the first trigger, ratio_10k at ss_cold read 1.79 % with the
  trigger's estimated loads and 1.31 % without; the two-finger trigger reads 1.61 % and 1.23 %. The
  block benches carry the loads since; the system benches carry the extraction's own.

## osavia_hdr

- **Discharge too slow.** The first cut, nfet_01v8 2/0.5, gave tau_dis = 2.00 us at tt, at the
  2 us limit, so it would fail at ss. Cause: the 1/e point from 1.2 V starts in saturation, and the
  device is weaker than the hand estimate of about 700 Ohm. Fix: 6/0.5 in 2 fingers: 0.78 us at
  ss_cold, leakage 0.011 nA at ff_hot (`signoff sim signoff/osavia.toml hdr --corner ss_cold`,
  `--corner ff_hot`).
- **Wake-up inrush.** With an EN inverter NMOS of 1/0.5, ENB fell in about 10 ns and VDDI's
  modelled 20 pF was dumped from VDD: an 8.1 mA peak. Cause: the 500 um header turns on abruptly.
  Fix: a weak NMOS (0.42/6) as a soft start: 1.3 mA peak, wake-up 0.15 us at tt. With the drawn
  macro's 100 pF MOS capacitor on VDDI (J2) the inrush is 3.6 mA and the wake-up 0.205 us at tt
  (3.0 to 4.1 mA over the corners, bench hdr).

- **EN had no pull-down.** A released EN pin with 1 uA of board leakage from VDD rose to 1.73 V and
  woke the macro (VDDI 1.80 V, tt, benches/hdr.sp copy 8 without the keeper); with its buffer's
  rail at 0 V the buffer's junction held EN at 0.69 V, just under the EN inverter's trip. Fix: a
  0.42/10 um keeper NMOS from EN to VSS gated by the inverter's output; the released pin now sits
  near 0.1 V and VDDI at 2 uV (row hdr_en_float), and the keeper carries 1.7 to 2.1 pA with EN high
  (row hdr_keeper). `signoff sim signoff/osavia.toml hdr --corner tt`.

## osavia_drv and osavia_sw

- **Slow-hot crossing.** NMOS on-resistance rises about 28% from -20 C to 70 C; with 30 um the
  driver's pull-down read 32.7 Ohm and the switch NMOS 32.3 Ohm at ss, 1.71 V, 70 C (limit 35).
  Fix: 40 um NMOS in both: 24.4 and 24.2 Ohm there (`signoff sim signoff/osavia.toml drv
  --corner ss_cold --at temp=70`, and `sw`).
- **Unselected-pad leakage changes sign.** At tt and ss_cold the pad-side NMOS junction (pad to
  VSS) outweighs the PMOS channel leakage, so the pad current reverses. Fix: the switch bench prints
  the magnitude (the current that loads CT), with the convention in a comment.

## Sizing records of the leaves

These figures stood in the netlists' headers until the macro was drawn. They are from the
schematic of the first circuit, each from the block's own bench (`signoff sim
signoff/osavia.toml BENCH --corner C`).

- **Junction areas.** Every MOS carries ad, as, pd and ps for 0.29 um of diffusion a strip, with
  Wf = W/nf: for nf = 1, ad = as = 0.29 W and pd = ps = 2 (W + 0.29); for more fingers the drain
  takes the ceil(nf/2) inner strips, ad = ceil(nf/2) Wf 0.29, as = (floor(nf/2) + 1) Wf 0.29,
  pd = ceil(nf/2) 2 (Wf + 0.29), ps = (floor(nf/2) + 1) 2 (Wf + 0.29). Magic computes its own
  values for the extraction.
- **Sizing basis.** Single-device runs at |Vgs| = 1.8 V in the linear region, ss and -20 C:
  nfet_01v8 at L = 0.15 um about 770 Ohm um, pfet_01v8 at L = 0.15 um about 3850 Ohm um,
  pfet_01v8_hvt 6780, 7810 and 8820 Ohm um at L = 0.25, 0.30 and 0.35 um. The NMOS gains about
  28 % of resistance by 70 C, the PMOS about 2 %. Off current at ff and 70 C: nfet_01v8 0.0077 nA/um
  (0.6 V across) and 0.020 nA/um (1.2 V), pfet_01v8_hvt 0.00015 nA/um at every L from 0.25 to
  0.35 um, where it is junction-limited, so a longer PMOS buys nothing.
- **osavia_drv.** Inverter 1 (4/0.15 and 10/0.15) loads the trigger with 16..18 fF (charge over
  swing) and drives inverter 2's 190 um of gate in well under 1 ns. Inverter 2: the 40 um NMOS gives
  19 Ohm at ss_cold and 24 Ohm at ss, 1.71 V, 70 C (30 um gave 25.5 and 32.7 Ohm); the 150 um PMOS
  26 Ohm at ss_cold and at the slow-hot crossing. The taper is about 13:1.
- **osavia_sw.** Each gate's 40 um NMOS gives 19 Ohm at ss_cold and 24 Ohm at the slow-hot
  crossing, and leaks about 0.8 nA at ff_hot; the 280/0.25 um high-threshold PMOS gives 24 Ohm at
  ss_cold (240 um gave 28.0 Ohm) and leaks about 0.002 nA. The first select inverter's PMOS is
  high-threshold, so that with SEL from a 1.71 V logic rail under a 1.89 V VDDI it draws about
  0.5 nA; SELB and SELI each carry about 0.7 pF of gate.
- **osavia_hdr.** The header gives 23.9 Ohm at ss_cold (26.7 Ohm at ss, 1.71 V, 70 C) and leaks
  0.05 nA at ff_hot with the full supply across. The EN inverter lifts ENB (about 2.5 pF of header
  gate) in some tens of ns at power-down.
- **osavia_buf.** With EN = 0, MID sits at 0 V and the buffer's PMOS holds OSC high; with EN = 1,
  MID at VDDI, a few mV under VDD, turns the PMOS off by a wide margin.
- **Estimated wire loads, removed once drawn.** osavia_afe: TRIG 5 fF, MID 8 fF, DRV 40 fF,
  VDDI 60 fF, CT, STEM and REF 30 fF each, OSC 10 fF. osavia_drv: MID 15 fF, OUT 40 fF.
  osavia_sw: SELB and SELI 20 fF each. osavia_hdr: ENB 20 fF, VDDI 60 fF. The block benches now
  carry the extracted loads of the drawn macro on these nets instead.

## Layout

- **The extraction made every system bench slow.** The first drawing extracted 361 MOS devices
  (each 5 um finger of the header, the switch pair and the driver, and 64 fingers of the VDDI
  capacitor), against about 33 in the schematic: a ratio run at 10 kOhm took 637 CPU-seconds at tt,
  and the mismatch row runs thirty of them. Fix: fewer, wider fingers at the same total W and L
  (header 20 x 25 um, each switch PMOS 8 x 35 um, each switch NMOS and the driver's NMOS 4 x 10 um,
  the driver's PMOS 6 x 25 um, the capacitor 16 x 80/10 um, whose channel time constant depends on
  L only): 97 devices and 192 CPU-seconds. The ratio bench then ran each channel from EN with its
  own step limit, so a 10 kOhm run no longer steps its reference window at the stem's 8.7 ns.
- **Finger width moves the leakage.** With 10 um instead of 5 um fingers the unselected switch
  NMOS's off current at ff_hot fell from 0.77 to 0.022 nA (0.0067 nA with the drawn junctions),
  and the PMOS's, with two source strips a unit, rose to 17 pA. Both stay far inside their rows.
- **Latch-up taps.** Magic's DRC (LU.2, LU.3) wants a tap within 15 um of every diffusion, which
  the tall fingers broke. Fix: n-tap columns between the switch units, beside the driver's PMOS and
  on both sides of the header, and p-tap columns in the capacitor.
- **Poly resistance is not in the figures.** The extraction is capacitance only. The capacitor's
  gates are strapped at both ends (about 2 Ohm of series resistance instead of about 8), and the
  driver's 25 um PMOS fingers, contacted at one end, add about 0.1 ns of gate delay by estimate;
  neither is simulated.

- **Renaming a layout procedure to `snap` broke Magic.** `snap` is a Magic command that the kit's
  device generators call; the generators then drew empty gate pads ("Box out of bounds") and the
  build stopped. Fix: the procedure is `on_grid`.
- **No room for a guard ring's column.** The select buffer sat 0.5 um from the switch pair's left
  dummy, where the ring's tap column goes. Fix: the buffer moved 2 um left, its metal 2 gate
  lines extended to meet the switch's lines.
- **A port lost its use.** The SEL metal 1 line ran inside the STEM port's labelled band, and
  Magic wrote STEM without its use ("Exactly one label may be present under the cursor box").
  Fix: SEL runs below the band; the Magic log has no such line.

## osavia_seq and its benches

- **No reset edge at time zero.** The first digital bench declared `rst_n = 1'b0`, which gives
  the asynchronous reset no edge, so the outputs stayed unknown and the bench's oscillator spun in
  a zero-delay loop until the run was killed for memory. Fix: the bench drives the reset in its
  initial block, and its oscillator waits for `en === 1`.
- **A bench time limit shorter than a reading.** A 10 ms limit cut the 10.2 ms reading at 10 kOhm
  and read as a failure. Fix: 100 ms, above the longest legal reading (about 47 ms, the slowest
  allowed loop at 200 kOhm).
- **Icarus 12 against 13.** /usr/bin's Icarus 12 rejects `return` in a task and whole-array
  assignment, and its vvp crashes on `fork/join_any` with `disable fork` in automatic tasks. Fix:
  the benches poll instead, and run on both; PATH gives Icarus 13.
- **A bench that hung under the planted fault** (waiting for SEL to fall, which never comes when
  the period counter stops at 63). Fix: every wait in the benches has a limit in clock cycles.
- **d_cosim lost OSC edges.** With d_cosim's default 1 ns output delay, the bench around the
  model counted 44,102 against 42,765 at 47 kOhm (tt thresholds): a diagnostic log showed the
  period counter skipping whole OSC cycles. Cause: d_cosim cuts ngspice's step when an output
  (the counter bits, every clock) lies more than its delay in the past, and an input event in the
  cut part of the step is lost. Fix: `delay=150n`, above the deck's 100 ns largest step; the
  time reversals went from about 1,000 a run to none, and every count matched its OSC edges.
- **The flow's RTL path.** flow/config.mk found no RTL while its project-root variable was
  evaluated lazily against the stock flow's Makefile. Fix: an immediate assignment (`:=`).
- **Slack per corner.** This OpenROAD (26Q2) has no `report_worst_slack -corner`. Fix:
  flow/run.py uses `find_timing_paths -scenes` and checks that the worst agrees with the flow's
  own figure.
- **Port buffers.** The stock flow buffered ports with delay cells. Fix: `BUFFER_PORTS_ARGS`
  names sky130_fd_sc_hd__buf_2.
- **No idle power from the flow.** Forcing the clock gates off with set_case_analysis made
  report_power crash (signal 11), so the flow gives only its vectorless figure, which takes every
  clock as running (an upper bound for a reading, and no idle figure).

- **An ignored model parameter passed the logic bench.** The bench's deck set `tmax=` on the
  model card, which the Verilog-A model has no parameter for; ngspice printed "unrecognized
  parameter (tmax) - ignored" on every run and exited 0. Cause: no script read that warning. Fix:
  the parameter is gone (the step bound stays in the `tran` line), and every script that reads an
  ngspice log now fails on the warning (tests/test_run_logs.py).
- **An upset state stuck while idle.** The state register's clock gate opened only with busy or a
  start, so a state code upset while idle stayed until the next start. Fix: the gate also opens in
  any state other than IDLE, and an unreachable code ends with err_timeout and err_range together.
- **Icarus would not force a code onto an enum state.** The testbench's forced-state case could not
  put 6 or 7 on the enum-typed register, even through a cast. Fix: a plain 3-bit register with
  localparam codes, marked (* fsm_encoding = "none" *) for synthesis.
- **A one-clk start and a start held through reset.** The start detector took a rising edge seen
  at one clk edge, and took a start held high through reset as an edge at the reset's release.
  Fix: reset fills the start history with ones, and a start is two high samples after a low one.

## The Verilog-A model

The failures met while building the model and its bench (a crowbarring drive, step-dependent periods,
the bench's parsing, the fault's first size) are in doc/model.md, "Design failures met while building
the model", each with its cause and fix. One more, met by the logic bench:

- **The model's delay does not hold in a shorted loop.** The model's drive switches where a
  first-order lag of the decision crosses one half (doc/model.md), which is td after a decision only
  when the lag has settled since the last one. In the logic bench's shorted-reference cases the
  loop decides again within td, so the lag crosses one half sooner: td = 220 ns gave 6.7 MHz where
  the first cut of the model (a lag on the drive itself) gave 2.0 MHz, and the four cases missed
  their frequencies. Fix: those cases set the frequency with the drive's resistance (305, 135, 62
  and 56 Ohm for 2, 4, 8 and 16 MHz) and keep the fitted td; the model is not used for a loop whose
  half period is near td, and the row model compares loops of 10 kOhm and more, where each half
  period is over 200 td.
