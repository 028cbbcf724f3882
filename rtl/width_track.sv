// Window widths of one bit over one row of the reference search, counted in points as they come in rising
// code order. A window is a run of equal results, whole only when other runs precede and follow it, so a run
// touching either end of the row is never whole. The row keeps the widest whole pass window, the lowest
// whole fail window and the longest pass run of any kind.
`timescale 1ps / 1ps

module width_track (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       sample,
  input  logic       pass,
  output logic [5:0] widest,         // points of the widest whole pass window, 0 if none
  output logic [5:0] fail,           // points of the lowest whole fail window, 0 if none
  output logic       all_pass,       // every point so far passed
  output logic [5:0] longest         // points of the longest pass run so far, clipped runs included
);

  logic       started, run_pass, run_whole;
  logic [5:0] run_points, widest_points, fail_points, longest_points;

  logic       close, whole_pass, whole_fail;
  assign close      = sample && (!started || pass != run_pass);
  assign whole_pass = started && run_whole && run_pass;
  assign whole_fail = started && run_whole && !run_pass;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started   <= 1'b0;
      run_pass  <= 1'b0;
      run_whole <= 1'b0;
    end else if (clear) started <= 1'b0;
    else if (close) begin
      run_whole <= started;
      started   <= 1'b1;
      run_pass  <= pass;
    end
  end

  // Counts: cleared with the row, so they have no reset
  always_ff @(posedge clk) begin
    if (clear) begin
      widest_points  <= '0;
      fail_points    <= '0;
      longest_points <= '0;
    end else if (sample) begin
      if (close) begin
        // close the run before this point; it is whole if it did not start the row
        if (whole_pass && run_points > widest_points) widest_points <= run_points;
        if (whole_fail && fail_points == '0) fail_points <= run_points;
        if (started && run_pass && run_points > longest_points) longest_points <= run_points;
        run_points <= 6'd1;
      end else run_points <= run_points + 6'd1;
      // the run that reaches the last point is clipped, so it never closes
    end
  end

  assign widest   = widest_points;
  assign fail     = fail_points;
  assign all_pass = started && run_pass && !run_whole;
  assign longest  = (started && run_pass && run_points > longest_points) ? run_points : longest_points;

endmodule
