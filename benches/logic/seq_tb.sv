`timescale 1ns / 1ps

// osavia_seq readings against a behavioural oscillator

// Relaxation loop of osavia_afe as its equations: CT charges toward VDD while OSC is high and
// discharges toward 0 while it is low, through the selected resistor into C0; OSC is high while
// EN=0. An ideal period per channel replaces the loop (a shorted channel).
module seq_osc_model (
  input  logic en,
  input  logic sel,
  output logic osc
);

  real rstem = 10e3;
  real rref = 100e3;
  real c0 = 1e-9;
  real vdd = 1.8;
  real vsph = 1.2;
  real vspl = 0.6;
  real ideal_stem_ns = 0.0;
  real ideal_ref_ns = 0.0;

  real ct = 0.0;
  real t_update = 0.0;
  real t_edge = 0.0;

  initial osc = 1'b1;

  function automatic real period_ns(input logic stem);
    real ideal;
    ideal = stem ? ideal_stem_ns : ideal_ref_ns;
    if (ideal > 0.0) return ideal;
    return (stem ? rstem : rref) * c0 * 1e9 * ($ln((vdd - vspl) / (vdd - vsph)) + $ln(vsph / vspl));
  endfunction

  always begin : loop
    real tau, target, vth, ideal, wait_ns, t_cross, now;

    if (en !== 1'b1) begin
      osc = 1'b1;
      ct = 0.0;
      wait (en === 1'b1);
      t_update = $realtime;
      t_edge = $realtime;
    end

    tau = (sel ? rstem : rref) * c0 * 1e9;
    ideal = sel ? ideal_stem_ns : ideal_ref_ns;
    target = osc ? vdd : 0.0;
    vth = osc ? vsph : vspl;
    if (ideal > 0.0)
      wait_ns = t_edge + ideal / 2.0 - $realtime;
    else if (osc ? (ct >= vth) : (ct <= vth))
      wait_ns = 0.0;
    else
      wait_ns = tau * $ln((ct - target) / (vth - target));
    if (wait_ns < 0.0) wait_ns = 0.0;
    if (wait_ns > 1e12) wait_ns = 1e12;
    t_cross = $realtime + wait_ns;

    fork
      #(wait_ns);
      @(sel or en);
    join_any
    disable fork;

    now = $realtime;
    if (ideal <= 0.0) ct = target + (ct - target) * $exp(-(now - t_update) / tau);
    t_update = now;
    if (en && now >= t_cross - 0.001) begin
      osc = ~osc;
      ct = vth;
      t_edge = now;
    end
  end

endmodule

`include "tb_wait.svh"

module seq_tb #(
  parameter int INTERLEAVE = 0
);

  localparam int BLOCKS = (INTERLEAVE != 0) ? 8 : 1;
  localparam real CLK_NS = 100.0;
  localparam int CNT_MAX = (1 << 20) - 1;
  localparam logic STEM = 1'b1;
  localparam logic REF = 1'b0;
  localparam real LIMIT_MS = 100.0;
  localparam int STALL_CLK = 1 << 15;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        osc;
  logic        en, sel, busy, done;
  logic [19:0] cnt_stem, cnt_ref;
  logic        err_timeout, err_range, err_chan;

  always #(CLK_NS / 2) clk = ~clk;

  osavia_seq #(.INTERLEAVE(INTERLEAVE)) dut (.*);
  seq_osc_model afe (.en, .sel, .osc);

  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (t %0.1f us)", what, $realtime / 1000.0);
    end
  endtask

  // Monitors: EN low time, channel changes, gated clock edges

  realtime en_fall_t = 0.0;
  realtime en_rise_t = 0.0;
  realtime en_high_ns = 0.0;
  int      en_low_short = 0;
  int      sel_falls = 0;
  int      edges_seq = 0, edges_stem = 0, edges_ref = 0;
  int      busy_rises = 0;
  realtime start_rise_t = 0.0;
  realtime busy_rise_t = 0.0;
  realtime osc_rise_t = 0.0;

  always @(posedge en) begin
    if ($realtime - en_fall_t < 200 * CLK_NS - 0.001) en_low_short++;
    en_rise_t = $realtime;
  end

  always @(negedge en) begin
    en_fall_t = $realtime;
    en_high_ns = $realtime - en_rise_t;
  end

  always @(negedge sel) if (en) sel_falls++;
  always @(posedge dut.gclk_seq) edges_seq++;
  always @(posedge dut.gclk_stem) edges_stem++;
  always @(posedge dut.gclk_ref) edges_ref++;
  always @(posedge start) start_rise_t = $realtime;
  always @(posedge osc) if (en) osc_rise_t = $realtime;
  always @(posedge busy) begin
    busy_rises++;
    busy_rise_t = $realtime;
  end

  // Stimulus

  task automatic set_loop(input real rstem, input real rref, input real vdd, input real vsph,
                          input real vspl, input real c0);
    afe.rstem = rstem;
    afe.rref = rref;
    afe.vdd = vdd;
    afe.vsph = vsph;
    afe.vspl = vspl;
    afe.c0 = c0;
    afe.ideal_stem_ns = 0.0;
    afe.ideal_ref_ns = 0.0;
  endtask

  task automatic nominal(input real rstem);
    set_loop(rstem, 100e3, 1.8, 1.2, 0.6, 1e-9);
  endtask

  // start high for n clock edges, clear of both edges
  task automatic start_for(input int n);
    @(posedge clk);
    #1 start = 1'b1;
    repeat (n) @(posedge clk);
    #1 start = 1'b0;
  endtask

  // the shortest start that is taken: two clock cycles
  task automatic start_pulse();
    start_for(2);
  endtask

  function automatic real expected(input logic stem);
    return 64.0 * afe.period_ns(stem) / CLK_NS;
  endfunction

  function automatic bit near(input int count, input real want);
    real diff;
    diff = count - want;
    return (diff <= BLOCKS + 0.001) && (diff >= -BLOCKS - 0.001);
  endfunction

  // One reading: start, wait for its end, check flags and counts. Counts are checked for each
  // channel that the reading finished (check_stem, check_ref).
  task automatic reading(input string name, input bit want_timeout, input bit want_range,
                         input logic want_chan, input bit check_stem, input bit check_ref);
    int stem0, ref0;
    bit ended;

    start_pulse();
    repeat (4) @(posedge clk);
    check(busy && !done && cnt_stem == 0 && cnt_ref == 0 && !err_timeout && !err_range,
          {name, ": start taken, outputs cleared"});
    check(busy_rise_t - start_rise_t > 3 * CLK_NS && busy_rise_t - start_rise_t <= 4 * CLK_NS,
          $sformatf("%s: busy rose %0.1f clk after start", name,
                    (busy_rise_t - start_rise_t) / CLK_NS));
    stem0 = edges_stem;
    ref0 = edges_ref;

    `WAIT_UNTIL(!busy, LIMIT_MS * 1e6)
    ended = !busy;
    check(ended, {name, ": reading ends"});
    if (ended) begin
      @(posedge clk);

      check(done && !en && !sel, {name, ": done, EN and SEL low"});
      check(err_timeout == want_timeout, $sformatf("%s: err_timeout %0d", name, err_timeout));
      check(err_range == want_range, $sformatf("%s: err_range %0d", name, err_range));
      check(err_chan == ((want_timeout || want_range) ? want_chan : 1'b0),
            $sformatf("%s: err_chan %0d", name, err_chan));
      if (check_stem)
        check(near(cnt_stem, expected(STEM)),
              $sformatf("%s: cnt_stem %0d, expected %0.1f", name, cnt_stem, expected(STEM)));
      if (check_ref)
        check(near(cnt_ref, expected(REF)),
              $sformatf("%s: cnt_ref %0d, expected %0.1f", name, cnt_ref, expected(REF)));
      if (cnt_stem != CNT_MAX)
        check(edges_stem - stem0 == cnt_stem,
              $sformatf("%s: stem counter clocked %0d times for %0d counts", name,
                        edges_stem - stem0, cnt_stem));
      check(edges_ref - ref0 == cnt_ref,
            $sformatf("%s: reference counter clocked %0d times for %0d counts", name,
                      edges_ref - ref0, cnt_ref));
      $display("case %-28s stem %7d ref %7d timeout %0d range %0d chan %0d  EN high %0.3f ms",
               name, cnt_stem, cnt_ref, err_timeout, err_range, err_chan, en_high_ns / 1e6);
    end
  endtask

  // Reference count from a resistor giving it at nominal thresholds
  function automatic real r_for_count(input real count);
    return count * CLK_NS / (64.0 * 1e-9 * 1e9 * 2.0 * $ln(2.0));
  endfunction

  // Cases

  task automatic idle_holds(input string name);
    logic [44:0] snapshot;
    int seq0, stem0, ref0;
    snapshot = {en, sel, busy, done, cnt_stem, cnt_ref, err_timeout, err_range, err_chan};
    seq0 = edges_seq;
    stem0 = edges_stem;
    ref0 = edges_ref;
    repeat (2000) @(posedge clk);
    check(snapshot == {en, sel, busy, done, cnt_stem, cnt_ref, err_timeout, err_range, err_chan},
          {name, ": outputs hold after done"});
    check(edges_seq == seq0 && edges_stem == stem0 && edges_ref == ref0,
          {name, ": gated clocks stopped when idle"});
  endtask

  // A channel's resistor opens 100 clk into its counting window (state code window_state)
  task automatic opens_in_window(input string name, input logic chan, input logic [2:0] window_state,
                                 input bit check_stem);
    real stall_clk;
    nominal(47e3);
    fork
      reading(name, 1, 0, chan, check_stem, 0);
      begin
        `WAIT_UNTIL(dut.state == window_state, LIMIT_MS * 1e6)
        repeat (100) @(posedge clk);
        if (chan == STEM) afe.rstem = 1e15;
        else afe.rref = 1e15;
      end
    join
    stall_clk = (en_fall_t - osc_rise_t) / CLK_NS;
    check(stall_clk > STALL_CLK + 2 - 0.001 / CLK_NS && stall_clk <= STALL_CLK + 3 + 0.001 / CLK_NS,
          $sformatf("%s: watchdog %0.2f clk after the last OSC edge", name, stall_clk));
    $display("%s: done %0.2f clk after the last OSC edge", name, stall_clk);
  endtask

  initial begin
    real r;
    int  sel0;

    $display("osavia_seq digital bench, INTERLEAVE=%0d", INTERLEAVE);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #13 rst_n = 1'b1;
    repeat (5) @(posedge clk);
    check({en, sel, busy, done, cnt_stem, cnt_ref, err_timeout, err_range, err_chan} == '0,
          "outputs low after reset");

    // good readings
    nominal(10e3);
    sel0 = sel_falls;
    reading("10k nominal", 0, 0, STEM, 1, 1);
    check(sel_falls - sel0 == BLOCKS, $sformatf("10k nominal: %0d channel changes to the reference",
                                                 sel_falls - sel0));
    idle_holds("10k nominal");

    nominal(47e3);
    reading("47k nominal", 0, 0, STEM, 1, 1);

    // slowest allowed loop: VSPH at 0.8 VDD, VSPL 0.15 V low, 1.71 V, C0 +5%
    set_loop(200e3, 100e3, 1.71, 0.8 * 1.71, 0.45, 1.05e-9);
    reading("200k slowest thresholds", 0, 0, STEM, 1, 1);

    // measured corner thresholds (trigger bench)
    set_loop(10e3, 100e3, 1.71, 1.1339, 0.53025, 1e-9);
    reading("10k ss_cold thresholds", 0, 0, STEM, 1, 1);
    set_loop(200e3, 100e3, 1.89, 1.255, 0.623, 1e-9);
    reading("200k ff thresholds", 0, 0, STEM, 1, 1);

    // reference range edges: 57,655 and 164,095 counts
    set_loop(50e3, r_for_count(57600), 1.8, 1.2, 0.6, 1e-9);
    reading("ref 57,600 counts", 0, 1, REF, 1, 1);
    set_loop(50e3, r_for_count(57720), 1.8, 1.2, 0.6, 1e-9);
    reading("ref 57,720 counts", 0, 0, REF, 1, 1);
    set_loop(50e3, r_for_count(164030), 1.8, 1.2, 0.6, 1e-9);
    reading("ref 164,030 counts", 0, 0, REF, 1, 1);
    set_loop(50e3, r_for_count(164160), 1.8, 1.2, 0.6, 1e-9);
    reading("ref 164,160 counts", 0, 1, REF, 1, 1);

    // stem range: 887 counts is 1 kOhm
    nominal(r_for_count(860));
    reading("stem 860 counts", 0, 1, STEM, 1, 0);
    nominal(r_for_count(915));
    reading("stem 915 counts", 0, 0, STEM, 1, 1);

    // shorted stem: OSC 2..16 MHz must not alias into a plausible count
    begin
      real mhz[8];
      mhz[0] = 2.0;
      mhz[1] = 4.0;
      mhz[2] = 7.3;
      mhz[3] = 9.99;
      mhz[4] = 10.0;
      mhz[5] = 10.01;
      mhz[6] = 12.5;
      mhz[7] = 16.0;
      foreach (mhz[i]) begin
        nominal(10e3);
        afe.ideal_stem_ns = 1e3 / mhz[i];
        reading($sformatf("stem shorted, OSC %0.2f MHz", mhz[i]), 0, 1, STEM, 1, 0);
      end
    end

    // shorted reference
    nominal(47e3);
    afe.ideal_ref_ns = 1e3 / 10.0;
    reading("Rref shorted, OSC 10 MHz", 0, 1, REF, 1, 1);
    afe.ideal_ref_ns = 1e3 / 3.1;
    reading("Rref shorted, OSC 3.1 MHz", 0, 1, REF, 1, 1);

    // opens and slow loops
    nominal(1e15);
    reading("stem open", 1, 0, STEM, 0, 0);
    check(en_high_ns >= 32768 * CLK_NS && en_high_ns < 32778 * CLK_NS,
          $sformatf("stem open: skip timeout after %0.0f clk", en_high_ns / CLK_NS));
    set_loop(47e3, 1e15, 1.8, 1.2, 0.6, 1e-9);
    reading("Rref open", 1, 0, REF, BLOCKS == 1, 0);
    nominal(1.3e6);
    reading("stem 1.3 MOhm", 1, 0, STEM, 0, 0);
    if (BLOCKS == 1) begin
      nominal(10e3);
      afe.ideal_stem_ns = 900e3;
      reading("stem period 0.9 ms", 1, 0, STEM, 0, 0);
      check(cnt_stem >= 524287 && cnt_stem <= 524289,
            $sformatf("stem period 0.9 ms: cnt_stem %0d at the window timeout", cnt_stem));
    end

    // loop stops inside a window: the watchdog names the channel in use
    opens_in_window("stem opens in its window", STEM, 3'd3, 0);
    opens_in_window("reference opens in its window", REF, 3'd5, BLOCKS == 1);

    // saturation: counter forced near full scale during the stem window
    nominal(47e3);
    fork
      reading("stem counter saturated", 0, 1, STEM, 0, 0);
      begin
        `WAIT_UNTIL(dut.state == 3'd3, LIMIT_MS * 1e6)
        repeat (10) @(posedge clk);
        #1 force dut.cnt_stem = 20'(CNT_MAX - 3);
        #1 release dut.cnt_stem;
      end
    join
    check(cnt_stem == CNT_MAX, $sformatf("stem counter saturated: cnt_stem %0d", cnt_stem));

    // reset mid-count, then a new reading
    nominal(47e3);
    start_pulse();
    `WAIT_UNTIL(en && !sel, LIMIT_MS * 1e6)
    repeat (777) @(posedge clk);
    #37 rst_n = 1'b0;
    #1 check({en, sel, busy, done, cnt_stem, cnt_ref, err_timeout, err_range, err_chan} == '0,
             "reset mid-count: outputs cleared at once");
    #240 rst_n = 1'b1;
    repeat (5) @(posedge clk);
    check(!busy && !en, "reset mid-count: idle after release");
    reading("47k after reset mid-count", 0, 0, STEM, 1, 1);

    // start while busy is ignored, and back-to-back readings keep EN low 200 clk
    nominal(10e3);
    fork
      reading("10k, start while busy", 0, 0, STEM, 1, 1);
      begin
        `WAIT_UNTIL(en, LIMIT_MS * 1e6)
        repeat (3000) @(posedge clk);
        start_pulse();
      end
    join
    repeat (50) @(posedge clk);
    check(!busy && done, "start while busy: no second reading");
    reading("10k back-to-back", 0, 0, STEM, 1, 1);
    check(en_low_short == 0, $sformatf("EN low under 200 clk before %0d readings", en_low_short));

    // start held high through reset is no start; a start seen at one clock edge is none either
    begin
      int rises0;
      rises0 = busy_rises;
      @(posedge clk);
      #3 start = 1'b1;
      #20 rst_n = 1'b0;
      repeat (5) @(posedge clk);
      #7 rst_n = 1'b1;
      repeat (100) @(posedge clk);
      check(busy_rises == rises0 && !busy && !en, "start held through reset: no reading");
      #1 start = 1'b0;
      repeat (100) @(posedge clk);
      check(busy_rises == rises0 && !busy && !en, "start held through reset: none when it falls");
      start_for(1);
      repeat (100) @(posedge clk);
      check(busy_rises == rises0 && !busy && !en, "one-clock start: not taken");
    end
    nominal(10e3);
    reading("10k, two-clock start after reset", 0, 0, STEM, 1, 1);

    // unreachable state codes: both flags and back to IDLE, in a reading and while idle
    nominal(47e3);
    fork
      reading("state 6 forced in the stem window", 1, 1, REF, 0, 0);
      begin
        `WAIT_UNTIL(dut.state == 3'd3, LIMIT_MS * 1e6)
        repeat (10) @(posedge clk);
        #1 force dut.state = 3'd6;
        #1 release dut.state;
      end
    join
    check(dut.state == 3'd0, "state 6 forced in the stem window: back to IDLE");
    begin
      int rises0;
      rises0 = busy_rises;
      repeat (10) @(posedge clk);
      #1 force dut.state = 3'd7;
      #1 release dut.state;
      repeat (5) @(posedge clk);
      check(dut.state == 3'd0 && !busy && !en && done && err_timeout && err_range && !err_chan
            && busy_rises == rises0,
            $sformatf("state 7 forced while idle: state %0d, done %0d, flags %0d%0d%0d", dut.state,
                      done, err_timeout, err_range, err_chan));
      idle_holds("state 7 forced while idle");
    end
    nominal(10e3);
    reading("10k after a forced state", 0, 0, STEM, 1, 1);

    $display("checks run: %0d", checks);
    $display("digital_failures = %0d", failures);
    $finish;
  end

endmodule
