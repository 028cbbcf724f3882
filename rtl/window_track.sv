// Pass and fail windows of one centring sweep, taken point by point at consecutive rising codes. A window is
// a run of equal results (a pass run also ends where the data's parity changes), and it is whole only when
// other runs precede and follow it, so a run touching code 0 or 160 is never whole. The sweep keeps the
// lowest whole pass window at least min_width wide and the lowest whole fail window with the parity of the
// pass runs beside it.
`timescale 1ps / 1ps

module window_track (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       sample,
  input  logic [7:0] code,          // each point's one above the last's
  input  logic       pass,
  input  logic       parity,
  input  logic [7:0] min_width,
  output logic       lowest_found,
  output logic [7:0] lowest_start, lowest_end,
  output logic       lowest_parity,
  output logic       fail_found,
  output logic [7:0] fail_start, fail_end,
  output logic       parity_below, parity_above
);

  logic       started, run_pass, run_parity, run_whole, last_pass_parity;
  logic [7:0] run_start, run_end, run_width;
  logic       boundary;

  assign boundary  = (pass != run_pass) || (pass && parity != run_parity);
  assign run_end   = code - 8'd1;
  assign run_width = code - run_start;

  logic close, whole;
  assign close = sample && (!started || boundary);
  assign whole = started && run_whole;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started      <= 1'b0;
      run_pass     <= 1'b0;
      run_whole    <= 1'b0;
      lowest_found <= 1'b0;
      fail_found   <= 1'b0;
    end else if (clear) begin
      started      <= 1'b0;
      lowest_found <= 1'b0;
      fail_found   <= 1'b0;
    end else if (close) begin
      // close the run before this point; it is whole if it did not start the sweep
      if (whole && run_pass && run_width >= min_width) lowest_found <= 1'b1;
      if (whole && !run_pass) fail_found <= 1'b1;    // a fail run closes only at a passing point
      run_whole <= started;
      started   <= 1'b1;
      run_pass  <= pass;
    end
    // the run that reaches the last point is clipped, so it never closes
  end

  // Codes and parities of the runs: read only once their flags are set, so they have no reset
  always_ff @(posedge clk) begin
    if (close && !clear) begin
      if (whole && run_pass && !lowest_found && run_width >= min_width) begin
        lowest_start  <= run_start;
        lowest_end    <= run_end;
        lowest_parity <= run_parity;
      end
      if (whole && !run_pass && !fail_found) begin
        fail_start   <= run_start;
        fail_end     <= run_end;
        parity_below <= last_pass_parity;
        parity_above <= parity;
      end
      if (started && run_pass) last_pass_parity <= run_parity;
      run_parity <= parity;
      run_start  <= code;
    end
  end

endmodule
