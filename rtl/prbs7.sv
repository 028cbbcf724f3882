// PRBS7 generator and checker of one DQ. The issue side follows the DRAM's generator, one 16-bit step for
// every PRBS burst issued, and queues its state at the start of each read train. The receive side reloads
// that state at a train's first word and compares each later word against all sixteen word offsets at
// once, and it also checks the stream on its own (each bit the XOR of the bits six and seven back), which
// needs no alignment.
`timescale 1ps / 1ps

module prbs7 #(
  parameter logic [6:0] SEED = 7'h7F      // the DRAM generator's state at its reset
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reseed,          // restart both sides from the seed
  // issue side
  input  logic        train_issue,     // first burst of a read train
  input  logic        burst_issue,     // any PRBS burst issued (the DRAM steps its generator)
  input  logic        train_prbs,      // the train being issued reads PRBS
  output logic        queue_full,
  // receive side
  input  logic        word_valid,
  input  logic [15:0] raw_word,        // received stream, no slip or offset applied
  input  logic [15:0] raw_before,      // the word before it
  input  logic        first_word,      // first word of a train
  input  logic        train_end,       // the train's last word has been taken
  input  logic [3:0]  align,           // offset in use: 2 * word offset + slip
  input  logic        clear_count,
  output logic        train_is_prbs,   // tag of the train at the head of the queue
  output logic        stream_ok,       // no self-check error in the train so far
  output logic [15:0] align_ok,        // no error at each offset over the train's later words
  output logic [15:0] error_count      // bit errors at the offset in use, saturating
);

  import dapod_pkg::*;

  logic [6:0] issue_state;
  logic [6:0] queue_state [4];
  logic       queue_prbs  [4];
  logic [2:0] queue_write, queue_read;
  logic [6:0] expect_state;

  logic [22:0] issue_next;
  assign issue_next = prbs7_word(issue_state);
  assign queue_full = (queue_write - queue_read) == 3'd4;

  // Issue side and train queue
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      issue_state <= SEED;
      queue_write <= '0;
      for (int k = 0; k < 4; k++) begin
        queue_state[k] <= '0;
        queue_prbs[k]  <= 1'b0;
      end
    end else if (reseed) begin
      issue_state <= SEED;
      queue_write <= '0;
    end else begin
      if (train_issue && !queue_full) begin
        queue_state[queue_write[1:0]] <= issue_state;
        queue_prbs[queue_write[1:0]]  <= train_prbs;
        queue_write <= queue_write + 1'b1;
      end
      if (burst_issue) issue_state <= issue_next[22:16];
    end
  end

  assign train_is_prbs = (queue_write != queue_read) && queue_prbs[queue_read[1:0]];

  // Receive side
  logic [31:0] pair;
  logic [22:0] expected;
  logic [15:0] stream_errors;
  logic [15:0] held, held_before;
  logic        held_valid, held_first;
  logic [15:0] aligned_now;
  logic [4:0]  bit_errors;

  assign pair = {raw_word, raw_before};
  assign expected = prbs7_word(first_word ? queue_state[queue_read[1:0]] : expect_state);
  assign aligned_now = pair[5'(16 - {1'b0, align}) +: 16];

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
    for (int n = 0; n < 16; n++) bit_errors += 5'(aligned_now[n] ^ expected[n]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      queue_read    <= '0;
      expect_state  <= '0;
      stream_ok     <= 1'b1;
      align_ok      <= '1;
      error_count   <= '0;
      held          <= '0;
      held_before   <= '0;
      held_valid    <= 1'b0;
      held_first    <= 1'b0;
    end else if (reseed) begin
      queue_read    <= '0;
      stream_ok     <= 1'b1;
      align_ok      <= '1;
    end else begin
      if (word_valid) begin
        expect_state <= expected[22:16];
        held         <= raw_word;
        held_before  <= held;
        held_valid   <= 1'b1;
        held_first   <= first_word;
        if (train_is_prbs) begin
          if (held_valid && !first_word) stream_ok <= stream_ok && (stream_errors == '0);
          if (!first_word) begin
            for (int a = 0; a < 16; a++)
              if (pair[5'(16 - a) +: 16] != expected[15:0]) align_ok[a] <= 1'b0;
          end
          // errors of the offset in use; a train's first word reaches into the previous train
          if (!first_word || align == '0)
            error_count <= (error_count > 16'hFFFF - 16'(bit_errors)) ? 16'hFFFF
                         : error_count + 16'(bit_errors);
        end
      end
      if (train_end) begin
        held_valid <= 1'b0;
        if (queue_write != queue_read) queue_read <= queue_read + 1'b1;
        stream_ok <= 1'b1;
        align_ok  <= '1;
      end
      if (clear_count) error_count <= '0;
    end
  end

endmodule
