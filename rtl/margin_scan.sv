// Margin scan row: the pass map of one bit over the delay codes 0, 4 .. 160 at one reference code, the
// points shifted in as they come, so that a whole row puts the first in bit 0.
`timescale 1ps / 1ps

module margin_scan #(
  parameter int COLUMNS = 41
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               sample,        // the points in rising code order
  input  logic               pass,
  output logic [COLUMNS-1:0] row
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) row <= '0;
    else if (sample) row <= {pass, row[COLUMNS-1:1]};
  end

endmodule
