// Self-checking bench of the byte logic around the behavioural model; +case=NAME picks the case.
`timescale 1ps / 1ps

module logic_bench;

  import dapod_pkg::*;

  localparam int N = 8;
  localparam real UI = 625.0;
  localparam int TRAIN_CYCLES = 400000;

  logic                clk;

  dapod_harness #(.N(N)) chip (.clk);

  int    failures = 0;
  int    zq_open_flagged = 0;
  string case_name;
  int    seed;

  // ---------------------------------------------------------------- results
  task automatic report(input string name, input bit ok, input string figure);
    $display("case %s: %s (%s)", name, ok ? "pass" : "MISS", figure);
    if (!ok) failures++;
  endtask

  // ---------------------------------------------------------------- status and codes
  typedef struct {
    bit         done, busy, zq_fail, train_fail, timeout;
    int         fail_phase, fail_bit;
    int         reference, trim, pull_up, pull_down, codes_per_ui;
    int         code[N], slip[N], offset[N], from_fail[N], left[N], right[N], wraps[N];
    int         cycles[PHASES];
  } state_t;

  task automatic read_state(output state_t s);
    logic [31:0] value;
    chip.read_register(8'h10, value);
    s.done = value[0];
    s.busy = value[1];
    s.zq_fail = value[2];
    s.train_fail = value[3];
    s.timeout = value[4];
    s.fail_phase = value[11:8];
    s.fail_bit = value[14:12];
    chip.read_register(8'h11, value);
    s.reference = value[6:0];
    s.trim = value[13:8];
    s.pull_up = value[21:16];
    s.pull_down = value[29:24];
    chip.read_register(8'h12, value);
    s.codes_per_ui = value[8:0];
    for (int i = 0; i < N; i++) begin
      chip.read_register(8'h20 + 8'(i), value);
      s.code[i] = value[7:0];
      s.slip[i] = value[8];
      s.offset[i] = value[11:9];
      s.from_fail[i] = value[12];
      s.left[i] = value[23:16];
      s.right[i] = value[31:24];
      chip.read_register(8'h28 + 8'(i), value);
      s.wraps[i] = value[19:16];
    end
    for (int p = 0; p < PHASES; p++) begin
      chip.read_register(8'h30 + 8'(p), value);
      s.cycles[p] = value[19:0];
    end
  endtask

  task automatic show_state(input state_t s);
    $display("status: done %0d zq_fail %0d train_fail %0d timeout %0d failing phase %0d bit %0d",
             s.done, s.zq_fail, s.train_fail, s.timeout, s.fail_phase, s.fail_bit);
    $display("codes: reference %0d trim %0d pull-up %0d pull-down %0d, codes per UI %0d",
             s.reference, s.trim, s.pull_up, s.pull_down, s.codes_per_ui);
    for (int i = 0; i < N; i++)
      $display("bit %0d: code %0d slip %0d offset %0d from fail window %0d edges %0d..%0d wraps %0d margin %.3f UI",
               i, s.code[i], s.slip[i], s.offset[i], s.from_fail[i], s.left[i], s.right[i], s.wraps[i],
               chip.model.margin_ui(i));
  endtask

  // ---------------------------------------------------------------- reset and training
  task automatic reset_chip(input int release_ps);
    wait (chip.model.loaded);
    #(100000 + release_ps);
    chip.rst_n = 1'b1;
    repeat (4) @(posedge clk);
  endtask

  task automatic train(output bit finished);
    chip.write_register(8'h00, 32'h1);
    chip.wait_idle(TRAIN_CYCLES, finished);
  endtask

  // ---------------------------------------------------------------- read traffic
  logic [N-1:0][15:0] captured [64];
  int                 captured_count = 0;
  bit                 capturing = 0;

  always @(posedge clk) begin
    if (capturing && chip.rd_valid && captured_count < 64) begin
      captured[captured_count] = chip.rd_data;
      captured_count++;
    end
  end

  // Traffic: trains of bursts each, gap idle clk cycles apart
  task automatic request_trains(input bit write, input logic [1:0] pattern, input int bursts, input int trains,
                                input int gap);
    bit finished;
    chip.wait_idle(TRAIN_CYCLES, finished);
    chip.write_register(8'h02, {12'd0, 4'(gap), 4'(trains), 3'd0, 5'(bursts), 1'b0, pattern, write});
    chip.write_register(8'h00, 32'h10);
  endtask

  task automatic request(input bit write, input logic [1:0] pattern, input int bursts);
    request_trains(write, pattern, bursts, 1, 0);
  endtask

  // One train of back-to-back reads; words are what rd_data gave, in order
  task automatic read_train(input logic [1:0] pattern, input int bursts, output int got);
    bit finished;
    chip.wait_idle(TRAIN_CYCLES, finished);
    repeat (40) @(posedge clk);
    captured_count = 0;
    capturing = 1;
    request(1'b0, pattern, bursts);
    repeat (bursts + 60) @(posedge clk);
    capturing = 0;
    got = captured_count;
  endtask

  // Reads of one burst each, gap idle clk cycles apart; words are what rd_data gave, in order
  int gate_closings = 0;
  always @(negedge chip.gate) if (capturing) gate_closings++;

  task automatic read_spaced(input logic [1:0] pattern, input int bursts, input int trains, input int gap,
                             output int got, output int closings);
    bit finished;
    chip.wait_idle(TRAIN_CYCLES, finished);
    repeat (40) @(posedge clk);
    captured_count = 0;
    sent_count = 0;
    command_count = 0;
    capturing = 1;
    gate_closings = 0;
    request_trains(1'b0, pattern, bursts, trains, gap);
    repeat (trains * (bursts + gap) + 60) @(posedge clk);
    capturing = 0;
    got = captured_count;
    closings = gate_closings;
  endtask

  // What the DRAM sent for each traffic burst, taken from the model as it takes the command, and the clk
  // cycle of each command
  logic [15:0] sent [64][N];
  int          sent_count = 0;
  int          clk_cycles = 0;
  int          command_cycle [8];
  int          command_count = 0;

  always @(posedge clk) begin
    clk_cycles++;
    if (chip.cmd_read && !chip.cmd_write && chip.dut.ctrl.engine_run && chip.dut.ctrl.engine_user && capturing) begin
      if (command_count < 8) command_cycle[command_count] = clk_cycles;
      command_count++;
      #1;
      if (sent_count < 64)
        for (int i = 0; i < N; i++) sent[sent_count][i] = chip.model.burst_bits[(chip.model.burst_count - 1) % 8][i];
      sent_count++;
    end
  end

  // PRBS trains: every word against what the DRAM sent; a slipped first word takes its bit 0 from the
  // preamble toggle's fall
  task automatic prbs_traffic(input int trains, output int bits, output int errors, output int missing);
    bits = 0;
    errors = 0;
    missing = 0;
    for (int t = 0; t < trains; t++) begin
      int got;
      sent_count = 0;
      read_train(PATTERN_PRBS, 8, got);
      if (got != 8 || sent_count != 8) missing += (got > sent_count) ? got - sent_count : 8 - got;
      for (int j = 0; j < got && j < sent_count && j < 8; j++)
        for (int i = 0; i < N; i++) begin
          bits += 16;
          errors += $countones(captured[j][i] ^ sent[j][i]);
        end
    end
  endtask

  // ---------------------------------------------------------------- window geometry from the model
  // Sampling instant of a slicer against bit n's eye centre, UI, folded to -0.5 .. 0.5
  function automatic real sample_offset_ui(int dq, int code, int trim, bit fall);
    real moment = chip.model.core(chip.model.rx_ps) + chip.model.line_ps(code, trim)
                + (fall ? chip.model.core(chip.model.duty_ps) : 0.0)
                - chip.model.skew_ps[dq] - chip.model.eye_centre_ps;
    real x = moment / UI;
    return x - $floor(x + 0.5);
  endfunction

  // Forced eye: width at the bit's own threshold
  function automatic real forced_width_ui(int dq, int reference);
    real low = chip.model.low_v();
    real threshold = chip.model.vddq * (chip.model.vref_f0 + chip.model.vref_f1 * real'(reference))
                   + chip.model.offset_v[dq];
    real level = (threshold - low) / (chip.model.vddq - low);
    real off = (level > 0.5) ? level - 0.5 : 0.5 - level;
    return chip.model.forced_eye_ui * (1.0 - 2.0 * off);
  endfunction

  function automatic bit truth_pass(int dq, int code, int trim, int reference);
    real half = forced_width_ui(dq, reference) / 2.0;
    real rise = sample_offset_ui(dq, code, trim, 1'b0);
    real fall = sample_offset_ui(dq, code, trim, 1'b1);
    if (rise < 0.0) rise = -rise;
    if (fall < 0.0) fall = -fall;
    return (rise < half) && (fall < half);
  endfunction

  // The training rule applied to the model's true pass map: lowest whole pass window of at least 0.3 UI,
  // else half a UI from the middle of the lowest whole fail window; -1 if neither
  function automatic int truth_code(int dq, int trim, int reference, int per_ui, output bit from_fail_window,
                                    output string windows);
    bit pass[161];
    int min_width = (per_ui * 77) >> 8;
    int run_start = 0;
    int choice = -1;
    int fail_start = -1, fail_end = -1;
    windows = "";
    from_fail_window = 0;
    for (int c = 0; c <= 160; c++) pass[c] = truth_pass(dq, c, trim, reference);
    for (int c = 1; c <= 161; c++) begin
      if (c == 161 || pass[c] != pass[c - 1]) begin
        int run_end = c - 1;
        bit whole = (run_start > 0) && (c <= 160);
        windows = {windows, $sformatf(" %s %0d..%0d", pass[run_start] ? "pass" : "fail", run_start, run_end)};
        if (!whole) windows = {windows, " clipped"};
        if (whole && pass[run_start] && choice < 0 && run_end - run_start + 1 >= min_width)
          choice = (run_start + run_end) / 2;
        if (whole && !pass[run_start] && fail_start < 0) begin
          fail_start = run_start;
          fail_end = run_end;
        end
        run_start = c;
      end
    end
    if (choice < 0 && fail_start >= 0) begin
      int middle = (fail_start + fail_end) / 2;
      int below = middle - per_ui / 2;
      int above = middle + per_ui / 2;
      from_fail_window = 1;
      if (below >= 0 && (above > 160 || below >= 160 - above)) choice = below;
      else if (above <= 160) choice = above;
    end
    return choice;
  endfunction

  // ---------------------------------------------------------------- checks shared by the cases
  task automatic check_training(input string name, input bit finished, input state_t s);
    report(name, finished && s.done && !s.train_fail && !s.zq_fail,
           $sformatf("done %0d train_fail %0d zq_fail %0d timeout %0d phase %0d bit %0d", s.done, s.train_fail,
                     s.zq_fail, s.timeout, s.fail_phase, s.fail_bit));
  endtask

  task automatic check_phase_cycles(input string name, input state_t s, input int first, input int last);
    string line = "";
    bit ok = 1;
    for (int p = first; p <= last; p++) begin
      int limit = int'(phase_limit(phase_t'(p)));
      line = {line, $sformatf(" %0d:%0d/%0d", p, s.cycles[p], limit)};
      if (s.cycles[p] == 0 || s.cycles[p] >= limit) ok = 0;
    end
    report(name, ok, {"phase:cycles/time-out", line});
  endtask

  task automatic check_margins(input string name, input real least);
    real worst = 1.0;
    int at = 0;
    for (int i = 0; i < N; i++) if (chip.model.margin_ui(i) < worst) begin
      worst = chip.model.margin_ui(i);
      at = i;
    end
    report(name, worst >= least, $sformatf("least margin %.3f UI on bit %0d, against %.2f", worst, at, least));
  endtask

  task automatic check_prbs(input string name, input int trains);
    int bits, errors, missing;
    prbs_traffic(trains, bits, errors, missing);
    report(name, errors == 0 && missing == 0 && bits > 0,
           $sformatf("%0d bits compared, %0d errors, %0d words missing", bits, errors, missing));
  endtask

  // Geometry cases: bit 0 against the training rule on the model's true pass map
  task automatic check_geometry(input string name, input bit expect_fail_window, input state_t s);
    bit from_fail_window;
    string windows;
    int expected = truth_code(0, s.trim, s.reference, s.codes_per_ui, from_fail_window, windows);
    int error = s.code[0] - expected;
    string path = from_fail_window ? "fail window" : "pass window";
    if (error < 0) error = -error;
    $display("bit 0 true windows at reference %0d:%s", s.reference, windows);
    report(name, expected >= 0 && error <= 2 && from_fail_window == expect_fail_window &&
                 s.from_fail[0] == int'(expect_fail_window),
           $sformatf("code %0d, the rule on the model's pass map gives %0d from a %s; the logic took a %s",
                     s.code[0], expected, path, s.from_fail[0] ? "fail window" : "pass window"));
  endtask

  // ---------------------------------------------------------------- reads after a gap
  // Two one-burst reads 0 to 5 idle clk cycles apart, of PRBS and of stored data: every bit of both against
  // what the DRAM sent, at the slips and offsets trained now
  task automatic check_gaps(input string name);
    state_t s;
    int bits = 0, errors = 0, missing = 0;
    string per_gap = "", settings = "";
    bit seen[16];
    read_state(s);
    for (int k = 0; k < 16; k++) seen[k] = 0;
    for (int i = 0; i < N; i++) seen[2 * s.offset[i] + s.slip[i]] = 1;
    for (int k = 0; k < 16; k++) if (seen[k]) settings = {settings, $sformatf(" %0d/%0d", k % 2, k / 2)};
    for (int gap = 0; gap <= 5; gap++) begin
      int gap_errors = 0, gap_missing = 0, closings = 0;
      for (int stored_data = 0; stored_data < 2; stored_data++) begin
        int got, shut;
        if (stored_data) begin
          logic [N-1:0][15:0] written;
          for (int i = 0; i < N; i++) written[i] = 16'($urandom());
          chip.wr_data = written;
          request(1'b1, 2'd0, 1);
          repeat (20) @(posedge clk);
        end
        read_spaced(stored_data ? PATTERN_STORED : PATTERN_PRBS, 1, 2, gap, got, shut);
        closings += shut;
        if (got != 2 || sent_count != 2) gap_missing += (got > sent_count) ? got - sent_count : 2 - got;
        for (int j = 0; j < got && j < sent_count && j < 2; j++)
          for (int i = 0; i < N; i++) begin
            bits += 16;
            gap_errors += $countones(captured[j][i] ^ sent[j][i]);
          end
      end
      errors += gap_errors;
      missing += gap_missing;
      per_gap = {per_gap, $sformatf(" %0d:%0d/%0d/%0d", gap, gap_errors, gap_missing, closings)};
    end
    report({name, "_gaps"}, errors == 0 && missing == 0 && bits == 6 * 2 * 2 * N * 16,
           $sformatf("slip/offset covered:%s; %0d bits checked, %0d errors, %0d words missing; gap:errors/missing/gate closings%s",
                     settings, bits, errors, missing, per_gap));
  endtask

  // Four PRBS trains of two bursts 1, 2 and 3 idle clk cycles apart, then eight of one burst one cycle apart:
  // every word against what the DRAM sent, and the widest gap between the read commands as issued (a train
  // waits while four are in flight)
  task automatic check_train_series(input string name);
    int bits = 0, errors = 0, missing = 0;
    string spacing = "";
    for (int series = 0; series < 4; series++) begin
      int got, shut, widest = 0;
      int bursts = (series < 3) ? 2 : 1;
      int gap = (series < 3) ? series + 1 : 1;
      read_spaced(PATTERN_PRBS, bursts, 8 / bursts, gap, got, shut);
      if (got != 8 || sent_count != 8) missing += (got > sent_count) ? got - sent_count : 8 - got;
      for (int j = 0; j < got && j < sent_count && j < 8; j++)
        for (int i = 0; i < N; i++) begin
          bits += 16;
          errors += $countones(captured[j][i] ^ sent[j][i]);
        end
      for (int k = 1; k < command_count && k < 8; k++)
        if (command_cycle[k] - command_cycle[k - 1] - 1 > widest) widest = command_cycle[k] - command_cycle[k - 1] - 1;
      spacing = {spacing, $sformatf(" %0dx%0d:%0d:%0d", 8 / bursts, bursts, gap, widest)};
    end
    report(name, errors == 0 && missing == 0 && bits == 4 * 8 * N * 16,
           $sformatf("%0d bits checked, %0d errors, %0d words missing; trains x bursts:gap asked:widest gap issued%s",
                     bits, errors, missing, spacing));
  endtask

  task automatic check_gaps_trained(input string name, input bit finished, input state_t s);
    if (finished && s.done) check_gaps(name);
    else report({name, "_gaps"}, 0, "not trained");
  endtask

  // ---------------------------------------------------------------- drift: a DQ's arrival ramps
  // Maintenance every interval; before each, the named bits' skews move by their steps, and after each
  // a PRBS train is read and checked
  task automatic drift(input string name, input int steps, input real step_ps [N], input int interval,
                       output int wraps_low, output int wraps_high, output int errors, output real least);
    state_t earlier, later;
    int bits, errs, missing;
    bit finished;
    wraps_low = 0;
    wraps_high = 0;
    errors = 0;
    least = 1.0;
    read_state(earlier);
    for (int k = 0; k < steps; k++) begin
      for (int i = 0; i < N; i++) chip.model.skew_ps[i] += step_ps[i];
      repeat (interval) @(posedge clk);
      chip.write_register(8'h00, 32'h4);
      chip.wait_idle(TRAIN_CYCLES, finished);
      read_state(later);
      if (!finished || later.train_fail || !later.done) begin
        $display("%s: step %0d maintenance failed, phase %0d bit %0d timeout %0d", name, k, later.fail_phase,
                 later.fail_bit, later.timeout);
        errors += 1000;
        break;
      end
      for (int i = 0; i < N; i++) begin
        if (later.wraps[i] != earlier.wraps[i]) begin
          real m = chip.model.margin_ui(i);
          if (later.code[i] > earlier.code[i]) wraps_low++;
          else wraps_high++;
          $display("%s: step %0d bit %0d wrapped from code %0d to %0d, slip %0d offset %0d, margin %.3f UI",
                   name, k, i, earlier.code[i], later.code[i], later.slip[i], later.offset[i], m);
        end
        if (chip.model.margin_ui(i) < least) least = chip.model.margin_ui(i);
      end
      prbs_traffic(1, bits, errs, missing);
      errors += errs + missing;
      earlier = later;
    end
  endtask

  // ---------------------------------------------------------------- gate slots
  // Every read command arms one burst at its gate slot, in every phase
  int reads_issued = 0, slots_seen = 0;
  always @(posedge clk) if (chip.rst_n && chip.cmd_read && !chip.cmd_write) reads_issued++;
  always @(posedge chip.clk2x) if (chip.rst_n && chip.dut.read_slot) slots_seen++;

  // ---------------------------------------------------------------- gate closing
  // While watching: the least time from the newest delayed strobe edge to a gate closing, and from a closing
  // to the end of the last train in flight, after which the sequencer may move codes and trims; a train that
  // ends with none left in flight and the gate open is counted
  bit  watch_gate = 0;
  real last_closing = -1.0e9, edge_to_closing = 1.0e9, closing_to_end = 1.0e9;
  int  closings_watched = 0, ends_watched = 0, ends_gate_open = 0;

  always @(negedge chip.gate) if (watch_gate) begin
    real newest = -1.0e9;
    for (int i = 0; i < N; i++) if (chip.model.last_edge_ps[i] > newest) newest = chip.model.last_edge_ps[i];
    if ($realtime - newest < edge_to_closing) edge_to_closing = $realtime - newest;
    last_closing = $realtime;
    closings_watched++;
  end

  always @(posedge clk)
    if (watch_gate && chip.dut.train_end && chip.dut.ctrl.in_flight == 3'd1 && !chip.dut.train_issue) begin
      ends_watched++;
      if (chip.gate) ends_gate_open++;
      else if ($realtime - last_closing < closing_to_end) closing_to_end = $realtime - last_closing;
    end

  // The tree hands a group's byte over up to 1.21 ns after its last falling edge (ss), so the gate stays
  // open a clk2x cycle past the newest edge at least
  task automatic check_gate_closing(input string name);
    logic [31:0] gate_register;
    chip.read_register(8'h13, gate_register);
    report(name, closings_watched > 0 && ends_watched > 0 && ends_gate_open == 0 && edge_to_closing >= 5000.0 &&
                 closing_to_end > 0.0,
           $sformatf("gate slot %0d: %0d closings, newest delayed edge to a closing %.1f ns at least; %0d ends of the last train in flight, %0d with the gate open, %.1f ns after the closing at least",
                     gate_register[5:0], closings_watched, edge_to_closing / 1000.0, ends_watched, ends_gate_open,
                     closing_to_end / 1000.0));
  endtask

  // ---------------------------------------------------------------- cases
  task automatic case_nominal();
    state_t s;
    bit finished;
    int slipped = 0, got, right = 0, total = 0;
    string per_bit = "";
    reset_chip(0);
    train(finished);
    read_state(s);
    show_state(s);
    check_training("training", finished, s);
    check_phase_cycles("phase_cycles", s, PHASE_DELAY_CAL, PHASE_ALIGN);
    check_margins("centred", 0.30);
    report("read_preamble", chip.model.preamble_two, $sformatf("the DRAM plays a %0d-clock read preamble",
                                                               chip.model.preamble_two ? 2 : 1));
    for (int i = 0; i < N; i++) slipped += s.slip[i];
    // from here on every preamble toggle edge must meet an open gate
    watch_gate = 1;
    chip.model.toggle_edges = 0;
    chip.model.toggle_edges_shut = 0;
    report("wrapped_bit_present", slipped > 0, $sformatf("%0d of %0d bits slipped", slipped, N));
    check_prbs("prbs_wrapped", 4);
    check_gaps_trained("nominal", finished, s);
    check_train_series("train_series");

    // Margin scan rows at the trained reference, one bit a row: each bit passes at the column nearest its code
    begin
      logic [31:0] low, high, value;
      string map = "";
      bit ok = 1;
      for (int i = 0; i < N; i++) begin
        logic [40:0] row;
        int ones;
        chip.write_register(8'h03, {21'd0, 3'(i), 1'b0, 7'(s.reference)});
        chip.write_register(8'h00, 32'h8);
        chip.wait_idle(TRAIN_CYCLES, finished);
        chip.read_register(8'h40, low);
        chip.read_register(8'h41, high);
        row = {high[8:0], low};
        ones = $countones(row);
        if (!row[(s.code[i] + 2) / 4] || ones < 20 || ones > 40) ok = 0;
        map = {map, $sformatf(" %0d:%0d", i, ones)};
      end
      chip.read_register(8'h10, value);
      report("margin_scan", ok && value[0] && !value[3],
             $sformatf("passing columns of 41 per bit at reference %0d:%s", s.reference, map));
    end

    // Isolated bursts of stored data: write one burst, read it back alone
    for (int k = 0; k < 8; k++) begin
      logic [N-1:0][15:0] written;
      for (int i = 0; i < N; i++) written[i] = 16'($urandom());
      chip.wr_data = written;
      request(1'b1, 2'd0, 1);
      repeat (20) @(posedge clk);
      read_train(PATTERN_STORED, 1, got);
      for (int i = 0; i < N; i++) begin
        total += 16;
        if (got >= 1) right += 16 - $countones(captured[0][i] ^ written[i]);
        if (got >= 1 && k == 0) per_bit = {per_bit, $sformatf(" %04h/%04h", captured[0][i], written[i])};
      end
    end
    report("isolated_bursts", right == total,
           $sformatf("%0d of %0d bits right; first burst read/written per bit:%s", right, total, per_bit));
    report("gate_before_toggle", chip.model.toggle_edges > 0 && chip.model.toggle_edges_shut == 0,
           $sformatf("%0d preamble toggle edges after training, %0d of them with the gate shut",
                     chip.model.toggle_edges, chip.model.toggle_edges_shut));
    check_gate_closing("gate_closing");
  endtask

  task automatic case_zq_open();
    state_t s;
    bit finished;
    reset_chip(0);
    train(finished);
    read_state(s);
    show_state(s);
    if (s.zq_fail) zq_open_flagged++;
    report("zq_open", finished && s.zq_fail && !s.done && !s.busy && s.fail_phase == PHASE_LONG_ZQ &&
                      s.pull_up == 32 && s.pull_down == 32 && s.code[0] == 0 && s.reference == 36,
           $sformatf("zq_fail %0d done %0d busy %0d failing phase %0d, pull-up %0d pull-down %0d kept",
                     s.zq_fail, s.done, s.busy, s.fail_phase, s.pull_up, s.pull_down));
  endtask

  task automatic case_reset_phase();
    state_t s;
    bit finished;
    int release_ps = $urandom(seed) % 10000;
    reset_chip(release_ps);
    train(finished);
    read_state(s);
    show_state(s);
    check_training($sformatf("reset_phase_%0d_training", seed), finished, s);
    check_prbs($sformatf("reset_phase_%0d_prbs", seed), 4);
    check_gaps_trained($sformatf("reset_phase_%0d", seed), finished, s);
    $display("reset released %0d ps into a clk cycle, strobe phase %.0f ps", release_ps, chip.model.strobe_phase_ps);
  endtask

  task automatic case_window_empty();
    state_t s;
    bit finished;
    reset_chip(0);
    train(finished);
    read_state(s);
    show_state(s);
    report("window_empty", finished && s.train_fail && !s.done && s.fail_phase == PHASE_REFERENCE &&
                           s.fail_bit == 3 && s.reference == 36 && s.code[3] == 0,
           $sformatf("train_fail %0d done %0d failing phase %0d bit %0d, reference %0d and codes kept",
                     s.train_fail, s.done, s.fail_phase, s.fail_bit, s.reference));
  endtask

  task automatic case_geometry(input bit expect_fail_window);
    state_t s;
    bit finished;
    reset_chip(0);
    train(finished);
    read_state(s);
    show_state(s);
    check_training({case_name, "_training"}, finished, s);
    check_geometry(case_name, expect_fail_window, s);
    if (finished && s.done) check_prbs({case_name, "_prbs"}, 2);
    check_gaps_trained(case_name, finished, s);
  endtask

  // The reference that centres the byte on the model's eye: middle of the band where every bit is 0.3 UI wide
  task automatic case_reference_phase();
    state_t s;
    bit finished;
    int first = -1, last = -1, error;
    real centre;
    reset_chip(0);
    train(finished);
    read_state(s);
    show_state(s);
    check_training("reference_085_training", finished, s);
    check_gaps_trained("reference_085", finished, s);
    for (int code = 0; code <= VREF_TOP; code++) begin
      bit wide = 1;
      for (int i = 0; i < N; i++) begin
        real low = chip.model.low_v();
        real swing = chip.model.vddq - low;
        real level = (chip.model.vddq * (chip.model.vref_f0 + chip.model.vref_f1 * real'(code))
                      + chip.model.offset_v[i] - low) / swing;
        real left, right;
        chip.model.eye_edges(level, chip.model.overdrive_v / swing, left, right);
        if (right - left < 0.3 * UI) wide = 0;
      end
      if (wide && first < 0) first = code;
      if (wide) last = code;
    end
    centre = (first + last) / 2.0;
    error = int'(s.reference - centre);
    report("reference_085", first >= 0 && (real'(s.reference) - centre <= 2.0) && (centre - real'(s.reference) <= 2.0),
           $sformatf("reference %0d, centre of the model's band %.1f (codes %0d..%0d)", s.reference, centre,
                     first, last));
  endtask

  task automatic case_wrap(input string name, input int low_bit, input int high_bit, input real least_margin);
    state_t s;
    bit finished;
    real step_ps [N];
    int wraps_low, wraps_high, errors;
    real least;
    reset_chip(0);
    train(finished);
    read_state(s);
    show_state(s);
    check_training({name, "_training"}, finished, s);
    check_gaps_trained(name, finished, s);
    if (!(finished && s.done)) begin
      report(name, 0, "not trained");
      report({name, "_end_gaps"}, 0, "not trained");
      return;
    end
    for (int i = 0; i < N; i++) step_ps[i] = 0.0;
    step_ps[low_bit] = -8.0;
    step_ps[high_bit] = 8.0;
    drift(name, 60, step_ps, 1000, wraps_low, wraps_high, errors, least);
    read_state(s);
    show_state(s);
    report(name, wraps_low >= 1 && wraps_high >= 1 && errors == 0 && least >= least_margin,
           $sformatf("%0d wraps at the low end (bit %0d), %0d at the high end (bit %0d), %0d PRBS errors, least margin %.3f UI against %.2f",
                     wraps_low, low_bit, wraps_high, high_bit, errors, least, least_margin));
    check_gaps({name, "_end"});
  endtask

  // Re-trims during traffic: the trim moves only while the gate is shut, one step a re-trim,
  // each followed by a re-centring once dly_cal's SETTLE has passed since the trim's last move
  int  trim_moves = 0, trim_moves_open = 0;
  logic [5:0] trim_before;
  always @(chip.dly_trim) begin
    if (chip.rst_n && chip.dut.done) begin
      trim_moves++;
      if (chip.gate) trim_moves_open++;
    end
  end

  int retrims = 0, retrim_steps_over = 0, retrim_not_recentred = 0, retrim_early = 0, reacquisitions = 0;
  int trim_age = 0;   // clk cycles since the trim last moved
  logic [5:0] trim_at_retrim, trim_seen = '0;
  logic [3:0] phase_before = '0;
  always @(posedge clk) begin
    trim_age = (chip.dly_trim == trim_seen) ? trim_age + 1 : 0;
    trim_seen = chip.dly_trim;
    if (chip.dut.phase == PHASE_RETRIM && phase_before != PHASE_RETRIM) trim_at_retrim = chip.dly_trim;
    if (phase_before == PHASE_RETRIM && chip.dut.phase != PHASE_RETRIM) begin
      int moved = int'(chip.dly_trim) - int'(trim_at_retrim);
      retrims++;
      if (moved > 1 || moved < -1) retrim_steps_over++;
      if (chip.dut.phase != PHASE_RECENTRE) retrim_not_recentred++;
      else if (trim_age < chip.dut.delay_cal.SETTLE) retrim_early++;
    end
    if (phase_before == PHASE_RECENTRE && chip.dut.phase == PHASE_CENTRE_PRBS) reacquisitions++;
    phase_before = chip.dut.phase;
  end

  task automatic case_retrim_traffic();
    state_t s;
    bit finished;
    int bits = 0, errors = 0, missing = 0, start_trim;
    reset_chip(0);
    train(finished);
    read_state(s);
    show_state(s);
    check_training("retrim_traffic_training", finished, s);
    check_gaps_trained("retrim_traffic", finished, s);
    start_trim = s.trim;
    chip.write_register(8'h01, 32'h8000_0000 | 32'd1500);
    for (int k = 0; k < 150; k++) begin
      int b, e, m;
      prbs_traffic(1, b, e, m);
      bits += b;
      errors += e;
      missing += m;
    end
    chip.write_register(8'h01, 32'd1500);
    read_state(s);
    show_state(s);
    check_phase_cycles("maintenance_cycles", s, PHASE_SHORT_ZQ, PHASE_RECENTRE);
    report("retrim_traffic", s.done && !s.train_fail && trim_moves > 0 && trim_moves_open == 0 &&
                             retrim_steps_over == 0 && retrim_not_recentred == 0 && retrim_early == 0 &&
                             errors == 0 && missing == 0,
           $sformatf("trim %0d to %0d, %0d trim moves (%0d with the gate open), %0d re-trims (%0d over one step, %0d not followed by re-centring, %0d re-centred before the bias settled), %0d bits, %0d errors, %0d words missing, temperature %.1f C",
                     start_trim, s.trim, trim_moves, trim_moves_open, retrims, retrim_steps_over,
                     retrim_not_recentred, retrim_early, bits, errors, missing, chip.model.temp_c));
    check_gaps_trained("retrim_traffic_end", s.done && !s.train_fail, s);
  endtask

  // Jumps past the track span: bit 0, trained from its fail window with one edge on the line, moves by
  // +jump_ps before each of five maintenances; each lost edge must bring a new sweep and the margin back
  task automatic case_jump();
    state_t s;
    bit finished;
    real step_ps [N], jump_ps, least;
    int wraps_low, wraps_high, errors;
    if (!$value$plusargs("jump_ps=%f", jump_ps)) jump_ps = 75.0;
    reset_chip(0);
    train(finished);
    read_state(s);
    show_state(s);
    check_training({case_name, "_training"}, finished, s);
    check_gaps_trained(case_name, finished, s);
    if (!(finished && s.done)) begin
      report(case_name, 0, "not trained");
      report({case_name, "_end_gaps"}, 0, "not trained");
      return;
    end
    for (int i = 0; i < N; i++) step_ps[i] = 0.0;
    step_ps[0] = jump_ps;
    drift(case_name, 5, step_ps, 1000, wraps_low, wraps_high, errors, least);
    read_state(s);
    show_state(s);
    report(case_name, errors == 0 && least >= 0.30 && reacquisitions >= 1,
           $sformatf("bit 0 moved %.0f ps (%.2f UI) before each of 5 maintenances: %0d new sweeps, %0d PRBS errors or failed maintenances, least margin %.3f UI against 0.30",
                     jump_ps, jump_ps / UI, reacquisitions, errors, least));
    check_gaps({case_name, "_end"});
  endtask

  // ---------------------------------------------------------------- main
  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "nominal";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    void'($urandom(seed));
    case (case_name)
      "nominal":          case_nominal();
      "zq_open":          case_zq_open();
      "reset_phase":      case_reset_phase();
      "window_empty":     case_window_empty();
      "window_split",
      "window_clipped_low",
      "window_clipped_high": case_geometry(1'b0);
      "fail_window_only": case_geometry(1'b1);
      "reference_085":    case_reference_phase();
      "wrap_drift":       case_wrap("wrap_drift", 0, 7, 0.20);
      "master_long":      case_wrap("master_long", 0, 1, 0.20);
      "retrim_traffic":   case_retrim_traffic();
      "jump_track_up",
      "jump_track_down":  case_jump();
      default: begin
        $display("unknown case %s", case_name);
        failures++;
      end
    endcase
    repeat (100) @(posedge clk);
    report("one_slot_a_read", slots_seen == reads_issued,
           $sformatf("%0d read commands, %0d gate slots", reads_issued, slots_seen));
    $display("bench.failures = %0d", failures);
    $display("bench.zq_open_flagged = %0d", zq_open_flagged);
    $finish;
  end

endmodule
