// Read trains of the byte: the queue of trains issued and not yet ended, each with whether it reads PRBS and
// the state of DQ0's PRBS generator at its start, and the words of the train being received. The issue side
// follows DQ0's DRAM generator, one 16-bit step for every PRBS burst issued; every other DQ's generator runs
// the same sequence a fixed number of steps ahead, which its checker adds. Every DQ's FIFO gives its words in
// step, so one count serves all the bits.
`timescale 1ps / 1ps

module train_queue (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reseed,        // restart DQ0's generator from its seed and empty the queue
  // issue side
  input  logic       train_issue,   // first burst of a read train
  input  logic       burst_issue,   // any PRBS burst issued (the DRAM steps its generators)
  input  logic       train_prbs,    // the train being issued reads PRBS
  output logic       queue_full,
  // receive side
  input  logic       word_valid,
  input  logic       train_end,     // the train's last word has been taken
  output logic       head_prbs,     // the train being received reads PRBS
  output logic [6:0] head_state,    // and DQ0's generator state at its start
  output logic [4:0] words,         // words of the train so far, valid while train_end is high
  output logic       first_word     // the next word is the train's first
);

  import dapod_pkg::*;

  logic [2:0]  queue_write, queue_read;
  logic        queue_prbs  [4];
  logic [6:0]  queue_state [4];
  logic [6:0]  issue_state;
  logic [22:0] issue_next;
  logic        push;

  assign queue_full = (queue_write - queue_read) == 3'd4;
  assign push       = train_issue && !queue_full && !reseed;
  assign head_prbs  = (queue_write != queue_read) && queue_prbs[queue_read[1:0]];
  assign head_state = queue_state[queue_read[1:0]];
  assign issue_next = prbs7_word(issue_state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      issue_state <= PRBS7_SEED;
      queue_write <= '0;
      queue_read  <= '0;
      for (int k = 0; k < 4; k++) queue_prbs[k] <= 1'b0;
    end else if (reseed) begin
      issue_state <= PRBS7_SEED;
      queue_write <= '0;
      queue_read  <= '0;
    end else begin
      if (push) begin
        queue_prbs[queue_write[1:0]] <= train_prbs;
        queue_write <= queue_write + 1'b1;
      end
      if (burst_issue) issue_state <= issue_next[22:16];
      if (train_end && queue_write != queue_read) queue_read <= queue_read + 1'b1;
    end
  end

  // Queued states are written before they are read, so they have no reset
  always_ff @(posedge clk) if (push) queue_state[queue_write[1:0]] <= issue_state;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      words      <= '0;
      first_word <= 1'b1;
    end else begin
      if (word_valid) begin
        if (words != 5'd31) words <= words + 1'b1;
        first_word <= 1'b0;
      end
      if (train_end) begin
        words      <= '0;
        first_word <= 1'b1;
      end
    end
  end

endmodule
