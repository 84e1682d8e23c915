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
| VDD, VSS | supply | 1.71..1.89 V | the macro's own analog supply pin, not shared with the sequencer's logic rail (R5) |
| EN | in | logic | 1 runs the oscillator; 0 powers it down (header off) and discharges CT |
| SEL | in | logic | 1 drives the stem (STEM), 0 the reference (REF) |
| OSC | out | logic on VDD | in phase with the drive; its rising edge starts a charging half; high while EN = 0 |
| STEM, REF | out | 0..VDD | drive pads to the stem electrode and to Rref; direct analog pads, metal for 25 mA |
| CT | in | 0..VDD | timing node: C0, the stem's return and Rref's return |

Macro: 98.5 x 310.4 um (30,552 um2), one flat cell drawn in Magic from the kit's device
generators, DRC and LVS clean (`signoff run signoff/osavia_afe.toml`).

![Layout of osavia_afe](osavia_afe_layout.png)

## Electrical characteristics

Every row of the specification, the project's own rows for block budgets and review cases, and
the drawn macro's row, from CI's run of `make check` on a fresh clone (`bash .ci/run`, 2026-12-25, commit 583e2ff; an
earlier run on commit 02254d8 gave the same figures): `signoff
run signoff/osavia.toml` ended SIGNOFF PASS, and `signoff run signoff/osavia_afe.toml` SIGNOFF PASS.
"Worst" is the figure nearest its limit over the corners in "where" (tt: 1.8 V, 27 C; ss_cold: ss,
1.71 V, -20 C; ff_hot: ff, 1.89 V, 70 C). The logic and flow rows run once (the flow times the routed
sequencer at its own slow and fast Liberty corners, below). The model row compares the model's loop
with the extracted macro's at 10, 100 and 200 kOhm, with the model fitted from the leaves' block
benches on their schematics at the same corner. ratio_mismatch draws its 30 samples on the extraction,
where the specification asks for the schematic. The 200 kOhm power is a stretch target, missed, and
the jitter row is an estimate from .noise (doc/design_review.rst). The first eleven rows and the
model, logic and flow rows are the specification's; the rest are the project's own.

| row | parameter | limit | worst | unit | where | status | from | run |
|---|---|---|---|---|---|---|---|---|
| function_tt | Whole circuit: count-ratio error against the resistance ratio, typical | at least -3, at most 3 | 0.12305 | % | tt | met | extraction | CI: signoff run signoff/osavia.toml, bench whole |
| function | Whole circuit: count-ratio error against the resistance ratio, every corner | at least -3, at most 3 | 0.26108 | % | ss_cold | met | extraction | CI: signoff run signoff/osavia.toml, bench whole |
| ratio_10k | Stem-to-reference period ratio error at 10 kOhm, no trim | at least -3, at most 3 | 1.7517 | % | ss_cold rstem=10000.0 | met | extraction | CI: signoff run signoff/osavia.toml, bench ratio |
| ratio_200k | Stem-to-reference period ratio error at 200 kOhm, no trim | at least -3, at most 3 | -0.16911 | % | ss_cold rstem=200000.0 | met | extraction | CI: signoff run signoff/osavia.toml, bench ratio |
| ratio_mismatch | Ratio shift over mismatch at 10 kOhm: 3 sigma of 30 fixed-seed samples at most 0.3% | at most 0.1 | 0.010707 | % | tt rstem=10000.0, sigma of 30 samples | met | extraction | CI: signoff run signoff/osavia.toml, bench ratio |
| duty | Duty cycle of the drive, both channels | at least 35, at most 65 | 48.532 | % | ss_cold rstem=200000.0 | met | extraction | CI: signoff run signoff/osavia.toml, bench ratio |
| jitter | Period jitter at 200 kOhm, rms, estimated from .noise of the trigger held before switching over input slew | at most 0.05 | 0.024575 | % | ss_cold | met | extraction | CI: signoff run signoff/osavia.toml, bench jitter |
| startup | First oscillation edge after enable at 200 kOhm | at most 400 | 222.26 | us | tt | met | extraction | CI: signoff run signoff/osavia.toml, bench startup |
| power_10k | Supply power with the stem at 10 kOhm | at most 180 | 104.14 | uW | tt rstem=10000.0 | met | extraction | CI: signoff run signoff/osavia.toml, bench power |
| power_200k | Supply power with the stem at 200 kOhm (stretch) | at most 15 | 29.258 | uW | tt rstem=200000.0 | missed (stretch) | extraction | CI: signoff run signoff/osavia.toml, bench power |
| off_current | Disabled supply current | at most 100 | 0.1035 | nA | ff_hot | met | extraction | CI: signoff run signoff/osavia.toml, bench idle |
| model | Verilog-A model period against the transistors, same corner | at least -2, at most 2 | -0.20494 | % | ss_cold | met | model against the extracted macro (model fitted from the leaves' schematics) | CI: signoff run signoff/osavia.toml, bench model |
| logic_bench | Sequencer self-checking bench around the model: failed checks | at most 0 | 0 |  | tt | met | RTL in Icarus around the model | CI: signoff run signoff/osavia.toml, bench logic |
| logic_reset | Sequencer reset test: outputs unknown after reset | at most 0 | 0 |  | tt | met | RTL in Icarus | CI: signoff run signoff/osavia.toml, bench logic |
| flow_setup | Sequencer worst setup slack, slow and fast, 5% derate | at least 0 | 45.58 | ns | tt | met | flow (routed sequencer) | CI: signoff run signoff/osavia.toml, bench flow |
| flow_hold | Sequencer worst hold slack, slow and fast, 5% derate | at least 0 | 0.097007 | ns | tt | met | flow (routed sequencer) | CI: signoff run signoff/osavia.toml, bench flow |
| flow_route | Sequencer routed with no violation: DRC and antenna violations after routing | at most 0 | 0 |  | tt | met | flow (routed sequencer) | CI: signoff run signoff/osavia.toml, bench flow |
| hdr_ron | Header on-resistance, VDD to VDDI | at most 30 | 24.565 | Ohm | ss_cold | met | schematic | CI: signoff run signoff/osavia.toml, bench hdr |
| hdr_leak | Header leakage with the full supply across, EN low | at most 60 | 0.043535 | nA | ff_hot | met | schematic | CI: signoff run signoff/osavia.toml, bench hdr |
| hdr_discharge | CT discharge time constant with C0 = 1 nF after EN falls | at most 2 | 0.78047 | us | ss_cold | met | schematic | CI: signoff run signoff/osavia.toml, bench hdr |
| sw_ron_n | Switch NMOS on-resistance passing 0 V, each gate | at most 35 | 18.665 | Ohm | ss_cold | met | schematic | CI: signoff run signoff/osavia.toml, bench sw |
| sw_ron_p | Switch PMOS on-resistance passing VDD, each gate | at most 35 | 23.412 | Ohm | ss_cold | met | schematic | CI: signoff run signoff/osavia.toml, bench sw |
| sw_leak_p | Unselected gate leakage, PMOS (DRV high), pad at 0.6 and 1.2 V, each gate | at most 60 | 0.017211 | nA | ff_hot | met | schematic | CI: signoff run signoff/osavia.toml, bench sw |
| sw_leak_n | Unselected gate leakage, NMOS (DRV low), pad at 0.6 and 1.2 V, each gate | at most 10 | 0.0066911 | nA | ff_hot | met | schematic | CI: signoff run signoff/osavia.toml, bench sw |
| drv_rout | Driver output resistance, up and down | at most 35 | 25.018 | Ohm | ss_cold | met | schematic | CI: signoff run signoff/osavia.toml, bench drv |
| trig_hyst | Trigger hysteresis VSPH - VSPL (review R3) | at least 0.45 | 0.56958 | V | ff_hot | met | schematic | CI: signoff run signoff/osavia.toml, bench trig |
| trig_vsph | Trigger upper switching point, 1.2 V within 0.15 V | at least 1.05, at most 1.35 | 1.1339 | V | ss_cold | met | schematic | CI: signoff run signoff/osavia.toml, bench trig |
| trig_vsph_frac | Trigger upper switching point over the supply (first edge within 400 us) | at most 0.8 | 0.66697 |  | tt | met | schematic | CI: signoff run signoff/osavia.toml, bench trig |
| trig_vspl | Trigger lower switching point, 0.6 V within 0.15 V | at least 0.45, at most 0.75 | 0.53025 | V | ss_cold | met | schematic | CI: signoff run signoff/osavia.toml, bench trig |
| ratio_200k_logic_low | Ratio error at 200 kOhm with EN and SEL driven from a 1.71 V logic rail | at least -3, at most 3 | -0.060483 | % | ff_hot rstem=200000.0 vlogic=1.71 | met | extraction | CI: signoff run signoff/osavia.toml, bench ratio |
| logic_digital | Sequencer digital readings with an ideal oscillator: failed checks | at most 0 | 0 |  | tt | met | RTL in Icarus | CI: signoff run signoff/osavia.toml, bench logic |
| vddi_dip | VDDI dip at a rising DRV edge into the 5 pF STEM pad, 10 kOhm stem (review J2) | at most 120 | 66.688 | mV | ff_hot | met | extraction | CI: signoff run signoff/osavia_afe.toml, bench vddi_dip |

## osavia_seq: ports and timing

The sequencer is synthesisable SystemVerilog (rtl/osavia_seq.sv); doc/sequencer.md describes it
in full.

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | count clock, 10 MHz, free-running |
| rst_n | in | 1 | reset, active low; asserts asynchronously, released through two flops |
| start | in | 1 | a rising edge starts a reading; high for at least one clk period; ignored while busy |
| osc | in | 1 | OSC of osavia_afe |
| en, sel | out | 1 each | EN and SEL of osavia_afe |
| busy | out | 1 | high from the start taken to the end of the reading |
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
8 blocks of 8 stem and 8 reference periods instead (review R9), each half with its own skip.

| error | flag | err_chan |
|---|---|---|
| no window start within 2^15 clk (open stem or Rref, loop stopped, stem above about 720 kOhm) | err_timeout | that channel |
| no window end within 2^19 clk (stem above about 590 kOhm) | err_timeout | that channel |
| stem count below 887 (1 kOhm, a shorted stem) or saturated | err_range | 1 |
| reference count outside 57,655..164,095 (0.65..1.85 of 88,700) | err_range | 0 |

Every error ends the reading with EN = 0, done = 1, busy = 0. Idle registers are clock-gated.

Sequencer implementation (bench flow: `python3 flow/run.py` through the kit's stock OpenROAD
flow on sky130hd, 10 MHz, a 5 % derate; figures of the routed block from CI's run of bench flow on 2026-12-25, the same as
`signoff sim signoff/osavia.toml flow --corner tt` gave by hand):

| figure | slow corner (ss, 100 C, 1.60 V) | fast corner (ff, -40 C, 1.95 V) |
|---|---|---|
| worst setup slack at 10 MHz, 5 % derate | 45.58 ns | 48.56 ns |
| worst hold slack | 0.250 ns | 0.097 ns |
| power at 10 MHz, every clock running (an upper bound) | 70.8 uW | 97.5 uW |
| leakage | 3.78 uW | 0.197 uW |

657 cells (95 flops and latches) on 5,719 um2, routed with no router DRC or antenna violation and
no KLayout DRC error. The power is OpenSTA's vectorless estimate with every clock running at its
constraint (the gated ones, and OSC at 20 MHz), not the activity of a reading; no idle figure was
made (doc/design-notes.md).

## Typical curves

![Ratio error against the stem](ratio_error.png)

Ratio error from 5 kOhm to 1 MOhm at the three corners: lines from the model fitted at each
corner (`make model-records`), points from the extracted macro (10 and 200 kOhm: rows ratio_10k and
ratio_200k; 47 kOhm: row function, from the counts of whole periods; 5 kOhm: `make datasheet-data`).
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
= 0): an Rref that is open, shorted or far off its value.

**Pads and their resistance (R4).** STEM, REF and CT are direct analog pads with no series resistor;
the drive path inside the macro stays under 100 Ohm at ss_cold (73 Ohm up, 37 Ohm down in the
model's fit from the block benches). Series resistance outside the macro that
is equal on STEM and REF adds about R (1/Rstem - 1/Rref) to the ratio error: 0.009 points per Ohm at
10 kOhm. The extracted macro reads 1.75 % at 10 kOhm at ss_cold, so up to 100 Ohm of pad and route
resistance keeps that corner inside 3 % by this estimate (2.7 %); keep each route under 20 Ohm and the
two matched. The kit's GPIO analog path (about 150 Ohm) does not fit: with 150 Ohm on STEM and REF
the recorded run R4 read +1.32..1.39 points at 10 kOhm and 3.13 % at ss_cold (schematic, first
trigger; `make recorded`, doc/design_review.rst).

**Leads (R10).** The unselected lead's capacitance loads CT through its resistor, so capacitance
on STEM beyond REF's moves the ratio by -0.09 to -0.10 % per pF (model, every corner,
`make model-records`; the recorded transistor run R10 read -0.086..-0.095 %/pF on the schematic).
Match the STEM and REF leads within 3 pF (0.3 % at most); a 30 pF unmatched cable costs 2.6 to
2.9 %.

**Shorted or open stem (R7, R8).** With STEM tied to CT the loop runs at 4.4 MHz (ss_cold) to
9.4 MHz (ff_hot) and the macro draws 3.1..5.2 mA mean and 6.3..10.5 mA peak; with STEM tied to VSS
the loop stops and draws a steady 8.6..14.1 mA (recorded run R7, schematic, first trigger). The
drive path's metal carries 25 mA. The sequencer ends such a reading at once: a shorted stem counts
far below 887 and raises err_range on the stem (logic bench, shorted reference at 2 to 16 MHz); a
stopped loop meets the skip timeout (3.28 ms) and raises err_timeout on the stem. So a short lasts
one reading at most, under 5 ms.

**Supply within a reading (R9).** The thresholds follow the supply by 0.60..0.65 V/V (VSPH) and
0.25..0.30 V/V (VSPL) against 0.67 and 0.33 for ratiometric thresholds, so a change of VDD between
the stem's and the reference's window moves the ratio: 0.0018 % per mV at tt, 0.009 % per mV at
ss_cold and 0.0005 % per mV at ff_hot (model, 10 mV step in both channel orders,
`make model-records`); the recorded transistor run R9 read 0.0014..0.0019 %/mV. Hold VDD within
50 mV over a reading for 0.5 % at most at every corner, or use the interleaved mode (INTERLEAVE = 1),
whose 8 alternating blocks turn a slow drift into a common error. Keep the macro's VDD pin its own
(R5): a 10 MHz clock-synchronous current of 4 mA peaks through a shared 1 nH package inductance gave
22 mV of ripple and moved the ratio by 0.006 points at 10 kOhm (schematic, tt).

**Energy of one reading.** A reading keeps EN high for about 67 periods of each channel (the
start-up period, two skipped, 64 counted), here with the extracted macro's periods at tt (14.3 us at
10 kOhm, 142 us at 100 kOhm, about 3 % longer than the nominal 1.386 R C0 behind the digital bench's
reading times above). The macro's energy is its supply power at each channel's
resistance times that time (extracted, tt, `make datasheet-data`); the sequencer's is bounded by the
flow's vectorless power at 10 MHz with every clock running (97.5 uW at its fast corner, 70.8 uW at
its slow one), so its figure is an upper bound.

| stem | EN high | macro, stem window | macro, reference window | macro | sequencer, at most | reading, at most |
|---|---|---|---|---|---|---|
| 10 kOhm | 10.5 ms | 0.10 uJ (104.1 uW) | 0.32 uJ (33.2 uW) | 0.42 uJ | 1.0 uJ | 1.4 uJ |
| 47 kOhm | 14.0 ms | 0.19 uJ (42.1 uW) | 0.32 uJ | 0.51 uJ | 1.4 uJ | 1.9 uJ |
| 200 kOhm | 28.5 ms | 0.56 uJ (29.3 uW) | 0.32 uJ | 0.87 uJ | 2.8 uJ | 3.7 uJ |

Between readings the macro draws 0.10 nA at ff_hot (row off_current) and the sequencer leaks 3.78 uW
at its slow corner (100 C) and 0.20 uW at its fast one (-40 C) (bench flow); most of the node's
idle budget is the sequencer's leakage, which a power switch on its logic rail would remove.
