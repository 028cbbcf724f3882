// PRBS7 generator and checker of one DQ. The issue side follows the DRAM's generator, one 16-bit step for
// every PRBS burst issued, and queues its state at the start of each read train. The receive side reloads
// that state at a train's first word and compares each word, as the receive path aligned it, with the
// generator's; the first word of a train holds bits from before the burst unless the offset is 0. It also
// checks the stream on its own (each bit the XOR of the bits six and seven back), which needs no alignment.
`timescale 1ps / 1ps

module prbs7 #(
  parameter logic [6:0] SEED = 7'h7F      // the DRAM generator's state at its reset
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reseed,          // restart both sides from the seed
  // issue side
  input  logic        burst_issue,     // any PRBS burst issued (the DRAM steps its generator)
  input  logic        push,            // a read train issued, queued in push_slot
  input  logic [1:0]  push_slot,
  // receive side
  input  logic        word_valid,
  input  logic [15:0] word,            // aligned by the receive path
  input  logic        first_word,      // first word of a train
  input  logic [15:0] held,            // the word before it
  input  logic        held_valid,      // held is a word of this train
  input  logic        held_first,      // held is the train's first word
  input  logic [1:0]  head_slot,       // queue slot of the train being received
  input  logic        head_prbs,       // and it reads PRBS
  input  logic        train_end,       // the train's last word has been taken
  input  logic [3:0]  align,           // offset of the words: 2 * word offset + slip
  input  logic        clear_count,
  output logic        stream_ok,       // no self-check error in the train so far
  output logic        clean,           // no error over the train's later words
  output logic [15:0] error_count      // bit errors, saturating
);

  import dapod_pkg::*;

  logic [6:0] issue_state;
  logic [6:0] queue_state [4];
  logic [6:0] expect_state;

  logic [22:0] issue_next;
  assign issue_next = prbs7_word(issue_state);

  // Issue side
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) issue_state <= SEED;
    else if (reseed) issue_state <= SEED;
    else if (burst_issue) issue_state <= issue_next[22:16];
  end

  // Queued states are written before they are read, so they have no reset
  always_ff @(posedge clk) if (push) queue_state[push_slot] <= issue_state;

  // Receive side
  logic [22:0] expected;
  logic [15:0] stream_errors;
  logic [15:0] held_before;
  logic [4:0]  bit_errors;

  assign expected = prbs7_word(first_word ? queue_state[head_slot] : expect_state);

  // Self-check of a word once the next word of its train has come: the last word of a train is never
  // checked, because a strobe delay past one UI puts its top bits after the burst
  always_comb begin
    logic [22:0] bits;
    bits = {held, held_before[15:9]};
    stream_errors = '0;
    for (int n = 0; n < 16; n++)
      if (!(held_first && n < 7)) stream_errors[n] = bits[n + 7] ^ bits[n + 1] ^ bits[n];
  end

  always_comb begin
    bit_errors = '0;
    for (int n = 0; n < 16; n++) bit_errors += 5'(word[n] ^ expected[n]);
  end

  // the count saturates
  logic [16:0] error_sum;
  assign error_sum = 17'(error_count) + 17'(bit_errors);

  // The expected state and the word history are written before they are read: no reset
  always_ff @(posedge clk) begin
    if (word_valid && !reseed) begin
      expect_state <= expected[22:16];
      held_before  <= held;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stream_ok     <= 1'b1;
      clean         <= 1'b1;
      error_count   <= '0;
    end else if (reseed) begin
      stream_ok     <= 1'b1;
      clean         <= 1'b1;
    end else begin
      if (word_valid) begin
        if (head_prbs) begin
          if (held_valid && !first_word) stream_ok <= stream_ok && (stream_errors == '0);
          if (!first_word && bit_errors != '0) clean <= 1'b0;
          // a train's first word holds bits from before the burst unless the offset is 0
          if (!first_word || align == '0) error_count <= error_sum[16] ? 16'hFFFF : error_sum[15:0];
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
