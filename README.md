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

RESULTS_TABLE

## Use

Two commands do all the set-up and the work:

    make run      # the main job: the whole circuit at the typical corner (periods, ratio error)
    make check    # the tests: signoff run on each configuration in signoff/, then the open items

`bash .ci/run` is what CI runs: it installs what the check uses and calls `make check`.
`make sim BENCH=ratio CORNER=ss_cold` runs one bench at one corner while designing.

Tools the project needs: `signoff`, the sign-off command of this machine (its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every miss is on
signoff/pending), ngspice, make, and the SKY130 kit (sky130A) under `PDK_ROOT`.

## Where things are

- circuits/: one block a file, hand-written SPICE, every size with its reason beside it.
- benches/: plain ngspice decks. fixture.inc is the board around the macro (VDD through 1 Ohm, EN
  and SEL through kit buffers from PWL sources, OSC into a kit flip-flop, C0, Rref, stem, 5 pF pads);
  channels.inc measures both channels' periods and duty.
- signoff/: osavia.limits.toml (a byte-equal copy of the locked limits), osavia.toml (cells, benches,
  the project's own rows), pending (every open row and every part not built yet, printed by CI).
- docs/review.md: the design review's findings, each with the bench, row or run that shows it.
- docs/design-notes.md: each design failure met, with its cause and fix.
- docs/sequencer.md: the sequencer's description (not built yet).
