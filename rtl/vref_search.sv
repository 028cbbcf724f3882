// Reference search of the byte: one reference code per row, a delay sweep of every fourth code per row.
// Each bit's width at a reference is its widest whole pass window or, where no pass window is whole,
// codes per UI less its whole fail window, so a bit whose phase leaves no whole pass window still
// counts; a bit with a pass run longer than one UI has a fail window narrower than the sweep's step. A reference passes when every bit is at least 0.3 UI wide; the widest whole run of passing
// references, at least eight codes and the lower on a tie, gives the reference at its middle.
`timescale 1ps / 1ps

module vref_search #(
  parameter int N = 8
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         clear,
  input  logic [8:0]   codes_per_ui,
  input  logic [7:0]   min_width,      // 0.3 UI in codes
  input  logic         sample,
  input  logic [N-1:0] pass,
  input  logic [7:0]   delay_code,
  input  logic [6:0]   row_code,
  input  logic         row_last,       // with the last point of a row
  output logic         found,
  output logic [6:0]   vref_code,
  output logic [2:0]   fail_bit,       // the bit wide enough at the fewest references
  output logic [7:0]   row_width_min   // narrowest bit of the last row, for the status
);

  localparam int MIN_REFERENCES = 8;

  logic [N-1:0]      widest_found, fail_found;
  logic [N-1:0][7:0] widest_width, fail_width;
  logic [N-1:0]      all_pass;
  logic [N-1:0][7:0] longest_pass;
  logic [N-1:0][6:0] wide_rows;
  logic              row_eval;
  logic [6:0]        row_held;
  logic [N-1:0]      wide;
  logic [N-1:0][7:0] bit_width;

  for (genvar i = 0; i < N; i++) begin : per_bit
    logic       lowest_found, lowest_parity, parity_below, parity_above;
    logic [7:0] lowest_start, lowest_end, widest_start, widest_end, fail_start, fail_end;
    window_track #(.BITS(8)) windows (
      .clk, .rst_n, .clear(clear | row_eval), .sample, .code(delay_code),
      .pass(pass[i]), .parity(1'b0), .step(8'd4), .min_width,
      .lowest_found, .lowest_start, .lowest_end, .lowest_parity,
      .widest_found(widest_found[i]), .widest_start, .widest_end, .widest_width(widest_width[i]),
      .fail_found(fail_found[i]), .fail_start, .fail_end, .fail_width(fail_width[i]),
      .parity_below, .parity_above, .all_pass(all_pass[i]), .longest_pass(longest_pass[i])
    );

    always_comb begin
      if (widest_found[i]) bit_width[i] = widest_width[i];
      else if (fail_found[i] && 9'(fail_width[i]) < codes_per_ui)
        bit_width[i] = 8'(codes_per_ui - 9'(fail_width[i]));
      // every point passed, or a pass run clipped at an end spans more than one UI: the fail window
      // between two eyes fell between two points, so it is narrower than one step
      else if (all_pass[i] || 9'(longest_pass[i]) > codes_per_ui) bit_width[i] = 8'(codes_per_ui - 9'd4);
      else bit_width[i] = '0;
      wide[i] = (bit_width[i] >= min_width);
    end
  end

  // Rows
  logic       rows_lowest_found, rows_lowest_parity, rows_widest_found, rows_fail_found;
  logic       rows_parity_below, rows_parity_above, rows_all_pass;
  logic [7:0] rows_lowest_start, rows_lowest_end, rows_widest_start, rows_widest_end, rows_widest_width;
  logic [7:0] rows_fail_start, rows_fail_end, rows_fail_width;

  window_track #(.BITS(8)) references (
    .clk, .rst_n, .clear, .sample(row_eval), .code({1'b0, row_held}), .pass(&wide), .parity(1'b0),
    .step(8'd1), .min_width(8'(MIN_REFERENCES)),
    .lowest_found(rows_lowest_found), .lowest_start(rows_lowest_start), .lowest_end(rows_lowest_end),
    .lowest_parity(rows_lowest_parity),
    .widest_found(rows_widest_found), .widest_start(rows_widest_start), .widest_end(rows_widest_end),
    .widest_width(rows_widest_width),
    .fail_found(rows_fail_found), .fail_start(rows_fail_start), .fail_end(rows_fail_end),
    .fail_width(rows_fail_width), .parity_below(rows_parity_below), .parity_above(rows_parity_above),
    .all_pass(rows_all_pass), .longest_pass()
  );

  assign found     = rows_widest_found && (rows_widest_width >= 8'(MIN_REFERENCES));
  assign vref_code = 7'((9'(rows_widest_start) + 9'(rows_widest_end)) >> 1);

  logic [7:0] narrowest;
  always_comb begin
    narrowest = bit_width[0];
    for (int i = 1; i < N; i++) if (bit_width[i] < narrowest) narrowest = bit_width[i];
  end

  always_comb begin
    logic [6:0] fewest;
    fail_bit = '0;
    fewest   = wide_rows[0];
    for (int i = 1; i < N; i++) if (wide_rows[i] < fewest) begin
      fewest   = wide_rows[i];
      fail_bit = 3'(i);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_eval      <= 1'b0;
      row_held      <= '0;
      wide_rows     <= '0;
      row_width_min <= '0;
    end else begin
      row_eval <= sample & row_last;
      if (sample & row_last) row_held <= row_code;
      if (clear) wide_rows <= '0;
      else if (row_eval) begin
        for (int i = 0; i < N; i++) if (wide[i]) wide_rows[i] <= wide_rows[i] + 1'b1;
        row_width_min <= narrowest;
      end
    end
  end

endmodule
