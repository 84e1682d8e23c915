# Osavia

Osavia is a ratiometric stem-impedance-to-frequency front end for a SKY130 chip in an agricultural
sensor node. A Dokic Schmitt trigger closes a relaxation loop through the plant stem, or through an
off-chip 100 kOhm reference resistor, onto one shared off-chip 1 nF capacitor C0; a sequencer counts
a 10 MHz clock over 64 periods of each channel, and the host computes Rstem = Rref * Nstem / Nref.
The capacitor, the trigger's thresholds and most of its delay are common to both channels and cancel
in the ratio, so the ratio holds within 3% at every corner without trim. The relaxation oscillator
follows "Preliminary Steps Towards a Low Power Integrated Circuit for AgriTech: a Relaxation
Oscillator for Stem Impedance Monitoring" (ISCAS 2025), section II; the reference channel on the
shared capacitor is Osavia's own.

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

The table below is copied from build/signoff/osavia/spec/table.md as written by `make check`
(`signoff run signoff/osavia.toml`) on 2026-12-25. Every figure is from the **schematic**
(first-cut transistors, estimated wire loads, no layout yet): none is from an extracted layout or
from the model. The verdict of that run was `SIGNOFF OPEN`: every miss is on signoff/pending,
which CI prints. The jitter row (an estimate from .noise) is missed and pending; the 200 kOhm power
row is a stretch target, printed and gating nothing. Rows from "Header on-resistance" down are the
project's own rows for block budgets and for a case of the second review of the plan.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit: count-ratio error against the resistance ratio, typical | at least -3, at most 3 | 0.1245 | % | tt | 0.1245 | 0.1245 | met on the schematic |
| Whole circuit: count-ratio error against the resistance ratio, every corner | at least -3, at most 3 | 0.29436 | % | ss_cold | 0.10561 | 0.29436 | met on the schematic |
| Stem-to-reference period ratio error at 10 kOhm, no trim | at least -3, at most 3 | 1.7937 | % | ss_cold rstem=10000.0 | 0.71698 | 1.7937 | met on the schematic |
| Stem-to-reference period ratio error at 200 kOhm, no trim | at least -3, at most 3 | -0.18006 | % | ss_cold rstem=200000.0 | -0.18006 | -0.056828 | met on the schematic |
| Ratio shift over mismatch at 10 kOhm: 3 sigma of 30 fixed-seed samples at most 0.3% | at most 0.1 | 0.017078 | % | tt rstem=10000.0, sigma of 30 samples | 0.017078 | 0.017078 | met on the schematic |
| Duty cycle of the drive, both channels | at least 35, at most 65 | 48.529 | % | ss_cold rstem=200000.0 | 48.529 | 50.017 | met on the schematic |
| Period jitter at 200 kOhm, rms, estimated from .noise of the trigger held before switching over input slew | at most 0.05 | 0.16262 | % | ss_cold | 0.14077 | 0.16262 | missed on the schematic |
| First oscillation edge after enable at 200 kOhm | at most 400 | 221.78 | us | tt | 212.23 | 221.78 | met on the schematic |
| Supply power with the stem at 10 kOhm | at most 180 | 91.67 | uW | tt rstem=10000.0 | 91.67 | 91.67 | met on the schematic |
| Supply power with the stem at 200 kOhm (stretch) | at most 15 | 16.792 | uW | tt rstem=200000.0 | 16.792 | 16.792 | missed on the schematic (stretch) |
| Disabled supply current | at most 100 | 0.073155 | nA | ff_hot | 0.073155 | 0.073155 | met on the schematic |
| Verilog-A model period against the transistors, same corner | at least -2, at most 2 |  | % |  |  |  | not measured |
| Sequencer self-checking bench around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Sequencer reset test: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer routed with no violation: DRC and antenna violations after routing | at most 0 |  |  |  |  |  | not measured |
| Header on-resistance, VDD to VDDI | at most 30 | 23.916 | Ohm | ss_cold | 23.916 | 23.916 | met on the schematic |
| Header leakage with the full supply across, EN low | at most 60 | 0.04974 | nA | ff_hot | 0.04974 | 0.04974 | met on the schematic |
| CT discharge time constant with C0 = 1 nF after EN falls | at most 2 | 0.77808 | us | ss_cold | 0.70207 | 0.77808 | met on the schematic |
| Switch NMOS on-resistance passing 0 V, each gate | at most 35 | 18.943 | Ohm | ss_cold | 18.943 | 18.943 | met on the schematic |
| Switch PMOS on-resistance passing VDD, each gate | at most 35 | 24.024 | Ohm | ss_cold | 24.024 | 24.024 | met on the schematic |
| Unselected gate leakage, PMOS (DRV high), pad at 0.6 and 1.2 V, each gate | at most 60 | 0.001103 | nA | ff_hot | 0.00027867 | 0.001103 | met on the schematic |
| Unselected gate leakage, NMOS (DRV low), pad at 0.6 and 1.2 V, each gate | at most 10 | 0.76841 | nA | ff_hot | 0.296 | 0.76841 | met on the schematic |
| Driver output resistance, up and down | at most 35 | 25.561 | Ohm | ss_cold | 19.088 | 25.561 | met on the schematic |
| Trigger hysteresis VSPH - VSPL (review R3) | at least 0.45 | 0.56573 | V | ff_hot | 0.56573 | 0.60591 | met on the schematic |
| Trigger upper switching point, 1.2 V within 0.15 V | at least 1.05, at most 1.35 | 1.1336 | V | ss_cold | 1.1336 | 1.2279 | met on the schematic |
| Trigger upper switching point over the supply (first edge within 400 us) | at most 0.8 | 0.6661 |  | tt | 0.6497 | 0.6661 | met on the schematic |
| Trigger lower switching point, 0.6 V within 0.15 V | at least 0.45, at most 0.75 | 0.53027 | V | ss_cold | 0.53027 | 0.66221 | met on the schematic |
| Ratio error at 200 kOhm with EN and SEL driven from a 1.71 V logic rail | at least -3, at most 3 | -0.062292 | % | ff_hot rstem=200000.0 vlogic=1.71 | -0.062292 | -0.062292 | met on the schematic |

## Use

Two commands do all the set-up and the work:

    make run      # the main job: the whole circuit at the typical corner (periods, ratio error)
    make check    # the tests: signoff run on each configuration in signoff/, then the open items

`bash .ci/run` is what CI runs: it installs what the check uses and calls `make check`. Both
commands draw the layout first (`make layout`, build/osavia_afe.gds), since every system bench
simulates the macro's extraction. `make sim BENCH=ratio CORNER=ss_cold` runs one bench at one corner
while designing. The runs too long for CI are make targets whose results are recorded in
doc/design_review.rst: `make recorded` (the crossings and the review's recorded cases) and
`make jitter-tran` (the seeded transient that checks the jitter estimate).

Tools the project needs: `signoff`, the sign-off command of this machine (its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every miss is on
signoff/pending), ngspice, Magic, make, python3, and the SKY130 kit (sky130A) under `PDK_ROOT`.

## Where things are

- circuits/: one block a file, hand-written SPICE, every size with its reason beside it.
- layout/: osavia_afe.tcl draws the whole macro as one flat cell in Magic from the kit's device
  generators; it sources osavia_swdrv.tcl (the matched switch pair and the driver) and
  osavia_trig.tcl. osavia_afe_png.py generates doc/osavia_afe_layout.png.
- faults/: the planted faults, each a patch that signoff applies to a copy of the project.
- scripts/recorded.py: runs the crossings and the recorded cases (`make recorded`).
- benches/: plain ngspice decks. fixture.inc is the board around the macro (VDD through 1 Ohm, EN
  and SEL through kit buffers from PWL sources, OSC into a kit flip-flop, C0, Rref, stem, 5 pF pads);
  channels.inc measures both channels' periods and duty.
- signoff/: osavia.limits.toml (a byte-equal copy of the locked limits), osavia.toml (cells, benches,
  the project's own rows), pending (every open row and every part not built yet, printed by CI).
- doc/design_review.rst: the design review's findings, each with its severity, fix and the bench, row or run that covers it.
- doc/design-notes.md: each design failure met, with its cause and fix.
- doc/sequencer.md: the sequencer's description (not built yet).
