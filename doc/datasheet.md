# Osavia datasheet

Osavia is a ratiometric stem-impedance-to-frequency front end on SKY130 for agricultural sensor
nodes. The analog macro osavia_afe closes a relaxation loop, a Dokic Schmitt trigger and a
two-inverter driver, through the plant's stem electrodes or through an off-chip reference resistor
onto one shared off-chip 1 nF capacitor. The sequencer osavia_seq counts a 10 MHz clock over 64
periods of each channel, and the host computes

    Rstem = Rref * cnt_stem / cnt_ref

The capacitor, the trigger's thresholds and most of its delay are common to both channels and
cancel in the ratio, so the ratio holds within 3 % from 10 to 200 kOhm at every corner, with no
trim. A reading of a 47 kOhm stem takes 13.7 ms. The loop follows "Preliminary Steps Towards a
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

@@ECT@@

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

@@SEQFLOW@@

## Typical curves

@@CURVES@@

## Application notes

@@APPNOTES@@
