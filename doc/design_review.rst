Osavia design review
====================

The plan was reviewed twice before and during the design, by readers who had no part in it. Each
finding below is a case that failed on paper or in a short run, with its severity, the fix (or the
reason for none) and the test or run that now covers it. Findings R1 to R11 come from the review of
the plan, P1 to P3 from the second review of the plan, and J1 to J3 and R12 to R24 from the review
of the first circuit and of the revised jitter method, R25 to R39 from the review of the built
design and of the plan's next steps, R40 to R44 from the review of the plan's low-energy
sequencer (open until it is built), R45 to R48 from the review of the plan's complex-stem mode,
R49 to R53 from a review of the built macro as a field installation, R54 to R58 from the review of
the plan's field board, and R59 to R62 from a review of the built sequencer and its logic benches.

Severity: *high* means a locked row of the specification fails without the fix, *medium* means a
budget or a figure is misjudged, *low* means the design works but a bench or a document misleads.

Figures are from the schematic unless marked *extracted*. Every command is run from the project's
root.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 25 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - A header of 25 Ohm at L = 0.15 um needs 200..280 um of high-threshold PMOS, which leaks
       200..400 nA at ff_hot, so off_current (100 nA) fails.
     - high
     - Header pfet_01v8_hvt 500/0.5 um: 24.6 Ohm at ss_cold, 0.044 nA at ff_hot (20 fingers of
       25 um, as drawn).
     - bench hdr; rows hdr_ron, hdr_leak, off_current
   * - R2
     - Switch on-resistance of 35 Ohm over the whole swing is out of reach at mid-rail, and a
       standard-threshold PMOS gate leaks 0.3..1 uA at ff_hot (1.7..5 % at 200 kOhm).
     - high
     - Ron held at the rails only; PMOS high-threshold at L = 0.25 um, 280 um.
     - bench sw; rows sw_ron_n, sw_ron_p, sw_leak_n, sw_leak_p, ratio_10k, ratio_200k
   * - R3
     - Jitter taken as noise over slew misses that an early crossing also shortens the next half;
       the held .noise point can settle on the wrong branch.
     - medium
     - Sensitivity-weighted period formula; hysteresis >= 0.45 V; .nodeset on the approach side,
       and the jitter bench fails on the wrong state.
     - bench jitter; rows jitter, trig_hyst, trig_vsph, trig_vspl
   * - R4
     - The kit's GPIO analog path puts about 150 Ohm in series with a pad (+1.35 % at 10 kOhm),
       which a C-only extraction cannot see.
     - medium
     - STEM, REF and CT on direct analog pads; the datasheet states the allowed pad resistance.
     - recorded run R4 (below)
   * - R5
     - A 10 MHz sequencer on the same supply snaps the crossings to clock edges.
     - medium
     - The macro's VDD is its own pin; the benches read that pin alone.
     - recorded run R5 (below); benches/fixture.inc
   * - R6
     - Trapezoidal integration error (about 0.06 % a half-period) is as large as the mismatch
       row's sigma.
     - medium
     - reltol 1e-5 and, in the ratio bench, steps of 1/3200 of each channel's period (at most
       21.65 ns); 8 periods averaged after 2.
     - step-halving run in doc/design-notes.md; row ratio_mismatch
   * - R7
     - A shorted stem runs the loop at 4.5..15 MHz, which aliases through a two-flop synchroniser
       into a plausible reading; peaks of 12..50 mA.
     - high
     - OSC-clocked window marker in the sequencer; drive path metal for 25 mA.
     - recorded run R7 (below); bench logic, cases ref_short_2mhz..16mhz (a shorted reference at
       2 to 16 MHz: each count matches its OSC edges, err_range names the reference); row logic_bench
   * - R8
     - An open stem hangs the skip phase; an open Rref reads as an open stem; a wrapping counter
       reads 1.3 MOhm as 118 kOhm; rst_n and start unsynchronised.
     - high
     - Timeout in every wait state, flags naming the channel, saturating counters (doc/sequencer.md).
     - bench logic, cases stem_open, ref_open, stem_1m3 (err_timeout naming the channel),
       reset_mid_count, start_one_cycle; benches/logic/reset_tb.sv; rows logic_bench, logic_reset,
       logic_digital
   * - R9
     - The Dokic thresholds are not ratiometric: 10 mV of supply change between the windows costs
       0.5..1.1 %.
     - medium
     - Low-threshold input PMOS; interleave parameter in the sequencer; the datasheet bounds the
       supply change within a reading.
     - recorded run R9 (below); ``make model-records`` (c), a 10 mV step between the windows in
       both orders at the three corners (doc/model.md): 0.0018 %/mV at tt, 0.009 %/mV at ss_cold
   * - R10
     - The unselected lead's capacitance adds to C0 through its resistor: 0.1 % per pF of
       capacitance on STEM's lead.
     - medium
     - Datasheet: each lead under 3 pF to ground.
     - recorded run R10 (below); ``make model-records`` (d), 10 and 30 pF at the three corners:
       -0.083..-0.098 %/pF (doc/model.md)
   * - R11
     - The sequencer is in no power budget and would break the 100 nA idle row if counted.
     - low
     - The power and idle benches read the macro's VDD alone; the sequencer has its own figures.
     - benches power.sp and idle.sp; bench flow (the sequencer's power at 10 MHz and its leakage,
       each of the flow's corners); clock gates in rtl/osavia_seq.sv, checked idle by
       benches/logic/seq_tb.sv
   * - P1
     - The reference range check (0.8..1.25 of nominal) rejects parts whose analog rows pass.
     - high
     - Reference window 0.65..1.85 of the nominal 88,700 counts (doc/sequencer.md).
     - bench logic, cases ref_low_out, ref_low_in, ref_high_out, ref_high_in (about 200 counts
       either side of each limit) and each corner's thresholds (tt_47k, ss_cold_10k, ff_hot_200k:
       err_range = 0); row logic_bench
   * - P2
     - The unselected REF PMOS is held off only to the logic rail when SEL comes from 1.71 V.
     - medium
     - SEL buffered by two inverters on VDDI.
     - row ratio_200k_logic_low
   * - P3
     - A 2^15-clock timeout is shorter than the 64-period window, so every default reading times
       out.
     - high
     - Skip states 2^15 clk, counting windows 2^19 clk (doc/sequencer.md).
     - bench logic, case slow_200k (the slowest allowed loop at 200 kOhm completes with no flag)
       and stem_open (err_timeout at the skip's 2^15 clk); row logic_bench
   * - J1
     - The first jitter method held the trigger 5 mV before each threshold, where the gain CT->N is
       only 1.7 V/V at VSPH, and its figure moved with that choice (0.141 % at 5 mV, 0.078 % at
       0.3 mV, tt); a seeded transient spread the crossings six times less.
     - high
     - The revised method (fold from an ideal source, hold within 0.1 mV of it, noise band-limited
       to 1/(4 t_d)); the 5 mV figure stays printed under a name no row uses.
     - bench jitter; ``make jitter-tran``
   * - J2
     - Each rising DRV edge draws an 11.5 mA peak through the header and VDDI dips from 1.80 to
       1.54 V for 2 ns (tt). No false edge follows.
     - low
     - A MOS capacitor of about 100 pF on VDDI in the layout.
     - row vddi_dip of signoff/osavia_afe.toml, on the extraction
   * - J3
     - The held estimate did not follow a resized core: a single wide device read unlike six
       fingers of the same total width, and the trigger bench's delay from a static point read
       through 1 kOhm was as erratic.
     - medium
     - The core is widened by repeating fingers of one width; the static points come from an
       ideal source.
     - bench jitter; bench trig; rows ratio_10k, jitter
   * - R12
     - Even at its best hold the first method read 0.085 % at tt and 0.12 % at ss_cold, and the
       flicker of M1 and M3 moves with no hold.
     - medium
     - Superseded by R19 and R20; margin from the core's width, whose noise power falls as 1/k.
     - row jitter at every corner
   * - R13
     - A trigger budget of 8 uA allows too narrow a core for the jitter row.
     - medium
     - Trigger current at most 45 uA at tt, set by power_10k; the 15 uW stretch at 200 kOhm is
       given up and printed as missed.
     - rows power_10k, power_200k (stretch); bench trigloop
   * - R14
     - With osavia_afe drawn, the system benches simulate the extraction, so a patch to a leaf's
       SPICE cannot fail ratio_10k and the fault would not be caught.
     - low
     - The circuit fault is aimed at the driver's own block row.
     - fault drv_min_width on row drv_rout
   * - R15
     - The first transient cross-check could not fail, and 40 crossings give the spread to 11 %
       only.
     - low
     - The transient checks the row's .noise figure at each corner with 100 crossings a threshold.
     - ``make jitter-tran``
   * - R16
     - A drawn top listed alone cannot resolve its leaves' subcircuits, so LVS fails.
     - low
     - signoff/osavia_afe.toml lists the leaves with no layout.
     - ``signoff run signoff/osavia_afe.toml``
   * - R17
     - The 20 ns trigger-to-driver aim contradicts the measured trigger; with the layout's route
       terms ratio_10k would read about 2.35 %.
     - medium
     - Trigger budget stated as ratio_10k <= 2.2 % at every corner on the extraction; the 20 ns
       aim stays listed as missed.
     - row ratio_10k on the extraction; signoff/pending, budget_trig_delay
   * - R18
     - LVS refuses ideal elements, so the estimated wire loads must leave the leaves, and the block
       benches would run without them.
     - low
     - The block benches add the drawn macro's extracted loads themselves.
     - benches drv, sw, hdr
   * - R19
     - A static point read through 1 kOhm is moved by the gate-drain kick of M2 and M4 (-1.8 to
       +0.1 mV against a true 0.29 mV), and the hold and the noise density drift with it.
     - medium
     - Fold from an ideal-source ramp from the approach side; hold within 0.1 mV of it; t_d from a
       noiseless ideal-source ramp at the corner's 200 kOhm slew.
     - bench jitter (prints the fold, t_d and the hold); bench trig
   * - R20
     - With the transient carrying the figure, the row would no longer be an estimate from .noise,
       and the two methods gave opposite verdicts.
     - medium
     - The row's figure is .noise at N integrated to B = 1/(4 t_d) over the gain at 50 Hz.
     - row jitter at every corner
   * - R21
     - 100 crossings a threshold at three corners cost over two CPU-hours, past a run's time limit
       and CI's aim.
     - low
     - The transient is a recorded make target, repeated whenever the core is resized.
     - ``make jitter-tran``
   * - R22
     - A deck with the trigger alone simulates its schematic, so a row marked extracted would be
       schematic.
     - medium
     - The jitter bench instantiates the macro, CT held through 200 kOhm and 1 nF, and probes
       xdut.xtrig.n.
     - row jitter, reported on the extraction
   * - R23
     - Noise injected only at N leaves out the X-side white noise of M1 and M3 (4.7 % of the
       density), so the transient reads up to 6 % low.
     - low
     - The density is taken at the hold next to the fold; the .noise figure, which has every
       source, is the row's.
     - ``make jitter-tran``
   * - R24
     - 100 crossings give sigma to about 7 % a threshold, and a seed could be chosen to suit.
     - low
     - Fixed seed in the deck, crossing count printed, agreement judged within the sampling error.
     - ``make jitter-tran``
   * - R25
     - A capacitance Cx between the STEM and CT leads steps CT by VDD Cx/(C0+Cx) at each drive
       edge and moves the period by about -1.16 Cx/C0 (-0.12 %/pF); the reference has no such
       term, so 22 pF across a 47 kOhm stem reads -2.4 %.
     - medium
     - Not a circuit change: the datasheet gives the sensitivity, asks for Rref at the far end of
       a cable identical to the stem's so that both channels see the cable's capacitance, and the
       board budget carries a residual.
     - recorded run R25 (bench rec_cx, ``python3 scripts/recorded.py R25``); datasheet
   * - R26
     - The datasheet's board allowances each stood alone and summed to 3.40 % with the extracted
       worst.
     - medium
     - One board budget table in the datasheet that sums to at most 3 %.
     - doc/datasheet.md, board budget
   * - R27
     - The function rows took OSC-period ratios with EN and SEL from PWL sources: the sequencer's
       counts, channel switch and skips never ran on the transistors.
     - medium
     - The whole bench runs the RTL in Icarus through d_cosim around the extracted macro for one
       default reading and takes the ratio of the counts; a flag or no done fails it.
     - bench whole; rows function_tt, function
   * - R28
     - No pad clamp was assumed and no pad-connected diffusion had a guard ring.
     - medium
     - The board adds a diode pair of the named pad's area on STEM, REF and CT; guard rings around
       the switch pair and the discharge NMOS.
     - every system bench (benches/board.inc); DRC and LVS (signoff/osavia_afe.toml)
   * - R29
     - EN drove two bare gates; the EN inverter trips near 0.72 V, so a floating EN could wake the
       macro.
     - medium
     - A keeper NMOS on EN inside osavia_hdr, gated by the EN inverter's output.
     - bench hdr; rows hdr_en_float (EN floating), hdr_keeper (its current with EN high),
       off_current and the hdr rows; fault hdr_no_keeper
   * - R30
     - A stem lead shorted to a rail inside a counting window stopped OSC, and the reading ran to
       the 2^19 clk window timeout (52 ms at 8 to 14 mA).
     - medium
     - An OSC-activity watchdog: the period counter's lowest bit crosses into clk through two
       flops, and 2^15 clk without a change ends the reading with err_timeout.
     - bench logic: STEM to VSS in the stem and the reference window, default and interleaved
   * - R31
     - scripts/model.py and flow/run.py had no tests, and an ngspice "unrecognized parameter"
       warning passed the logic bench.
     - low
     - Short tests with known answers, unequal values in both orders and missing input; every
       script that reads an ngspice log fails on the warning.
     - tests/test_model.py, tests/test_flow.py, tests/test_run_logs.py (``make test``, run by
       ``make check``)
   * - R32
     - An illegal state ended the reading with no flag, and the stock flow's yosys re-encoded the
       state machine one-hot, so an all-zero state stuck until rst_n.
     - medium
     - err_timeout and err_range together and a return to idle; ``(* fsm_encoding = "none" *)`` on
       the state register; the flow script fails on a recoded state machine.
     - bench logic (forced-state case, reset test); bench flow (synthesis log)
   * - R33
     - The SEL metal line ran inside the STEM port band, so Magic's port use failed for STEM; TRIG
       was probed but not labelled; start held through reset was taken as an edge; a one-clk start
       is too short for an asynchronous pulse.
     - low
     - SEL rerouted; TRIG and every probed net labelled; start taken on a rising edge after the
       reset's release, at least two clk wide.
     - build/osavia_afe.magic.log; LVS; bench logic (start held through reset)
   * - R34
     - The 200 kOhm stretch (15 uW) is missed at 29.3 uW: one trigger serves both ranges.
     - medium
     - Open: the low-power mode (a second, slow core) is the next step.
     - signoff/pending, stretch_power_200k
   * - R35
     - With a low-power mode, the whole bench's reading from reset would run in the present mode
       although the automatic rule serves 47 kOhm in the low-power one.
     - medium
     - Open until the low-power mode is built.
     - (low-power mode)
   * - R36
     - The low-power mode's delay term is 3 t_d (1/T_stem - 1/T_ref), not 2 t_d.
     - medium
     - Open until the low-power mode is built.
     - (low-power mode)
   * - R37
     - The whole bench at the ratio bench's 1/3200 step costs about 9 to 10 minutes a corner.
     - low
     - The whole deck keeps its 1/1600 step.
     - bench whole; CI time
   * - R38
     - An automatic mode rule on an absolute count moves with the corner's period and C0.
     - medium
     - Open until the low-power mode is built (the rule compares the ratio).
     - (low-power mode)
   * - R39
     - A stem lead shorted to VSS during the reference window holds CT near 0.58 V (47 kOhm) and
       stalls the reference, so the watchdog names the reference.
     - low
     - Stated in the datasheet; a logic-bench case.
     - bench logic; datasheet, faults
   * - R40
     - With the root clock gate opened by a one-clk start and the state machine on one clk edge in
       16, a start passes a single edge, the slow clock never fires and every start is lost
       (a reader's Icarus model of the planned low-energy sequencer).
     - high
     - Open until the low-energy sequencer is built: a sticky start request at clk rate holds
       the root gate open until busy rises (busy up to 16 clk after the start). The present
       sequencer has no root gate and takes a start at clk rate.
     - (low-energy sequencer: logic benches, a start one clk after done and during the reset's
       release)
   * - R41
     - A state machine on a slow clock misses window edges shorter than its period: interleaved,
       with the stem tied to CT at 9.4 MHz (8-period windows of 8.5 clk), a reading would end on
       err_timeout after 3.3 ms instead of err_range.
     - medium
     - Open until the low-energy sequencer is built: the window marker's rise and fall and the
       watchdog's activity caught at clk rate into sticky flags; the counters' enables stay on the
       marker. The present state machine runs at clk rate.
     - (low-energy sequencer: digital bench, interleaved shorted stem at 4.4 to 16 MHz)
   * - R42
     - A divider flop makes a generated clock; undeclared, OpenSTA drops its paths from
       report_checks and the slack rows stay positive without a word.
     - medium
     - Open until the low-energy sequencer is built: the slow clock is a second clock gate on clk,
       and the flow script fails on an unclocked register or an unconstrained endpoint that
       check_setup reports.
     - (low-energy sequencer: rows flow_setup, flow_hold; flow log)
   * - R43
     - Idle power of 1 uW or less with clk running is out of reach: the reset synchroniser, the
       start detector, the root gate and a buffer draw about 2.9 uW at tt at 10 MHz.
     - medium
     - Open until the low-energy sequencer is built: an idle budget of 3.5 uW with clk running;
       with clk stopped by the host it is leakage, and the sequencer resumes safely.
     - (low-energy sequencer: energy bench, idle row)
   * - R44
     - No unannotated pin does not prove that a VCD was used (a declared clock's pins take their
       activity from the SDC period); a 200 clk discharge wait is not a multiple of 16; the clear
       and the saturation must reach the upper counter bits.
     - low
     - Open until the low-energy sequencer is built: the energy bench checks the activity's origin
       on the OSC side; a 208 clk wait; clear and saturation over every bit.
     - (low-energy sequencer: energy bench; digital bench)
   * - R45
     - In the automatic mode a dual reading could change core between its halves (C0 on HP, C0 + C1
       on LP): at 47 kOhm with 47 pF at ss_cold Cx would read +9 to +11 pF against a 9.7 pF limit.
     - high
     - Open until the complex-stem mode is built: a dual reading holds HP for both halves and
       ignores the low-power input while it runs.
     - (complex-stem mode: dual rows, every corner; logic bench, a dual reading after reset)
   * - R46
     - The planned Cx solve bracketed only 0 to C0/2, so a plain resistor below Rref, which reads
       a small negative Cx, walked to the bracket's edge (503 pF at 10 and 47 kOhm).
     - high
     - Open until the complex-stem mode is built: solve over -0.3 C0 to +0.5 C0, report the signed
       value, fail when the bracket holds no root.
     - (complex-stem mode: tests of the host routine with Cx = 0; dual Cx row)
   * - R47
     - Dual rows in the ratio bench's style cost about 1.5 M steps a corner, taking CI past 30
       minutes.
     - low
     - Open until the complex-stem mode is built: one dual deck a corner at the whole deck's
       1/1600 step (about 0.5 M steps).
     - (complex-stem mode: dual bench; CI time)
   * - R48
     - C1ON restored to VDDI cannot close the C1 switch while EN = 0, so C1 is not discharged
       through it then.
     - low
     - Open until the complex-stem mode is built: C1 holds 0 V at every change of its switch, and
       C1ON changes only while EN = 0.
     - (complex-stem mode: C1 switch bench)
   * - R49
     - The EN keeper is a latch: with EN undriven and 1 uA of board leakage from VDD, EN follows a
       VDD ramp and VDDI comes up (1.796 V at tt, ramps of 30 us to 1 ms); no floating-EN case
       ramped VDD.
     - medium
     - Open until the field board is built: a power-on level detector sets the keeper low while
       VDD rises. Until then the datasheet says the host must drive EN low from power-up.
     - (field board: VDDI through VDD ramps of 10 us to 10 ms, every corner); datasheet, Floating
       EN
   * - R50
     - Equal leads do not cancel: the unselected electrode floats behind its own resistor; 30 pF on
       each lead moved the 10 kOhm ratio by -1.91 points at tt (extracted), against the 0.29 % of
       the board budget.
     - medium
     - Open until the field board is built: the unselected electrode tied to CT; the budget
       rebuilt from runs.
     - (field board: 10 kOhm with leads on both pins, every corner; recorded leads run)
   * - R51
     - The board's clamps are 05v5 diodes to the macro's VDD; the kit's minesd pad has 11v0 diodes
       to VDDIO and VSSIO, so the pins are clamped only near VDDIO + 0.6 V.
     - medium
     - Open until the field board is built: the pad as drawn (VDDIO 3.3 V) and the macro's own
       diode pair to VDD and VSS on each pin. Until then the datasheet names the benches' pair as
       a stand-in.
     - (field board: every system row on the corrected board; DRC and LVS with the clamps);
       datasheet, Pads
   * - R52
     - Two project rows cannot fail: trig_vsph_frac follows from trig_vsph at 1.71 V, and
       ratio_200k_logic_low cannot move for its hazard, since SEL is restored to VDDI.
     - low
     - Open: each becomes a figure that moves with its case, or goes with its reason here.
     - (the sign-off configuration)
   * - R53
     - Two sizing reasons are wrong: the switch's high-threshold PMOS is not at its shortest
       allowed L at 0.25 um (the kit bins it from 0.15 um), and the header's L = 0.5 um does not
       set its leakage (junction-limited from 0.25 um).
     - low
     - Open: the comments give the true reason, or the devices are resized with their benches
       rerun.
     - (circuits/osavia_sw.spice, circuits/osavia_hdr.spice)
   * - R54
     - With the STEM lead in every reference window's timing capacitance, the slow extreme of the
       reference range (161,430 counts) ends a good reading on err_range with a 30 pF lead.
     - medium
     - Open until the field board is built: leads up to 100 pF each; the reference range's top
       at 181,800 counts.
     - (field board: logic bench, reference counts on both sides of the top; leads row at 100 pF)
   * - R55
     - The planned tie's lag takes about 4 R_tie C_L^2/(C0 + C_L) from every period: 1 kOhm with
       105 pF is -0.22 % at 10 kOhm ss_cold.
     - medium
     - Open until the field board is built: the tie at most 250 Ohm at ss_cold, with a budget
       term for its lag.
     - (field board: tie rows; leads row at 100 pF, every corner)
   * - R56
     - VDD ramps at the hdr bench's 5 ns step cost about 2 M steps a corner for a 10 ms ramp.
     - low
     - Open until the field board is built: the ramps in a deck of their own, the step capped at
       a two-thousandth of the ramp.
     - (field board: CI time)
   * - R57
     - An off tie may leak 60 nA within the switch's budget, across the selected resistor: -0.72 %
       at 200 kOhm, in no budget line.
     - medium
     - Open until the field board is built: tie leakage at most 5 nA at ff_hot, with its own
       budget line.
     - (field board: tie leakage row; board budget)
   * - R58
     - The plan's floating-EN row still asked for a passive pull-down, and the complex-stem mode's
       CB kept the board's clamp pair, which on the kit's pad goes to VDDIO.
     - low
     - Open: the floating-EN row is a keeper set low by the power-on detector; CB gets the
       macro's own diode pair.
     - (field board; complex-stem mode: C1 switch layout)
   * - R59
     - The mixed-signal logic bench's 1.71 V and 1.89 V cases never set the model's vnom, so they
       run other thresholds than they name (1.296/0.423 V for the 1.35/0.45 V case).
     - medium
     - Open: the deck passes vnom at the case's supply; each window's OSC frequency is checked
       against the threshold formula within 1.5 %.
     - (bench logic)
   * - R60
     - No bench sees a skip of one period: the RTL with SKIP = 1 passes the digital bench in both
       modes, and the mixed-signal bench takes its window from the RTL's own arm release.
     - medium
     - Open: lengthened first periods after each EN rise or SEL change in the digital bench,
       windows from the macro's own edges, a 100 pF STEM lead case, a planted one-period skip.
     - (logic benches; a logic fault)
   * - R61
     - The mixed-signal bench allows 2 counts a window, so a one-count bias in every window cannot
       fail it.
     - low
     - Open: expected counts from the clock's known edges; 1 count allowed only where an OSC edge
       falls within a few ns of a clock edge.
     - (bench logic)
   * - R62
     - doc/sequencer.md says a stem error ends the reading before the reference is counted; in the
       interleaved mode 7 of 8 reference windows run first (10.27 ms for a shorted stem).
     - low
     - Open: the document says so, or a per-block stem floor ends the reading at the first block.
     - (doc/sequencer.md; bench logic)

Block runs for R1, R2 and R3
----------------------------

Each command was run once on the schematic of the first circuit, on 2026-12-25, and the figures
are as it printed them. Redrawing the large devices with fewer, wider fingers moved them a little
(header 24.6 Ohm at ss_cold, switch NMOS leakage 0.0067 nA at ff_hot); the README's results table
has the present figures.

**R1, header** (benches/hdr.sp, EN through a kit buf_2 on a 1.71 V logic rail). Commands:
``signoff sim signoff/osavia.toml hdr --corner ss_cold`` and ``--corner ff_hot``.

=============================================  =======  ======  ================
figure                                         ss_cold  ff_hot  budget
=============================================  =======  ======  ================
ron_ohm (VDD - VDDI per mA, 1 mA drawn)        23.9     19.4    <= 30 at ss_cold
leak_na (EN low, VDDI at 0 V, transient)       0.013    0.050   <= 60 at ff_hot
tau_dis_us (C0 = 1 nF from 1.2 V)              0.78     0.70    <= 2
dis_leak_na (CT at 1.2 V, EN high)             0.0012   0.011   <= 2 at ff_hot
=============================================  =======  ======  ================

The leakage is three orders under the review's estimate, which read the hd Liberty's leakage of a
1 um high-threshold PMOS at ff, 100 C and 1.95 V. The kit's ngspice models at ff and 70 C give a
far smaller off current for this 500/0.5 um device, so on-resistance, not leakage, sizes the
header.

**R2, switch pair** (benches/sw.sp, each figure printed for both gates, which agree to four
digits). Commands: ``signoff sim signoff/osavia.toml sw --corner ss_cold`` and ``--corner ff_hot``.

=============================================  ===============  ===============  ================
figure                                         ss_cold          ff_hot           budget
=============================================  ===============  ===============  ================
ron_n_ohm (NMOS passing 0 V, 100 uA)           18.9             22.1             <= 35 at ss_cold
ron_p_ohm (PMOS passing VDD, 100 uA)           24.0             17.6             <= 35 at ss_cold
leak_n_na (DRV low, pad at 0.6 and 1.2 V)      0.0004..0.0009   0.30..0.77       <= 10 at ff_hot
leak_p_na (DRV high, pad at 0.6 and 1.2 V)     0.0005..0.0007   0.0003..0.0011   <= 60 at ff_hot
=============================================  ===============  ===============  ================

**R3, trigger** (benches/trig.sp, static points from an ideal source, OUT loaded by 30 fF), on
the two-finger trigger. Commands: ``signoff sim signoff/osavia.toml trig --corner tt`` (and
``ss_cold``, ``ff_hot``).

===============================================  =======  =======  =======  =========================
figure                                           tt       ss_cold  ff_hot   budget
===============================================  =======  =======  =======  =========================
vsph_v                                           1.2005   1.1339   1.2317   1.2 at tt, within 0.15 V
vspl_v                                           0.5930   0.5303   0.6621   0.6 at tt, within 0.15 V
hyst_v                                           0.6076   0.6037   0.5696   >= 0.45
vsph_frac                                        0.667    0.663    0.652    <= 0.80
delay up / down at 60 mV/us (ns)                 30 / 29  93 / 70  22 / 23  20 with the driver: missed
trigloop i_trig_ua                               14.1     8.0      21.2     <= 45 at tt
===============================================  =======  =======  =======  =========================

Jitter estimate and its transient check
---------------------------------------

The row's figure (bench jitter) is an estimate from .noise. At each threshold the fold is found
on an osavia_afe instance by an ideal-source ramp from the approach side, t_d comes from a
noiseless ramp at the corner's own 200 kOhm slew, a second instance is held 0.05 mV before the
fold through 200 kOhm and 1 nF, and the .noise output at its core node N is integrated from 50 Hz
to B = 1/(4 t_d) and divided by the gain CT->N at 50 Hz. Both instances are the macro, so on
signoff's run the figure comes from the extraction. On the schematic (two-finger trigger) the deck
printed:

==========================================  ===============  ===============  ===============
figure                                      tt               ss_cold          ff_hot
==========================================  ===============  ===============  ===============
fold VSPH / VSPL (V)                        1.1998 / 0.5931  1.1327 / 0.5307  1.2310 / 0.6621
t_d up / down (ns)                          89.0 / 81.8      290.9 / 202.1    62.0 / 63.6
B up / down (MHz)                           2.81 / 3.06      0.86 / 1.24      4.03 / 3.93
gain CT->N up / down (V/V)                  25.7 / 33.8      22.2 / 26.5      35.0 / 48.3
sigma up / down (mV)                        0.104 / 0.066    0.100 / 0.077    0.108 / 0.061
period_jitter_pct                           0.0219           0.0228           0.0233
period_jitter_5mv_pct (first method)        0.122            0.163            0.112
==========================================  ===============  ===============  ===============

The seeded transient (``make jitter-tran``, bench jitter_tran, trigger alone with its estimated
wire loads, seed 1, 100 crossings a threshold in 2 us windows from the held state) injects at N a
trrandom current of the white density that .noise gives at the hold and adds the flicker part
quasi-statically. It took about 3 CPU-minutes a corner.

==========  =========================  =====================  ======================  =====
corner      spread up / down (ns)      transient period (%)   .noise period (%)       ratio
==========  =========================  =====================  ======================  =====
tt          27.95 / 24.37              0.0256                 0.0219                  1.17
ss_cold     40.00 / 33.40              0.0292                 0.0228                  1.28
ff_hot      27.51 / 18.35              0.0275                 0.0232                  1.18
==========  =========================  =====================  ======================  =====

The two do not agree within the transient's sampling error (about 7 %): the transient reads 17
to 28 % higher. We looked for the cause before going on. The injected noise is the right size
(2 mV before the fold the transient's rms at N was 1.698 mV against 1.688 mV from the ac
response). With the injected current scaled to a tenth the crossings stay linear, and the white
spread is still 1.32 to 1.47 times the band-limited estimate, on this trigger and on the first one
alike. So the crossing responds to noise up to about twice B = 1/(4 t_d): with B = 1/(2 t_d) the
.noise figure reads 0.0251, 0.0258 and 0.0263 %, within 2 and 4 % of the transient at tt and
ff_hot and 13 % under it at ss_cold. The X-side noise that the transient leaves out (R23) would
make it read low, not high. The row keeps the specified band, and the larger, transient figure
still meets the 0.05 % limit with 42 % margin at its worst corner (ss_cold).

Sizing attempts for the jitter margin (J3, R13, R17), trigger current from bench trigloop and
ratio_10k at ss_cold on the schematic with the trigger's wire loads:

============================================  ==========================  ============  =========
trigger                                       jitter % tt / ss / ff       ratio_10k ss  i_trig tt
============================================  ==========================  ============  =========
first circuit, one finger each                0.0337 / 0.0323 / 0.0384    1.79 %        7.1 uA
attempt 1: two fingers of each of M1..M6      0.0246 / 0.0243 / 0.0265    1.59 %        14.3 uA
attempt 2 (kept): M1 as four strings of two   0.0219 / 0.0228 / 0.0233    1.61 %        14.1 uA
============================================  ==========================  ============  =========

The first circuit's figures in this table come from an earlier state of the revised deck (2 ns
steps for t_d, B rounded to the sweep's grid). One finger met the row but left only about 15 %
margin on the transient's figure. Flicker of M1 and M3 is about 70 % of the noise power at VSPH;
M1's gate sits on CT, so four strings of two in series quadruple its gate area at the same W/L,
while a larger M3 would load N.

Recorded runs
-------------

``make recorded`` (scripts/recorded.py) runs the crossings and the recorded cases below, two
``signoff sim`` runs at a time, one thread each, and writes its table to build/recorded. Each case
is one deck with one fault parameter whose neutral value gives the same deck without the fault,
so each figure stands beside its own no-fault figure. The figures below are from the schematic of
the first circuit (the single-finger trigger, before the layout key), run on 2026-12-25 in about
61 CPU-minutes. Commands are ``signoff sim signoff/osavia.toml BENCH --corner C --samples 0 --at ...``.

===========  =================================================  =======  ==========================  =================
case         bench and setting                                  corner   figure with the fault       without
===========  =================================================  =======  ==========================  =================
R4           rec_pad, rpad=150, 10 kOhm                         tt       err_pct 2.186 %             0.864 %
R4           rec_pad, rpad=150, 10 kOhm                         ss_cold  err_pct 3.133 %             1.794 %
R4           rec_pad, rpad=150, 10 kOhm                         ff_hot   err_pct 2.104 %             0.717 %
R5           rec_supply_clock, iseq=4e-3, 10 kOhm               tt       err_pct 0.8594 %            0.8559 %
R5           rec_supply_clock, iseq=4e-3, 100 kOhm              tt       err_pct 0.0093 %            -0.0010 %
R7           rec_short, tie=1 (STEM to CT)                      ss_cold  4.41 MHz, 3.05 mA, 6.3 mA   65.7 kHz at 10 kOhm
R7           rec_short, tie=1 (STEM to CT)                      ff_hot   9.37 MHz, 5.15 mA, 10.5 mA  79.2 kHz at 10 kOhm
R7           rec_short, tie=2 (STEM to VSS)                     ss_cold  no oscillation, 8.6 mA
R7           rec_short, tie=2 (STEM to VSS)                     ff_hot   no oscillation, 14.1 mA
R9           rec_step, dvsup=+10e-3 / -10e-3, 10 kOhm           tt       0.8786 % / 0.8448 %         0.8626 %
R9           rec_step, dvsup=+10e-3 / -10e-3, 200 kOhm          tt       -0.0443 % / -0.0769 %       -0.0580 %
R10          rec_lead, clead=30e-12, 10 kOhm / 200 kOhm         tt       -1.978 % / -2.643 %         0.864 % / -0.057 %
R10          rec_lead, clead=30e-12, 10 kOhm / 200 kOhm         ss_cold  -1.056 % / -2.754 %         1.794 % / -0.180 %
===========  =================================================  =======  ==========================  =================

For R7 the figures are the loop's frequency, the macro's mean and peak supply current; the
no-fault run is ``--at tie=0 --at tset=30e-6 --at twin=120e-6``.

- **R4.** 150 Ohm in series with STEM and REF costs 1.32 to 1.39 points at 10 kOhm, as estimated,
  and takes ss_cold over the 3 % limit (3.13 %). STEM, REF and CT stay on direct analog pads.
- **R5.** A 4 mA, 1 ns current pulse at each rising edge of a 10 MHz clock, through the fixture's
  shared 1 Ohm supply path with VSS ideal, gives 3.96 mV peak-to-peak on VDD and 3.1 mV on VDDI,
  and moves the ratio by 0.0035 points at 10 kOhm and 0.010 at 100 kOhm (0.0009 and
  0.0026 %/mV of ripple). That is about a hundred times under the review's 0.15..0.22 %/mV. The
  1 ns pulse is short against the trigger's 30 to 160 ns regeneration. Run again on the extraction
  with the two-finger trigger (``--at iseq=4e-3 --at lpkg=0`` against ``--at iseq=0``), the ripple
  is 3.83 mV on VDD and 0.7 mV on VDDI, and the ratio moves by -0.022 points at 10 kOhm (0.8198
  against 0.8416 %) and +0.0045 points at 100 kOhm (-0.0002 against -0.0047 %), 0.0057 and
  0.0012 %/mV. Those two reference runs were made with an earlier form of the deck whose
  package-drop source (a B-source derivative) carried zero current at lpkg = 0. With a package
  inductance of 1 nH carrying the sequencer's current (``--at lpkg=1e-9``), whose drop enters as
  an equivalent current through the 1 Ohm, the first form stopped with a time step too small and
  the present form did not finish within signoff's 30-minute run limit at either stem. A second
  attempt ran on the schematic (``--schematic``) with the bench's limit raised to 120 minutes, at
  10 kOhm, tt: ``signoff sim signoff/osavia.toml rec_supply_clock --corner tt --schematic --samples 0
  --at rstem=10e3 --at lpkg=1e-9`` finished in about 26 minutes with VDD ripple of 22.3 mV
  peak-to-peak (2.0 mV on VDDI) and err_pct 0.6730 %, against 0.6670 % with ``--at iseq=0``: +0.006
  points, 0.0003 %/mV of VDD ripple. The 100 kOhm stem and the extraction were not run with the
  inductance, and VSS bounce is not modelled (the fixture's VSS is ideal); the macro's VDD stays
  its own pin.
- **R7.** With STEM tied to CT the loop runs at 4.4 and 9.4 MHz, inside the sequencer bench's
  planned 2..16 MHz sweep. The switch's high-threshold PMOS saturates at 4 to 14 mA, so the
  short-circuit current stays under the 25 mA that the drive path's metal is sized for. STEM tied to
  VSS stops the loop and draws a steady 8.6 to 14.1 mA until the sequencer's timeout.
- **R9.** A 10 mV step of VDD at SEL's fall moves the ratio by 0.014 to 0.019 points
  (0.0014..0.0019 %/mV), thirty to sixty times under the review's estimate: the crossings show VSPH
  tracking 0.60..0.64 V/V of the supply against 0.67 for a ratiometric threshold, and the
  trigger's delay partly offsets the rest.
- **R10.** 30 pF more on STEM moves the ratio by -2.84 and -2.59 points at tt (-0.086..-0.095 %/pF),
  as estimated. The datasheet asks for each lead under 3 pF to ground; equal leads do not cancel
  (R50).

Capacitance across the stem (R25)
---------------------------------

``python3 scripts/recorded.py R25`` ran bench rec_cx (benches/rec_cx.sp: the board of every system
bench with a capacitor from STEM to CT, 47 kOhm, 16 periods of each channel) on the extraction of
the macro with its guard rings and the board with its pad clamps, on 2026-12-26: 8 runs, 10.2
CPU-minutes. Each run stands beside the same deck with ``--at c_across=0``. Commands are
``signoff sim signoff/osavia.toml rec_cx --corner C --samples 0 -j 1 --at c_across=X``.

==========  =======  ===============  ===============  ==============  ========
c_across    corner   err_pct          without          shift           per pF
==========  =======  ===============  ===============  ==============  ========
10 pF       tt       -1.0214 %        0.1033 %         -1.125 points   -0.1125
22 pF       tt       -2.4085 %        0.1033 %         -2.512 points   -0.1142
47 pF       tt       -5.4422 %        0.1033 %         -5.546 points   -0.1180
22 pF       ss_cold  -1.9452 %        0.2848 %         -2.230 points   -0.1014
22 pF       ff_hot   -3.1867 %        0.0688 %         -3.256 points   -0.1480
==========  =======  ===============  ===============  ==============  ========

At tt the shift follows the analysis (-1.16 Cx/C0, -0.116 %/pF) within 3 %. It is smaller at
ss_cold (1.71 V) and larger at ff_hot (1.89 V), where the step VDD Cx/(C0 + Cx) is larger and the
thresholds sit lower. The datasheet's board budget takes 0.15 %/pF on a 2 pF difference between
the stem's lead and Rref's identical lead.

Crossings
---------

Each block's shortest bench (trig, trigloop, drv, sw, hdr, buf) was run once at the crossings
that the specification's ranges allow, by ``make recorded`` (``python3 scripts/recorded.py
crossings``), on the schematic of the first circuit. Supply and temperature are set with one
``--at`` flag each (``--corner ss_cold --at vdd=1.71 --at temp=70``). ``signoff sim`` sets no
corner's res and cap from the command line, so the passives-against-transistors crossings run from
a scratch configuration that the script writes into build/recorded (it includes
signoff/osavia.toml and adds the corners ss_rc_low and ff_rc_high). Their figures equal those of
ss_cold and ff_hot to every printed digit, since no block holds a kit resistor or capacitor.

=====================  ==============  ==============  ===============  ===============  ===========  ===========
figure                 ss 1.71 V 70 C  ff 1.71 V 70 C  ss 1.89 V -20 C  ff 1.89 V -20 C  tt -20 C     tt 70 C
=====================  ==============  ==============  ===============  ===============  ===========  ===========
trig vsph (V)          1.136           1.120           1.249            1.255            1.203        1.191
trig vspl (V)          0.563           0.609           0.575            0.623            0.574        0.611
trig hyst (V)          0.574           0.512           0.674            0.633            0.629        0.580
trigloop period (us)   66.4            58.6            71.0             66.0             69.3         63.5
trigloop current (uA)  4.3             8.0             6.2              11.4             7.2          7.1
drv_rout, worst (Ohm)  26.1            23.5            22.5             18.9             21.8         22.4
sw ron n / p (Ohm)     24.2 / 24.6     23.3 / 20.4     17.3 / 19.8      12.5 / 16.9      16.0 / 19.8  21.5 / 20.6
sw leak n, worst (nA)  0.124           0.768           0.0007           0.0034           0.0012       0.283
sw leak p, worst (nA)  0.0008          0.0008          0.0007           0.0007           0.0006       0.0006
hdr ron (Ohm)          26.7            23.4            18.9             16.4             19.5         22.5
hdr leak (nA)          0.016           0.018           0.041            0.047            0.025        0.028
hdr tau_dis (us)       0.97            0.85            0.62             0.55             0.64         0.82
buf high (V)           1.71            1.71            1.89             1.89             1.8          1.8
buf disabled (nA)      0.002           0.020           0.002            0.002            0.002        0.005
=====================  ==============  ==============  ===============  ===============  ===========  ===========

Every block works at every crossing and every project block row is met. The smallest margins are
the header at 26.7 of 30 Ohm and the driver at 26.1 of 35 Ohm (ss, 1.71 V, 70 C), and the
hysteresis at 0.512 V against 0.45 V (ff, 1.71 V, 70 C).
The trigger figures in this table are from the first, single-finger trigger. The two-finger
trigger was run again at the same crossings (``python3 scripts/recorded.py trig trigloop``, 22
runs, 11.4 CPU-minutes), with every trigger row met:

=====================================  ==============  ==============  ===============  ===============  ========  =======
figure                                 ss 1.71 V 70 C  ff 1.71 V 70 C  ss 1.89 V -20 C  ff 1.89 V -20 C  tt -20 C  tt 70 C
=====================================  ==============  ==============  ===============  ===============  ========  =======
trig vsph (V)                          1.139           1.123           1.249            1.255            1.203     1.195
trig vspl (V)                          0.563           0.609           0.575            0.623            0.573     0.611
trig hyst (V)                          0.576           0.514           0.674            0.633            0.630     0.584
delay up / down at 60 mV/us (ns)       44 / 42         25 / 26         56 / 44          23 / 22          36 / 33   29 / 29
trigloop period (us)                   66.7            58.9            70.9             65.9             69.3      63.8
trigloop current (uA)                  8.5             15.6            12.3             22.7             14.3      14.0
=====================================  ==============  ==============  ===============  ===============  ========  =======

The passives' crossings again equal ss_cold and ff_hot.

Second review of the plan
-------------------------

**P1, reference range.** Thresholds within their 0.15 V budget at 1.71..1.89 V give a reference
period of 0.75..1.47 of nominal at nominal C0, and with C0 at +-5 % about 0.71..1.80, so the
plan's 0.8..1.25 window rejects parts whose analog rows pass. The rule (0.65..1.85 of the nominal
88,700 counts, err_range = 0 for a good reading at each corner's thresholds) is in
doc/sequencer.md. For scale, the first circuit's reference periods were 1.023 of the nominal
138.6 us at tt, 1.078 at ss_cold and 0.903 at ff_hot (benches/ratio.sp at 10 kOhm).

**P2, SEL from a low logic rail.** osavia_sw buffers SEL with two inverters on VDDI
(SEL -> SELB -> SELI), so both gates' controls swing the full VDDI whatever SEL's high level. The
case's magnitude was not borne out by the kit's models: the 280/0.25 um high-threshold PMOS leaks
about 1 pA at ff_hot with its gate at VDDI, and with SEL from a 1.71 V rail at VDD = 1.89 V
(``signoff sim signoff/osavia.toml sw --corner ff_hot --at vlogic=1.71``) the leakage figures do
not change. The case is kept as the project row ratio_200k_logic_low.

**P3, timeout shorter than the window.** The default reference window is 88,700 clk, so a 2^15
timeout would end every default reading with err_timeout. The rule (skip states 2^15 clk,
counting windows 2^19 clk) and its test are in doc/sequencer.md.
