// Read centring of one bit: its delay code, slip, word offset and eye edges. A sweep centres in the
// lowest whole pass window of at least 0.3 UI, the 0x55 data's parity setting the slip, or else half a UI
// from the middle of the lowest whole fail window, on the side in range (farther from the ends if both).
// A track probes either side of each stored edge in range, follows the edges it sees and wraps by one
// measured UI, the alignment moving one bit with it, when the centre comes within 0.1 UI of an end and the
// wrap lands on the line. An edge whose probes all pass or all fail has moved past the probe span; the
// track flags it as lost, so that the sequencer can find the window again with a sweep.
`timescale 1ps / 1ps

module read_centre #(
  parameter int TRACK_SPAN = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [8:0]  codes_per_ui,
  input  logic [7:0]  min_width,       // 0.3 UI in codes
  input  logic [7:0]  wrap_margin,     // 0.1 UI in codes
  // sweep over codes 0..160
  input  logic        sweep_clear,
  input  logic        sweep_sample,
  input  logic [7:0]  sweep_code,
  input  logic        use_parity,      // 0x55 sweep: the data's parity sets the slip
  input  logic        sweep_decide,    // after the last point
  // track around the stored edges
  input  logic        track_clear,
  input  logic [5:0]  track_point,     // point being applied
  input  logic [5:0]  sample_point,    // point being reported
  input  logic        track_sample,
  input  logic        track_decide,
  output logic [7:0]  track_code,      // code for track_point
  // both modes
  input  logic        pass,
  input  logic        parity,
  // word alignment
  input  logic        align_set,
  input  logic [3:0]  align_value,
  // state
  output logic [7:0]  code,
  output logic        slip,
  output logic [2:0]  offset,
  output logic [7:0]  left_edge, right_edge,
  output logic        missed,          // the last sweep or track found nothing
  output logic        lost,            // the last track saw no transition across a probed edge
  output logic        from_fail,       // the code came from a fail window
  output logic [3:0]  wraps
);

  import dapod_pkg::*;


  logic        lowest_found, lowest_parity, widest_found, fail_found, parity_below, parity_above;
  logic [7:0]  lowest_start, lowest_end, widest_start, widest_end, widest_width;
  logic [7:0]  fail_start, fail_end, fail_width;
  logic signed [10:0] left, right;      // may lie outside the line after a wrap
  logic [7:0]  width;
  logic signed [10:0] last_fail_left, first_fail_right;
  logic [3:0]  align;

  window_track #(.BITS(8)) windows (
    .clk, .rst_n, .clear(sweep_clear), .sample(sweep_sample), .code(sweep_code),
    .pass, .parity(use_parity & parity), .step(8'd1), .min_width,
    .lowest_found, .lowest_start, .lowest_end, .lowest_parity,
    .widest_found, .widest_start, .widest_end, .widest_width,
    .fail_found, .fail_start, .fail_end, .fail_width, .parity_below, .parity_above, .all_pass(), .longest_pass()
  );

  // Edges in range for tracking: the whole probe span lies on the line
  logic left_live, right_live;
  assign left_live  = (left >= TRACK_SPAN) && (left <= TOP_CODE - TRACK_SPAN);
  assign right_live = (right >= TRACK_SPAN) && (right <= TOP_CODE - TRACK_SPAN);

  // Probe code of a track point: the left span, then the right span
  function automatic logic signed [10:0] probe(input logic [5:0] point);
    if (point < 6'(2 * TRACK_SPAN + 1)) return left - 11'(TRACK_SPAN) + 11'(point);
    return right - 11'(TRACK_SPAN) + 11'(point) - 11'(2 * TRACK_SPAN + 1);
  endfunction

  logic        apply_left, point_left;
  logic signed [10:0] apply_code, point_code;
  assign apply_left = (track_point < 6'(2 * TRACK_SPAN + 1));
  assign apply_code = probe(track_point);
  assign point_left = (sample_point < 6'(2 * TRACK_SPAN + 1));
  assign point_code = probe(sample_point);
  assign track_code = ((apply_left && left_live) || (!apply_left && right_live)) ? apply_code[7:0] : code;

  // Sweep decision
  logic        sweep_found, sweep_parity;
  logic signed [10:0] sweep_centre, sweep_left, sweep_right;
  logic [7:0]  sweep_width;
  always_comb begin
    logic signed [10:0] middle, half, below, above;
    logic below_ok, above_ok;
    middle = (11'(fail_start) + 11'(fail_end)) >>> 1;
    half   = 11'(codes_per_ui) >>> 1;
    below  = middle - half;
    above  = middle + half;
    below_ok = (below >= 0);
    above_ok = (above <= TOP_CODE);
    sweep_found  = 1'b0;
    sweep_parity = 1'b0;
    sweep_centre = 11'(code);
    sweep_left   = left;
    sweep_right  = right;
    sweep_width  = width;
    if (lowest_found) begin
      sweep_found  = 1'b1;
      sweep_parity = lowest_parity;
      sweep_centre = (11'(lowest_start) + 11'(lowest_end)) >>> 1;
      sweep_left   = 11'(lowest_start);
      sweep_right  = 11'(lowest_end);
      sweep_width  = lowest_end - lowest_start + 8'd1;
    end else if (fail_found && (below_ok || above_ok)) begin
      sweep_found = 1'b1;
      sweep_width = 8'(codes_per_ui - 9'(fail_width));
      if (below_ok && (!above_ok || below >= TOP_CODE - above)) begin
        sweep_centre = below;
        sweep_parity = parity_below;
        sweep_right  = 11'(fail_start) - 11'sd1;
        sweep_left   = 11'(fail_start) - 11'(sweep_width);
      end else begin
        sweep_centre = above;
        sweep_parity = parity_above;
        sweep_left   = 11'(fail_end) + 11'sd1;
        sweep_right  = 11'(fail_end) + 11'(sweep_width);
      end
    end
  end

  // Track decision
  logic        track_found, track_lost;
  logic signed [10:0] track_centre, track_left, track_right;
  logic [7:0]  track_width;
  logic signed [1:0] track_turn;
  always_comb begin
    logic signed [10:0] seen_left, seen_right, unit;
    seen_left  = last_fail_left + 11'sd1;
    seen_right = first_fail_right - 11'sd1;
    unit       = 11'(codes_per_ui);
    track_found  = 1'b1;
    track_left   = left;
    track_right  = right;
    track_width  = width;
    track_centre = 11'(code);
    track_turn   = 2'sd0;
    if (left_live && right_live) begin
      track_left   = seen_left;
      track_right  = seen_right;
      track_width  = 8'(seen_right - seen_left + 11'sd1);
      track_centre = (seen_left + seen_right) >>> 1;
      if (seen_right - seen_left + 11'sd1 < 11'(min_width)) track_found = 1'b0;
    end else if (left_live) begin
      track_left   = seen_left;
      track_right  = seen_left + 11'(width) - 11'sd1;
      track_centre = seen_left + (11'(width) >>> 1);
    end else if (right_live) begin
      track_right  = seen_right;
      track_left   = seen_right - 11'(width) + 11'sd1;
      track_centre = seen_right - (11'(width) >>> 1);
    end else track_found = 1'b0;
    // Wrap by one UI the other way, the alignment moving with it; a line shorter than a UI and the
    // margin has no room for the wrap, and the centre then stays where the edges put it
    if (track_centre < 11'(wrap_margin) && track_centre + unit <= TOP_CODE) begin
      track_centre = track_centre + unit;
      track_left   = track_left + unit;
      track_right  = track_right + unit;
      track_turn   = 2'sd1;
    end else if (track_centre > TOP_CODE - 11'(wrap_margin) && track_centre - unit >= 0) begin
      track_centre = track_centre - unit;
      track_left   = track_left - unit;
      track_right  = track_right - unit;
      track_turn   = -2'sd1;
    end
    if (track_centre < 0 || track_centre > TOP_CODE) track_found = 1'b0;
    // An edge is lost when no probe of its span failed, or the probe nearest the eye's middle did
    track_lost = (left_live && (last_fail_left == left - 11'(TRACK_SPAN) - 11'sd1
                                || last_fail_left == left + 11'(TRACK_SPAN)))
              || (right_live && (first_fail_right == right + 11'(TRACK_SPAN) + 11'sd1
                                 || first_fail_right == right - 11'(TRACK_SPAN)));
  end

  assign slip   = align[0];
  assign offset = align[3:1];
  assign left_edge  = (left < 0) ? 8'd0 : (left > TOP_CODE) ? 8'(TOP_CODE) : left[7:0];
  assign right_edge = (right < 0) ? 8'd0 : (right > TOP_CODE) ? 8'(TOP_CODE) : right[7:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code             <= '0;
      align            <= '0;
      left             <= '0;
      right            <= '0;
      width            <= '0;
      missed           <= 1'b0;
      lost             <= 1'b0;
      from_fail        <= 1'b0;
      wraps            <= '0;
      last_fail_left   <= '0;
      first_fail_right <= '0;
    end else begin
      if (sweep_decide) begin
        missed <= !sweep_found;
        lost   <= 1'b0;
        if (sweep_found) begin
          from_fail <= !lowest_found;
          code  <= sweep_centre[7:0];
          left  <= sweep_left;
          right <= sweep_right;
          width <= sweep_width;
          if (use_parity) align <= {3'd0, sweep_parity};
        end
      end
      if (align_set) align <= align_value;
      if (track_clear) begin
        last_fail_left   <= left - 11'(TRACK_SPAN) - 11'sd1;
        first_fail_right <= right + 11'(TRACK_SPAN) + 11'sd1;
      end
      if (track_sample) begin
        if (point_left && !pass) last_fail_left <= point_code;
        if (!point_left && !pass && first_fail_right > point_code) first_fail_right <= point_code;
      end
      if (track_decide) begin
        missed <= !track_found;
        lost   <= track_lost;
        if (track_found) begin
          code  <= track_centre[7:0];
          left  <= track_left;
          right <= track_right;
          width <= track_width;
          if (track_turn != 0) begin
            align <= align + {{2{track_turn[1]}}, track_turn};
            wraps <= wraps + 1'b1;
          end
        end
      end
    end
  end

endmodule
