// Read centring of the byte: each bit's delay code, slip, word offset and eye edges, with one engine that the
// bits take in turn. A sweep of the selected bit centres it in the lowest whole pass window of at least
// 0.3 UI, the 0x55 data's parity setting the slip, or else half a UI from the middle of the lowest whole fail
// window, on the side in range (farther from the ends if both). A track of the selected bit probes either
// side of each stored edge in range, follows the edges it sees and wraps by one measured UI, the alignment
// moving one bit with it, when the centre comes within 0.1 UI of an end and the wrap lands on the line. An
// edge whose probes all pass or all fail has moved past the probe span; the track flags it as lost, so that
// the sequencer can find the window again with a sweep. The probe codes are given for the bit being applied,
// which runs up to a few trains ahead of the selected bit. A decision is taken from a snapshot of its inputs
// and written DECIDE_CYCLES later (pending meanwhile): the decision logic is a multicycle path in the
// flow's constraints, from the snapshot registers (snapshot_*) to the bits' state.
`timescale 1ps / 1ps

module read_centre #(
  parameter int N = 8,
  parameter int TRACK_SPAN = 8,
  // clk cycles from a decision's snapshot to its write: the flow's multicycle setup count on that path
  parameter int DECIDE_CYCLES = 4
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [8:0]           codes_per_ui,
  input  logic [7:0]           min_width,       // 0.3 UI in codes
  input  logic [7:0]           wrap_margin,     // 0.1 UI in codes
  input  logic [$clog2(N)-1:0] select,          // bit whose results come in and are decided
  input  logic                 pass,            // the selected bit's result
  input  logic                 parity,
  // sweep over codes 0..160
  input  logic                 sweep_clear,
  input  logic                 sweep_sample,
  input  logic [7:0]           sweep_code,
  input  logic                 use_parity,      // 0x55 sweep: the data's parity sets the slip
  input  logic                 sweep_decide,    // after the selected bit's last point
  // track around the stored edges
  input  logic [$clog2(N)-1:0] probe_bit,       // bit being applied
  input  logic [5:0]           probe_point,     // point being applied
  output logic [7:0]           probe_code,      // code of probe_bit at probe_point
  input  logic                 track_clear,
  input  logic                 track_sample,
  input  logic [5:0]           sample_point,    // point being reported
  input  logic                 track_decide,    // after the selected bit's last point
  // word alignment
  input  logic [N-1:0]         align_set,
  input  logic [3:0]           align_value,
  // state of each bit
  output logic [N-1:0][7:0]    code,
  output logic [N-1:0]         slip,
  output logic [N-1:0][2:0]    offset,
  output logic [N-1:0][10:0]   left_edge,       // may lie outside the line after a wrap
  output logic [N-1:0][10:0]   right_edge,
  output logic [N-1:0]         missed,          // the last sweep or track found nothing
  output logic [N-1:0]         lost,            // the last track saw no transition across a probed edge
  output logic [N-1:0]         from_fail,       // the code came from a fail window
  output logic [N-1:0][3:0]    wraps,
  output logic                 pending          // a decision is being taken
);

  import dapod_pkg::*;

  localparam int SPAN_POINTS = 2 * TRACK_SPAN + 1;

  // The eye's width is right - left + 1 after every sweep and track, so it is not kept
  typedef struct packed {
    logic [7:0]         code;
    logic [3:0]         align;
    logic signed [10:0] left;
    logic signed [10:0] right;
    logic               missed;
    logic               lost;
    logic               from_fail;
    logic [3:0]         wraps;
  } bit_state_t;

  bit_state_t [N-1:0] state;
  bit_state_t now, sweep_next, track_next, decided;

  // Edges in range for tracking: the whole probe span lies on the line
  function automatic logic live(input logic signed [10:0] edge_code);
    return (edge_code >= TRACK_SPAN) && (edge_code <= TOP_CODE - TRACK_SPAN);
  endfunction

  // ---------------------------------------------------------------- probe codes of the bit being applied
  always_comb begin
    logic               left_span;
    logic signed [10:0] edge_code, probe;
    left_span  = (probe_point < 6'(SPAN_POINTS));
    edge_code  = left_span ? state[probe_bit].left : state[probe_bit].right;
    probe      = edge_code - 11'(TRACK_SPAN) + 11'(left_span ? probe_point : probe_point - 6'(SPAN_POINTS));
    probe_code = live(edge_code) ? probe[7:0] : state[probe_bit].code;
  end

  // ---------------------------------------------------------------- the selected bit
  assign now = state[select];

  // Probes of a track, as indices into each span: the last failing probe left of the eye, plus one (0: none
  // failed), and the first failing probe right of it (SPAN_POINTS: none failed)
  logic [4:0] left_fail, right_fail;
  logic       point_left;
  logic [4:0] point_index;
  assign point_left  = (sample_point < 6'(SPAN_POINTS));
  assign point_index = point_left ? sample_point[4:0] : 5'(sample_point - 6'(SPAN_POINTS));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      left_fail  <= '0;
      right_fail <= 5'(SPAN_POINTS);
    end else if (track_clear) begin
      left_fail  <= '0;
      right_fail <= 5'(SPAN_POINTS);
    end else if (track_sample && !pass) begin
      if (point_left) left_fail <= point_index + 5'd1;
      else if (right_fail > point_index) right_fail <= point_index;
    end
  end

  // Windows of the sweep
  logic       lowest_found, lowest_parity, fail_found, parity_below, parity_above;
  logic [7:0] lowest_start, lowest_end, fail_start, fail_end;

  window_track windows (
    .clk, .rst_n, .clear(sweep_clear), .sample(sweep_sample), .code(sweep_code),
    .pass, .parity(use_parity & parity), .min_width,
    .lowest_found, .lowest_start, .lowest_end, .lowest_parity,
    .fail_found, .fail_start, .fail_end, .parity_below, .parity_above
  );

  // ---------------------------------------------------------------- snapshot of a decision's inputs
  // Every input of a decision is held here from its request until its write, so the decision logic has
  // DECIDE_CYCLES clk cycles; the sequencer waits on pending before it reads the bits' state.
  logic [$bits(bit_state_t)-1:0] snapshot_state;
  logic [$clog2(N)-1:0] snapshot_bit;
  logic       snapshot_sweep, snapshot_use_parity;
  logic       snapshot_lowest_found, snapshot_lowest_parity, snapshot_fail_found;
  logic       snapshot_parity_below, snapshot_parity_above;
  logic [7:0] snapshot_lowest_start, snapshot_lowest_end, snapshot_fail_start, snapshot_fail_end;
  logic [4:0] snapshot_left_fail, snapshot_right_fail;
  logic [8:0] snapshot_codes_per_ui;
  logic [7:0] snapshot_min_width, snapshot_wrap_margin;
  logic [$clog2(DECIDE_CYCLES + 1)-1:0] decide_wait;
  logic       decide_write;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) decide_wait <= '0;
    else if (sweep_decide || track_decide) decide_wait <= ($clog2(DECIDE_CYCLES + 1))'(DECIDE_CYCLES);
    else if (decide_wait != '0) decide_wait <= decide_wait - 1'b1;
  end
  assign decide_write = (decide_wait == 1);
  assign pending      = (decide_wait != '0);

  // Loaded only with a request, so they need no reset
  always_ff @(posedge clk) begin
    if (sweep_decide || track_decide) begin
      snapshot_state         <= now;
      snapshot_bit           <= select;
      snapshot_sweep         <= sweep_decide;
      snapshot_use_parity    <= use_parity;
      snapshot_lowest_found  <= lowest_found;
      snapshot_lowest_parity <= lowest_parity;
      snapshot_lowest_start  <= lowest_start;
      snapshot_lowest_end    <= lowest_end;
      snapshot_fail_found    <= fail_found;
      snapshot_fail_start    <= fail_start;
      snapshot_fail_end      <= fail_end;
      snapshot_parity_below  <= parity_below;
      snapshot_parity_above  <= parity_above;
      snapshot_left_fail     <= left_fail;
      snapshot_right_fail    <= right_fail;
      snapshot_codes_per_ui  <= codes_per_ui;
      snapshot_min_width     <= min_width;
      snapshot_wrap_margin   <= wrap_margin;
    end
  end

  bit_state_t snapshot_held;
  assign snapshot_held = bit_state_t'(snapshot_state);

  // Sweep decision
  always_comb begin
    logic signed [10:0] middle, half, below, above, width, base;
    logic below_ok, above_ok, take_below;
    middle     = (11'(snapshot_fail_start) + 11'(snapshot_fail_end)) >>> 1;
    half       = 11'(snapshot_codes_per_ui) >>> 1;
    below      = middle - half;
    above      = middle + half;
    below_ok   = (below >= 0);
    above_ok   = (above <= TOP_CODE);
    take_below = below_ok && (!above_ok || below >= TOP_CODE - above);
    width      = 11'(snapshot_codes_per_ui) - 11'(8'(snapshot_fail_end - snapshot_fail_start + 8'd1));
    // the eye half a UI from the fail window's middle: below it ends at the window's start - 1, above it
    // starts at its end + 1, and it is one UI less the fail window wide
    base       = 11'(take_below ? snapshot_fail_start : snapshot_fail_end);
    sweep_next        = snapshot_held;
    sweep_next.missed = 1'b1;
    sweep_next.lost   = 1'b0;
    if (snapshot_lowest_found) begin
      sweep_next.missed    = 1'b0;
      sweep_next.from_fail = 1'b0;
      sweep_next.code      = 8'((9'(snapshot_lowest_start) + 9'(snapshot_lowest_end)) >> 1);
      sweep_next.left      = 11'(snapshot_lowest_start);
      sweep_next.right     = 11'(snapshot_lowest_end);
      if (snapshot_use_parity) sweep_next.align = {3'd0, snapshot_lowest_parity};
    end else if (snapshot_fail_found && (below_ok || above_ok)) begin
      sweep_next.missed    = 1'b0;
      sweep_next.from_fail = 1'b1;
      sweep_next.code      = take_below ? below[7:0] : above[7:0];
      sweep_next.left      = base + (take_below ? -width : 11'sd1);
      sweep_next.right     = base + (take_below ? -11'sd1 : width);
      if (snapshot_use_parity) sweep_next.align = {3'd0, take_below ? snapshot_parity_below : snapshot_parity_above};
    end
  end

  // Track decision
  always_comb begin
    logic signed [10:0] seen_left, seen_right, width, anchor, other, unit, centre, shift;
    logic signed [10:0] left, right;
    logic left_live, right_live, found;
    left_live  = live(snapshot_held.left);
    right_live = live(snapshot_held.right);
    // one code inside the last failing probe on each side
    seen_left  = snapshot_held.left - 11'(TRACK_SPAN) + 11'(snapshot_left_fail);
    seen_right = snapshot_held.right - 11'(TRACK_SPAN) - 11'sd1 + 11'(snapshot_right_fail);
    width      = 11'($unsigned(8'(snapshot_held.right - snapshot_held.left + 11'sd1)));
    // with one edge in range the other lies the eye's width from it
    anchor     = left_live ? seen_left : seen_right;
    other      = left_live ? anchor + (width - 11'sd1) : anchor - (width - 11'sd1);
    unit       = 11'(snapshot_codes_per_ui);
    found      = left_live || right_live;
    left       = left_live ? seen_left : right_live ? other : snapshot_held.left;
    right      = right_live ? seen_right : left_live ? other : snapshot_held.right;
    // the middle; from the left edge alone it rounds up, as left + width / 2
    centre     = (left + right + 11'(left_live && !right_live)) >>> 1;
    if (left_live && right_live && right - left + 11'sd1 < 11'(snapshot_min_width)) found = 1'b0;
    // Wrap by one UI the other way, the alignment moving with it; a line shorter than a UI and the
    // margin has no room for the wrap, and the centre then stays where the edges put it
    track_next = snapshot_held;
    shift      = '0;
    if (centre < 11'(snapshot_wrap_margin) && centre + unit <= TOP_CODE) begin
      shift            = unit;
      track_next.align = snapshot_held.align + 4'd1;
      track_next.wraps = snapshot_held.wraps + 4'd1;
    end else if (centre > TOP_CODE - 11'(snapshot_wrap_margin) && centre - unit >= 0) begin
      shift            = -unit;
      track_next.align = snapshot_held.align - 4'd1;
      track_next.wraps = snapshot_held.wraps + 4'd1;
    end
    centre = centre + shift;
    track_next.left  = left + shift;
    track_next.right = right + shift;
    track_next.code  = centre[7:0];
    if (centre < 0 || centre > TOP_CODE) found = 1'b0;
    // nothing found: the bit keeps its codes
    if (!found) track_next = snapshot_held;
    track_next.missed = !found;
    // An edge is lost when no probe of its span failed, or the probe nearest the eye's middle did
    track_next.lost = (left_live && (snapshot_left_fail == 5'd0 || snapshot_left_fail == 5'(SPAN_POINTS)))
                   || (right_live && (snapshot_right_fail == 5'(SPAN_POINTS) || snapshot_right_fail == 5'd0));
  end

  // ---------------------------------------------------------------- state
  assign decided = snapshot_sweep ? sweep_next : track_next;

  for (genvar i = 0; i < N; i++) begin : per_bit
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) state[i] <= '0;
      else if (decide_write && snapshot_bit == i) state[i] <= decided;
      else if (align_set[i]) state[i].align <= align_value;
    end

    assign code[i]       = state[i].code;
    assign slip[i]       = state[i].align[0];
    assign offset[i]     = state[i].align[3:1];
    assign left_edge[i]  = state[i].left;
    assign right_edge[i] = state[i].right;
    assign missed[i]     = state[i].missed;
    assign lost[i]       = state[i].lost;
    assign from_fail[i]  = state[i].from_fail;
    assign wraps[i]      = state[i].wraps;
  end

endmodule
