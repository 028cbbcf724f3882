// Module test of train_queue with train_check (Icarus, driven from tests/test_rtl_modules.py): trains issued as
// the sequencer issues them, then their words delivered as the receive path aligns them. DQ0 and DQ5 check
// their own DRAM generators' streams through the one queue; a third checker with DQ4's seed reads DQ5's
// stream, which a wrong phase map would pass.
`timescale 1ps / 1ps

module train_check_tb;

  import dapod_pkg::*;

  localparam int BURSTS = 8;
  localparam logic [6:0] SEED_5 = 7'h7F ^ 7'd5;
  localparam logic [6:0] SEED_4 = 7'h7F ^ 7'd4;

  logic        clk = 0, rst_n = 0, reseed = 0, train_issue = 0, burst_issue = 0, train_prbs = 0;
  logic        word_valid = 0, train_end = 0, clear_count = 0;
  logic [3:0]  align = 0;
  logic        queue_full, head_prbs, first_word;
  logic [6:0]  head_state;
  logic [4:0]  words;
  logic [2:0][15:0] word;
  logic [2:0]  clean_55, odd, stream_ok, prbs_clean;
  logic [2:0][15:0] error_count;

  train_queue trains (
    .clk, .rst_n, .reseed, .train_issue, .burst_issue, .train_prbs, .queue_full, .word_valid, .train_end,
    .head_prbs, .head_state, .words, .first_word
  );

  localparam logic [20:0] SEEDS = {SEED_4, SEED_5, 7'h7F};
  for (genvar k = 0; k < 3; k++) begin : dq
    train_check #(.SEED(SEEDS[7 * k +: 7])) check (
      .clk, .rst_n, .reseed, .word_valid, .word(word[k]), .first_word, .head_prbs, .head_state, .train_end,
      .align, .clear_count, .clean_55(clean_55[k]), .odd(odd[k]), .stream_ok(stream_ok[k]),
      .prbs_clean(prbs_clean[k]), .error_count(error_count[k])
    );
  end

  always #5000 clk = ~clk;

  int errors = 0;

  task automatic expect_that(input string what, input bit ok);
    if (!ok) begin
      $display("FAIL: %s", what);
      errors++;
    end
  endtask

  // The DRAM's generators, one 16-bit step a PRBS burst
  logic [6:0] dram_0, dram_5;

  // One read train of PRBS bursts
  task automatic issue(input bit prbs);
    @(negedge clk);
    train_issue = 1;
    train_prbs  = prbs;
    for (int b = 0; b < BURSTS; b++) begin
      burst_issue = prbs;
      @(negedge clk);
      train_issue = 0;
    end
    burst_issue = 0;
  endtask

  // The words of the train at the head, from the DRAM's states at its start; flip flips one bit of DQ5's
  // word flip_word, junk replaces the first word's low junk_bits bits on every DQ
  logic       end_prbs [3], end_clean [3], end_stream [3], end_55 [3], end_odd [3];
  int         end_words;
  task automatic deliver(input logic [6:0] start_0, input logic [6:0] start_5, input int count,
                         input int flip_word, input int junk_bits, input logic [15:0] pattern);
    logic [6:0]  state_0, state_5;
    logic [22:0] next_0, next_5;
    state_0 = start_0;
    state_5 = start_5;
    for (int w = 0; w < count; w++) begin
      next_0 = prbs7_word(state_0);
      next_5 = prbs7_word(state_5);
      @(negedge clk);
      word[0] = (pattern != 0) ? pattern : next_0[15:0];
      word[1] = (pattern != 0) ? pattern : next_5[15:0];
      if (w == flip_word) word[1] = word[1] ^ 16'h0010;
      if (w == 0 && junk_bits > 0) for (int b = 0; b < junk_bits; b++) begin
        word[0][b] = ~word[0][b];
        word[1][b] = ~word[1][b];
      end
      word[2] = word[1];
      word_valid = 1;
      state_0 = next_0[22:16];
      state_5 = next_5[22:16];
      @(negedge clk);
      word_valid = 0;
    end
    repeat (3) @(negedge clk);
    train_end = 1;
    #1;
    end_words = words;
    for (int k = 0; k < 3; k++) begin
      end_prbs[k]   = head_prbs;
      end_clean[k]  = prbs_clean[k];
      end_stream[k] = stream_ok[k];
      end_55[k]     = clean_55[k];
      end_odd[k]    = odd[k];
    end
    @(negedge clk);
    train_end = 0;
  endtask

  // Issue and deliver count trains at once, as the sequencer keeps up to three in flight
  task automatic trains_in_flight(input int count, input int flip_train, input int flip_word);
    logic [6:0] starts_0 [4], starts_5 [4];
    for (int t = 0; t < count; t++) begin
      starts_0[t] = dram_0;
      starts_5[t] = dram_5;
      for (int b = 0; b < BURSTS; b++) begin
        logic [22:0] n0, n5;
        n0 = prbs7_word(dram_0);
        n5 = prbs7_word(dram_5);
        dram_0 = n0[22:16];
        dram_5 = n5[22:16];
      end
      issue(1'b1);
    end
    for (int t = 0; t < count; t++) begin
      deliver(starts_0[t], starts_5[t], BURSTS, (t == flip_train) ? flip_word : -1, 0, 16'h0);
      expect_that($sformatf("train %0d: %0d words", t, end_words), end_words == BURSTS);
      expect_that($sformatf("train %0d: DQ0 clean and self-check", t), end_clean[0] && end_stream[0]);
      expect_that($sformatf("train %0d: DQ5 clean and self-check as expected", t),
                  end_clean[1] == (t != flip_train) && end_stream[1] == (t != flip_train));
      expect_that($sformatf("train %0d: DQ4's seed on DQ5's stream fails", t),
                  !end_clean[2] && end_stream[2] == (t != flip_train));
    end
  endtask

  int scenario;

  initial begin
    if (!$value$plusargs("scenario=%d", scenario)) scenario = -1;
    dram_0 = 7'h7F;
    dram_5 = SEED_5;
    word = '0;
    repeat (2) @(negedge clk);
    rst_n = 1;
    repeat (2) @(negedge clk);
    case (scenario)
      // three trains in flight, every word of both DQs right
      0: begin  // clean_trains
        trains_in_flight(3, -1, -1);
        expect_that($sformatf("error counts %0d %0d", error_count[0], error_count[1]),
                    error_count[0] == 0 && error_count[1] == 0);
      end
      // one flipped bit in DQ5's fourth word of the second train: one error there, none on DQ0
      1: begin  // one_error
        trains_in_flight(3, 1, 3);
        expect_that($sformatf("error counts %0d %0d", error_count[0], error_count[1]),
                    error_count[0] == 0 && error_count[1] == 1);
      end
      // the first word's three low bits from before the burst: not counted at offset 3, counted at offset 0
      2, 3: begin  // first_word_offset_3, first_word_offset_0
        logic [6:0] start_0, start_5;
        align   = (scenario == 2) ? 4'd3 : 4'd0;
        start_0 = dram_0;
        start_5 = dram_5;
        issue(1'b1);
        deliver(start_0, start_5, BURSTS, -1, 3, 16'h0);
        expect_that($sformatf("offset %0d: error counts %0d %0d", align, error_count[0], error_count[1]),
                    error_count[0] == ((align == 0) ? 3 : 0) && error_count[1] == ((align == 0) ? 3 : 0));
        expect_that("the first word never clears the match", end_clean[0] && end_clean[1]);
      end
      // four trains fill the queue; a reseed empties it and restarts the generator from DQ0's seed
      4: begin  // full_and_reseed
        for (int t = 0; t < 4; t++) issue(1'b1);
        expect_that("queue full after four trains", queue_full && head_prbs);
        @(negedge clk) reseed = 1;
        @(negedge clk) reseed = 0;
        expect_that("queue empty after the reseed", !queue_full && !head_prbs);
        issue(1'b1);
        expect_that($sformatf("first state after the reseed %h", head_state), head_state == 7'h7F && head_prbs);
      end
      // a 0x55 train: alternating words pass with the parity of the first bit; a bad middle word fails, a bad
      // last word is never checked; a train of 40 words counts 31
      5: begin  // check_55
        issue(1'b0);
        deliver(7'h7F, SEED_5, BURSTS, -1, 0, 16'hAAAA);
        expect_that("0xAAAA train clean, odd", end_55[0] && end_odd[0] && !end_prbs[0] && !end_stream[0]);
        issue(1'b0);
        deliver(7'h7F, SEED_5, BURSTS, 4, 0, 16'h5555);
        expect_that("0x5555 train with a flipped DQ5 word fails there only", end_55[0] && !end_odd[0] && !end_55[1]);
        issue(1'b0);
        deliver(7'h7F, SEED_5, BURSTS, BURSTS - 1, 0, 16'h5555);
        expect_that("a flipped last word is not checked", end_55[1]);
        issue(1'b0);
        deliver(7'h7F, SEED_5, 40, -1, 0, 16'h5555);
        expect_that($sformatf("40 words count %0d", end_words), end_words == 31);
      end
      default: begin
        $display("FAIL: unknown scenario %0d", scenario);
        errors++;
      end
    endcase
    if (errors == 0) $display("PASS scenario %0d", scenario);
    else $display("FAIL scenario %0d: %0d errors", scenario, errors);
    $finish;
  end

endmodule
