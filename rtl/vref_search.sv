// Reference search of the byte: one reference code per row, a delay sweep of every fourth code per row.
// Each bit's width at a reference is its widest whole pass window or, where no pass window is whole,
// codes per UI less its whole fail window, so a bit whose phase leaves no whole pass window still
// counts; a bit with a pass run longer than one UI has a fail window narrower than the sweep's step. A
// reference passes when every bit is at least 0.3 UI wide; the widest whole run of passing references, at
// least eight codes and the lower on a tie, gives the reference at its middle. Every bit's windows are
// taken as the points come; after a row's last point one evaluator judges the bits in turn, one a cycle.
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
  input  logic [6:0]   row_code,
  input  logic         row_last,       // with the last point of a row
  output logic         busy,           // judging a row: the next row's points come after it
  output logic         found,
  output logic [6:0]   vref_code,
  output logic [2:0]   fail_bit,       // the bit wide enough at the fewest references
  output logic [7:0]   row_width_min   // narrowest bit of the last row, for the status
);

  localparam int MIN_REFERENCES = 8;

  // ---------------------------------------------------------------- every bit's windows
  logic [N-1:0][5:0] widest, fail;
  logic [N-1:0]      all_pass, long_pass;
  logic              row_done, row_next;
  logic [6:0]        ui_points;

  // a pass run of more than ui_points points, four codes each, spans more than one UI
  assign ui_points = 7'(codes_per_ui >> 2);

  for (genvar i = 0; i < N; i++) begin : per_bit
    width_track widths (
      .clk, .rst_n, .clear(clear | row_done), .sample, .pass(pass[i]), .ui_points,
      .widest(widest[i]), .fail(fail[i]), .all_pass(all_pass[i]), .long_pass(long_pass[i])
    );
  end

  // ---------------------------------------------------------------- one bit judged a cycle
  logic [2:0] judged;          // bit being judged
  logic       judging;
  logic [6:0] row_held;
  logic [7:0] bit_width;
  logic       wide;

  // widths in codes: four a point
  always_comb begin
    logic [5:0] w, f;
    w = widest[judged];
    f = fail[judged];
    if (w != '0) bit_width = {w, 2'b00};
    else if (f != '0 && 9'({f, 2'b00}) < codes_per_ui) bit_width = 8'(codes_per_ui - 9'({f, 2'b00}));
    // every point passed, or a pass run clipped at an end spans more than one UI: the fail window
    // between two eyes fell between two points, so it is narrower than one step
    else if (all_pass[judged] || long_pass[judged]) bit_width = 8'(codes_per_ui - 9'd4);
    else bit_width = '0;
    wide = (bit_width >= min_width);
  end

  // References at which each bit was wide, and the bit with the fewest (the lower on a tie)
  // Each bit's width is registered as it is judged and counted a cycle later, so the width and the
  // fewest-references compare are not one path
  logic [N-1:0][6:0] wide_rows;
  logic [6:0]        wide_now, fewest;
  logic              row_wide;
  logic [7:0]        narrowest;
  logic              counted, counted_last, counted_wide;
  logic [2:0]        counted_bit;
  logic [7:0]        counted_width;
  assign wide_now = wide_rows[counted_bit] + 7'(counted_wide);

  assign busy     = judging || counted || row_next;
  assign row_done = judging && judged == 3'(N - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      judging       <= 1'b0;
      judged        <= '0;
      row_held      <= '0;
      wide_rows     <= '0;
      fewest        <= '0;
      fail_bit      <= '0;
      row_wide      <= 1'b0;
      narrowest     <= '0;
      row_width_min <= '0;
      counted       <= 1'b0;
      counted_last  <= 1'b0;
      counted_wide  <= 1'b0;
      counted_bit   <= '0;
      counted_width <= '0;
    end else if (clear) begin
      judging   <= 1'b0;
      judged    <= '0;
      wide_rows <= '0;
      counted   <= 1'b0;
    end else begin
      if (sample && row_last) begin
        judging  <= 1'b1;
        judged   <= '0;
        row_held <= row_code;
      end
      counted       <= judging;
      counted_last  <= row_done;
      counted_wide  <= wide;
      counted_bit   <= judged;
      counted_width <= bit_width;
      if (judging) begin
        if (row_done) judging <= 1'b0;
        else judged <= judged + 3'd1;
      end
      if (counted) begin
        wide_rows[counted_bit] <= wide_now;
        if (counted_bit == '0 || wide_now < fewest) begin
          fewest   <= wide_now;
          fail_bit <= counted_bit;
        end
        if (counted_bit == '0 || counted_width < narrowest) narrowest <= counted_width;
        row_wide <= (counted_bit == '0 || row_wide) && counted_wide;
        if (counted_last) row_width_min <= (counted_width < narrowest) ? counted_width : narrowest;
      end
    end
  end

  // ---------------------------------------------------------------- rows
  // A run of passing references is whole only when a failing reference precedes and follows it, so a run
  // touching code 0 or the last code is never whole
  logic       rows_started, run_pass, run_whole, widest_found;
  logic [6:0] run_start, run_end, widest_start, widest_end, widest_width;
  logic [6:0] run_width;
  assign run_width = run_end - run_start + 7'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_next     <= 1'b0;
      rows_started <= 1'b0;
      run_pass     <= 1'b0;
      run_whole    <= 1'b0;
      run_start    <= '0;
      run_end      <= '0;
      widest_found <= 1'b0;
      widest_start <= '0;
      widest_end   <= '0;
      widest_width <= '0;
    end else if (clear) begin
      row_next     <= 1'b0;
      rows_started <= 1'b0;
      widest_found <= 1'b0;
    end else begin
      row_next <= counted && counted_last;
      if (row_next) begin
        if (!rows_started || row_wide != run_pass) begin
          // close the run before this row; it is whole if it did not start the search
          if (rows_started && run_whole && run_pass && (!widest_found || run_width > widest_width)) begin
            widest_found <= 1'b1;
            widest_start <= run_start;
            widest_end   <= run_end;
            widest_width <= run_width;
          end
          run_whole    <= rows_started;
          rows_started <= 1'b1;
          run_pass     <= row_wide;
          run_start    <= row_held;
        end
        run_end <= row_held;
      end
    end
  end

  assign found     = widest_found && (widest_width >= 7'(MIN_REFERENCES));
  assign vref_code = 7'((8'(widest_start) + 8'(widest_end)) >> 1);

endmodule
