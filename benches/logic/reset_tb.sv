`timescale 1ns / 1ps

// osavia_seq reset test: every output bit known after reset

`include "tb_wait.svh"

module reset_tb;

  localparam real CLK_NS = 100.0;

  logic        clk, rst_n, start, osc;
  logic        en, sel, busy, done;
  logic [19:0] cnt_stem, cnt_ref;
  logic        err_timeout, err_range, err_chan;

  osavia_seq dut (.*);

  // clk_mode 0: stopped at clk_level; 1: 10 MHz
  // osc_mode 0: oscillator (20 us, high while EN=0); 1: X; 2: 7.7 MHz toggling
  int   clk_mode = 0;
  logic clk_level = 1'bx;
  int   osc_mode = 1;
  int   unknowns = 0;
  int   points = 0;

  always begin
    if (clk_mode == 1) begin
      clk = 1'b0;
      #(CLK_NS / 2) clk = 1'b1;
      #(CLK_NS / 2);
    end else begin
      clk = clk_level;
      #1;
    end
  end

  always begin
    case (osc_mode)
      0: begin
        if (en !== 1'b1) begin
          osc = 1'b1;
          #1;
        end else begin
          #10000 osc = 1'b0;
          #10000 osc = 1'b1;
        end
      end
      1: begin
        osc = 1'bx;
        #1;
      end
      default: begin
        #65 osc = (osc === 1'b1) ? 1'b0 : 1'b1;
      end
    endcase
  end

  task automatic count_unknowns(input string where);
    logic [46:0] outputs;
    int n;
    outputs = {en, sel, busy, done, cnt_stem, cnt_ref, err_timeout, err_range, err_chan};
    n = 0;
    for (int i = 0; i < 47; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) n++;
    points++;
    unknowns += n;
    $display("%-44s unknown output bits %0d  (en %b sel %b busy %b done %b errors %b%b%b)",
             where, n, en, sel, busy, done, err_timeout, err_range, err_chan);
  endtask

  task automatic clocks(input int n);
    repeat (n) #(CLK_NS);
  endtask

  // two clock cycles, the shortest start that is taken
  task automatic start_pulse();
    @(posedge clk);
    #1 start = 1'b1;
    repeat (2) @(posedge clk);
    #1 start = 1'b0;
  endtask

  initial begin
    // power-up: every input unknown, clock not running
    rst_n = 1'bx;
    start = 1'bx;
    #20 rst_n = 1'b0;
    #20 count_unknowns("power-up, reset with every input X");

    // clock and OSC run under reset, start toggles
    clk_mode = 1;
    osc_mode = 2;
    fork
      repeat (40) #(CLK_NS * 0.7) start = ~start;
      clocks(30);
    join
    count_unknowns("reset with clock, OSC and start toggling");
    start = 1'bx;
    clocks(3);
    count_unknowns("reset with start X");

    // release between clock edges, OSC unknown
    start = 1'b0;
    osc_mode = 1;
    #33 rst_n = 1'b1;
    clocks(1);
    count_unknowns("1 clk after release, OSC X");
    clocks(10);
    count_unknowns("11 clk after release, OSC X");

    // a reading, reset in the stem window with start and OSC unknown
    osc_mode = 0;
    start_pulse();
    `WAIT_UNTIL(en && sel, 60e6)
    clocks(3000);
    count_unknowns("stem window");
    #17 rst_n = 1'b0;
    start = 1'bx;
    osc_mode = 1;
    #3 count_unknowns("reset in the stem window, inputs X");
    clocks(20);
    start = 1'b0;
    osc_mode = 0;
    #41 rst_n = 1'b1;
    clocks(3);
    count_unknowns("3 clk after release");

    // a reading, reset in the reference skip with start toggling, released at once
    start_pulse();
    `WAIT_UNTIL(en && !sel, 60e6)
    clocks(5);
    osc_mode = 2;
    #29 rst_n = 1'b0;
    fork
      repeat (7) #(CLK_NS * 0.35) start = ~start;
    join
    #3 count_unknowns("reset in the reference skip, start toggling");
    start = 1'b0;
    rst_n = 1'b1;
    clocks(3);
    count_unknowns("3 clk after release");

    // 2 ns reset pulse during a reading
    osc_mode = 0;
    start_pulse();
    `WAIT_UNTIL(en && sel, 60e6)
    clocks(1500);
    #23 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    #1 count_unknowns("2 ns reset pulse in the stem window");
    clocks(5);
    count_unknowns("5 clk after the pulse");

    // reset asserted and released while the clock is stopped high
    start_pulse();
    clocks(300);
    clk_mode = 0;
    clk_level = 1'b1;
    #200 rst_n = 1'b0;
    #200 count_unknowns("reset with the clock stopped high");
    rst_n = 1'b1;
    #200 clk_mode = 1;
    clocks(5);
    count_unknowns("5 clk after the clock restarts");

    // a whole reading after all that
    start_pulse();
    `WAIT_UNTIL(en, 60e6)
    clocks(500);
    count_unknowns("next reading, EN high");
    `WAIT_UNTIL(!busy, 60e6)
    clocks(5);
    count_unknowns("next reading, done");

    $display("check points: %0d", points);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // a hung bench must not print the figure
  initial begin
    #1_000_000_000;
    $display("reset bench timed out");
    $fatal(1);
  end

endmodule
