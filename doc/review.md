# Osavia review table

The project's own table for the design review's findings (../shared/design-review.md in the
workplace, R1..R11): for each, the bench, row or recorded run that shows it, and its status now.
Figures are from the schematic (first-cut transistors, no layout yet), each with the command that
made it, run from the project's root. "Planned" means the run or bench comes with the part it tests
and has not been made; such parts stand in signoff/pending.

| # | shown by | status now |
|---|---|---|
| R1 | bench hdr (Ron at ss_cold, leakage at ff_hot); project rows hdr_ron, hdr_leak; locked row off_current | met on the schematic: see below |
| R2 | bench sw (Ron at each rail at ss_cold, leakage at ff_hot with 0.6 and 1.2 V across); project rows sw_ron_n, sw_ron_p, sw_leak_n, sw_leak_p; locked rows ratio_10k, ratio_200k at ff_hot | met on the schematic: see below |
| R3 | bench jitter (sensitivity-weighted formula, .nodeset on the approach side, held level and gain printed, a wrong state voids the run); bench trig (VSPH, VSPL, hysteresis); project rows trig_hyst, trig_vsph, trig_vspl; locked row jitter at every corner; the model run moving VSPH by 1 mV | thresholds and hysteresis met at every corner (below); jitter row missed at every corner (0.141..0.163%, best of three recorded attempts 0.063% with a trigger too slow for ratio_10k), pending with its analysis; the model run is planned |
| R4 | recorded run: ratio at 10 kOhm with 150 Ohm in series with STEM and REF | planned (with the corner work) |
| R5 | recorded run: ratio at 10 and 100 kOhm with a 10 MHz clock-synchronous current through a package impedance; the macro's VDD is its own pin in every deck (benches/fixture.inc: the logic drivers sit on a separate rail VLOG) | planned (with the corner work) |
| R6 | step-halving run below and in doc/design-notes.md; 2 settling and 8 measured periods per channel in benches/channels.inc; locked row ratio_mismatch | met: the halving run (doc/design-notes.md, "Transient accuracy") moves each period by at most 0.0087%; ratio_mismatch sigma 0.017% (30 samples, tt) |
| R7 | logic bench sweeping OSC 2..16 MHz, Rref shorted and open; recorded run with STEM tied to CT and to VSS at ss_cold and ff_hot | planned (sequencer; recorded run with the corner work) |
| R8 | logic bench cases: open stem, open Rref, 1.3 MOhm, reset mid-count then start, one-cycle start | planned (sequencer); rules in doc/sequencer.md |
| R9 | recorded run: whole bench or model with a 10 mV step between the windows; model sweep of supply sensitivity; the trigger's input PMOS is low-threshold (circuits/osavia_trig.spice) | planned (model and corner work) |
| R10 | recorded run: ratio at 10 and 200 kOhm with 30 pF more on STEM | planned (with the corner work) |
| R11 | benches power.sp and idle.sp read osavia_afe's VDD alone through a 0 V ammeter; EN and SEL buffers and the OSC flip-flop are on the logic rail; flow power figure in the datasheet | decks done; flow figure planned (sequencer) |

## Block runs for R1, R2 and R3

Each command was run once from the project's root on the schematic (first-cut transistors), on
2026-12-25; the figures are as it printed them.

**R1, header** (benches/hdr.sp; EN through a kit buf_2 on a 1.71 V logic rail):

| figure | ss_cold | ff_hot | budget |
|---|---|---|---|
| ron_ohm (VDD - VDDI per mA, 1 mA drawn) | 23.9 | 19.4 | <= 30 at ss_cold |
| leak_na (EN low, VDDI at 0 V, from a transient) | 0.013 | 0.050 | <= 60 at ff_hot |
| tau_dis_us (C0 = 1 nF from 1.2 V) | 0.78 | 0.70 | <= 2 |
| dis_leak_na (CT at 1.2 V, EN high) | 0.0012 | 0.011 | <= 2 at ff_hot |

Commands: `signoff sim signoff/osavia.toml hdr --corner ss_cold`, `... hdr --corner ff_hot`.
The leakage is three orders under the review's estimate (which read the hd Liberty's leakage of a
1 um high-threshold PMOS at ff, 100 C, 1.95 V); the kit's ngspice models at ff, 70 C give a far
smaller off current for this 500/0.5 um device. On-resistance, not leakage, sizes the header here.

**R2, switch pair** (benches/sw.sp; each figure printed for both gates, which agree to 4 digits):

| figure | ss_cold | ff_hot | budget |
|---|---|---|---|
| ron_n_ohm (NMOS passing 0 V, 100 uA) | 18.9 | 22.1 | <= 35 at ss_cold |
| ron_p_ohm (PMOS passing VDD, 100 uA) | 24.0 | 17.6 | <= 35 at ss_cold |
| leak_n_na (DRV low, pad at 0.6 and 1.2 V) | 0.0004..0.0009 | 0.30..0.77 | <= 10 at ff_hot |
| leak_p_na (DRV high, pad at 0.6 and 1.2 V) | 0.0005..0.0007 | 0.0003..0.0011 | <= 60 at ff_hot |

Commands: `signoff sim signoff/osavia.toml sw --corner ss_cold`, `... sw --corner ff_hot`.

**R3, trigger** (benches/trig.sp: ramps at 3 mV/us and quasi-static; OUT loaded by 30 fF):

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| vsph_v | 1.199 | 1.134 | 1.228 | 1.2 at tt, within 0.15 V |
| vspl_v | 0.593 | 0.530 | 0.662 | 0.6 at tt, within 0.15 V |
| hyst_v | 0.606 | 0.603 | 0.566 | >= 0.45 |
| vsph_frac | 0.666 | 0.663 | 0.650 | <= 0.80 |
| delay up/down at 60 mV/us (ns) | 34/29 | 107/61 | 21/28 | about 10 (trig + drv <= 20): missed |

Commands: `signoff sim signoff/osavia.toml trig --corner tt` (and ss_cold, ff_hot). The jitter row's
figures are in the results table of README.md and in doc/design-notes.md ("Jitter row missed").

## Second review of the plan

Three cases were found by reading the plan; each was checked here by the shortest run or by
arithmetic, and kept as a row or a rule.

1. **The reference range check rejects healthy parts** (sequencer's err_range against the
   trigger's budget). Held for the plan: thresholds within their 0.15 V budget at 1.71..1.89 V
   give a reference period of 0.75..1.47 of nominal at nominal C0, and with C0 at +-5% about
   0.71..1.80, so the plan's 0.8..1.25 window rejects parts whose analog rows pass. The sequencer is
   not built yet: the rule (reference limits 0.65..1.85 of the nominal 88,700 counts, and
   err_range = 0 for a good reading at each corner's thresholds) is in doc/sequencer.md, and the
   case is on signoff/pending under sequencer_bench. For scale, this schematic's reference periods
   are 1.023 of the nominal 138.6 us at tt, 1.078 at ss_cold and 0.903 at ff_hot (benches/ratio.sp at
   10 kOhm in `signoff run signoff/osavia.toml`), inside either window at nominal C0.
2. **The unselected REF gate's PMOS held off only to the logic rail.** Held for the plan's
   topology, fixed in the circuit: osavia_sw buffers SEL with two inverters on VDDI (SEL -> SELB ->
   SELI), so both gates' controls swing the full VDDI whatever SEL's high level. The case's
   magnitude was not borne out by the kit's models: the 280/0.25 um high-threshold PMOS leaks about
   1 pA at ff_hot with its gate at VDDI, and with SEL from a 1.71 V rail at VDD 1.89 V
   (`signoff sim signoff/osavia.toml sw --corner ff_hot --at vlogic=1.71`) the leakage figures are
   unchanged. Kept as the project row ratio_200k_logic_low (ratio at 200 kOhm, ff_hot, EN and SEL
   from a 1.71 V logic rail).
3. **The 2^15-clock timeout is shorter than the 64-period window.** Held for the plan: the default
   reference window is 88,700 clk, so every default reading would end with err_timeout. The
   sequencer is not built yet: the rule (skip states 2^15, counting windows their own 2^19 clk) and
   its test (default mode at 200 kOhm with the slowest allowed thresholds) are in
   doc/sequencer.md, and the case is on signoff/pending under sequencer_bench.
