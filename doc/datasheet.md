# Osavia datasheet

Osavia is a ratiometric stem-impedance-to-frequency front end on SKY130 for agricultural sensor
nodes. The analog macro osavia_afe closes a relaxation loop, a Dokic Schmitt trigger and a
two-inverter driver, through the plant's stem electrodes or through an off-chip reference resistor
onto one shared off-chip 1 nF capacitor. The sequencer osavia_seq counts a 10 MHz clock over 64
periods of each channel, and the host computes

    Rstem = Rref * cnt_stem / cnt_ref

The capacitor, the trigger's thresholds and most of its delay are common to both channels and
cancel in the ratio, so the ratio holds within 3 % from 10 to 200 kOhm at every corner, with no
trim. A reading of a 47 kOhm stem takes about 14 ms. The loop follows "Preliminary Steps Towards a
Low Power Integrated Circuit for AgriTech: a Relaxation Oscillator for Stem Impedance Monitoring"
(ISCAS 2025), section II; the reference channel on the shared capacitor is Osavia's own.

Use: connect the stem electrodes between STEM and CT, a 100 kOhm resistor between REF and CT, and
C0 from CT to ground (application notes below); feed the macro its own 1.8 V supply; let the
sequencer run a reading on a start pulse and read the two counts and the flags when done rises.

Where each figure comes from is said beside it: the *extraction* is the capacitance-only
extraction of the drawn macro (layout/osavia_afe.tcl), the *schematic* is the hand-written SPICE
of a leaf, the *model* is the Verilog-A model (model/osavia_afe.va, doc/model.md), and the *flow*
is the sequencer routed by the stock OpenROAD flow. Runs are named by their command, from the
project's root.

## osavia_afe ports

| port | direction | level | meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.71..1.89 V | the macro's own analog supply pin, not shared with the sequencer's logic rail |
| EN | in | logic | 1 runs the oscillator; 0 powers it down (header off) and discharges CT |
| SEL | in | logic | 1 drives the stem (STEM), 0 the reference (REF) |
| OSC | out | logic on VDD | in phase with the drive; its rising edge starts a charging half; high while EN = 0 |
| STEM, REF | out | 0..VDD | drive pads to the stem electrode and to Rref; direct analog pads, metal for 25 mA |
| CT | in | 0..VDD | timing node: C0, the stem's return and Rref's return |

Macro: 98.5 x 310.2 um (30,552 um2), one flat cell drawn in Magic from the kit's device
generators, DRC and LVS clean (`signoff run signoff/osavia_afe.toml`).

![Layout of osavia_afe](osavia_afe_layout.png)

## Electrical characteristics

Every row of the specification, the project's own rows for block budgets and review cases
(marked "(project)"), and the drawn macro's row. "Worst" is the figure nearest its limit over the
corners in "where": tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, kit resistors and capacitors
high) and ff_hot (ff, 1.89 V, 70 C, low). The logic rows run the RTL in Icarus, where no analog
corner applies; the flow rows time the routed sequencer at the stock flow's slow and fast Liberty
corners (below). The whole bench runs one default reading of the sequencer's RTL around the
extracted macro and takes the ratio of its counts. The model row compares the model's loop with
the extracted macro's at 10, 100 and 200 kOhm, with the model fitted from the leaves' block
benches on their schematics at the same corner. ratio_mismatch draws its 30 samples on the
extraction, where the specification asks for the schematic. The 200 kOhm power is a stretch
target, missed, and the jitter row is an estimate from .noise (doc/design_review.rst).

<!-- results table: begin -->
Written by scripts/results_tables.py from the spec tables of CI's run on a fresh clone (bash .ci/run, commit 25c003f, 2026-12-26, 23.7 minutes on 8 cores; both configurations SIGNOFF PASS, the locked limits compared) (build/signoff/NAME/spec/table.md of each configuration); not edited by hand.

| row | parameter | limit | worst | unit | where | status | from | bench |
|---|---|---|---|---|---|---|---|---|
| function_tt | Whole circuit: count-ratio error against the resistance ratio, typical | at least -3, at most 3 | 0.13259 | % | tt | met | extraction, RTL in Icarus (d_cosim) | whole (osavia) |
| function | Whole circuit: count-ratio error against the resistance ratio, every corner | at least -3, at most 3 | 0.30154 | % | ss_cold | met | extraction, RTL in Icarus (d_cosim) | whole (osavia) |
| ratio_10k | Stem-to-reference period ratio error at 10 kOhm, no trim | at least -3, at most 3 | 1.7509 | % | ss_cold rstem=10000.0 | met | extraction | ratio (osavia) |
| ratio_200k | Stem-to-reference period ratio error at 200 kOhm, no trim | at least -3, at most 3 | -0.16698 | % | ss_cold rstem=200000.0 | met | extraction | ratio (osavia) |
| ratio_mismatch | Ratio shift over mismatch at 10 kOhm: 3 sigma of 30 fixed-seed samples at most 0.3% | at most 0.1 | 0.0094455 | % | tt rstem=10000.0, sigma of 30 samples | met | extraction | ratio (osavia) |
| duty | Duty cycle of the drive, both channels | at least 35, at most 65 | 48.532 | % | ss_cold rstem=200000.0 | met | extraction | ratio (osavia) |
| jitter | Period jitter at 200 kOhm, rms, estimated from .noise of the trigger held before switching over input slew | at most 0.05 | 0.024034 | % | ff_hot | met | extraction | jitter (osavia) |
| startup | First oscillation edge after enable at 200 kOhm | at most 400 | 222.27 | us | tt | met | extraction | startup (osavia) |
| power_10k | Supply power with the stem at 10 kOhm | at most 180 | 104.19 | uW | tt rstem=10000.0 | met | extraction | power (osavia) |
| power_200k | Supply power with the stem at 200 kOhm (stretch) | at most 15 | 29.241 | uW | tt rstem=200000.0 | missed (stretch) | extraction | power (osavia) |
| off_current | Disabled supply current | at most 100 | 0.16119 | nA | ff_hot | met | extraction | idle (osavia) |
| model | Verilog-A model period against the transistors, same corner | at least -2, at most 2 | -0.19857 | % | ss_cold | met on the schematic | model against the extraction | model (osavia) |
| logic_bench | Sequencer self-checking bench around the model: failed checks | at most 0 | 0 |  | Icarus, no analog corner | met | RTL in Icarus | logic (osavia) |
| logic_reset | Sequencer reset test: outputs unknown after reset | at most 0 | 0 |  | Icarus, no analog corner | met | RTL in Icarus | logic (osavia) |
| flow_setup | Sequencer worst setup slack, slow and fast, 5% derate | at least 0 | 45.54 | ns | slow and fast Liberty corners | met | flow (routed sequencer) | flow (osavia) |
| flow_hold | Sequencer worst hold slack, slow and fast, 5% derate | at least 0 | 0.041042 | ns | slow and fast Liberty corners | met | flow (routed sequencer) | flow (osavia) |
| flow_route | Sequencer routed with no violation: DRC and antenna violations after routing | at most 0 | 0 |  | slow and fast Liberty corners | met | flow (routed sequencer) | flow (osavia) |
| hdr_ron (project) | Header on-resistance, VDD to VDDI | at most 30 | 24.565 | Ohm | ss_cold | met on the schematic | schematic | hdr (osavia) |
| hdr_leak (project) | Header leakage with the full supply across, EN low | at most 60 | 0.043536 | nA | ff_hot | met on the schematic | schematic | hdr (osavia) |
| hdr_discharge (project) | CT discharge time constant with C0 = 1 nF after EN falls | at most 2 | 0.78333 | us | ss_cold | met on the schematic | schematic | hdr (osavia) |
| hdr_en_float (project) | VDDI with EN left floating (its buffer's rail at 0 V, or the pin released) against 1 uA of board leakage from VDD | at most 50 | 0.002367 | mV | ff_hot | met on the schematic | schematic | hdr (osavia) |
| hdr_keeper (project) | Current into EN driven high at the logic rail's low end (the EN keeper off) | at most 1000 | 2.0931 | pA | ff_hot | met on the schematic | schematic | hdr (osavia) |
| sw_ron_n (project) | Switch NMOS on-resistance passing 0 V, each gate | at most 35 | 18.665 | Ohm | ss_cold | met on the schematic | schematic | sw (osavia) |
| sw_ron_p (project) | Switch PMOS on-resistance passing VDD, each gate | at most 35 | 23.412 | Ohm | ss_cold | met on the schematic | schematic | sw (osavia) |
| sw_leak_p (project) | Unselected gate leakage, PMOS (DRV high), pad at 0.6 and 1.2 V, each gate | at most 60 | 0.017211 | nA | ff_hot | met on the schematic | schematic | sw (osavia) |
| sw_leak_n (project) | Unselected gate leakage, NMOS (DRV low), pad at 0.6 and 1.2 V, each gate | at most 10 | 0.0066911 | nA | ff_hot | met on the schematic | schematic | sw (osavia) |
| drv_rout (project) | Driver output resistance, up and down | at most 35 | 25.018 | Ohm | ss_cold | met on the schematic | schematic | drv (osavia) |
| trig_hyst (project) | Trigger hysteresis VSPH - VSPL | at least 0.45 | 0.56958 | V | ff_hot | met on the schematic | schematic | trig (osavia) |
| trig_vsph (project) | Trigger upper switching point, 1.2 V within 0.15 V | at least 1.05, at most 1.35 | 1.1339 | V | ss_cold | met on the schematic | schematic | trig (osavia) |
| trig_vsph_frac (project) | Trigger upper switching point over the supply (first edge within 400 us) | at most 0.8 | 0.66697 |  | tt | met on the schematic | schematic | trig (osavia) |
| trig_vspl (project) | Trigger lower switching point, 0.6 V within 0.15 V | at least 0.45, at most 0.75 | 0.53025 | V | ss_cold | met on the schematic | schematic | trig (osavia) |
| ratio_200k_logic_low (project) | Ratio error at 200 kOhm with EN and SEL driven from a 1.71 V logic rail | at least -3, at most 3 | -0.05569 | % | ff_hot rstem=200000.0 vlogic=1.71 | met | extraction | ratio (osavia) |
| logic_digital (project) | Sequencer digital readings with an ideal oscillator: failed checks | at most 0 | 0 |  | Icarus, no analog corner | met | RTL in Icarus | logic (osavia) |
| vddi_dip (project) | VDDI dip at a rising DRV edge into the 5 pF STEM pad, 10 kOhm stem | at most 120 | 67.644 | mV | ff_hot | met | extraction | vddi_dip (osavia_afe) |
<!-- results table: end -->

## osavia_seq: ports and timing

The sequencer is synthesisable SystemVerilog (rtl/osavia_seq.sv); doc/sequencer.md describes it
in full.

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | count clock, 10 MHz, free-running |
| rst_n | in | 1 | reset, active low; asserts asynchronously, released through two flops |
| start | in | 1 | a rising edge after the reset's release starts a reading; high for at least two clk periods; ignored while busy |
| osc | in | 1 | OSC of osavia_afe |
| en, sel | out | 1 each | EN and SEL of osavia_afe |
| busy | out | 1 | high from the start taken (3 to 4 clk after start rises) to the end of the reading |
| done | out | 1 | high from the end of a reading to the next start taken |
| cnt_stem, cnt_ref | out | 20 each | clk cycles over 64 periods of each channel (887 counts a kOhm at the nominal period) |
| err_timeout | out | 1 | the reading ended on a timeout |
| err_range | out | 1 | the reading ended on a count out of range |
| err_chan | out | 1 | channel of the error: 1 stem, 0 reference |

Timing of a reading (default mode):

| phase | EN | SEL | length |
|---|---|---|---|
| discharge wait | 0 | 0 | 200 clk (20 us) |
| stem skip | 1 | 1 | the start-up period and two periods (timeout 2^15 clk, 3.28 ms) |
| stem window | 1 | 1 | 64 periods (timeout 2^19 clk, 52.4 ms) |
| reference skip | 1 | 0 | two periods (timeout 2^15 clk) |
| reference window | 1 | 0 | 64 periods (timeout 2^19 clk) |
| end | 0 | 0 | done = 1, counts and flags held until the next start |

EN is high for 10.2 ms at 10 kOhm and 13.7 ms at 47 kOhm (digital bench, nominal thresholds). A
count is within one count of 64 T / 100 ns for an OSC period T. The parameter INTERLEAVE = 1 runs
8 blocks of 8 stem and 8 reference periods instead, each half with its own skip, so that a slow
supply drift becomes common to both channels.

| error | flag | err_chan |
|---|---|---|
| no window start within 2^15 clk (open stem or Rref, loop stopped, stem above about 720 kOhm) | err_timeout | that channel |
| no window end within 2^19 clk (stem above about 590 kOhm) | err_timeout | that channel |
| stem count below 887 (1 kOhm, a shorted stem) or saturated | err_range | 1 |
| reference count outside 57,655..164,095 (0.65..1.85 of 88,700) | err_range | 0 |
| OSC stopped inside a channel: no change of the period counter's lowest bit for 2^15 clk (3.28 ms), EN high | err_timeout | the channel in use |
| an unreachable state code (6 or 7) | err_timeout and err_range | 0 |

Every error ends the reading with EN = 0, done = 1, busy = 0, and the sequencer returns to idle.
A start held high through reset, or seen at one clk edge only, is not taken. Idle registers are
clock-gated.

Sequencer implementation (bench flow: `python3 flow/run.py` through the kit's stock OpenROAD
flow on sky130hd, 10 MHz, a 5 % derate; figures of the routed block from CI's run of bench flow on
2026-12-26, commit 25c003f; the run of e704a10 gave the same figures):

| figure | slow corner (ss, 100 C, 1.60 V) | fast corner (ff, -40 C, 1.95 V) |
|---|---|---|
| worst setup slack at 10 MHz, 5 % derate | 45.54 ns | 48.54 ns |
| worst hold slack | 0.137 ns | 0.041 ns |
| power at 10 MHz, every clock running (an upper bound) | 132 uW | 186 uW |
| leakage | 4.45 uW | 0.203 uW |

764 cells (111 flops and latches) on 6,651 um2, routed with no router DRC or antenna violation and
no KLayout DRC error. The power is OpenSTA's vectorless estimate with every clock running at its
constraint (the gated ones, and OSC at 20 MHz), not the activity of a reading; no idle figure was
made (doc/design-notes.md). With the watchdog, the four-flop start detector and the state clock
that runs in every state but IDLE, this bound rose from 70.8 and 97.5 uW (657 cells, 95 flops; CI's
run of commit 583e2ff); at the slow corner it splits into 51.3 uW of clock tree, 44.6 uW of flops
and 36.6 uW of other logic. How much each change adds was not measured.

## Typical curves

![Ratio error against the stem](ratio_error.png)

Ratio error from 5 kOhm to 1 MOhm at the three corners: lines from the model fitted at each
corner (`make model-records`), points from the extracted macro (10 and 200 kOhm: rows ratio_10k and
ratio_200k; 47 kOhm: row function, from the sequencer's counts of one default reading; 5 kOhm:
`make datasheet-data`). The dashed line marks the sequencer's window timeout at the nominal period
(2^19 clk over 64 periods of 1.386 R C0, 591 kOhm): above it a reading ends on err_timeout. With
the extracted periods of the whole bench (1.081 times nominal at ss_cold, 0.908 at ff_hot) the
timeout falls at about 547 kOhm at ss_cold and 651 kOhm at ff_hot; the model's lines above it show
the loop, not a reading.
Below 10 kOhm the series resistance of the drive path weighs more: 5 kOhm reads 3.11 % at ss_cold
(extracted), outside the specified range. Above 200 kOhm the model stays within -0.17 % up to
1 MOhm; no transistor point was run there.

![Supply power against the stem](supply_power.png)

Supply power of the macro's VDD with the stem selected, tt: points from the extracted macro
(`make datasheet-data`, bench power), line from the model (`make model-records`). The floor of
about 26 uW is the trigger's 14 uA; the rest is C0 (VSPH - VSPL) VDD f and the driver.

![Start-up at 200 kOhm](startup.png)

Start-up at 200 kOhm, tt, extracted (`make datasheet-data`, bench startup): EN rises at 2 us, CT
charges from 0 V through the stem, and the first falling drive edge comes 222 us after EN (limit
400 us).

## Application notes

**C0.** 1 nF, C0G (NP0) dielectric, from CT to the ground plane beside the pin. Its value cancels
in the ratio; it sets the counts (887 a kOhm at 1 nF) and the reading time. The sequencer's range
limits allow C0 within +-5 % together with the trigger's allowed thresholds, the supply and Rref
within 1 % (doc/sequencer.md, rule 2). X7R or other high-k dielectrics change with voltage and
show dielectric absorption, which does not cancel between the channels: use C0G.

**Rref.** 100 kOhm, 0.1 % thin film with a low temperature coefficient, between REF and CT. The
reading is Rstem = Rref * cnt_stem / cnt_ref, so Rref's tolerance and drift add directly to the
3 % of the ratio. The sequencer flags a reference count outside 57,655..164,095 (err_range, err_chan
= 0): an Rref that is open, shorted or far off its value. That window is set from the allowed
spread (doc/sequencer.md): at its slow extreme (1.71 V, VSPH 1.35 V and VSPL 0.45 V, C0 +5 %,
Rref +1 %) the threshold formula gives 1.799 times the nominal period, 159,560 counts. The
extracted loop at ss_cold runs 1.17 % longer than the formula at its own switching points
(reference period 149.42 us against 147.69 us from VSPH 1.1339 V and VSPL 0.5303 V; recorded run
R25's run without Cx and rows trig_vsph and trig_vspl), so a part at that extreme would read about
161,430 counts, 1.6 % inside 164,095. Place Rref at the far end of a lead identical to the stem's
(below, capacitance across the stem).

**Pads.** STEM, REF and CT are direct analog pads: no series resistor, and one small diode pair
on each. The macro assumes the kit's sky130_ef_io__analog_minesd_pad, a metal 5 strap from pad to
core; on its core strap the pad puts a pw2nd_11v0 diode to VSSIO and a pd2nw_11v0 diode to VDDIO,
50 um2 each (sky130_ef_io__analog.spice in the kit's sky130_fd_io library), so the pins are
clamped only near VDDIO + 0.6 V, not near the macro's VDD. The benches model a 05v5 pair of the
same area in its place, a pw2nd to VSS and a pd2nw to the macro's VDD on each pin
(benches/board.inc, the kit's _esd models, 50 um2 and 104 um of edge), so that pair's capacitance
and its leakage at 70 C are in every system row.

| pin | pad | series resistance | clamp | benches' clamp pair: capacitance | benches' clamp pair: leakage, 70 C |
|---|---|---|---|---|---|
| STEM, REF, CT | sky130_ef_io__analog_minesd_pad | metal 5 strap, under 0.01 Ohm | pad: pw2nd_11v0 to VSSIO, pd2nw_11v0 to VDDIO, 50 um2 each; benches: pw2nd_05v5 to VSS, pd2nw_05v5 to VDD, 50 um2 each | 0.11 to 0.14 pF at 0.6 and 1.2 V | about 20 pA a diode reverse-biased (ff_hot) |

The benches' pair's figures are from operating-point and AC runs of the board's diodes (ff_hot,
tt and ss_cold); with that pair the disabled current reads about 0.16 nA at ff_hot against
0.10 nA without, its pd2nw diodes' leakage to VDD. The kit's GPIO analog path does not fit: with
150 Ohm in series on STEM and REF the recorded run R4 read 3.13 % at 10 kOhm at ss_cold
(schematic, first trigger; doc/design_review.rst).

**Floating EN.** EN has an internal keeper, a weak NMOS from EN to VSS gated by the EN
inverter's output. Once EN has been driven low, a released EN pin, or EN whose buffer's rail is
switched off, stays low and keeps VDDI off: VDDI reads 2 uV with 1 uA of board leakage from VDD
into the pin (row hdr_en_float, every corner). The keeper is not set at power-up. An EN pin left
undriven while VDD ramps, with leakage from VDD into it, rises with VDD and turns the macro on, so
the host must drive EN low from power-up. Driven high, EN carries about 2 pA (row hdr_keeper); a
driver raising EN meets about 5 uA until the inverter flips. SEL acts only while EN is high.

**Board budget.** The ratio's 3 % holds on a board that keeps the rules of this table. Each term
is the largest magnitude that its rule allows at any corner, and the terms are added with no sign
taken for granted.

| term | board rule | 10 kOhm | 200 kOhm | from |
|---|---|---|---|---|
| the macro on the board (5 pF pads, clamps, 1 Ohm supply path), extracted | | 1.75 % (ss_cold) | 0.17 % (ss_cold) | rows ratio_10k, ratio_200k |
| pad and route resistance | each of STEM and REF under 20 Ohm | 0.20 % | 0.02 % | R/Rstem and R/Rref |
| lead capacitance to ground | each of the STEM and REF leads under 3 pF to ground | 0.29 % | 0.29 % | -0.086 to -0.095 %/pF, recorded run R10 |
| capacitance across the stem | Rref on a lead identical to the stem's; leads matched within 2 pF | 0.30 % | 0.30 % | -0.10 to -0.15 %/pF (ss_cold to ff_hot), recorded run R25 |
| supply change within a reading | VDD within 20 mV from the stem's window to the reference's | 0.18 % | 0.18 % | 0.009 %/mV at ss_cold (model), 0.0014 to 0.0019 %/mV at tt (recorded run R9) |
| supply noise | under 1 mV rms on VDD up to 3 MHz | 0.05 % | 0.05 % | VSPH follows VDD at about 0.6 V/V: 0.6 mV rms at the threshold against the trigger's own 0.1 mV (jitter row), 0.13 % period jitter, 0.016 % rms over 64 periods, three sigma |
| switch leakage beyond the extracted corners | | 0.00 % | 0.06 % | the NMOS gate's 10 nA limit, -(Rstem - Rref) I / (2 x 0.9 V); 0.77 nA was seen at the crossing ff, 1.71 V, 70 C, where row sw_leak_n reads 0.0067 nA at ff_hot |
| count quantisation | one count a channel | 0.01 % | 0.00 % | 1/cnt_stem + 1/cnt_ref |
| sum | | 2.78 % | 1.07 % | at most 3 % |

Rref's own tolerance and drift add to the reading directly and stand outside this budget.

**Capacitance across the stem.** A capacitance Cx between the STEM and CT leads steps CT by
VDD Cx/(C0 + Cx) at each drive edge, which shortens the stem's period by about 1.16 Cx/C0 at these
thresholds: -0.116 % per pF with C0 = 1 nF. The reference channel sees no such term unless its own
leads carry the same capacitance. So place Rref at the far end of a lead identical to the stem's
(the same cable, the same length, laid beside it) with its return on the CT lead: the leads'
capacitance across each pair then appears on both channels and cancels, and only the difference
stays in the budget above; their capacitance to ground does not cancel (see Leads). A capacitance
of the stem itself reads as a lower resistance by the same sensitivity. Recorded run R25
(extracted, 47 kOhm, `python3 scripts/recorded.py R25`, doc/design_review.rst):

| capacitance across the stem | corner | ratio error | without it | shift | per pF |
|---|---|---|---|---|---|
| 10 pF | tt | -1.021 % | +0.103 % | -1.125 points | -0.113 % |
| 22 pF | tt | -2.409 % | +0.103 % | -2.512 points | -0.114 % |
| 47 pF | tt | -5.442 % | +0.103 % | -5.546 points | -0.118 % |
| 22 pF | ss_cold | -1.945 % | +0.285 % | -2.230 points | -0.101 % |
| 22 pF | ff_hot | -3.187 % | +0.069 % | -3.256 points | -0.148 % |

The measured sensitivity follows the analysis at tt and grows with the supply's step at ff_hot
(1.89 V); the board budget takes the largest, 0.15 % per pF.

**Leads.** Capacitance on STEM's lead moves the ratio by -0.09 to -0.10 % per pF (model, every
corner, `make model-records`; the recorded transistor run R10 read -0.086..-0.095 %/pF on the
schematic). Keep each lead under 3 pF to ground (0.3 % at most). Equal leads do not cancel, because
each unselected lead loads CT through its own resistor: 30 pF on each lead moved the 10 kOhm ratio
by -1.91 points at tt (extracted, design review R50). A 30 pF cable on STEM alone costs 2.6 to
2.9 %.

**Shorted or open stem.** With STEM tied to CT the loop runs at 4.4 MHz (ss_cold) to 9.4 MHz
(ff_hot) and the macro draws 3.1..5.2 mA mean and 6.3..10.5 mA peak; with STEM tied to VSS the
loop stops and draws a steady 8.6..14.1 mA (recorded run R7, schematic, first trigger). The drive
path's metal carries 25 mA. The sequencer ends each such reading:

- STEM tied to CT: the stem's count falls far below 887, and the reading ends on err_range naming
  the stem (logic bench, a shorted loop at 2 to 16 MHz).
- STEM shorted to VSS inside the stem's window: OSC stops, and the watchdog ends the reading
  2^15 clk (3.28 ms) after the last OSC edge with err_timeout naming the stem.
- STEM shorted to VSS inside the reference's window: the stem lead pulls CT towards VSS through
  the stem, so CT cannot rise past VDD Rstem/(Rstem + Rref) (0.16 V at 10 kOhm, 0.58 V at
  47 kOhm), below VSPH for any stem under about 200 kOhm; the reference stalls too, and the
  watchdog ends the reading with err_timeout naming the reference.
  An err_timeout on the reference therefore does not prove a faulty Rref: a shorted stem lead
  reads the same.
- An open stem or Rref stops the loop; the reading ends with err_timeout naming that channel.

In the logic bench around the model, a short to VSS ended the reading 3.23 to 3.28 ms after it
began, in the default and the interleaved mode, in either window (doc/sequencer.md). So a short
draws its current for 3.3 ms at most, and the next reading starts only when the host asks.

**Supply within a reading.** The thresholds follow the supply by 0.60..0.65 V/V (VSPH) and
0.25..0.30 V/V (VSPL) against 0.67 and 0.33 for ratiometric thresholds, so a change of VDD between
the stem's and the reference's window moves the ratio: 0.0018 % per mV at tt, 0.009 % per mV at
ss_cold and 0.0005 % per mV at ff_hot (model, 10 mV step in both channel orders,
`make model-records`); the recorded transistor run R9 read 0.0014..0.0019 %/mV. Hold VDD within
20 mV over a reading (the board budget), or use the interleaved mode (INTERLEAVE = 1), whose 8
alternating blocks turn a slow drift into a common error. Keep the macro's VDD pin its own: a
10 MHz clock-synchronous current of 4 mA peaks through a shared 1 nH package inductance gave 22 mV
of ripple and moved the ratio by 0.006 points at 10 kOhm (schematic, tt, recorded run R5).

**Energy of one reading.** A reading keeps EN high for about 67 periods of each channel (the
start-up period, two skipped, 64 counted), here with the extracted macro's periods at tt (14.3 us at
10 kOhm, 142 us at 100 kOhm, about 3 % longer than the nominal 1.386 R C0 behind the digital bench's
reading times above). The macro's energy is its supply power at each channel's
resistance times that time (extracted, tt, `make datasheet-data`); the sequencer's is bounded by the
flow's vectorless power at 10 MHz with every clock running (186 uW at its fast corner, 132 uW at
its slow one), so its figure is an upper bound.

| stem | EN high | macro, stem window | macro, reference window | macro | sequencer, at most | reading, at most |
|---|---|---|---|---|---|---|
| 10 kOhm | 10.5 ms | 0.10 uJ (104.2 uW) | 0.32 uJ (33.2 uW) | 0.42 uJ | 2.0 uJ | 2.4 uJ |
| 47 kOhm | 14.0 ms | 0.19 uJ (42.2 uW) | 0.32 uJ | 0.51 uJ | 2.6 uJ | 3.1 uJ |
| 200 kOhm | 28.5 ms | 0.56 uJ (29.2 uW) | 0.32 uJ | 0.87 uJ | 5.3 uJ | 6.2 uJ |

Between readings the macro draws 0.16 nA at ff_hot (row off_current, most of it the benches' clamp
pair's leakage to VDD) and the sequencer leaks 4.45 uW at its slow corner (100 C) and 0.20 uW at
its fast one (-40 C) (bench flow); most of the node's idle budget is the sequencer's leakage,
which a power switch on its logic rail would remove.
