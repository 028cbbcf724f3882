// Transmit gearbox of one DQ: a 16-bit clk word out as two bytes on clk2x, bits 0..7 first.
`timescale 1ps / 1ps

module tx_gearbox (
  input  logic        clk2x,
  input  logic        rst_n,
  input  logic        clk_phase,     // toggles on every clk rise
  input  logic [15:0] word,          // clk domain
  output logic [7:0]  tx_par
);

  logic       phase_before;
  logic       first_half;
  logic [7:0] upper;

  // The clk2x rise that coincides with a clk rise still sees the word of the cycle now ending
  assign first_half = (clk_phase != phase_before);

  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) begin
      phase_before <= 1'b0;
      upper        <= '0;
      tx_par       <= '0;
    end else begin
      phase_before <= clk_phase;
      if (first_half) tx_par <= upper;
      else begin
        tx_par <= word[7:0];
        upper  <= word[15:8];
      end
    end
  end

endmodule
