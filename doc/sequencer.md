# osavia_seq: the reading sequencer

osavia_seq (rtl/osavia_seq.sv) runs one reading of the front end. When a start is taken it holds
EN low for 20 us so that CT discharges, enables osavia_afe on the stem (SEL=1) and counts the
10 MHz clock over 64 periods of OSC, then selects the reference (SEL=0) and counts 64 periods
again, and drops EN. The host computes Rstem = Rref * cnt_stem / cnt_ref. The counts, done and the
error flags stay on the outputs until the next start is taken. A reading of a 10 kOhm stem keeps EN
high for 10.2 ms, one of 47 kOhm for 13.7 ms (digital bench, nominal thresholds).

Each count is 64 periods times 10 MHz, so 887 counts a kOhm at the nominal period of
1.386 R C0: 8,872 at 10 kOhm, 88,722 for the 100 kOhm reference and 177,445 at 200 kOhm.

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | count clock, 10 MHz, free-running |
| rst_n | in | 1 | reset, active low; asserts asynchronously and is released through two flops |
| start | in | 1 | a rising edge after the reset's release starts a reading; it must be high for two clk periods at least; ignored while busy (see Start) |
| osc | in | 1 | OSC of osavia_afe |
| en | out | 1 | EN of osavia_afe |
| sel | out | 1 | SEL of osavia_afe: 1 stem, 0 reference |
| busy | out | 1 | high from the start taken to the end of the reading |
| done | out | 1 | high from the end of a reading to the next start taken |
| cnt_stem | out | 20 | clk cycles over the stem's 64 periods |
| cnt_ref | out | 20 | clk cycles over the reference's 64 periods |
| err_timeout | out | 1 | the reading ended on a timeout |
| err_range | out | 1 | the reading ended on a count out of range |
| err_chan | out | 1 | channel of the error: 1 stem, 0 reference; 0 when neither flag is set |

Every output is a register that reset clears, so no output is unknown after reset. The parameter
INTERLEAVE (default 0) selects the channel order described below. For ngspice's d_cosim the inputs
form one vector (clk, rst_n, start, osc) and the outputs another, in the order of the table.

## Operation

| state | code | EN | SEL | leaves when | next state |
|---|---|---|---|---|---|
| IDLE | 0 | 0 | 0 | a start is taken | DISCHARGE |
| DISCHARGE | 1 | 0 | 0 | 200 clk have passed | STEM_SKIP |
| STEM_SKIP | 2 | 1 | 1 | the window marker is seen, or 2^15 clk | STEM_COUNT, or the end with err_timeout |
| STEM_COUNT | 3 | 1 | 1 | the marker falls, or 2^19 clk | REF_SKIP, or the end with an error |
| REF_SKIP | 4 | 1 | 0 | the marker is seen, or 2^15 clk | REF_COUNT, or the end with err_timeout |
| REF_COUNT | 5 | 1 | 0 | the marker falls, or 2^19 clk | the end, or STEM_SKIP of the next block |

In the four states with EN high an OSC-activity watchdog also ends the reading (below). The codes
are those of the RTL, and synthesis keeps them: the state register carries
(* fsm_encoding = "none" *), because the stock flow's yosys otherwise finds the state machine and
re-encodes it one-hot, which drops the unreachable codes 6 and 7 and leaves an all-zero state stuck
until rst_n. flow/run.py fails if the synthesis log reports a state machine that it found,
extracted, re-encoded or mapped. An unreachable code ends the reading with err_timeout and
err_range together (err_chan 0) and returns to IDLE; the state register's clock runs in every state
but IDLE, so an upset is cleared even while busy is low. At the end of a reading the sequencer
drops EN, SEL and busy, raises done and sets the flags, and returns to IDLE.

### Start

start passes four flops on the free-running clock, which reset fills with ones. A start is taken
when two samples in a row are high after a low one, so:

- a start held high through reset, or raised during reset, is no start: the sequencer waits for a
  low and a new rising edge after the release;
- a start must be high for two clk periods at least; one seen at a single clk edge is ignored, and
  one between one and two periods long may be taken or not;
- busy rises at the fourth clk edge after start rises, 3 to 4 clk periods (0.3 to 0.4 us) later,
  and EN 200 clk after that.

### OSC-activity watchdog

The lowest bit of the OSC-domain period counter crosses into the clock domain through two flops,
and a third flop holds its last value. In every state with EN high a 15-bit counter counts clk
periods without a change of that bit and restarts at each change and at each change of channel;
at 2^15 clk the reading ends with err_timeout naming the channel in use (err_chan = SEL). Done
rises 2^15 + 2 to 2^15 + 3 clk (3.2770 to 3.2771 ms) after the last rising OSC edge. A stem lead
shorted to a rail inside a window stops OSC at most one period after the short, so the reading
ends about 3.3 ms later instead of at the 2^19 clk window timeout (52 ms). The longest legal
period (2.35 x 200 kOhm x 1.05 nF, 0.49 ms) is far below 2^15 clk; the watchdog first fires inside
a window for periods above 3.28 ms (about 2.4 MOhm at nominal thresholds), where the skip timeout
has ended the reading already. The period counter stops at the window's end, so an OSC so fast
that it aliases the crossed bit does so for one window at most (64 periods).

A stem lead shorted to VSS stalls the reference window too: with SEL = 0 the drive pushes CT through
Rref against Rstem to VSS, which holds CT near VDD Rstem/(Rstem + Rref) (0.16 V at 10 kOhm,
0.58 V at 47 kOhm), below VSPL, so OSC stops high and the watchdog names the reference.

The window is made in OSC's own domain. A period counter clocked by OSC is cleared asynchronously
while EN is low and for one clk at each change of SEL. The first OSC rising edge after its release
synchronises the release, the counter counts from the second, and the window marker rises at the
third edge and falls 64 periods later. So after each change of SEL two whole periods are skipped
(and the partial one in which SEL changed), and after EN rises the start-up period as well. Only
the marker crosses into the clock domain, through two flops, and the counters count clk cycles
while the synchronised marker is high. A count is within one of 64 T / 100 ns for an OSC period T.
With a shorted stem the loop runs at 2 to 16 MHz (review R7), and the counter still counts its
periods: the stem count is 40 to 320, far below the 887 of 1 kOhm, and no frequency near 10 MHz can
alias into a plausible reading.

The discharge wait is the first state of every reading, so EN stays low for at least 20 us
between readings whatever the timing of the start, and after a reset. A start given right after
done is taken at once and EN rises 20 us later. A start while busy is high is ignored, including
during the discharge wait.

In the interleaved mode (INTERLEAVE = 1, review R9) the reading runs 8 blocks, each of 8 stem
periods and then 8 reference periods, and each half has its own skip of two periods after SEL
changes. The counts accumulate over the blocks, so the totals and limits are those of the default
mode. Each of the 8 windows adds its own quantisation, so a count is within 8 of 64 T / 100 ns,
and the skips make a reading longer (13.4 ms at 10 kOhm).

## Errors and limits

| condition | checked | flag | err_chan |
|---|---|---|---|
| no window start within 2^15 clk (3.28 ms) of a channel's start | in the skip states | err_timeout | that channel |
| no window end within 2^19 clk (52.4 ms) of its start | in the count states | err_timeout | that channel |
| no change of OSC's crossed bit for 2^15 clk (3.28 ms) | in every state with EN high | err_timeout | that channel |
| an unreachable state code (6, 7) | in every state | err_timeout and err_range | 0 |
| cnt_stem below 887 (1 kOhm) or saturated at 1,048,575 | when the stem's last window ends | err_range | 1 |
| cnt_ref below 57,655 or above 164,095 | when the reference's last window ends | err_range | 0 |

Every error ends the reading at once with EN=0, done=1 and busy=0, and the counts keep what was
counted. A stem error ends the reading before the reference is counted. The 20-bit counters
saturate and never wrap. With the timeouts above no window can reach saturation (a loop slow enough
for it meets the skip timeout first), so saturation is a guard, which the digital bench checks by
forcing the counter.

With nominal thresholds the default mode reads stems from 1 kOhm to about 590 kOhm, where 64
periods reach 2^19 clk. Beyond that the reading ends with err_timeout on the stem, and from about
720 kOhm it does so in the skip state. An open stem or an open Rref stops the loop and ends in the
skip timeout of that channel, so the two are told apart. A 1.3 MOhm stem ends with err_timeout on
the stem, never with a wrapped count.

## Clock gating

Three latch-based gates stop the clock of the registers that have nothing to do (review R11). Each
is a latch that is transparent while clk is low and an AND of clk with the latched enable, so the
gated clock has no glitch. The first clocks the state register, the timer, the watchdog and the
synchronisers of the marker and of OSC's activity bit while busy is high or the state is not IDLE. The other two clock cnt_stem and cnt_ref only in their own
channel's windows and at the clear when a start is taken. In IDLE only the six synchroniser flops (two
of rst_n, four of start) and the three latches see clk. We chose a latch and an AND in the RTL over an instance of
sky130_fd_sc_hd__dlclkp_1 because the same source then runs in Icarus, alone or through d_cosim,
with no model of a kit cell. Yosys maps it to sky130_fd_sc_hd__dlxtn_1 and an and2, the stock
flow's clock tree synthesis builds a tree after each gate, and OpenSTA times each gate's enable as
a clock-gating check.

## Verification

`python3 scripts/logic.py` (the command bench `logic`) compiles the RTL with Icarus into its run
folder and prints two figures. The reset test (benches/logic/reset_tb.sv) asserts rst_n at
power-up with every input unknown, with the clock, OSC and start toggling, inside the stem window
and the reference skip with start and OSC unknown, as a 2 ns pulse, and with the clock stopped,
and counts the output bits that are X or Z at 16 points after reset: `reset_unknowns = 0`. The
digital bench (benches/logic/seq_tb.sv) runs 34 readings in the default mode and 33 in the
interleaved mode against a behavioural oscillator of the loop's equations, and prints
`digital_failures = 0` (370 and 358 checks). Its cases are 10, 47 and 200 kOhm, the slowest allowed
loop at 200 kOhm (1.71 V, VSPH at 0.8 VDD, VSPL at 0.45 V, C0 +5%), measured corner thresholds,
reference counts just inside and outside 57,655 and 164,095, stem counts of 860 and 915, a shorted
stem at 2 to 16 MHz, a shorted Rref, an open stem and an open Rref, 1.3 MOhm, a stem period of
0.9 ms, a stem and a reference that open inside their windows (the watchdog ends each 2^15 + 2 to
2^15 + 3 clk after the last OSC edge), a forced saturation, a reset in a window and a new reading, a
start while busy, back-to-back readings, a start held high through reset and a one-clk start (no
reading), a two-clk start, and the state codes 6 (forced in the stem window) and 7 (forced while
idle), each ending with both flags and back in IDLE. It also checks that busy rises 3 to 4 clk after
each start, that EN stays low 200 clk before every reading, that each counter is clocked once for
each count, and that no gated clock runs while idle. The bench needs no analog simulation and runs in about 30 s.

The same command then runs the self-checking bench around the model (scripts/logic_cosim.py,
benches/logic/seq_cosim.sp) and prints `failures`. ngspice runs the Verilog-A model of osavia_afe
(model/osavia_afe.va, compiled by OpenVAF into the run folder) on the board fixture (VDD through
1 Ohm, C0 1 nF, Rref, the stem, 5 pF on each pad), and the RTL in Icarus through d_cosim
(simulation "ivlng", inputs clk, rst_n, start, osc as one vector, the outputs as another); EN and
SEL reach the model through 1 ns bridges. Each of the 26 cases of tests/cases/logic.toml is its own
ngspice run, two at a time. The bench finds the OSC edges that open and close each counting window,
as the period counter defines them, and expects each window's count within 2 of
(t_close - t_open) x 10 MHz: one count is quantisation, the other margin for where the edge is read.
It checks the flags at the end of the reading, the state whose timeout ended it, and that no output
is ever unknown. The cases: the default mode at 10, 47 and 200 kOhm with the slowest allowed
thresholds; each corner's thresholds from the trig bench; reference counts about 200 counts either
side of 57,655 and 164,095; a shorted reference oscillating at 2, 4, 8 and 16 MHz; an open
reference, an open stem and a 1.3 MOhm stem; a reset inside a window; a two-cycle start (taken)
and a one-cycle start (no reading); the interleaved mode at 10 and 200 kOhm; and STEM switched to
VSS through 1 Ohm inside the stem window and inside the reference window, in the default and the
interleaved mode, at 10 kOhm. Each short must end the reading within 3.3 ms with err_timeout, and
done must rise 2^15 + 1 to 2^15 + 4 clk after the last OSC edge that the logic took. The last run:
the stem-window shorts named the stem (3.283 ms after the short, default; 3.278 ms, interleaved)
and the reference-window shorts named the reference (3.229 and 3.278 ms). Any run whose log holds an
error line or ngspice's "unrecognized parameter" fails. d_cosim's output delay is 150 ns, above the deck's largest
step, because a shorter delay lets it cut steps and lose OSC edges (doc/design-notes.md).

`python3 flow/run.py` (the command bench `flow`, or by hand into build/flow) takes osavia_seq
through the kit's stock OpenROAD flow on sky130hd with flow/config.mk and flow/constraint.sdc: a
10 MHz clock, OSC constrained at 20 MHz in its own asynchronous group, rst_n and start as
asynchronous inputs, and a 5% derate at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners. It fails if the synthesis log reports a state machine that yosys found,
extracted, re-encoded or mapped. Its run gave the figures below (194 s of wall time, 257 s of CPU,
2 cores).

| figure | slow | fast |
|---|---|---|
| worst setup slack | 45.54 ns | 48.54 ns |
| worst hold slack | 0.137 ns | 0.041 ns |
| power at 10 MHz, every clock running | 132 uW | 186 uW |
| leakage | 4.45 uW | 0.203 uW |

The routed block has 764 cells (111 of them flops and latches) on 6,651 um2, with no router DRC or
antenna violation and no KLayout DRC error. The power is OpenSTA's vectorless estimate with every
clock running at its constraint, the gated ones and OSC at 20 MHz included, so it bounds the power
during a reading from above. The same flow on the RTL before the watchdog, the start rule and the
kept state codes gave 657 cells (95 flops and latches) and 70.8/97.5 uW; the vectorless estimate
has no activity of its own to say which part of the rise is real. The flow's own `make lvs` fails
as installed and is not run.

## Rules from the second review of the plan

1. **Timeouts (a window has its own).** A skip state (2 periods) times out when no period edge
   comes within 2^15 clk (3.3 ms; the longest legal skip, 2 periods at 200 kOhm with the slowest
   allowed thresholds, 1.71 V and C0 +5%, is about 1.0 ms). A 64-period counting window times out
   after 2^19 clk (52 ms): the longest legal window is 64 x 2.35 x 200 kOhm x 1.05 nF = 31.6 ms
   = 316,000 clk, and the default reference window alone is 88,700 clk, so a 2^15 window timeout
   would end every default reading with err_timeout. The 20-bit counters (1,048,576) cannot
   saturate inside a window before its timeout.
   Test (logic bench): the default mode (64 then 64) at 200 kOhm with the slowest allowed
   thresholds completes with no flag; an open stem ends in err_timeout naming the stem channel.
2. **Reference range from the allowed spread.** err_range for the reference count uses limits set
   from the trigger's allowed thresholds (each within 0.15 V, VSPH <= 0.8 VDD), the supply
   (1.71..1.89 V), C0 (+-5%) and Rref (+-1%): the period spans 0.71..1.80 of the nominal
   1.386 Rref C0, so the window is 0.65..1.85 of the nominal 88,700 counts (57,655..164,095).
   The plan's 0.8..1.25 rejects healthy parts (0.8..1.25 is narrower than the 0.75..1.47 that
   thresholds within budget already give at nominal C0).
   Test (logic bench, with the model): a good reading with each corner's measured thresholds
   gives err_range = 0; reference counts just outside 57,655 and 164,095 raise it.
