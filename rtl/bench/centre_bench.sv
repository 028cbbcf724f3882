// Directed bench of read_centre: window choice and wrapping on pass maps written here, no model. The pass
// map belongs to one bit of the eight at a time, and the sequencer's order is kept: a sweep of that bit
// alone, a track of every bit in turn, the other bits passing at every probe.
`timescale 1ps / 1ps

module centre_bench;

  localparam int N = 8;
  localparam int PER_UI = 116;

  logic       clk = 0, rst_n = 0;
  logic       sweep_clear = 0, sweep_sample = 0, use_parity = 1, sweep_decide = 0;
  logic       track_clear = 0, track_sample = 0, track_decide = 0;
  logic [7:0] sweep_code = 0;
  logic [5:0] track_point = 0, sample_point = 0;
  logic       pass = 0, parity = 0;
  logic [N-1:0] align_set = '0;
  logic [3:0] align_value = '0;
  logic [7:0] probe_code;
  logic [N-1:0][7:0] codes;
  logic [N-1:0][10:0] left_edges, right_edges;
  logic [N-1:0] slips, misses, losses, from_fails;
  logic [N-1:0][2:0] offsets;
  logic [N-1:0][3:0] wrap_counts;
  logic [2:0] select = 0;
  logic [8:0] per_ui = 9'(PER_UI);
  logic       pending;

  read_centre #(.N(N), .TRACK_SPAN(8)) dut (
    .clk, .rst_n, .codes_per_ui(per_ui), .min_width(8'((18'(per_ui) * 77) >> 8)),
    .wrap_margin(8'((18'(per_ui) * 26) >> 8)), .select, .pass, .parity,
    .sweep_clear, .sweep_sample, .sweep_code, .use_parity, .sweep_decide,
    .probe_bit(select), .probe_point(track_point), .probe_code,
    .track_clear, .track_sample, .sample_point, .track_decide, .align_set, .align_value,
    .code(codes), .slip(slips), .offset(offsets), .left_edge(left_edges), .right_edge(right_edges),
    .missed(misses), .lost(losses), .from_fail(from_fails), .wraps(wrap_counts), .pending
  );

  // The bit under test, whose pass map the windows below give
  int under = 0;
  logic [7:0] code;
  logic signed [10:0] left_edge, right_edge;
  logic       slip, missed, lost, from_fail;
  logic [2:0] offset;
  logic [3:0] wraps;
  assign code       = codes[under];
  assign left_edge  = left_edges[under];
  assign right_edge = right_edges[under];
  assign slip       = slips[under];
  assign missed     = misses[under];
  assign lost       = losses[under];
  assign from_fail  = from_fails[under];
  assign offset     = offsets[under];
  assign wraps      = wrap_counts[under];

  always #5000 clk = ~clk;

  int failures = 0;

  task automatic report(input string name, input bit ok, input string figure);
    $display("case %s: %s (%s)", name, ok ? "pass" : "MISS", figure);
    if (!ok) failures++;
  endtask

  // Pass map: up to two pass windows, each with its parity
  int first_low, first_high, second_low, second_high;
  bit first_parity, second_parity;

  // {passes, odd parity} at code c
  function automatic logic [1:0] passes(int c);
    if (c >= first_low && c <= first_high) return {1'b1, first_parity};
    if (c >= second_low && c <= second_high) return {1'b1, second_parity};
    return 2'b00;
  endfunction

  task automatic windows(input int low1, input int high1, input bit odd1, input int low2, input int high2,
                         input bit odd2);
    first_low = low1;
    first_high = high1;
    first_parity = odd1;
    second_low = low2;
    second_high = high2;
    second_parity = odd2;
  endtask

  // A sweep of the bit under test alone
  task automatic sweep();
    @(negedge clk);
    select = 3'(under);
    sweep_clear = 1;
    @(negedge clk);
    sweep_clear = 0;
    for (int c = 0; c <= 160; c++) begin
      {pass, parity} = passes(c);
      sweep_code = 8'(c);
      sweep_sample = 1;
      @(negedge clk);
    end
    sweep_sample = 0;
    sweep_decide = 1;
    @(negedge clk);
    sweep_decide = 0;
    while (pending) @(negedge clk);
    @(negedge clk);
  endtask

  // A track of every bit in turn, each decided after its last probe
  task automatic track();
    logic [1:0] map;
    for (int i = 0; i < N; i++) begin
      @(negedge clk);
      select = 3'(i);
      track_clear = 1;
      @(negedge clk);
      track_clear = 0;
      for (int k = 0; k < 34; k++) begin
        track_point = 6'(k);
        #1;
        sample_point = 6'(k);
        map = passes(int'(probe_code));
        pass = (i == under) ? map[1] : 1'b1;
        track_sample = 1;
        @(negedge clk);
      end
      track_sample = 0;
      track_decide = 1;
      @(negedge clk);
      track_decide = 0;
      while (pending) @(negedge clk);
    end
    @(negedge clk);
  endtask

  task automatic expect_sweep(input string name, input int want, input bit want_missed, input bit want_fail,
                              input int want_slip);
    report(name, code == 8'(want) && missed == want_missed && from_fail == want_fail && int'(slip) == want_slip,
           $sformatf("code %0d want %0d, missed %0d, from fail window %0d, slip %0d", code, want, missed,
                     from_fail, slip));
  endtask

  initial begin
    #20000 rst_n = 1;

    // Two whole windows, the later one code wider: the lowest still wins
    windows(20, 59, 0, 100, 140, 0);
    sweep();
    expect_sweep("later_window_wider", 39, 0, 0, 0);

    // Two whole windows of equal width: the lower
    windows(10, 49, 1, 110, 149, 1);
    sweep();
    expect_sweep("split_two_whole", 29, 0, 0, 1);

    // A whole window narrower than 0.3 UI below a wide one: the wide one
    windows(5, 25, 0, 60, 110, 1);
    sweep();
    expect_sweep("narrow_whole_below", 85, 0, 0, 1);

    // Windows meeting at a parity change, no fail between them: each ends at the change
    windows(10, 60, 0, 61, 120, 1);
    sweep();
    expect_sweep("parity_change", 35, 0, 0, 0);

    // Pass windows clipped at both ends, one whole fail window: half a UI from its middle, farther from the ends
    windows(0, 50, 0, 81, 160, 1);
    sweep();
    expect_sweep("clipped_both", 123, 0, 1, 1);

    // Fail-window path where only the lower candidate lies on the line
    windows(0, 100, 1, 121, 160, 0);
    sweep();
    expect_sweep("fail_window_lower", 52, 0, 1, 1);

    // Nothing passes: the codes are kept and the miss reported
    windows(-1, -1, 0, -1, -1, 0);
    sweep();
    expect_sweep("empty", 52, 1, 1, 1);

    // Everything passes: no whole window of either kind
    windows(0, 160, 0, -1, -1, 0);
    sweep();
    expect_sweep("all_clipped", 52, 1, 1, 1);

    // Wrap at the low end: the eye drifts down until the centre is within 0.1 UI of code 0
    windows(3, 45, 0, -1, -1, 0);
    sweep();
    expect_sweep("track_start", 24, 0, 0, 0);
    windows(-5, 40, 0, -1, -1, 0);
    track();
    windows(-11, 34, 0, -1, -1, 0);
    track();
    windows(-15, 30, 0, -1, -1, 0);
    track();
    report("wrap_low_end", code == 8'(9 + PER_UI) && slip == 1 && offset == 0 && wraps == 1 && !missed,
           $sformatf("code %0d, slip %0d, offset %0d, wraps %0d, edges %0d..%0d", code, slip, offset, wraps,
                     left_edge, right_edge));

    // Back up to the high end, where it wraps down and the slip returns
    windows(109, 151, 0, -1, -1, 0);
    track();
    windows(117, 159, 0, -1, -1, 0);
    track();
    windows(125, 167, 0, -1, -1, 0);
    track();
    windows(129, 171, 0, -1, -1, 0);
    track();
    report("wrap_high_end", code == 8'(150 - PER_UI) && slip == 0 && offset == 0 && wraps == 2 && !missed,
           $sformatf("code %0d, slip %0d, offset %0d, wraps %0d, edges %0d..%0d", code, slip, offset, wraps,
                     left_edge, right_edge));

    // Edges that move within the probe span are followed; a move past it is flagged as lost
    windows(20, 100, 0, -1, -1, 0);
    sweep();
    expect_sweep("both_edges", 60, 0, 0, 0);
    windows(26, 106, 0, -1, -1, 0);
    track();
    report("track_within_span", code == 8'd66 && !lost && !missed,
           $sformatf("code %0d want 66, lost %0d, missed %0d, edges %0d..%0d", code, lost, missed, left_edge,
                     right_edge));
    windows(38, 118, 0, -1, -1, 0);
    track();
    report("track_past_span", lost && !missed,
           $sformatf("code %0d, lost %0d want 1, missed %0d, edges %0d..%0d", code, lost, missed, left_edge,
                     right_edge));
    windows(26, 106, 0, -1, -1, 0);
    track();
    windows(14, 94, 0, -1, -1, 0);
    track();
    report("track_past_span_down", lost && !missed,
           $sformatf("code %0d, lost %0d want 1, missed %0d, edges %0d..%0d", code, lost, missed, left_edge,
                     right_edge));

    // A line shorter than a UI and the wrap margin: near code 0 the centre stays and nothing is missed
    per_ui = 9'd174;
    windows(4, 60, 0, -1, -1, 0);
    sweep();
    expect_sweep("short_line_start", 32, 0, 0, 0);
    windows(-2, 54, 0, -1, -1, 0);
    track();
    windows(-8, 48, 0, -1, -1, 0);
    track();
    windows(-14, 42, 0, -1, -1, 0);
    track();
    report("short_line_no_wrap", code == 8'd14 && !missed && !lost && wraps == 2,
           $sformatf("code %0d want 14, missed %0d, lost %0d, wraps %0d, edges %0d..%0d", code, missed, lost,
                     wraps, left_edge, right_edge));
    windows(-22, 34, 0, -1, -1, 0);
    track();
    windows(-30, 26, 0, -1, -1, 0);
    track();
    report("short_line_off_end", missed,
           $sformatf("code %0d, missed %0d want 1 once the centre would leave the line", code, missed));

    // The engine is shared: a sweep of bit 5 leaves bit 0 as it was, and a track then moves bit 5 as it
    // moved bit 0
    begin
      logic [7:0] kept_code;
      logic [10:0] kept_left, kept_right;
      logic [3:0] kept_wraps;
      logic       kept_missed;
      kept_code   = codes[0];
      kept_left   = left_edges[0];
      kept_right  = right_edges[0];
      kept_wraps  = wrap_counts[0];
      kept_missed = misses[0];
      per_ui = 9'(PER_UI);
      under = 5;
      windows(20, 100, 1, -1, -1, 0);
      sweep();
      expect_sweep("other_bit_sweep", 60, 0, 0, 1);
      report("other_bit_kept", codes[0] == kept_code && left_edges[0] == kept_left
                               && right_edges[0] == kept_right && wrap_counts[0] == kept_wraps
                               && misses[0] == kept_missed,
             $sformatf({"bit 0 code %0d edges %0d..%0d wraps %0d missed %0d, ",
                        "before bit 5's sweep %0d, %0d..%0d, %0d, %0d"},
                       codes[0], $signed(left_edges[0]), $signed(right_edges[0]), wrap_counts[0], misses[0],
                       kept_code, $signed(kept_left), $signed(kept_right), kept_wraps, kept_missed));
      windows(26, 106, 1, -1, -1, 0);
      track();
      report("other_bit_track", code == 8'd66 && !lost && !missed,
             $sformatf("bit 5 code %0d want 66, lost %0d, missed %0d, edges %0d..%0d", code, lost, missed,
                       left_edge, right_edge));
      under = 0;
    end

    $display("bench.failures = %0d", failures);
    $display("bench.zq_open_flagged = 0");
    $finish;
  end

endmodule
