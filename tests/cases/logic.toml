# Cases of the logic bench (scripts/logic_cosim.py, deck template benches/logic/seq_cosim.sp).
#
# Each case is one ngspice run of osavia_seq (Icarus, d_cosim) around the model of osavia_afe with the
# board of benches/fixture.inc. Fields:
#   vdd, vsph, vspl (V), c0 (F), rstem, rref (Ohm): the board and the model's thresholds
#   model: other model parameters; every one not named keeps model/osavia_afe.va's default
#   interleave: 1 compiles the RTL with INTERLEAVE = 1
#   start: "normal" (three clock cycles), "two_cycle" or "one_cycle" (not taken: no reading);
#     reset_at: rst_n pulsed low for 1 us there (s)
#   short_at, short_in: STEM switched to VSS through 1 Ohm at that time (s), inside that channel's
#     counting window ("stem" or "ref"); the watchdog must end the reading within 3.3 ms of it
#   stop: the fixed simulated stop time (s), about 5% past the expected end of the reading
#   tmax: the largest time step (s), 100 ns unless set
#   expect: the flags at the stop time; counts: channels whose every window is checked against OSC
#   timeout_state: the state whose time-out ends the reading (stem_skip, ref_skip, stem_count, ref_count)
#   ref_landing: [min, max] that the reference window's OSC edges (x 10 MHz) must fall in
#   ref_osc_mhz: [min, max] of the reference channel's OSC frequency over its window
#
# Thresholds: the slowest allowed ones are the specification's budget (VSPH 1.2 + 0.15 V, VSPL
# 0.6 - 0.15 V) at the lowest supply 1.71 V with C0 + 5% (doc/sequencer.md, rule 1). The corners' are
# the trigger bench's crossings as CI measured them (bench trig: tt 1.2005/0.5930 V at 1.8 V, ss_cold
# 1.1339/0.5302 V at 1.71 V, ff_hot 1.2317/0.6621 V at 1.89 V). td, rup, rdn, rhdr, iq and the supply
# coefficients are the model's defaults in every case but those that set them; the defaults are the
# typical corner's fit, rounded (signoff sim signoff/osavia.toml model --corner tt: td 30.5 ns, rup 62.8,
# rdn 38.0, rhdr 21.1 Ohm, iq 14.1 uA, ksph 0.61, kspl 0.28).
#
# Rref of the range cases: the model's reference period at tt thresholds, 1.8 V and 1 nF, measured with
# the model alone (EN = 1, SEL = 0, mean of rising edges 3 to 13): 89.795 us at 63.19 kOhm, 90.404 us at
# 63.63 kOhm, 256.68 us at 180.79 kOhm, 256.08 us at 180.35 kOhm, so 64 periods x 10 MHz give 57,469,
# 57,859, 164,275 and 163,889 counts against the limits 57,655 and 164,095.
#
# Shorted reference: Rref 1 mOhm puts the drive straight onto C0, so the loop runs at the speed of the
# drive's resistance and its delay. The model's drive switches td after each decision through a lag
# (doc/model.md), which holds td only when the lag settles between decisions; in a shorted loop it
# does not, so the frequency is set with the drive's resistance (rup = rdn) and the default td. Runs of
# the model alone (EN = 1, SEL = 0, 2 ns step, rising OSC edges 3 to 8) gave 2.02 MHz at 305 Ohm,
# 4.04 MHz at 135 Ohm, 8.19 MHz at 62 Ohm, and 16.6 MHz at 56 Ohm with td = 2 ns. (The first cut of the
# model, a lag on the drive itself, was aimed with td alone: 220, 66 and 13.5 ns; with the present
# model those settings ran at 6.7, 7.9 and 11.7 MHz.) These runs take a 2 ns step (tmax): at the
# default 100 ns the model's fast loop runs fast. Their stem is 2.2 kOhm (about 2,000 counts, above
# the 1 kOhm err_range floor of 887) to keep the short step cheap.
# Open means 1 TOhm.

[[case]]
name = "slow_10k"
why = "default mode, slowest allowed thresholds, short stem"
vdd = 1.71
vsph = 1.35
vspl = 0.45
c0 = 1.05e-9
rstem = 10e3
rref = 100e3
stop = 19.5e-3
counts = ["stem", "ref"]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 0, err_chan = 0 }

[[case]]
name = "slow_47k"
why = "default mode, slowest allowed thresholds, mid stem"
vdd = 1.71
vsph = 1.35
vspl = 0.45
c0 = 1.05e-9
rstem = 47e3
rref = 100e3
stop = 26e-3
counts = ["stem", "ref"]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 0, err_chan = 0 }

[[case]]
name = "slow_200k"
why = "second review case 3: the longest legal reading (stem window about 316,000 clk) completes with no flag"
vdd = 1.71
vsph = 1.35
vspl = 0.45
c0 = 1.05e-9
rstem = 200e3
rref = 100e3
stop = 53e-3
counts = ["stem", "ref"]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 0, err_chan = 0 }

[[case]]
name = "tt_47k"
why = "tt thresholds from the trig bench, a good reading has err_range = 0"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 47e3
rref = 100e3
stop = 15e-3
counts = ["stem", "ref"]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 0, err_chan = 0 }

[[case]]
name = "ss_cold_10k"
why = "ss_cold thresholds from the trig bench, a good reading has err_range = 0"
vdd = 1.71
vsph = 1.1339
vspl = 0.5302
c0 = 1e-9
rstem = 10e3
rref = 100e3
stop = 11.8e-3
counts = ["stem", "ref"]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 0, err_chan = 0 }

[[case]]
name = "ff_hot_200k"
why = "ff_hot thresholds from the trig bench, a good reading has err_range = 0"
vdd = 1.89
vsph = 1.2317
vspl = 0.6621
c0 = 1e-9
rstem = 200e3
rref = 100e3
stop = 27e-3
counts = ["stem", "ref"]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 0, err_chan = 0 }

[[case]]
name = "ref_low_out"
why = "reference count about 190 below 57,655 raises err_range naming the reference"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 10e3
rref = 63.19e3
stop = 7.6e-3
counts = ["stem", "ref"]
ref_landing = [57355, 57555]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 1, err_chan = 0 }

[[case]]
name = "ref_low_in"
why = "reference count about 200 above 57,655 gives err_range = 0"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 10e3
rref = 63.63e3
stop = 7.6e-3
counts = ["stem", "ref"]
ref_landing = [57755, 57955]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 0, err_chan = 0 }

[[case]]
name = "ref_high_out"
why = "reference count about 180 above 164,095 raises err_range naming the reference"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 10e3
rref = 180.79e3
stop = 19.3e-3
counts = ["stem", "ref"]
ref_landing = [164195, 164395]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 1, err_chan = 0 }

[[case]]
name = "ref_high_in"
why = "reference count about 200 below 164,095 gives err_range = 0"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 10e3
rref = 180.35e3
stop = 19.3e-3
counts = ["stem", "ref"]
ref_landing = [163795, 163995]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 0, err_chan = 0 }

[[case]]
name = "ref_short_2mhz"
why = "shorted reference at 2 MHz: the count still follows OSC and err_range names the reference"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 2.2e3
rref = 1e-3
model = { rup = 305, rdn = 305 }
tmax = 2e-9
stop = 0.32e-3
counts = ["stem", "ref"]
ref_osc_mhz = [1.8, 2.2]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 1, err_chan = 0 }

[[case]]
name = "ref_short_4mhz"
why = "shorted reference at 4 MHz"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 2.2e3
rref = 1e-3
model = { rup = 135, rdn = 135 }
tmax = 2e-9
stop = 0.32e-3
counts = ["stem", "ref"]
ref_osc_mhz = [3.6, 4.4]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 1, err_chan = 0 }

[[case]]
name = "ref_short_8mhz"
why = "shorted reference at 8 MHz, near the clock"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 2.2e3
rref = 1e-3
model = { rup = 62, rdn = 62 }
tmax = 2e-9
stop = 0.32e-3
counts = ["stem", "ref"]
ref_osc_mhz = [7.2, 8.8]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 1, err_chan = 0 }

[[case]]
name = "ref_short_16mhz"
why = "shorted reference at 16 MHz, above the clock: the OSC-clocked window keeps the count right"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 2.2e3
rref = 1e-3
model = { td = 2e-9, rup = 56, rdn = 56 }
tmax = 2e-9
stop = 0.32e-3
counts = ["stem", "ref"]
ref_osc_mhz = [14.4, 17.6]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 1, err_chan = 0 }

[[case]]
name = "ref_open"
why = "open reference: no OSC edge after SEL falls, the reference skip times out after 2^15 clk"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 10e3
rref = 1e12
stop = 4.6e-3
counts = ["stem"]
timeout_state = "ref_skip"
expect = { done = 1, busy = 0, en = 0, err_timeout = 1, err_range = 0, err_chan = 0 }

[[case]]
name = "stem_open"
why = "open stem: no OSC edge after EN rises, the stem skip times out after 2^15 clk"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 1e12
rref = 100e3
stop = 3.6e-3
counts = []
timeout_state = "stem_skip"
expect = { done = 1, busy = 0, en = 0, err_timeout = 1, err_range = 0, err_chan = 1 }

[[case]]
name = "stem_1m3"
why = "1.3 MOhm stem: the window would open at the third rising OSC edge after arm, about 6.0 ms after EN (first edge at 1.4 ms, period 1.8 ms), so the 3.28 ms stem skip time-out ends the reading first"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 1.3e6
rref = 100e3
stop = 3.6e-3
counts = []
timeout_state = "stem_skip"
expect = { done = 1, busy = 0, en = 0, err_timeout = 1, err_range = 0, err_chan = 1 }

[[case]]
name = "reset_mid_count"
why = "rst_n pulsed low in the stem window of a first reading, then a start and a good reading"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 10e3
rref = 100e3
reset_at = 0.5e-3
stop = 11.8e-3
counts = ["stem", "ref"]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 0, err_chan = 0 }

[[case]]
name = "start_two_cycle"
why = "start high for two clock cycles (two rising clk edges), the shortest start, is taken"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 10e3
rref = 100e3
start = "two_cycle"
stop = 11.2e-3
counts = ["stem", "ref"]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 0, err_chan = 0 }

[[case]]
name = "start_one_cycle"
why = "start high for one clock cycle (one rising clk edge) is not taken: no reading"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 10e3
rref = 100e3
start = "one_cycle"
stop = 0.3e-3
counts = []
expect = { done = 0, busy = 0, en = 0, err_timeout = 0, err_range = 0, err_chan = 0 }

# STEM shorted to VSS inside a window. In the stem window CT decays through Rstem and OSC stops
# high; in the reference window CT is held near VDD Rstem/(Rstem + Rref), 0.16 V at 10 kOhm, below
# VSPL, so the reference stalls too and the watchdog names the reference. 10 kOhm keeps the last
# OSC edge after the short within a few microseconds of it.

[[case]]
name = "short_stem_window"
why = "STEM to VSS inside the stem window, default mode: err_timeout naming the stem within 3.3 ms"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 10e3
rref = 100e3
short_at = 0.5e-3
short_in = "stem"
stop = 3.95e-3
counts = []
expect = { done = 1, busy = 0, en = 0, err_timeout = 1, err_range = 0, err_chan = 1 }

[[case]]
name = "short_ref_window"
why = "STEM to VSS inside the reference window, default mode: the reference stalls, err_timeout names it within 3.3 ms"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 10e3
rref = 100e3
short_at = 5e-3
short_in = "ref"
stop = 8.45e-3
counts = ["stem"]
expect = { done = 1, busy = 0, en = 0, err_timeout = 1, err_range = 0, err_chan = 0 }

[[case]]
name = "interleave_10k"
why = "INTERLEAVE = 1: 8 blocks of 8 stem and 8 reference periods, short stem"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 10e3
rref = 100e3
interleave = 1
stop = 14.6e-3
counts = ["stem", "ref"]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 0, err_chan = 0 }

[[case]]
name = "interleave_200k"
why = "INTERLEAVE = 1 with a long stem"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 200e3
rref = 100e3
interleave = 1
stop = 39.5e-3
counts = ["stem", "ref"]
expect = { done = 1, busy = 0, en = 0, err_timeout = 0, err_range = 0, err_chan = 0 }

# The interleaved mode's windows at 10 kOhm and tt thresholds (case interleave_10k, the run's VCD and OSC
# edges): the fourth stem window from 5.214 to 5.328 ms, the third reference window from 4.035 to 5.171 ms.

[[case]]
name = "short_stem_window_interleave"
why = "STEM to VSS inside the fourth stem window, INTERLEAVE = 1: err_timeout naming the stem within 3.3 ms"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 10e3
rref = 100e3
interleave = 1
short_at = 5.27e-3
short_in = "stem"
stop = 8.72e-3
counts = []
expect = { done = 1, busy = 0, en = 0, err_timeout = 1, err_range = 0, err_chan = 1 }

[[case]]
name = "short_ref_window_interleave"
why = "STEM to VSS inside the third reference window, INTERLEAVE = 1: the reference stalls, err_timeout names it within 3.3 ms"
vdd = 1.8
vsph = 1.2005
vspl = 0.5930
c0 = 1e-9
rstem = 10e3
rref = 100e3
interleave = 1
short_at = 4.6e-3
short_in = "ref"
stop = 8.05e-3
counts = []
expect = { done = 1, busy = 0, en = 0, err_timeout = 1, err_range = 0, err_chan = 0 }
