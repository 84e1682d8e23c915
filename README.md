# Osavia

Osavia is a ratiometric stem-impedance-to-frequency front end for a SKY130 chip in an agricultural
sensor node. A Dokic Schmitt trigger closes a relaxation loop through the plant stem, or through an
off-chip 100 kOhm reference resistor, onto one shared off-chip 1 nF capacitor C0; a sequencer counts
a 10 MHz clock over 64 periods of each channel, and the host computes Rstem = Rref * Nstem / Nref.
The capacitor, the trigger's thresholds and most of its delay are common to both channels and cancel
in the ratio, so the ratio holds within 3% for stems from 10 to 200 kOhm at every corner, without
trim. The relaxation oscillator follows "Preliminary Steps Towards a Low Power Integrated Circuit
for AgriTech: a Relaxation Oscillator for Stem Impedance Monitoring" (ISCAS 2025), section II; the
reference channel on the shared capacitor is Osavia's own.

| key figure | value |
|---|---|
| stem range, ratio within 3 % at every corner | 10 to 200 kOhm, Rref = 100 kOhm |
| counts | 887 a kOhm of the channel's resistance (64 periods of 1.386 R C0 at 10 MHz, C0 = 1 nF) |
| one default reading (EN high) | about 10.5 ms at 10 kOhm, 14 ms at 47 kOhm, 28.5 ms at 200 kOhm |
| supply | 1.71 to 1.89 V, the macro's own VDD pin; the sequencer on the logic rail |
| corners | tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C), ff_hot (ff, 1.89 V, 70 C) |

## Block diagram

```
 VDD (the macro's own analog supply pin) --+
                      osavia_hdr: header PMOS VDD->VDDI, EN inverter, CT discharge NMOS
  EN --------------------------------> [hdr] --VDDI (gated supply of trig, drv, sw)
                                         |  discharge (on while EN=0)
 CT <------------------------------------+
  |  +--------+ TRIG +--------------+ DRV +--------+-- STEM pad -- stem electrodes --+
  +->| trig   |----->| drv inv1>inv2|---->| sw     |                                  |
  |  | Dokic  |      +------+-------+     | 2 x TG |-- REF pad --- Rref 100k -------+
  |  +--------+          MID|      SEL -->+--------+                                  |
  |                  +------v--+                                                      |
  |                  | buf     |-- OSC --> sequencer (SystemVerilog, logic rail)       |
  |                  +---------+           counts clk 10 MHz over 64 periods each      |
 CT pad <----------------------------------------------------------------------------+
  +-- C0 1 nF C0G -- VSS            (stem return and Rref return meet C0 at CT, off chip)
```

| block | file | job |
|---|---|---|
| osavia_trig | circuits/osavia_trig.spice | Dokic Schmitt trigger, VSPH 1.2 V / VSPL 0.6 V at 1.8 V |
| osavia_drv | circuits/osavia_drv.spice | two-inverter tapered electrode driver, <= 35 Ohm |
| osavia_sw | circuits/osavia_sw.spice | two identical transmission gates (STEM, REF) and their select buffer |
| osavia_hdr | circuits/osavia_hdr.spice | high-threshold PMOS header, EN inverter, CT discharge switch |
| osavia_buf | circuits/osavia_buf.spice | MID to OSC on the always-on VDD |
| osavia_afe | circuits/osavia_afe.spice | the analog top that wires them |

## Results

The datasheet, doc/datasheet.md, has every figure with its plots (ratio error and supply power
against the stem, start-up, layout), the sequencer's ports and timing, the board budget and the
application notes.

Corners: each analog row is judged at the three corners of the specification, tt (typical
process, 1.8 V, 27 C), ss_cold (slow process, 1.71 V, -20 C, kit resistors and capacitors high)
and ff_hot (fast process, 1.89 V, 70 C, resistors and capacitors low); "where" names the corner of
the worst figure. The logic rows run the RTL in Icarus, where no analog corner applies. The flow
rows time the routed sequencer at the stock flow's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners.

Sources: every bench that instantiates osavia_afe simulates the capacitance-only extraction of its
layout (layout/osavia_afe.tcl), with the fixture's kit cells from their own extracted layouts; the
whole bench runs that extraction with the sequencer's RTL in Icarus through d_cosim, and takes the
ratio from the sequencer's counts; the block benches of the leaves run their schematics; the model
row compares the Verilog-A model, fitted from those block benches, with the extracted macro; the
logic rows run the RTL in Icarus (around the model for logic_bench); the flow rows are the routed
sequencer. The 200 kOhm power row is a stretch target, printed and gating nothing, and missed
(signoff/pending). The jitter row is an estimate from .noise. Rows marked "(project)" are the
project's own, for block budgets, review cases and the drawn macro.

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

The crossings, the recorded review cases and the seeded transient that checks the jitter estimate
are in doc/design_review.rst, each with its command; the design failures met on the way are in
doc/design-notes.md.

## Use

Two commands do all the set-up and the work:

    make run      # the main job: one whole reading at 47 kOhm, tt, as the host sees it
    make check    # the tests: the script tests, signoff run on each configuration, the open items

`make run` runs the sequencer's RTL around the extracted macro for one default reading (about
7 minutes) and prints both counts, the flags, Rstem in kOhm and its error. `bash .ci/run` is what
CI runs: it installs what the check uses and calls `make check`, which runs the tests of the
measurement scripts (`make test`) before the sign-off. Both commands draw the layout, compile the
model and compile the sequencer's RTL first (`make build`: build/osavia_afe.gds,
build/osavia_afe.osdi and build/osavia_seq.vvp), since every system bench simulates the macro's
extraction. `make sim
BENCH=ratio CORNER=ss_cold` runs one bench at one corner while designing. The runs too long for CI
are make targets whose results are recorded in doc/: `make recorded` (the crossings and the
review's recorded cases, doc/design_review.rst), `make jitter-tran` (the seeded transient that
checks the jitter estimate), `make model-records` (the long records on the model, doc/model.md),
`make datasheet-data` (the transistor runs behind the datasheet's plots) and `make flow` (the
sequencer through the stock flow, by hand).

Tools the project needs: `signoff`, the sign-off command of this machine (its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every miss is on
signoff/pending), ngspice, Magic, OpenVAF, Icarus Verilog, Yosys and OpenROAD with the stock
OpenROAD flow in `FLOW_HOME`, make, python3 (3.11 or newer), and the SKY130 kit (sky130A) under
`PDK_ROOT`. Drawing the datasheet's plots (`python3 scripts/datasheet_plots.py`) also needs
matplotlib; nothing in CI draws them.

## Where things are

- circuits/: one block a file, hand-written SPICE, every size with its reason beside it.
- layout/: osavia_afe.tcl draws the whole macro as one flat cell in Magic from the kit's device
  generators; it sources osavia_swdrv.tcl (the matched switch pair and the driver) and
  osavia_trig.tcl. osavia_afe_png.py generates doc/osavia_afe_layout.png.
- model/osavia_afe.va: the Verilog-A model of osavia_afe for OpenVAF (doc/model.md);
  scripts/model.py fits it from the block benches and compares it with the extracted macro (bench
  model), scripts/model_records.py runs its long records.
- rtl/osavia_seq.sv: the sequencer (doc/sequencer.md). benches/logic/ holds its reset test, its
  digital bench and the deck of its bench around the model; scripts/logic.py runs them (bench
  logic), with scripts/logic_cosim.py and the cases in tests/cases/logic.toml.
- flow/: run.py, config.mk and constraint.sdc take the sequencer through the stock OpenROAD flow on
  sky130hd (bench flow).
- faults/: the planted faults, each a patch that signoff applies to a copy of the project.
- scripts/recorded.py: runs the crossings and the recorded cases (`make recorded`).
  scripts/datasheet_plots.py draws the datasheet's plots.
- benches/: plain ngspice decks. board.inc is the board around the macro (VDD through 1 Ohm, EN
  and SEL through kit buffers on the logic rail, OSC into a kit flip-flop, C0, Rref, stem, 5 pF
  pads and the pads' diode clamps); fixture.inc drives EN and SEL from PWL sources, whole.sp from
  the sequencer's RTL through d_cosim; channels.inc measures both channels' periods and duty.
- tests/: tests of the measurement scripts (`make test`), with their inputs in tests/cases/.
- scripts/results_tables.py: writes the results tables of this file and of the datasheet from a
  run's spec tables.
- signoff/: osavia.limits.toml (a byte-equal copy of the locked limits), osavia.toml (cells, benches,
  the project's own rows, the planted faults), osavia_afe.toml (the drawn macro: DRC, LVS, one row),
  pending (every open row, printed by CI).
- doc/datasheet.md: the datasheet, with its plots.
- doc/design_review.rst: the design review's findings, each with its severity, fix and the bench, row or run that covers it.
- doc/design-notes.md: each design failure met, with its cause and fix.
- doc/model.md: the model's equations, fit, comparison and records. doc/sequencer.md: the sequencer.
