`timescale 1ns / 1ps

// osavia_seq: the reading sequencer of the Osavia front end (doc/sequencer.md)

module osavia_seq #(
  parameter int INTERLEAVE = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        osc,
  output logic        en,
  output logic        sel,
  output logic        busy,
  output logic        done,
  output logic [19:0] cnt_stem,
  output logic [19:0] cnt_ref,
  output logic        err_timeout,
  output logic        err_range,
  output logic        err_chan
);

  localparam int BLOCKS = (INTERLEAVE != 0) ? 8 : 1;
  localparam int WINDOW = 64 / BLOCKS;
  localparam int SKIP = 2;
  localparam int PERIOD_LAST = SKIP + WINDOW;

  localparam int DISCHARGE_CLK = 200;
  localparam int SKIP_TIMEOUT = 1 << 15;
  localparam int COUNT_TIMEOUT = 1 << 19;
  localparam int STALL_TIMEOUT = 1 << 15;

  localparam logic [19:0] CNT_MAX = '1;
  localparam logic [19:0] STEM_MIN = 20'd887;
  localparam logic [19:0] REF_MIN = 20'd57655;
  localparam logic [19:0] REF_MAX = 20'd164095;

  localparam logic CHAN_STEM = 1'b1;
  localparam logic CHAN_REF = 1'b0;

  // state codes; 6 and 7 are unreachable
  localparam logic [2:0] IDLE       = 3'd0;
  localparam logic [2:0] DISCHARGE  = 3'd1;
  localparam logic [2:0] STEM_SKIP  = 3'd2;
  localparam logic [2:0] STEM_COUNT = 3'd3;
  localparam logic [2:0] REF_SKIP   = 3'd4;
  localparam logic [2:0] REF_COUNT  = 3'd5;

  // Reset and start synchronisers (free-running clock)

  logic [1:0] rst_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign reset_n = rst_sync[1];

  // Reset fills the start history with ones, so a start held high through reset is no edge. A start
  // is taken when two samples in a row are high after a low one: a pulse seen at one edge is not.
  logic [3:0] start_sync;
  logic       start_take;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) start_sync <= 4'b1111;
    else          start_sync <= {start_sync[2:0], start};

  assign start_take = start_sync[1] & start_sync[2] & ~start_sync[3] & ~busy;

  // Clock gates

  // synthesis keeps these codes: a re-encoded state machine drops the unreachable ones
  (* fsm_encoding = "none" *) logic [2:0] state;
  logic   window_seen;
  logic   count_stem, count_ref;
  logic   gclk_seq, gclk_stem, gclk_ref;

  assign count_stem = window_seen && (state == STEM_SKIP || state == STEM_COUNT);
  assign count_ref  = window_seen && (state == REF_SKIP || state == REF_COUNT);

  // A state other than IDLE keeps its clock, so that an upset state is cleared even with busy low
  osavia_seq_clock_gate seq_gate  (.clk, .enable(busy | start_take | (state != IDLE)), .gclk(gclk_seq));
  osavia_seq_clock_gate stem_gate (.clk, .enable(start_take | count_stem),  .gclk(gclk_stem));
  osavia_seq_clock_gate ref_gate  (.clk, .enable(start_take | count_ref),   .gclk(gclk_ref));

  // Period counter (OSC domain)

  // arm clears this domain asynchronously while EN=0 and for one clock at each channel change.
  // armed is the synchroniser of its release: the counter samples it one OSC period later.
  logic       arm;
  logic       armed;
  logic [6:0] period;
  logic       window;

  always_ff @(posedge osc or negedge arm)
    if (!arm) armed <= 1'b0;
    else      armed <= 1'b1;

  always_ff @(posedge osc or negedge arm)
    if (!arm) begin
      period <= '0;
      window <= 1'b0;
    end else if (armed) begin
      if (period != PERIOD_LAST) period <= period + 7'd1;
      if (period == SKIP - 1) window <= 1'b1;
      if (period == PERIOD_LAST - 1) window <= 1'b0;
    end

  // Window marker into the clock domain

  logic [1:0] window_sync;

  always_ff @(posedge gclk_seq or negedge reset_n)
    if (!reset_n) window_sync <= 2'b00;
    else          window_sync <= {window_sync[0], window};

  assign window_seen = window_sync[1];

  // OSC activity into the clock domain: the period counter's lowest bit through two flops, and a
  // third that holds its last value. The counter stops at the window's end, so a fast OSC that
  // aliases this bit does so for at most one window.
  logic [2:0] activity_sync;
  logic       activity;

  always_ff @(posedge gclk_seq or negedge reset_n)
    if (!reset_n) activity_sync <= 3'b000;
    else          activity_sync <= {activity_sync[1:0], period[0]};

  assign activity = activity_sync[2] ^ activity_sync[1];

  // Counters

  always_ff @(posedge gclk_stem or negedge reset_n)
    if (!reset_n)               cnt_stem <= '0;
    else if (start_take)        cnt_stem <= '0;
    else if (cnt_stem != CNT_MAX) cnt_stem <= cnt_stem + 20'd1;

  always_ff @(posedge gclk_ref or negedge reset_n)
    if (!reset_n)              cnt_ref <= '0;
    else if (start_take)       cnt_ref <= '0;
    else if (cnt_ref != CNT_MAX) cnt_ref <= cnt_ref + 20'd1;

  // Sequence

  logic [18:0] timer;
  logic [14:0] stall;
  logic [2:0]  block;
  logic        last_block;
  logic        stem_bad, ref_bad;
  logic        watching, stalled;

  assign last_block = (block == 3'(BLOCKS - 1));
  assign stem_bad   = (cnt_stem < STEM_MIN) || (cnt_stem == CNT_MAX);
  assign ref_bad    = (cnt_ref < REF_MIN) || (cnt_ref > REF_MAX);

  // the watchdog runs in every state with EN high
  assign watching = (state == STEM_SKIP) || (state == STEM_COUNT) || (state == REF_SKIP)
                    || (state == REF_COUNT);
  assign stalled  = watching && !activity && (stall == 15'(STALL_TIMEOUT - 1));

  always_ff @(posedge gclk_seq or negedge reset_n)
    if (!reset_n) begin
      state       <= IDLE;
      en          <= 1'b0;
      sel         <= 1'b0;
      arm         <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
      err_timeout <= 1'b0;
      err_range   <= 1'b0;
      err_chan    <= 1'b0;
      timer       <= '0;
      stall       <= '0;
      block       <= '0;
    end else begin
      timer <= timer + 19'd1;
      stall <= activity ? '0 : stall + 15'd1;

      // OSC stopped inside a channel: the reading ends naming the channel in use
      if (stalled) finish(1'b1, 1'b0, sel);
      else case (state)
        IDLE:
          if (start_take) begin
            state       <= DISCHARGE;
            busy        <= 1'b1;
            done        <= 1'b0;
            err_timeout <= 1'b0;
            err_range   <= 1'b0;
            err_chan    <= 1'b0;
            timer       <= '0;
            block       <= '0;
          end

        // CT discharges through the macro while EN=0 before every reading
        DISCHARGE:
          if (timer == 19'(DISCHARGE_CLK - 1)) begin
            state <= STEM_SKIP;
            en    <= 1'b1;
            sel   <= 1'b1;
            timer <= '0;
            stall <= '0;
          end

        STEM_SKIP: begin
          arm <= 1'b1;
          if (window_seen) begin
            state <= STEM_COUNT;
            timer <= '0;
          end else if (timer == 19'(SKIP_TIMEOUT - 1)) begin
            finish(1'b1, 1'b0, CHAN_STEM);
          end
        end

        STEM_COUNT:
          if (!window_seen) begin
            if (last_block && stem_bad) begin
              finish(1'b0, 1'b1, CHAN_STEM);
            end else begin
              state <= REF_SKIP;
              sel   <= 1'b0;
              arm   <= 1'b0;
              timer <= '0;
              stall <= '0;
            end
          end else if (timer == 19'(COUNT_TIMEOUT - 1)) begin
            finish(1'b1, 1'b0, CHAN_STEM);
          end

        REF_SKIP: begin
          arm <= 1'b1;
          if (window_seen) begin
            state <= REF_COUNT;
            timer <= '0;
          end else if (timer == 19'(SKIP_TIMEOUT - 1)) begin
            finish(1'b1, 1'b0, CHAN_REF);
          end
        end

        REF_COUNT:
          if (!window_seen) begin
            if (last_block) begin
              finish(1'b0, ref_bad, CHAN_REF);
            end else begin
              state <= STEM_SKIP;
              sel   <= 1'b1;
              arm   <= 1'b0;
              timer <= '0;
              stall <= '0;
              block <= block + 3'd1;
            end
          end else if (timer == 19'(COUNT_TIMEOUT - 1)) begin
            finish(1'b1, 1'b0, CHAN_REF);
          end

        // an unreachable code: both flags, back to IDLE
        default: finish(1'b1, 1'b1, 1'b0);
      endcase
    end

  // End of a reading: macro off, flags set, outputs held until the next start
  task automatic finish(input logic timeout, input logic range, input logic chan);
    state       <= IDLE;
    en          <= 1'b0;
    sel         <= 1'b0;
    arm         <= 1'b0;
    busy        <= 1'b0;
    done        <= 1'b1;
    err_timeout <= timeout;
    err_range   <= range;
    err_chan    <= (timeout || range) ? chan : 1'b0;
  endtask

endmodule

// Latch-based clock gate: the enable is latched while clk is low, so gclk has no glitch
module osavia_seq_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk & enable_latched;

endmodule
