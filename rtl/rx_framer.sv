// Read train framing of the byte's receive FIFOs, in clk2x. Each read's gate slot arms one burst, and a slot
// one clk cycle after the one before continues its train, so a queue holds one flag a burst that marks a
// train's last. Bytes leave every DQ's FIFO in step: a train's first byte (its preamble toggle's) goes to the
// history only, then two bytes make a word, one word for each armed burst, and the word of a train's last
// burst ends the train. Once the gate has been shut for three cycles the FIFOs hold only what has settled
// through their synchronisers: a byte that not every DQ holds is dropped, and a train still armed with the
// FIFOs empty ends short, so the next train starts afresh.
`timescale 1ps / 1ps

module rx_framer #(
  // bursts armed ahead of their words: at the trained slot a word comes 25 to 40 ns after its burst's slot,
  // so about four
  parameter int DEPTH = 8
) (
  input  logic clk2x,
  input  logic rst_n,
  input  logic slot,           // a read's gate slot, from gate_timer
  input  logic gate,
  input  logic ready_all,      // every DQ holds a byte
  input  logic ready_any,      // some DQ holds a byte
  output logic pop,            // every DQ takes a byte
  output logic history,        // the byte taken is a train's first
  output logic second,         // the byte taken completes a word
  output logic flush,          // each DQ drops a byte it holds
  output logic word_toggle,    // flips with each word, in the edge that forms it, a cycle after its last pop
  output logic end_toggle      // flips as a train ends: with its last word, or once a short train has drained
);

  localparam int AW = $clog2(DEPTH);

  logic [DEPTH-1:0] last;
  logic [AW:0]      arm_write, arm_read;
  logic [1:0]       slot_before;
  logic [1:0]       shut_cycles;
  logic             expect_history, half, rest;
  logic             armed, settled, take, short_end;
  logic             word_flip, end_flip;

  assign armed   = (arm_write != arm_read);
  assign settled = !gate && (shut_cycles == 2'd3);
  assign take    = ready_all && !rest;

  // A byte with no train armed is dropped
  assign pop       = take && armed;
  assign flush     = (take && !armed) || (settled && ready_any && !ready_all);
  assign short_end = settled && !ready_any && armed && !rest && !slot;
  assign history   = expect_history;
  assign second    = half;

  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) begin
      last           <= '0;
      arm_write      <= '0;
      arm_read       <= '0;
      slot_before    <= '0;
      shut_cycles    <= '0;
      expect_history <= 1'b1;
      half           <= 1'b0;
      rest           <= 1'b0;
      word_flip      <= 1'b0;
      end_flip       <= 1'b0;
    end else begin
      slot_before <= {slot_before[0], slot};
      shut_cycles <= gate ? 2'd0 : (shut_cycles == 2'd3) ? 2'd3 : shut_cycles + 1'b1;
      rest        <= 1'b0;

      // Arm: each burst is its train's last until the next slot continues the train
      if (slot) begin
        last[arm_write[AW-1:0]] <= 1'b1;
        if (slot_before[1]) last[AW'(arm_write[AW-1:0] - 1'b1)] <= 1'b0;
        arm_write <= arm_write + 1'b1;
      end

      // Frame. After a train ends nothing is taken for a cycle, so the clk domain sees the next train's
      // first word at least two clk cycles after this train's last.
      if (pop) begin
        if (expect_history) expect_history <= 1'b0;
        else if (!half) half <= 1'b1;
        else begin
          half        <= 1'b0;
          word_flip   <= ~word_flip;
          arm_read    <= arm_read + 1'b1;
          if (last[arm_read[AW-1:0]]) begin
            end_flip       <= ~end_flip;
            expect_history <= 1'b1;
            rest           <= 1'b1;
          end
        end
      end else if (short_end) begin
        arm_read <= arm_read + 1'b1;
        if (last[arm_read[AW-1:0]]) begin
          end_flip       <= ~end_flip;
          expect_history <= 1'b1;
          half           <= 1'b0;
          rest           <= 1'b1;
        end
      end
    end
  end

  // The gearboxes form a word in the cycle after its last pop, from the byte they took, so both toggles
  // follow a cycle late
  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) begin
      word_toggle <= 1'b0;
      end_toggle  <= 1'b0;
    end else begin
      word_toggle <= word_flip;
      end_toggle  <= end_flip;
    end
  end

endmodule
