// dqs_rx gate in clk2x steps: open a set number of clk2x cycles after each read command, held open through
// back-to-back bursts and short gaps, shut a fixed tail after the last one once its last delayed edge has
// passed. Each read's slot also arms its burst in rx_framer; the gate's closing frames nothing.
`timescale 1ps / 1ps

module gate_timer #(
  // clk2x cycles after a burst's two cycles. The gate shuts 45 ns after the last slot, 23 ns or more after
  // the last delayed edge (15 to 22 ns after the slot), and before the train's end, 35 ns or more after that
  // edge, lets the sequencer move a trim.
  parameter int TAIL = 7
) (
  input  logic       clk2x,
  input  logic       rst_n,
  input  logic       clk_phase,   // toggles on every clk rise
  input  logic       cmd_read,    // clk domain
  input  logic [5:0] open_slot,   // clk domain, static while reads are in flight
  output logic       gate,
  output logic       slot         // a read's slot, one clk2x cycle after the gate opens or stays open for it
);

  localparam int HOLD = 2 + TAIL;

  logic        phase_before;
  logic        first_half;
  logic [63:0] pending;
  logic [3:0]  hold;
  logic        open_now;
  logic        read_in;

  // The first clk2x rise after a clk rise sees clk_phase change; clk-domain levels are stable there
  assign first_half = (clk_phase != phase_before);
  // Each read enters pending at its slot and moves one place a clk2x cycle to place 0, where it opens the
  // gate: the slot is applied as the read enters, so a slot that changes with a read applies to that read
  // and to none before it, and the gate's own path starts at a flop
  assign read_in  = first_half & cmd_read;
  assign open_now = pending[0];

  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) begin
      phase_before <= 1'b0;
      pending      <= '0;
      hold         <= '0;
      gate         <= 1'b0;
      slot         <= 1'b0;
    end else begin
      phase_before <= clk_phase;
      for (int k = 0; k < 64; k++)
        pending[k] <= ((k < 63) ? pending[(k < 63) ? k + 1 : k] : 1'b0) | (read_in && open_slot == 6'(k));
      // registered for rx_framer, which arms the read's burst a cycle later: its bytes come 25 ns after
      slot <= open_now;
      if (open_now) begin
        hold <= 4'(HOLD - 1);
        gate <= 1'b1;
      end else if (hold != '0) hold <= hold - 1'b1;
      else gate <= 1'b0;
    end
  end

endmodule
