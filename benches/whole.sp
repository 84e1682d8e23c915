Osavia whole reading: osavia_seq in Icarus around the macro on the board, stem from {rstem}
.param rstem=47k
.include board.inc
.param tper_s={1.386*rstem*1n} tper_r={1.386*rref*1n}
.param tmax={min(min(tper_s,tper_r)/1600, 43.3n)}
* run until done, or at the latest 1.3 times a nominal reading
.param tstop={30u+1.3*68*(tper_s+tper_r)}

* 10 MHz clock, rising edges at 50 ns + k 100 ns
aclock 0 clk clock10m
.model clock10m d_osc cntl_array=[-1 1] freq_array=[10meg 10meg] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p

* reset released at 1 us, start high from 2 us to 3 us
Vreset reset_src 0 PWL(0 0 1u 0 1.001u {vlogic})
Vstart start_src 0 PWL(0 0 2u 0 2.001u {vlogic} 3u {vlogic} 3.001u 0)
ainput [reset_src start_src osc] [rst_n start osc_logic] to_logic
.model to_logic adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=1n fall_delay=1n

* the sequencer: inputs [clk rst_n start osc], outputs in declaration order
* d_cosim cuts ngspice's step when an output lies more than its delay in the past, and an OSC
* edge in the part cut off is lost, so the delay stays above the largest step (tmax).
asequencer [clk rst_n start osc_logic]
+ [en_logic sel_logic busy_logic done_logic
+  stem_bit19 stem_bit18 stem_bit17 stem_bit16 stem_bit15 stem_bit14 stem_bit13 stem_bit12 stem_bit11 stem_bit10
+  stem_bit9 stem_bit8 stem_bit7 stem_bit6 stem_bit5 stem_bit4 stem_bit3 stem_bit2 stem_bit1 stem_bit0
+  ref_bit19 ref_bit18 ref_bit17 ref_bit16 ref_bit15 ref_bit14 ref_bit13 ref_bit12 ref_bit11 ref_bit10
+  ref_bit9 ref_bit8 ref_bit7 ref_bit6 ref_bit5 ref_bit4 ref_bit3 ref_bit2 ref_bit1 ref_bit0
+  timeout_logic range_logic channel_logic] sequencer
.model sequencer d_cosim simulation="ivlng" delay=150n sim_args=["$ROOT/build/osavia_seq.vvp"]

* EN and SEL onto the kit buffers' inputs, 1 ns edges
aoutput [en_logic sel_logic] [en_src sel_src] to_board
.model to_board dac_bridge out_low=0 out_high={vlogic} t_rise=1n t_fall=1n

* done as a unit level, for the stop
adone [done_logic] [done_level] to_level
.model to_level dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

.csparam tstop_c={tstop} tmax_c={tmax} rstem_c={rstem} rref_c={rref} vlog_c={vlogic}
.save v(osc) v(en) v(sel) v(done_level)
.control
let half = vlog_c/2
stop when v(done_level) > 0.5
tran $&tmax_c $&tstop_c 0 $&tmax_c

* the sequencer's outputs at the end of the run: the last value of each event node
let history = done_logic
let done = history[length(history)-1]
let history = timeout_logic
let err_timeout = history[length(history)-1]
let history = range_logic
let err_range = history[length(history)-1]
let history = channel_logic
let err_chan = history[length(history)-1]
let cnt_stem = 0
let cnt_ref = 0
foreach bit 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let history = stem_bit$bit
  let cnt_stem = 2*cnt_stem + history[length(history)-1]
  let history = ref_bit$bit
  let cnt_ref = 2*cnt_ref + history[length(history)-1]
end
print cnt_stem cnt_ref
print done err_timeout err_range err_chan

if done <> 1
  echo "error: whole: the reading gave no done by the end of the run"
  quit 1
end
if err_timeout <> 0 or err_range <> 0 or err_chan <> 0
  echo "error: whole: the reading raised a flag (err_timeout err_range err_chan above)"
  quit 1
end

* each window against OSC: rising edges 3 to 67 after EN rises (stem) and after SEL falls (reference)
meas tran en_rise when v(en)=$&half rise=1
meas tran sel_fall when v(sel)=$&half fall=1
meas tran stem_first when v(osc)=$&half rise=3 td=$&en_rise
meas tran stem_last when v(osc)=$&half rise=67 td=$&en_rise
meas tran ref_first when v(osc)=$&half rise=3 td=$&sel_fall
meas tran ref_last when v(osc)=$&half rise=67 td=$&sel_fall
let period_stem_us = (stem_last - stem_first)/64*1e6
let period_ref_us = (ref_last - ref_first)/64*1e6
let stem_count_gap = cnt_stem - (stem_last - stem_first)*10e6
let ref_count_gap = cnt_ref - (ref_last - ref_first)*10e6
print period_stem_us period_ref_us stem_count_gap ref_count_gap
if abs(stem_count_gap) > 2 or abs(ref_count_gap) > 2
  echo "error: whole: a count differs from its window's OSC edges by more than 2 clk cycles"
  quit 1
end

let rstem_kohm = rref_c*cnt_stem/cnt_ref/1e3
let ratio_err_pct = 100*((cnt_stem/cnt_ref)/(rstem_c/rref_c) - 1)
print rstem_kohm ratio_err_pct
.endc
.end
