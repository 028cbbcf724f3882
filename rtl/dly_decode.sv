// Delay line code to thermometer selects: unit n is on when n < code; codes above 160 read as 160.
`timescale 1ps / 1ps

module dly_decode (
  input  logic [7:0]   code,
  output logic [159:0] select
);

  always_comb begin
    for (int unit = 0; unit < 160; unit++) select[unit] = (8'(unit) < code);
  end

endmodule
