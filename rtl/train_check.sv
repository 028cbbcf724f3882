// Result of one read train on one DQ: the 0x55 check with the parity the data shows, the PRBS self-check and
// the PRBS match. The words come aligned by the receive path, at the offset in use or the one the word
// alignment is trying; the reading phases other than the word alignment take them as framed, which the
// 0x55 parity and the self-check's start assume. The train's framing (first word, word count) is the byte's
// train_queue.
`timescale 1ps / 1ps

module train_check #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reseed,
  input  logic        word_valid,
  input  logic [15:0] word,
  // the train being received, from train_queue
  input  logic        first_word,
  input  logic        head_prbs,
  input  logic [6:0]  head_state,
  input  logic        train_end,
  input  logic [3:0]  align,         // offset the receive path applies: 2 * word offset + slip
  input  logic        clear_count,
  // valid while train_end is high
  output logic        clean_55,      // every word alternates, all with one parity
  output logic        odd,           // the first bit of the stream is a zero of 0x55
  output logic        stream_ok,     // PRBS self-check passed (and the train read PRBS)
  output logic        prbs_clean,    // PRBS matched at the offset applied (and the train read PRBS)
  output logic [15:0] error_count
);

  // 0x55 read LSB first. A word's check counts only once the next word of its train has come, because a
  // strobe delay past one UI puts the top bits of a train's last word after the burst: each word's verdict
  // waits in word_55 until then
  logic word_55, prbs_stream_ok, prbs_match;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clean_55 <= 1'b1;
      odd      <= 1'b0;
      word_55  <= 1'b1;
    end else begin
      if (word_valid) begin
        if (first_word) odd <= ~word[0];
        word_55 <= (word == 16'h5555 || word == 16'hAAAA) && (first_word || ~word[0] == odd);
        if (!first_word) clean_55 <= clean_55 && word_55;
      end
      if (train_end) clean_55 <= 1'b1;
    end
  end

  prbs7 #(.SEED(SEED)) generator (
    .clk, .rst_n, .reseed, .word_valid, .word, .first_word, .head_prbs, .head_state, .train_end,
    .align, .clear_count, .stream_ok(prbs_stream_ok), .clean(prbs_match), .error_count
  );

  assign stream_ok  = head_prbs && prbs_stream_ok;
  assign prbs_clean = head_prbs && prbs_match;

endmodule
