// Result of one read train on one DQ: words received, the 0x55 check with the parity the data shows,
// the PRBS self-check and the PRBS match at each of the sixteen word offsets.
`timescale 1ps / 1ps

module train_check #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reseed,
  input  logic        train_issue,
  input  logic        burst_issue,
  input  logic        train_prbs,
  output logic        queue_full,
  input  logic        word_valid,
  input  logic [15:0] raw_word,
  input  logic        train_end,
  input  logic [3:0]  align,
  input  logic        clear_count,
  // valid while train_end is high
  output logic [4:0]  words,
  output logic        clean_55,      // every word alternates, all with one parity
  output logic        odd,           // the first bit of the stream is a zero of 0x55
  output logic        stream_ok,     // PRBS self-check passed (and the train read PRBS)
  output logic [15:0] align_ok,
  output logic [15:0] error_count
);

  logic [15:0] raw_before;
  logic        first_word;
  logic        word_clean, word_odd;
  logic        prbs_train, prbs_stream_ok;

  // 0x55 read LSB first: a word is checked once the next word of its train has come, because a
  // strobe delay past one UI puts the top bits of a train's last word after the burst
  logic [15:0] held;
  logic        held_valid;
  assign word_odd   = ~raw_word[0];
  assign word_clean = (held == 16'h5555) || (held == 16'hAAAA);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      raw_before <= '1;
      held       <= '0;
      held_valid <= 1'b0;
      first_word <= 1'b1;
      words      <= '0;
      clean_55   <= 1'b1;
      odd        <= 1'b0;
    end else begin
      if (word_valid) begin
        raw_before <= raw_word;
        held       <= raw_word;
        held_valid <= 1'b1;
        first_word <= 1'b0;
        if (words != 5'd31) words <= words + 1'b1;
        if (first_word) odd <= word_odd;
        if (held_valid && !first_word) clean_55 <= clean_55 && word_clean && (~held[0] == odd);
      end
      if (train_end) begin
        held_valid <= 1'b0;
        first_word <= 1'b1;
        words      <= '0;
        clean_55   <= 1'b1;
      end
    end
  end

  prbs7 #(.SEED(SEED)) generator (
    .clk, .rst_n, .reseed,
    .train_issue, .burst_issue, .train_prbs, .queue_full,
    .word_valid, .raw_word, .raw_before, .first_word, .train_end,
    .align, .clear_count,
    .train_is_prbs(prbs_train), .stream_ok(prbs_stream_ok), .align_ok, .error_count
  );

  assign stream_ok = prbs_train && prbs_stream_ok;

endmodule
