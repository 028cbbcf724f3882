// Module test of vref_search with synthetic eyes (Icarus, driven from tests/test_rtl_modules.py).
// Bit 0's eye is width(r) codes wide at reference r, centred at a fixed code and repeating every period;
// bit 1 is wide at every reference unless a scenario narrows it. Each row sweeps codes 0, 4 .. 160 as the
// logic does.
`timescale 1ps / 1ps

module vref_search_unit_tb;

  localparam int N = 2;
  localparam int TOP = 73;

  logic       clk = 0, rst_n = 0, clear = 0, sample = 0, row_last = 0;
  logic [8:0] codes_per_ui;
  logic [7:0] min_width = 8'd30;
  logic [N-1:0] pass;
  logic [7:0] delay_code;
  logic [6:0] row_code;
  logic       found, busy;
  logic [6:0] vref_code;
  logic [2:0] fail_bit;
  logic [7:0] row_width_min;
  int errors = 0;

  vref_search #(.N(N)) dut (.*);

  always #5000 clk = ~clk;

  // Eyes; bit 1's is width1 codes wide at every reference
  real period, centre, peak, slope, width1 = -1.0;
  int  middle;

  function automatic real width_at(int reference);
    real width = peak - slope * ((reference > middle) ? reference - middle : middle - reference);
    return (width > 0.0) ? width : 0.0;
  endfunction

  // pass where the code lies within half the width of the nearest eye centre
  function automatic logic passes(int code, real eye_centre, real width);
    real offset = code - eye_centre;
    offset = offset - period * $floor(offset / period + 0.5);
    return ((offset < 0.0) ? -offset : offset) < width / 2.0;
  endfunction

  task automatic search();
    @(negedge clk) clear = 1;
    @(negedge clk) clear = 0;
    for (int reference = 0; reference <= TOP; reference++) begin
      for (int code = 0; code <= 160; code += 4) begin
        @(negedge clk);
        sample     = 1;
        delay_code = 8'(code);
        row_code   = 7'(reference);
        row_last   = (code == 160);
        pass[0]    = passes(code, centre, width_at(reference));
        pass[1]    = passes(code, centre + 10.0, (width1 < 0.0) ? 0.9 * period : width1);
      end
      // the row is judged after its last point, one bit a cycle, before the next row's first point
      @(negedge clk) begin
        sample   = 0;
        row_last = 0;
      end
      while (busy) @(negedge clk);
      @(negedge clk);
    end
    repeat (2) @(negedge clk);
  endtask

  // one search over bit 0's eye, expecting the reference at code
  task automatic expect_found(input string name, input int ui_codes, input real eye_centre, input real eye_peak,
                              input real eye_slope, input int widest, input int code);
    codes_per_ui = 9'(ui_codes);
    period = ui_codes; centre = eye_centre; peak = eye_peak; slope = eye_slope; middle = widest;
    search();
    $display("%s: found %0b reference %0d", name, found, vref_code);
    if (!found || vref_code != 7'(code)) begin
      $display("FAIL: %s expected reference %0d", name, code);
      errors++;
    end
  endtask

  int scenario;

  initial begin
    if (!$value$plusargs("scenario=%d", scenario)) scenario = 0;
    repeat (2) @(negedge clk);
    rst_n = 1;
    case (scenario)
      // widest at reference 37, where the one fail window in range sits at code 0 and the next one
      // (101 to 103) falls between two points: the row must count as wide, not split the run
      0: expect_found("clipped_pass", 102, 51.0, 100.0, 2.0, 37, 37);
      // every eye whole, wide from reference 15 to 65
      1: expect_found("whole_windows", 100, 30.0, 80.0, 2.0, 40, 40);
      // at reference 37 both fail windows (1 to 3 and 101 to 103) fall between points: every point passes
      2: expect_found("all_pass", 100, 52.0, 98.0, 2.0, 37, 37);
      // no reference gives 0.3 UI
      3: begin  // none_wide
        codes_per_ui = 9'd100;
        period = 100.0; centre = 50.0; peak = 24.0; slope = 1.0; middle = 37;
        search();
        $display("none_wide: found %0b", found);
        if (found) begin
          $display("FAIL: none_wide found reference %0d", vref_code);
          errors++;
        end
      end
      // one bit 24 codes wide at every reference, the other 90: no reference passes, the narrow bit is
      // reported, and the last row's narrowest width is the narrow bit's whole window, in both orders: six
      // points (40 to 60) around bit 0's centre at 50, five (52 to 68) around bit 1's at 60
      4, 5: begin  // fewest_bit_0, fewest_bit_1
        int narrow, points;
        narrow = scenario - 4;
        points = (narrow == 0) ? 6 : 5;
        codes_per_ui = 9'd100;
        period = 100.0; centre = 50.0; middle = 37; slope = 0.0;
        peak   = (narrow == 0) ? 24.0 : 90.0;
        width1 = (narrow == 0) ? 90.0 : 24.0;
        search();
        $display("fewest_bit_%0d: found %0b fail_bit %0d row_width_min %0d", narrow, found, fail_bit, row_width_min);
        if (found || fail_bit != 3'(narrow) || row_width_min != 8'(4 * points)) begin
          $display("FAIL: fewest_bit_%0d expected bit %0d and a narrowest width of %0d", narrow, narrow, 4 * points);
          errors++;
        end
      end
      default: begin
        $display("FAIL: unknown scenario %0d", scenario);
        errors++;
      end
    endcase
    if (errors == 0) $display("PASS scenario %0d", scenario);
    else $display("FAIL scenario %0d: %0d errors", scenario, errors);
    $finish;
  end

endmodule
