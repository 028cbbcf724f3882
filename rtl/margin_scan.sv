// Margin scan row: the pass map of every bit over the delay codes 0, 4 .. 160 at one reference code.
`timescale 1ps / 1ps

module margin_scan #(
  parameter int N = 8,
  parameter int COLUMNS = 41
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        clear,
  input  logic                        sample,
  input  logic [5:0]                  column,
  input  logic [N-1:0]                pass,
  output logic [N-1:0][COLUMNS-1:0]   row
);

  for (genvar c = 0; c < COLUMNS; c++) begin : point
    logic [N-1:0] seen;
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) seen <= '0;
      else if (clear) seen <= '0;
      else if (sample && column == 6'(c)) seen <= pass;
    end
    for (genvar i = 0; i < N; i++) begin : per_bit
      assign row[i][c] = seen[i];
    end
  end

endmodule
