// dqs_rx gate in clk2x steps: open a set number of clk2x cycles after each read command, held open
// through back-to-back bursts, shut a fixed tail after the last one so the FIFO is read before its
// pointers clear.
`timescale 1ps / 1ps

module gate_timer #(
  parameter int TAIL = 7          // clk2x cycles after a burst's two cycles: the last delayed edge and the FIFO
) (
  input  logic       clk2x,
  input  logic       rst_n,
  input  logic       clk_phase,   // toggles on every clk rise
  input  logic       cmd_read,    // clk domain
  input  logic [5:0] open_slot,   // clk domain, static while reads are in flight
  output logic       gate,
  output logic       close_toggle // flips as the gate shuts
);

  localparam int HOLD = 2 + TAIL;

  logic        phase_before;
  logic        first_half;
  logic [63:0] pending;
  logic [3:0]  hold;

  // The first clk2x rise after a clk rise sees clk_phase change; clk-domain levels are stable there
  assign first_half = (clk_phase != phase_before);

  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) begin
      phase_before <= 1'b0;
      pending      <= '0;
      hold         <= '0;
      gate         <= 1'b0;
      close_toggle <= 1'b0;
    end else begin
      phase_before <= clk_phase;
      pending      <= {pending[62:0], first_half & cmd_read};
      if (pending[open_slot]) begin
        hold <= 4'(HOLD - 1);
        gate <= 1'b1;
      end else if (hold != '0) begin
        hold <= hold - 1'b1;
      end else if (gate) begin
        gate         <= 1'b0;
        close_toggle <= ~close_toggle;
      end
    end
  end

endmodule
