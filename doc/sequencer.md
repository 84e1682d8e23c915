# osavia_seq: the sequencer's description (not built yet)

The sequencer is not built yet. It stands in signoff/pending (keys `sequencer`, `sequencer_bench`,
`sequencer_reset` and `sequencer_flow`), as do its rows logic_bench, logic_reset, flow_setup,
flow_hold and flow_route. This page is the project's description of it, with the rules that the
second review of the plan added (P1 and P3 in doc/design_review.rst).

Ports: clk (10 MHz) rst_n start osc -> en sel busy done cnt_stem[19:0] cnt_ref[19:0] err_timeout
err_range err_chan.

Sequence: rst_n asserted asynchronously and released through a synchroniser; start synchronised and
ignored while busy. An OSC-clocked period counter, reset while EN=0, marks the 64-period window, and
only its output crosses into clk through two flops (review R7). EN=1 with SEL=1, skip 2 periods,
count clk over 64 periods; SEL=0, skip 2, count 64; EN=0, done. EN stays low >= 20 us between
readings so that CT discharges. A parameter interleaves the channels in blocks (8 x (8 stem + 8
reference)); the default is 64 then 64 (R9). Every error ends the reading with EN=0, done=1 and a
flag naming the channel (R8). Counters saturate. Idle counters are clock-gated and the clock stops
when idle (R11).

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
