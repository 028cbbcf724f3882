// PRBS7 checker of one DQ. At a train's first word it takes the state that DQ0's DRAM generator had at the
// train's start, kept by the byte's train_queue, and moves it the fixed number of steps by which this DQ's
// generator runs ahead; it then compares each word, as the receive path aligned it, with the generator's.
// The first word of a train holds bits from before the burst unless the offset is 0. It also checks the
// stream on its own (each bit the XOR of the bits six and seven back), which needs no alignment.
`timescale 1ps / 1ps

module prbs7 #(
  parameter logic [6:0] SEED = 7'h7F      // the DRAM generator's state at its reset
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reseed,          // the generators restart from their seeds
  input  logic        word_valid,
  input  logic [15:0] word,            // aligned by the receive path
  input  logic        first_word,      // first word of a train
  input  logic        head_prbs,       // the train being received reads PRBS
  input  logic [6:0]  head_state,      // and DQ0's generator state at its start
  input  logic        train_end,       // the train's last word has been taken
  input  logic [3:0]  align,           // offset of the words: 2 * word offset + slip
  input  logic        clear_count,
  output logic        stream_ok,       // no self-check error in the train so far
  output logic        clean,           // no error over the train's later words
  output logic [15:0] error_count      // bit errors, saturating
);

  import dapod_pkg::*;

  // Steps from DQ0's generator to this DQ's, as a fixed linear map
  localparam int PHASE = prbs7_phase(SEED);
  localparam logic [48:0] AHEAD = prbs7_columns(PHASE);
  if (PHASE < 0) begin : seed_off_sequence
    $error("prbs7: the seed is not on the PRBS7 sequence");
  end

  function automatic logic [6:0] ahead(input logic [6:0] state);
    logic [6:0] moved;
    moved = '0;
    for (int b = 0; b < 7; b++) if (state[b]) moved ^= AHEAD[7 * b +: 7];
    return moved;
  endfunction

  logic [6:0] expect_state;

  // Receive side
  logic [22:0] expected;
  logic [15:0] stream_errors;
  logic [6:0]  last_top;      // bits 15..9 of the word before
  logic        word_stream;   // the last word's self-check, counted once the next word of its train comes
  logic [4:0]  bit_errors;

  assign expected = prbs7_word(first_word ? ahead(head_state) : expect_state);

  // Self-check of each word against the seven bits before it; it counts once the next word of its train
  // has come, so the last word of a train is never checked, because a strobe delay past one UI puts its
  // top bits after the burst
  always_comb begin
    logic [22:0] bits;
    bits = {word, last_top};
    stream_errors = '0;
    for (int n = 0; n < 16; n++)
      if (!(first_word && n < 7)) stream_errors[n] = bits[n + 7] ^ bits[n + 1] ^ bits[n];
  end


  // A word's errors are counted in a pipeline behind its check, one stage for its mismatches, one for
  // their number and one for the sum, a word a cycle; the count saturates
  logic [15:0] mismatch_held;
  logic [4:0]  errors_held;
  logic        mismatch_due, errors_due;
  logic [16:0] error_sum;
  assign error_sum = 17'(error_count) + 17'(errors_held);

  always_comb begin
    bit_errors = '0;
    for (int n = 0; n < 16; n++) bit_errors += 5'(mismatch_held[n]);
  end

  // The expected state and the word history are written before they are read: no reset
  always_ff @(posedge clk) begin
    if (word_valid && !reseed) begin
      expect_state <= expected[22:16];
      last_top     <= word[15:9];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stream_ok   <= 1'b1;
      clean       <= 1'b1;
      word_stream <= 1'b1;
      error_count <= '0;
      mismatch_held <= '0;
      errors_held   <= '0;
      mismatch_due  <= 1'b0;
      errors_due    <= 1'b0;
    end else if (reseed) begin
      stream_ok    <= 1'b1;
      clean        <= 1'b1;
      mismatch_due <= 1'b0;
      errors_due   <= 1'b0;
    end else begin
      mismatch_due <= 1'b0;
      errors_due   <= mismatch_due;
      if (mismatch_due) errors_held <= bit_errors;
      if (errors_due) error_count <= error_sum[16] ? 16'hFFFF : error_sum[15:0];
      if (word_valid) begin
        word_stream <= (stream_errors == '0);
        if (head_prbs) begin
          if (!first_word) stream_ok <= stream_ok && word_stream;
          if (!first_word && word != expected[15:0]) clean <= 1'b0;
          // a train's first word holds bits from before the burst unless the offset is 0
          if (!first_word || align == '0) begin
            mismatch_held <= word ^ expected[15:0];
            mismatch_due  <= 1'b1;
          end
        end
      end
      if (train_end) begin
        stream_ok <= 1'b1;
        clean     <= 1'b1;
      end
      if (clear_count) error_count <= '0;
    end
  end

endmodule
