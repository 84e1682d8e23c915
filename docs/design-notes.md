# Osavia design notes

Each design failure met on the way: what failed, its cause, and the fix. Figures are from the
schematic (first-cut transistors) unless a note says otherwise; each names the command that made it.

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

## osavia_hdr

- **Discharge too slow.** The first cut, nfet_01v8 2/0.5, gave tau_dis = 2.00 us at tt, at the
  2 us limit, so it would fail at ss. Cause: the 1/e point from 1.2 V starts in saturation, and the
  device is weaker than the hand estimate of about 700 Ohm. Fix: 6/0.5 in 2 fingers: 0.78 us at
  ss_cold, leakage 0.011 nA at ff_hot (`signoff sim signoff/osavia.toml hdr --corner ss_cold`,
  `--corner ff_hot`).
- **Wake-up inrush.** With an EN inverter NMOS of 1/0.5, ENB fell in about 10 ns and VDDI's
  modelled 20 pF was dumped from VDD: an 8.1 mA peak. Cause: the 500 um header turns on abruptly.
  Fix: a weak NMOS (0.42/6) as a soft start: 1.3 mA peak, wake-up 0.15 us at tt.

## osavia_drv and osavia_sw

- **Slow-hot crossing.** NMOS on-resistance rises about 28% from -20 C to 70 C; with 30 um the
  driver's pull-down read 32.7 Ohm and the switch NMOS 32.3 Ohm at ss, 1.71 V, 70 C (limit 35).
  Fix: 40 um NMOS in both: 24.4 and 24.2 Ohm there (`signoff sim signoff/osavia.toml drv
  --corner ss_cold --at temp=70`, and `sw`).
- **Unselected-pad leakage changes sign.** At tt and ss_cold the pad-side NMOS junction (pad to
  VSS) outweighs the PMOS channel leakage, so the pad current reverses. Fix: the switch bench prints
  the magnitude (the current that loads CT), with the convention in a comment.
