// Read trains of the byte: the queue of trains issued and not yet ended, each tagged with whether it reads
// PRBS, and the words of the train being received. Every DQ's FIFO gives its words in step, so one count
// serves all the bits; each bit's checker keeps its own PRBS state in the queue slot given here.
`timescale 1ps / 1ps

module train_queue (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reseed,        // empty the queue with the PRBS generators' restart
  // issue side
  input  logic       train_issue,   // first burst of a read train
  input  logic       train_prbs,    // the train being issued reads PRBS
  output logic       queue_full,
  output logic       push,          // the train issued takes slot push_slot
  output logic [1:0] push_slot,
  // receive side
  input  logic       word_valid,
  input  logic       train_end,     // the train's last word has been taken
  output logic [1:0] head_slot,     // slot of the train being received
  output logic       head_prbs,
  output logic [4:0] words,         // words of the train so far, valid while train_end is high
  output logic       first_word,    // the next word is the train's first
  output logic       held_valid,    // the word before the newest is of this train
  output logic       held_first     // and it is the train's first
);

  logic [2:0] queue_write, queue_read;
  logic       queue_prbs [4];

  assign queue_full = (queue_write - queue_read) == 3'd4;
  assign push       = train_issue && !queue_full && !reseed;
  assign push_slot  = queue_write[1:0];
  assign head_slot  = queue_read[1:0];
  assign head_prbs  = (queue_write != queue_read) && queue_prbs[queue_read[1:0]];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      queue_write <= '0;
      queue_read  <= '0;
      for (int k = 0; k < 4; k++) queue_prbs[k] <= 1'b0;
    end else if (reseed) begin
      queue_write <= '0;
      queue_read  <= '0;
    end else begin
      if (push) begin
        queue_prbs[queue_write[1:0]] <= train_prbs;
        queue_write <= queue_write + 1'b1;
      end
      if (train_end && queue_write != queue_read) queue_read <= queue_read + 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      words      <= '0;
      first_word <= 1'b1;
      held_valid <= 1'b0;
      held_first <= 1'b0;
    end else begin
      if (word_valid) begin
        if (words != 5'd31) words <= words + 1'b1;
        first_word <= 1'b0;
        held_valid <= 1'b1;
        held_first <= first_word;
      end
      if (train_end) begin
        words      <= '0;
        first_word <= 1'b1;
        held_valid <= 1'b0;
      end
    end
  end

endmodule
