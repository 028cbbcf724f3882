// Behavioural model of the Dapod byte's PHY side and of the DRAM behind it, for the logic to train on.
// Every analog quantity is an equation whose coefficients the model bench fits to block runs at the
// same process corner, on a grid of temperature and supply that the model interpolates inside and never
// leaves: strobe delay against code, trim, temperature and VDD, and its settling through a read train; leg
// conductance against code, temperature and VDDQ; the reference against code; the channel as its pulse
// response; slicer offset and overdrive.
// A read bit is the DQ waveform at the delayed strobe's instant against the reference.
`timescale 1ps / 1ps

module dapod_model #(
  parameter int N = 8
) (
  output logic                clk,
  output logic                clk2x,
  input  logic                cmd_read,
  input  logic                cmd_write,
  input  logic [1:0]          cmd_pattern,
  input  logic                gate,
  input  logic [N-1:0][7:0]   dly_code,
  input  logic [6:0]          vref_code,
  input  logic [5:0]          dly_trim,
  input  logic [7:0]          master_code,
  input  logic                master_en,
  output logic                master_hit_2ui,
  output logic                master_hit_90,
  input  logic [5:0]          pu_code,
  input  logic [5:0]          pd_code,
  input  logic                zq_half,
  input  logic                zq_sense_pd,
  output logic                zq_comp,
  output logic [N-1:0]        rx_clk,
  output logic [N-1:0][7:0]   rx_des,
  input  logic [N-1:0][7:0]   tx_par
);

  import model_params::*;

  localparam real UI        = 625.0;
  localparam real TCK       = 1250.0;
  localparam real CLK_HALF  = 5000.0;
  localparam int  BURST     = 16;
  localparam int  TOGGLE    = 2;          // strobe edges of the two-clock read preamble's toggle
  localparam int  RING      = 8;
  localparam real ZQ_OHM    = 240.0;
  localparam real TERM_LEGS = 4.0;
  localparam int  VREF_TOP  = 73;
  localparam int  TRIM_MAX  = 63;
  localparam real MASTER_SETTLE_PS = 27000.0;   // dly_bias to a quarter step (24.4 ns worst), then the line
  localparam real ZQ_SETTLE_PS     = 20000.0;
  localparam real RAMP_STEP_PS     = 100000.0;
  localparam real EYE_STEP_PS      = 1.0;
  localparam int  EYE_POINTS       = 1250;

  // Fitted parameters; grid index 2*t + s: t = 0 cold, 1 hot; s = 0 low supply, 1 high supply
  real temp_lo, temp_hi, vdd_lo, vdd_hi, vddq_lo, vddq_hi;
  real rx_ps[4], duty_ps[4], line_a_ps[4], line_b_ps[4], line_q_ps[4], line_tau[4], line_alpha[4];
  real master_ps[4];
  real train_rise_lo_ps[4], train_rise_hi_ps[4], train_duty_lo_ps[4], train_duty_hi_ps[4];
  real train_lead_lo_ps[4], train_lead_hi_ps[4], train_edges[4];
  real train_early_lo_ps[4], train_early_hi_ps[4], train_late_lo_ps[4], train_late_hi_ps[4];
  real train_code_lo, train_code_hi;
  real pu_g0[4], pu_g1[4], pu_gh[4], pu_kv[4], pd_g0[4], pd_g1[4], pd_gh[4];
  real vref_f0, vref_f1, dram_ohm, overdrive_v, noise_v, clk_to_q_ps, zq_offset_v, quiet_ps;
  real offset_v[N];
  real pulse[];
  real pulse_start_ps, pulse_step_ps;
  int  latency_cycles;
  real strobe_phase_ps;

  // Worst one and worst zero over all neighbours, normalised to the swing, for tau = eye_start + k ps
  real worst_one[EYE_POINTS], worst_zero[EYE_POINTS];
  real eye_start_ps, eye_centre_ps;

  // Conditions and knobs
  real temp_c, vdd, vddq;
  real skew_ps[N];
  int  open_dq;
  bit  zq_open;
  real forced_eye_ui;
  int  master_trim_offset;
  bit  quiet;
  bit  loaded;
  int unsigned noise_state;
  event changed;

  // Bursts as they arrive at the pad, and the DRAM's stored and generated data
  real         burst_t0[RING];
  int          train_edge[RING];         // edges of its read train before the burst's first data edge
  logic [15:0] burst_bits[RING][N];
  int          burst_count;
  real         grid_origin;
  logic [15:0] stored[N];
  logic [6:0]  prbs_state[N];
  bit          preamble_two;             // mode register: two-clock read preamble with one toggle
  int          toggle_edges;             // preamble toggle edges played
  int          toggle_edges_shut;        // of them, edges that reached dqs_rx with the gate shut

  // Receiver state per DQ
  logic [7:0] shift[N];
  int         falls[N];
  real        last_edge_ps[N];         // the last delayed strobe edge that passed the gate
  bit         gate_seen[RING][TOGGLE + BURST];
  real        edge_delay[RING][TOGGLE + BURST][N];

  // ---------------------------------------------------------------- interpolation
  function automatic real weight(real value, real low, real high);
    return (high > low) ? (value - low) / (high - low) : 0.0;
  endfunction

  function automatic real on_grid(real values_at[4], real supply_weight);
    real t = weight(temp_c, temp_lo, temp_hi);
    return (1.0 - t) * (1.0 - supply_weight) * values_at[0] + (1.0 - t) * supply_weight * values_at[1]
         + t * (1.0 - supply_weight) * values_at[2] + t * supply_weight * values_at[3];
  endfunction

  function automatic real core(real values_at[4]);
    return on_grid(values_at, weight(vdd, vdd_lo, vdd_hi));
  endfunction

  function automatic real io(real values_at[4]);
    return on_grid(values_at, weight(vddq, vddq_lo, vddq_hi));
  endfunction

  // ---------------------------------------------------------------- strobe delay
  // Line: a + b * code + q * code^2 at the strongest trim, scaled by the starving current's ratio
  function automatic real line_ps(int code, int trim);
    real tau = core(line_tau);
    real scale;
    if (trim < 0) trim = 0;
    if (trim > TRIM_MAX) trim = TRIM_MAX;
    scale = ((1.0 + real'(TRIM_MAX) / tau) / (1.0 + real'(trim) / tau)) ** core(line_alpha);
    return (core(line_a_ps) + core(line_b_ps) * real'(code) + core(line_q_ps) * real'(code) * real'(code)) * scale;
  endfunction

  // Read train terms: linear in code through their values at the two train codes
  function automatic real train_term(real at_lo[4], real at_hi[4], int code);
    return core(at_lo) + (core(at_hi) - core(at_lo)) * (real'(code) - train_code_lo) / (train_code_hi - train_code_lo);
  endfunction

  // Pad strobe crossing to the rise slicer's clock, settled in a read train
  function automatic real strobe_ps(int dq);
    int code = int'(dly_code[dq]);
    return core(rx_ps) + line_ps(code, int'(dly_trim)) + train_term(train_rise_lo_ps, train_rise_hi_ps, code);
  endfunction

  function automatic real train_duty(int dq);
    return train_term(train_duty_lo_ps, train_duty_hi_ps, int'(dly_code[dq]));
  endfunction

  // A train's edge number count (from its first, rising) samples earlier than settled by the settling law's lead
  function automatic real train_lead(int dq, int count);
    return train_term(train_lead_lo_ps, train_lead_hi_ps, int'(dly_code[dq])) * $exp(-real'(count) / core(train_edges));
  endfunction

  // ck800 at the master's enable gate to its slicers' clock
  function automatic real master_delay_ps();
    return core(master_ps) + line_ps(int'(master_code), int'(dly_trim) - master_trim_offset);
  endfunction

  // ---------------------------------------------------------------- legs, reference, levels
  function automatic real pull_up_ohm(int code, bit half);
    return 1.0 / (io(pu_g0) + io(pu_g1) * real'(code) + io(pu_gh) * real'(half));
  endfunction

  function automatic real pull_down_ohm(int code, bit half);
    return 1.0 / (io(pd_g0) + io(pd_g1) * real'(code) + io(pd_gh) * real'(half));
  endfunction

  function automatic real reference_v();
    int code = (int'(vref_code) > VREF_TOP) ? VREF_TOP : int'(vref_code);
    return vddq * (vref_f0 + vref_f1 * real'(code));
  endfunction

  // The DRAM's 34 ohm pull-down against four terminating pull-up legs, whose conductance falls as the pad
  // moves below VDDQ/2: v = VDDQ * 34 / (34 + R(v) / 4), solved by a few fixed-point steps. Every read
  // decision asks for it, so the last answer is kept with the inputs it came from.
  real low_kept_v, low_kept_temp, low_kept_vddq;
  int  low_kept_code = -1;
  bit  low_kept_half;

  function automatic real low_v();
    real level = vddq / 2.0;
    if (low_kept_code == int'(pu_code) && low_kept_half == zq_half && low_kept_temp == temp_c && low_kept_vddq == vddq)
      return low_kept_v;
    for (int k = 0; k < 6; k++) begin
      real conductance = (1.0 + io(pu_kv) * (level - vddq / 2.0) / vddq) / pull_up_ohm(int'(pu_code), zq_half);
      level = vddq * dram_ohm / (dram_ohm + 1.0 / (TERM_LEGS * conductance));
    end
    low_kept_v = level;
    low_kept_temp = temp_c;
    low_kept_vddq = vddq;
    low_kept_code = int'(pu_code);
    low_kept_half = zq_half;
    return level;
  endfunction

  // ---------------------------------------------------------------- channel
  function automatic real pulse_at(real tau);
    real position = (tau - pulse_start_ps) / pulse_step_ps;
    int  index;
    if (position < 0.0 || position >= real'(pulse.size() - 1)) return 0.0;
    index = int'($floor(position));
    return pulse[index] + (pulse[index + 1] - pulse[index]) * (position - real'(index));
  endfunction

  function automatic bit bit_at(int dq, int slot);
    real moment = grid_origin + real'(slot) * UI;
    for (int back = 0; back < RING; back++) begin
      int k = (burst_count - 1 - back) % RING;
      if (burst_count - 1 - back < 0) break;
      if (moment >= burst_t0[k] - 1.0 && moment < burst_t0[k] + BURST * UI - 1.0)
        return burst_bits[k][dq][int'($floor((moment - burst_t0[k]) / UI + 0.5))];
    end
    return 1'b1;
  endfunction

  // DQ at the slicer input: the high level less the pulse response of every zero; the pulse is in units
  // of the settled swing and leaves out the slow tail past its last point
  function automatic real dq_volts(int dq, real moment);
    real low = low_v();
    real sum = 1.0;
    real local_time = moment - skew_ps[dq] - grid_origin;
    int first = int'($ceil((local_time - (pulse_start_ps + pulse_step_ps * (pulse.size() - 1))) / UI));
    int last = int'($floor((local_time - pulse_start_ps) / UI));
    for (int slot = first; slot <= last; slot++)
      if (!bit_at(dq, slot)) sum -= pulse_at(local_time - real'(slot) * UI);
    return low + (vddq - low) * sum;
  endfunction

  function automatic int unsigned noise_word();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    return noise_state;
  endfunction

  function automatic bit noise_bit();
    return noise_word() & 1;
  endfunction

  // Input-referred slicer noise: the sum of twelve uniform draws, less six, has unit variance
  function automatic real noise_volts();
    real sum = -6.0;
    for (int k = 0; k < 12; k++) sum += real'(noise_word()) / 4294967296.0;
    return noise_v * sum;
  endfunction

  // Forced eye: a diamond W UI wide at mid swing, closing at the top and bottom
  function automatic bit forced_decision(int dq, real moment, real threshold);
    real low = low_v();
    real level = (threshold - low) / (vddq - low);
    real width = forced_eye_ui * (1.0 - 2.0 * ((level > 0.5) ? level - 0.5 : 0.5 - level));
    real local_time = moment - skew_ps[dq] - grid_origin - eye_centre_ps;
    int slot = int'($floor(local_time / UI + 0.5));
    real distance = local_time - real'(slot) * UI;
    if (distance < 0.0) distance = -distance;
    if (distance < width * UI / 2.0) return bit_at(dq, slot);
    return noise_bit();
  endfunction

  function automatic bit decide(int dq, real moment);
    real threshold = reference_v() + offset_v[dq];
    real volts;
    if (dq == open_dq) return 1'b1;
    if (forced_eye_ui >= 0.0) return forced_decision(dq, moment, threshold);
    volts = dq_volts(dq, moment);
    return volts + noise_volts() > threshold;
  endfunction

  // ---------------------------------------------------------------- eye and margin
  // Peak distortion on the waveform as dq_volts writes it (the high level less the pulse of every zero):
  // the lowest one has zeros where the neighbours' pulses are positive, the highest zero where negative
  task automatic build_eye();
    int peak = 0;
    for (int k = 1; k < pulse.size(); k++) if (pulse[k] > pulse[peak]) peak = k;
    eye_start_ps = pulse_start_ps + pulse_step_ps * real'(peak) - UI;
    for (int k = 0; k < EYE_POINTS; k++) begin
      real tau = eye_start_ps + EYE_STEP_PS * real'(k);
      real one = 1.0;
      real zero = 1.0 - pulse_at(tau);
      for (int n = -20; n <= 20; n++) begin
        real value = (n == 0) ? 0.0 : pulse_at(tau - real'(n) * UI);
        if (value > 0.0) one -= value;
        if (value < 0.0) zero -= value;
      end
      worst_one[k] = one;
      worst_zero[k] = zero;
    end
    eye_centre_ps = eye_edges_centre(0.5, 0.0);
  endtask

  // Widest open interval at a normalised threshold and overdrive, as [left, right] in ps of tau
  function automatic void eye_edges(real level, real drive, output real left, output real right);
    int best_start = -1, best_length = 0, run_start = -1;
    for (int k = 0; k <= EYE_POINTS; k++) begin
      bit open = (k < EYE_POINTS) && (worst_one[k] > level + drive) && (worst_zero[k] < level - drive);
      if (open && run_start < 0) run_start = k;
      if (!open && run_start >= 0) begin
        if (k - run_start > best_length) begin
          best_length = k - run_start;
          best_start = run_start;
        end
        run_start = -1;
      end
    end
    if (best_start < 0) begin
      left = 0.0;
      right = -1.0;
    end else begin
      left = eye_start_ps + EYE_STEP_PS * real'(best_start);
      right = eye_start_ps + EYE_STEP_PS * real'(best_start + best_length - 1);
    end
  endfunction

  function automatic real eye_edges_centre(real level, real drive);
    real left, right;
    eye_edges(level, drive, left, right);
    return (right >= left) ? (left + right) / 2.0 : eye_start_ps + UI;
  endfunction

  // Distance from a sampling instant (tau of some bit, any whole UI) to the nearer edge of the eye
  function automatic real edge_distance(real tau, real left, real right);
    real best = -1.0e9;
    real shifted;
    if (right < left) return -UI;
    shifted = tau - UI * $floor((tau - left) / UI);
    for (int k = -1; k <= 1; k++) begin
      real at = shifted + real'(k) * UI;
      real distance = ((at - left) < (right - at)) ? (at - left) : (right - at);
      if (distance > best) best = distance;
    end
    return best;
  endfunction

  // Strobe-to-edge margin of one DQ now, in UI: both slicers, at its reference plus offset and 20 mV overdrive
  function automatic real margin_ui(int dq);
    real low = low_v();
    real swing = vddq - low;
    real level = (reference_v() + offset_v[dq] - low) / swing;
    real left, right, rise, fall, other, early, late;
    if (dq == open_dq) return -1.0;
    if (forced_eye_ui >= 0.0) begin
      real width = forced_eye_ui * (1.0 - 2.0 * ((level > 0.5) ? level - 0.5 : 0.5 - level));
      left = eye_centre_ps - width * UI / 2.0;
      right = eye_centre_ps + width * UI / 2.0;
    end else eye_edges(level, overdrive_v / swing, left, right);
    // each slicer samples anywhere from its settled instant less the train's early term to it plus the late term
    early = train_term(train_early_lo_ps, train_early_hi_ps, int'(dly_code[dq]));
    late = train_term(train_late_lo_ps, train_late_hi_ps, int'(dly_code[dq]));
    rise = edge_distance(strobe_ps(dq) - early - skew_ps[dq], left, right);
    other = edge_distance(strobe_ps(dq) + late - skew_ps[dq], left, right);
    if (other < rise) rise = other;
    fall = edge_distance(strobe_ps(dq) + train_duty(dq) - early - skew_ps[dq], left, right);
    other = edge_distance(strobe_ps(dq) + train_duty(dq) + late - skew_ps[dq], left, right);
    if (other < fall) fall = other;
    return ((rise < fall) ? rise : fall) / UI;
  endfunction

  // Eye height over 0.55 UI at the slicer input, V (worst patterns, no offset)
  function automatic real eye_height_v();
    int width = int'(0.55 * UI / EYE_STEP_PS);
    real best = -1.0e9;
    for (int start = 0; start + width <= EYE_POINTS; start++) begin
      real lowest = 1.0e9;
      for (int k = start; k < start + width; k++)
        if (worst_one[k] - worst_zero[k] < lowest) lowest = worst_one[k] - worst_zero[k];
      if (lowest > best) best = lowest;
    end
    return best * (vddq - low_v());
  endfunction

  // ---------------------------------------------------------------- conditions
  task automatic set_conditions(real temperature, real core_supply, real io_supply);
    if (temperature < temp_lo - 1e-6 || temperature > temp_hi + 1e-6)
      $fatal(1, "model: %.3f degC is outside the fitted grid, %.1f to %.1f degC", temperature, temp_lo, temp_hi);
    if (core_supply < vdd_lo - 1e-6 || core_supply > vdd_hi + 1e-6)
      $fatal(1, "model: VDD %.4f V is outside the fitted grid, %.3f to %.3f V", core_supply, vdd_lo, vdd_hi);
    if (io_supply < vddq_lo - 1e-6 || io_supply > vddq_hi + 1e-6)
      $fatal(1, "model: VDDQ %.4f V is outside the fitted grid, %.3f to %.3f V", io_supply, vddq_lo, vddq_hi);
    temp_c = temperature;
    vdd = core_supply;
    vddq = io_supply;
    ->changed;
  endtask

  task automatic read_grid(string name, output real values_at[4]);
    for (int k = 0; k < 4; k++) values_at[k] = item(name, k);
  endtask

  task automatic load_parameters();
    string path;
    int count;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE given");
    load(path);
    temp_lo = get("temp_c_lo");
    temp_hi = get("temp_c_hi");
    vdd_lo = get("vdd_lo");
    vdd_hi = get("vdd_hi");
    vddq_lo = get("vddq_lo");
    vddq_hi = get("vddq_hi");
    // an axis of one value (low equal to high) is a fit at that value alone, as the lane's training needs
    if (!(temp_hi >= temp_lo && vdd_hi >= vdd_lo && vddq_hi >= vddq_lo))
      $fatal(1, "model: the parameter file's grid runs from high to low");
    read_grid("rx_ps", rx_ps);
    read_grid("duty_ps", duty_ps);
    read_grid("line_a_ps", line_a_ps);
    read_grid("line_b_ps", line_b_ps);
    read_grid("line_q_ps", line_q_ps);
    read_grid("line_tau", line_tau);
    read_grid("line_alpha", line_alpha);
    read_grid("master_ps", master_ps);
    read_grid("train_rise_lo_ps", train_rise_lo_ps);
    read_grid("train_rise_hi_ps", train_rise_hi_ps);
    read_grid("train_duty_lo_ps", train_duty_lo_ps);
    read_grid("train_duty_hi_ps", train_duty_hi_ps);
    read_grid("train_lead_lo_ps", train_lead_lo_ps);
    read_grid("train_lead_hi_ps", train_lead_hi_ps);
    read_grid("train_edges", train_edges);
    read_grid("train_early_lo_ps", train_early_lo_ps);
    read_grid("train_early_hi_ps", train_early_hi_ps);
    read_grid("train_late_lo_ps", train_late_lo_ps);
    read_grid("train_late_hi_ps", train_late_hi_ps);
    train_code_lo = get("train_code_lo");
    train_code_hi = get("train_code_hi");
    if (!(train_code_hi > train_code_lo)) $fatal(1, "model: the train codes are not in order");
    for (int k = 0; k < 4; k++)
      if (!(train_edges[k] > 0.0)) $fatal(1, "model: train_edges[%0d] is not positive", k);
    read_grid("pu_g0", pu_g0);
    read_grid("pu_g1", pu_g1);
    read_grid("pu_gh", pu_gh);
    read_grid("pu_kv", pu_kv);
    read_grid("pd_g0", pd_g0);
    read_grid("pd_g1", pd_g1);
    read_grid("pd_gh", pd_gh);
    vref_f0 = get("vref_f0");
    vref_f1 = get("vref_f1");
    dram_ohm = get("dram_ohm");
    overdrive_v = get("overdrive_v");
    noise_v = get("noise_v");
    clk_to_q_ps = get("clk_to_q_ps");
    zq_offset_v = get_or("zq_offset_v", 0.0);
    // the receive tree's quiet time: longer than the strobe's low inside a burst (one UI) and shorter than
    // its low between two reads one idle clock apart less a UI for the delay's change (14 UI); by default
    // strobe_quiet's T_q at tt, 3.87 ns (tree bench, schematic; 3.20 and 3.48 ns at ss and ff)
    quiet_ps = get_or("quiet_ps", 3870.0);
    if (!(quiet_ps > UI && quiet_ps < 14.0 * UI))
      $fatal(1, "model: quiet_ps = %.1f is outside %.0f to %.0f ps", quiet_ps, UI, 14.0 * UI);
    for (int k = 0; k < N; k++) offset_v[k] = item("offset_v", k);
    latency_cycles = int'(get("latency_cycles"));
    strobe_phase_ps = get("strobe_phase_ps");
    pulse_start_ps = get("pulse_start_ps");
    pulse_step_ps = get("pulse_step_ps");
    count = int'(get("pulse_count"));
    if (count < 8 || pulse_step_ps <= 0.0) $fatal(1, "model: the pulse response is too short");
    pulse = new[count];
    for (int k = 0; k < count; k++) pulse[k] = item("pulse", k);
  endtask

  task automatic read_knobs();
    real value;
    int number;
    real temperature = get_or("temp_start_c", temp_lo);
    real core_supply = vdd_hi;
    real io_supply = vddq_hi;
    for (int k = 0; k < N; k++) skew_ps[k] = 150.0 * real'(k) / real'(N - 1);
    for (int k = 0; k < N; k++)
      if ($value$plusargs($sformatf("model_skew_ps_%0d=%%f", k), value)) skew_ps[k] = value;
    open_dq = -1;
    if ($value$plusargs("model_open_dq=%d", number)) open_dq = number;
    zq_open = $value$plusargs("model_zq_open=%d", number) ? (number != 0) : 1'b0;
    if ($value$plusargs("model_latency_cycles=%d", number)) latency_cycles = number;
    if ($value$plusargs("model_strobe_phase_ps=%f", value)) strobe_phase_ps = value;
    forced_eye_ui = -1.0;
    if ($value$plusargs("model_eye_width_ui=%f", value)) forced_eye_ui = value;
    master_trim_offset = 0;
    if ($value$plusargs("model_master_trim_offset=%d", number)) master_trim_offset = number;
    quiet = $value$plusargs("model_quiet=%d", number) ? (number != 0) : 1'b0;
    noise_state = 1;
    if ($value$plusargs("model_seed=%d", number)) noise_state = (number == 0) ? 1 : number;
    if ($value$plusargs("model_temp_c=%f", value)) temperature = value;
    if ($value$plusargs("model_vdd=%f", value)) core_supply = value;
    if ($value$plusargs("model_vddq=%f", value)) io_supply = value;
    set_conditions(temperature, core_supply, io_supply);
  endtask

  // Skew that puts DQ dq's rise sample at code 0 and the locking trim `phase` UI into its bit
  task automatic place_phases();
    real value;
    int lock = TRIM_MAX;
    while (lock > 0 && core(master_ps) + line_ps(160, lock) < 2.0 * UI) lock--;
    for (int k = 0; k < N; k++)
      if ($value$plusargs($sformatf("model_phase_ui_%0d=%%f", k), value)) begin
        real sample = core(rx_ps) + line_ps(0, lock) + train_term(train_rise_lo_ps, train_rise_hi_ps, 0);
        real skew = sample - (eye_centre_ps - UI / 2.0 + value * UI);
        skew_ps[k] = skew - UI * $floor(skew / UI);
      end
  endtask

  // ---------------------------------------------------------------- clocks
  initial begin
    clk = 1'b0;
    forever #(CLK_HALF) clk = ~clk;
  end

  initial begin
    clk2x = 1'b0;
    forever #(CLK_HALF / 2.0) clk2x = ~clk2x;
  end

  // ---------------------------------------------------------------- start-up
  initial begin
    loaded = 1'b0;
    master_hit_2ui = 1'b0;
    master_hit_90 = 1'b0;
    zq_comp = 1'b0;
    rx_clk = '0;
    rx_des = '0;
    burst_count = 0;
    grid_origin = 0.0;
    preamble_two = 1'b0;
    toggle_edges = 0;
    toggle_edges_shut = 0;
    for (int k = 0; k < N; k++) begin
      stored[k] = 16'hFFFF;
      prbs_state[k] = 7'h7F ^ 7'(k);
      shift[k] = '0;
      falls[k] = 0;
      last_edge_ps[k] = -1.0e9;
    end
    load_parameters();
    build_eye();
    read_knobs();
    place_phases();
    loaded = 1'b1;
    if (!quiet)
      for (int k = 0; k < N; k++)
        $display("model: DQ%0d skew %.1f ps, slicer offset %.1f mV", k, skew_ps[k], offset_v[k] * 1e3);
  end

  // Temperature ramp and supply steps
  initial begin
    real rate, stop, at, to;
    wait (loaded);
    if ($value$plusargs("model_temp_rate=%f", rate) && rate != 0.0) begin
      if (!$value$plusargs("model_temp_stop_c=%f", stop)) stop = (rate > 0.0) ? temp_hi : temp_lo;
      forever begin
        real next;
        #(RAMP_STEP_PS);
        next = temp_c + rate * RAMP_STEP_PS * 1e-6;
        if ((rate > 0.0 && next >= stop) || (rate < 0.0 && next <= stop)) begin
          set_conditions(stop, vdd, vddq);
          break;
        end
        set_conditions(next, vdd, vddq);
      end
    end
  end

  initial begin
    real at, to;
    wait (loaded);
    if ($value$plusargs("model_vdd_step_us=%f", at)) begin
      if (!$value$plusargs("model_vdd_to=%f", to)) to = vdd_lo;
      #(at * 1e6 - $realtime);
      set_conditions(temp_c, to, vddq);
    end
  end

  initial begin
    real at, to;
    wait (loaded);
    if ($value$plusargs("model_vddq_step_us=%f", at)) begin
      if (!$value$plusargs("model_vddq_to=%f", to)) to = vddq_lo;
      #(at * 1e6 - $realtime);
      set_conditions(temp_c, vdd, to);
    end
  end

  // ---------------------------------------------------------------- master
  event master_poke;
  always @(master_code or dly_trim or master_en) ->master_poke;
  always @(changed) ->master_poke;

  initial begin
    wait (loaded);
    forever begin
      @(master_poke);
      #(MASTER_SETTLE_PS);
      if (master_en) begin
        real delay, turn, quarter;
        delay = master_delay_ps();
        turn = delay / TCK - $floor(delay / TCK);
        quarter = (delay - UI / 2.0) / TCK - $floor((delay - UI / 2.0) / TCK);
        master_hit_2ui = (turn > 0.0) && (turn < 0.5);
        master_hit_90 = (quarter > 0.0) && (quarter < 0.5);
      end
    end
  end

  // ---------------------------------------------------------------- ZQ
  event zq_poke;
  always @(pu_code or pd_code or zq_half or zq_sense_pd) ->zq_poke;
  always @(changed) ->zq_poke;

  initial begin
    wait (loaded);
    forever begin
      real sensed;
      @(zq_poke);
      #(ZQ_SETTLE_PS);
      if (zq_sense_pd) begin
        real up, down;
        up = pull_up_ohm(int'(pu_code), zq_half);
        down = pull_down_ohm(int'(pd_code), zq_half);
        sensed = vddq * down / (up + down);
      end else if (zq_open) sensed = vddq;
      else sensed = vddq * ZQ_OHM / (ZQ_OHM + pull_up_ohm(int'(pu_code), zq_half));
      zq_comp = sensed > vddq / 2.0 + zq_offset_v;
    end
  end

  // ---------------------------------------------------------------- DRAM
  function automatic logic [15:0] burst_data(int dq, logic [1:0] pattern);
    logic [15:0] bits;
    case (pattern)
      2'd0: bits = 16'h5555;
      2'd1: begin
        for (int n = 0; n < BURST; n++) begin
          logic next = prbs_state[dq][6] ^ prbs_state[dq][5];
          prbs_state[dq] = {prbs_state[dq][5:0], next};
          bits[n] = next;
        end
      end
      default: bits = stored[dq];
    endcase
    return bits;
  endfunction

  // cmd_read and cmd_write together are a mode-register write: cmd_pattern[0] sets the two-clock read preamble
  always @(posedge clk) begin
    if (loaded && cmd_read && cmd_write) begin
      preamble_two = cmd_pattern[0];
      if (!quiet) $display("model: read preamble of %0d clocks", preamble_two ? 2 : 1);
    end else if (loaded && cmd_read) begin
      real t0;
      int k, first;
      // bit 0's strobe edge comes read_latency and one clock after the command in both modes, so the
      // two-clock preamble starts one clock before read_latency; a burst that continues the strobe of the
      // one before has no preamble
      t0 = $realtime + real'(latency_cycles) * 2.0 * CLK_HALF + strobe_phase_ps + TCK;
      k = burst_count % RING;
      first = 0;
      if (preamble_two && !(burst_count > 0 && continues(t0))) first = -TOGGLE;
      if (burst_count > 0 && continues(t0)) train_edge[k] = train_edge[(burst_count - 1) % RING] + BURST;
      else train_edge[k] = -first;
      if (burst_count == 0) grid_origin = t0;
      burst_t0[k] = t0;
      for (int dq = 0; dq < N; dq++) burst_bits[k][dq] = burst_data(dq, cmd_pattern);
      burst_count++;
      fork
        strobe_at_pad(k, t0, first);
      join_none
      for (int dq = 0; dq < N; dq++) begin
        fork
          automatic int lane = dq;
          automatic int slot = k;
          automatic real start = t0;
          automatic int from = first;
          receive(lane, slot, start, from);
        join_none
      end
    end else if (loaded && cmd_write) begin
      fork
        take_write();
      join_none
    end
  end

  // The last burst's strobe ends where this one's starts
  function automatic bit continues(real t0);
    real end_ps = burst_t0[(burst_count - 1) % RING] + BURST * UI;
    return (end_ps > t0 - 1.0) && (end_ps < t0 + 1.0);
  endfunction

  // Write words on the clk2x rises 5 and 10 ns after the command's clk rise; bit 0 of the first word first
  task automatic take_write();
    logic [N-1:0][7:0] first;
    #1;
    @(posedge clk2x);
    first = tx_par;
    @(posedge clk2x);
    for (int dq = 0; dq < N; dq++) stored[dq] = {tx_par[dq], first[dq]};
  endtask

  // ---------------------------------------------------------------- receiver
  // dqs_rx passes a pad edge only while the gate is open; each line delays the edge by its code as the
  // edge enters, so a code that changes while the edge is in the line does not move it. Edges -2 and -1
  // are the preamble toggle's rise and fall.
  task automatic strobe_at_pad(int slot, real t0, int first);
    for (int edge_index = first; edge_index < BURST; edge_index++) begin
      #(t0 + real'(edge_index) * UI - $realtime);
      gate_seen[slot][TOGGLE + edge_index] = gate;
      if (edge_index < 0) toggle_edges++;
      if (edge_index < 0 && !gate) toggle_edges_shut++;
      for (int dq = 0; dq < N; dq++)
        edge_delay[slot][TOGGLE + edge_index][dq] = strobe_ps(dq)
                                                  + (((TOGGLE + edge_index) % 2 == 0) ? 0.0 : train_duty(dq))
                                                  - train_lead(dq, train_edge[slot] + edge_index);
    end
  endtask

  // One DQ's delayed strobe through one burst: sample, count falling edges, divide by four. With the
  // two-clock preamble the divider is preset while the gate is shut, and once the delayed strobe has been
  // low for longer than quiet_ps, so that the first delayed falling edge after the gate opens or after a
  // gap between reads, the toggle's, ends a group: rx_clk rises after the 1st, 5th, 9th ... falling edge and
  // falls after the 3rd, 7th ..., and the burst's own strobe cycles fill whole groups after it. With the
  // one-clock preamble it is cleared, and rx_clk rises after the 4th, 8th ... and falls after the 2nd,
  // 6th ... Inside a burst the strobe is never low for more than one UI, and the quiet preset also takes
  // rx_clk low.
  task automatic receive(int dq, int slot, real t0, int first);
    bit passed = 1'b0;
    for (int edge_index = first; edge_index < BURST; edge_index++) begin
      bit rising = ((TOGGLE + edge_index) % 2) == 0;
      real entry = t0 + real'(edge_index) * UI + 1.0;
      real moment;
      if (entry > $realtime) #(entry - $realtime);
      moment = t0 + real'(edge_index) * UI + edge_delay[slot][TOGGLE + edge_index][dq];
      if (moment > $realtime) #(moment - $realtime);
      if (!gate) begin
        falls[dq] = 0;
        rx_clk[dq] = 1'b0;
      end else if (gate_seen[slot][TOGGLE + edge_index]) begin
        passed = 1'b1;
        last_edge_ps[dq] = $realtime;
        shift[dq] = {decide(dq, $realtime), shift[dq][7:1]};
        if (!rising) begin
          falls[dq]++;
          if (falls[dq] % 4 == (preamble_two ? 1 : 0)) begin
            #(clk_to_q_ps);
            rx_des[dq] = shift[dq];
            #20;
            rx_clk[dq] = 1'b1;
          end else if (falls[dq] % 4 == (preamble_two ? 3 : 2)) begin
            #(clk_to_q_ps + 20.0);
            rx_clk[dq] = 1'b0;
          end
        end
      end
    end

    // The burst's last edge is a fall; unless a later burst's edges follow, the strobe stays low
    if (passed) begin
      real stamp = last_edge_ps[dq];
      if (stamp + quiet_ps > $realtime) #(stamp + quiet_ps - $realtime);
      if (last_edge_ps[dq] == stamp) begin
        falls[dq] = 0;
        rx_clk[dq] = 1'b0;
      end
    end
  endtask

  always @(negedge gate) begin
    for (int dq = 0; dq < N; dq++) begin
      falls[dq] = 0;
      rx_clk[dq] = 1'b0;
    end
  end

endmodule
