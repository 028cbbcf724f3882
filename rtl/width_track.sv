// Window widths of one bit over one row of the reference search, counted in points as they come in rising
// code order. A window is a run of equal results, whole only when other runs precede and follow it, so a run
// touching either end of the row is never whole. The row keeps the widest whole pass window, the lowest
// whole fail window and whether any pass run, clipped runs included, is longer than one UI.
`timescale 1ps / 1ps

module width_track (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       sample,
  input  logic       pass,
  input  logic [6:0] ui_points,      // points in one UI, rounded down
  output logic [5:0] widest,         // points of the widest whole pass window, 0 if none
  output logic [5:0] fail,           // points of the lowest whole fail window, 0 if none
  output logic       all_pass,       // every point so far passed
  output logic       long_pass       // a pass run so far is longer than one UI
);

  logic       started, run_pass, run_whole, long_seen;
  logic [5:0] run_points, widest_points, fail_points;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started       <= 1'b0;
      run_pass      <= 1'b0;
      run_whole     <= 1'b0;
      long_seen     <= 1'b0;
      run_points    <= '0;
      widest_points <= '0;
      fail_points   <= '0;
    end else if (clear) begin
      started       <= 1'b0;
      long_seen     <= 1'b0;
      widest_points <= '0;
      fail_points   <= '0;
    end else if (sample) begin
      if (!started || pass != run_pass) begin
        // Close the run before this point; it is whole if it did not start the row
        if (started && run_whole) begin
          if (run_pass && run_points > widest_points) widest_points <= run_points;
          if (!run_pass && fail_points == '0) fail_points <= run_points;
        end
        if (started && run_pass && 7'(run_points) > ui_points) long_seen <= 1'b1;
        run_whole  <= started;
        started    <= 1'b1;
        run_pass   <= pass;
        run_points <= 6'd1;
      end else run_points <= run_points + 6'd1;
      // the run that reaches the last point is clipped, so it never closes
    end
  end

  assign widest    = widest_points;
  assign fail      = fail_points;
  assign all_pass  = started && run_pass && !run_whole;
  assign long_pass = long_seen || (started && run_pass && 7'(run_points) > ui_points);

endmodule
