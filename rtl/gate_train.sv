// Gate training: which clk2x slot after a read command opens dqs_rx while the strobe is still low before
// the read preamble's toggle. Slots are tried in rising order, each with a two-burst read; a slot passes
// when every DQ returns both words, which needs the toggle's falling edge to pass the gate, since the receive
// path frames its words from it. The gate opens one slot before the last passing slot ahead of the first
// failure after a pass, so it opens at least one clk2x cycle before the toggle's falling edge, in the idle
// strobe or the preamble's quiet first clock.
`timescale 1ps / 1ps

module gate_train (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       probe,         // a slot's result
  input  logic [5:0] probe_slot,
  input  logic       probe_pass,
  output logic       finished,      // a failure after a pass was seen
  output logic       found,
  output logic [5:0] open_slot
);

  logic       seen_pass;
  logic [5:0] first_pass, last_pass;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seen_pass  <= 1'b0;
      first_pass <= '0;
      last_pass  <= '0;
      finished   <= 1'b0;
    end else if (clear) begin
      seen_pass <= 1'b0;
      finished  <= 1'b0;
    end else if (probe && !finished) begin
      if (probe_pass) begin
        if (!seen_pass) first_pass <= probe_slot;
        last_pass <= probe_slot;
        seen_pass <= 1'b1;
      end else if (seen_pass) finished <= 1'b1;
    end
  end

  assign found     = finished;
  assign open_slot = (last_pass > first_pass) ? last_pass - 1'b1 : last_pass;

endmodule
