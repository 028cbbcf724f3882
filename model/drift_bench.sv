// Model bench: training by the byte logic on the model, then the drift run. The temperature rises by
// +drift_step_c between maintenance requests (each a short ZQ, one re-trim step and a re-centring) from
// +drift_start_c to +drift_stop_c; then VDD, and after it VDDQ, steps from its start value to its low grid
// value with +drift_supply_steps maintenances after each. Every DQ's strobe-to-edge margin is taken just before
// each maintenance (conditions moved, codes not yet) and just after it; a failed maintenance is counted and
// the run goes on with the codes the logic kept. +drift_train_only stops after the
// training, at +drift_start_c, +drift_vdd and +drift_vddq; +drift_scan adds the logic's margin scan there.
`timescale 1ps / 1ps

module drift_bench;

  localparam int N = 8;
  localparam int TRAIN_CYCLES = 400000;
  // the sum of the maintenance phases' time-outs, a re-centring that sweeps every bit again included
  localparam int MAINTAIN_CYCLES = 40000;

  logic                clk;

  dapod_harness #(.N(N)) chip (.clk);

  real  worst_margin = 1.0e9;
  int   worst_bit = -1;
  int   worst_step = -1;
  string worst_where = "none";
  real  worst_temp = 0.0, worst_vdd = 0.0, worst_vddq = 0.0;
  int   wraps_seen = 0;
  int   step_index = 0;
  int   failed_steps = 0;
  logic [7:0] last_code[N];

  // ---------------------------------------------------------------- margins
  task automatic take_margins(input string where);
    real worst = 1.0e9;
    int  bit_at = -1;
    string line = "";
    for (int i = 0; i < N; i++) begin
      real margin = chip.model.margin_ui(i);
      line = {line, $sformatf(" %.3f", margin)};
      if (margin < worst) begin
        worst = margin;
        bit_at = i;
      end
    end
    $display("margin %0d %s temp %.2f vdd %.3f vddq %.3f trim %0d worst %.4f bit %0d all%s", step_index, where,
             chip.model.temp_c, chip.model.vdd, chip.model.vddq, chip.dly_trim, worst, bit_at, line);
    if (worst < worst_margin) begin
      worst_margin = worst;
      worst_bit = bit_at;
      worst_step = step_index;
      worst_where = where;
      worst_temp = chip.model.temp_c;
      worst_vdd = chip.model.vdd;
      worst_vddq = chip.model.vddq;
    end
  endtask

  task automatic show_codes(input string where);
    logic [31:0] value, per_ui;
    chip.read_register(8'h11, value);
    chip.read_register(8'h12, per_ui);
    $display("codes %0d %s reference %0d trim %0d pull-up %0d pull-down %0d codes_per_ui %0d", step_index, where,
             value[6:0], value[13:8], value[21:16], value[29:24], per_ui[8:0]);
    for (int i = 0; i < N; i++) begin
      chip.read_register(8'h20 + 8'(i), value);
      $display("bit %0d %s code %0d slip %0d offset %0d from_fail %0d edges %0d %0d", i, where, value[7:0],
               value[8], value[11:9], value[12], value[23:16], value[31:24]);
      if (step_index > 0 && per_ui[8:0] != 0) begin
        int jump = int'(value[7:0]) - int'(last_code[i]);
        if (jump < 0) jump = -jump;
        if (2 * jump > int'(per_ui[8:0])) begin
          wraps_seen++;
          $display("wrap %0d bit %0d from %0d to %0d temp %.2f vdd %.3f vddq %.3f", step_index, i, last_code[i],
                   value[7:0], chip.model.temp_c, chip.model.vdd, chip.model.vddq);
        end
      end
      last_code[i] = value[7:0];
    end
  endtask

  task automatic check_status(input string where, output bit good);
    logic [31:0] value;
    chip.read_register(8'h10, value);
    good = value[0] && !value[2] && !value[3] && !value[4] && !value[5];
    if (!good)
      $display("status %0d %s done %0d zq_fail %0d train_fail %0d timeout %0d cal_fail %0d phase %0d bit %0d",
               step_index, where, value[0], value[2], value[3], value[4], value[5], value[11:8], value[14:12]);
  endtask

  // One maintenance: conditions already moved; margins before and after
  task automatic maintain(output bit good);
    bit finished;
    step_index++;
    take_margins("before");
    chip.write_register(8'h00, 32'h4);
    chip.wait_idle(MAINTAIN_CYCLES, finished);
    check_status("maintenance", good);
    good = good && finished;
    show_codes("after");
    take_margins("after");
  endtask

  task automatic prbs_check(output int errors);
    logic [31:0] value;
    bit finished;
    errors = 0;
    chip.write_register(8'h02, {23'd0, 5'd16, 1'b0, 2'd1, 1'b0});
    chip.write_register(8'h00, 32'h20);
    chip.write_register(8'h00, 32'h10);
    chip.wait_idle(MAINTAIN_CYCLES, finished);
    for (int i = 0; i < N; i++) begin
      chip.read_register(8'h28 + 8'(i), value);
      errors += int'(value[15:0]);
    end
    if (!finished) errors = -1;
  endtask

  // Margin map: the logic's scan at every reference code, one row a bit, pass over delay codes 0, 4 .. 160
  task automatic scan_map();
    logic [31:0] low, high;
    bit finished;
    for (int reference = 0; reference <= 73; reference++) begin
      for (int i = 0; i < N; i++) begin
        chip.write_register(8'h03, {21'd0, 3'(i), 1'b0, 7'(reference)});
        chip.write_register(8'h00, 32'h8);
        chip.wait_idle(MAINTAIN_CYCLES, finished);
        chip.read_register(8'h40, low);
        chip.read_register(8'h41, high);
        $display("scan %0d bit %0d row %b%b finished %0d", reference, i, high[8:0], low, finished);
      end
    end
  endtask

  initial begin
    bit finished, good;
    real start_c, stop_c, step_c, temperature, core_supply, io_supply;
    int supply_steps, errors, prbs_errors;
    if (!$value$plusargs("drift_vdd=%f", core_supply)) core_supply = -1.0;
    if (!$value$plusargs("drift_vddq=%f", io_supply)) io_supply = -1.0;
    if (!$value$plusargs("drift_start_c=%f", start_c)) start_c = 0.0;
    if (!$value$plusargs("drift_stop_c=%f", stop_c)) stop_c = 100.0;
    if (!$value$plusargs("drift_step_c=%f", step_c)) step_c = 0.5;
    if (!$value$plusargs("drift_supply_steps=%d", supply_steps)) supply_steps = 4;

    wait (chip.model.loaded);
    chip.model.set_conditions(start_c, (core_supply > 0.0) ? core_supply : chip.model.vdd_hi,
                              (io_supply > 0.0) ? io_supply : chip.model.vddq_hi);
    #100000;
    chip.rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // Training
    chip.write_register(8'h00, 32'h1);
    chip.wait_idle(TRAIN_CYCLES, finished);
    check_status("training", good);
    show_codes("trained");
    if (!(finished && good)) begin
      $display("drift_result trained 0 steps 0");
      $finish;
    end
    take_margins("trained");
    prbs_check(errors);
    prbs_errors = errors;
    $display("prbs %0d errors %0d", step_index, errors);
    if ($test$plusargs("drift_scan")) scan_map();
    if ($test$plusargs("drift_train_only")) begin
      $display("drift_result trained 1 completed 1 failed 0 steps 0 worst %.4f bit %0d step 0 where trained temp %.2f vdd %.3f vddq %.3f wraps 0 prbs_errors %0d",
               worst_margin, worst_bit, chip.model.temp_c, chip.model.vdd, chip.model.vddq, prbs_errors);
      $finish;
    end

    // Temperature ramp; a maintenance that fails is counted and the run goes on with the codes the logic kept
    temperature = start_c;
    while (temperature < stop_c - 1e-9) begin
      temperature = (temperature + step_c > stop_c) ? stop_c : temperature + step_c;
      chip.model.set_conditions(temperature, chip.model.vdd, chip.model.vddq);
      maintain(good);
      if (!good) failed_steps++;
    end

    // Supply steps, one at a time
    chip.model.set_conditions(chip.model.temp_c, chip.model.vdd_lo, chip.model.vddq);
    for (int k = 0; k < supply_steps; k++) begin
      maintain(good);
      if (!good) failed_steps++;
    end
    chip.model.set_conditions(chip.model.temp_c, chip.model.vdd, chip.model.vddq_lo);
    for (int k = 0; k < supply_steps; k++) begin
      maintain(good);
      if (!good) failed_steps++;
    end
    prbs_check(errors);
    $display("prbs %0d errors %0d", step_index, errors);
    prbs_errors = (errors < 0 || prbs_errors < 0) ? -1 : prbs_errors + errors;

    $display("drift_result trained 1 completed 1 failed %0d steps %0d worst %.4f bit %0d step %0d where %s temp %.2f vdd %.3f vddq %.3f wraps %0d prbs_errors %0d",
             failed_steps, step_index, worst_margin, worst_bit, worst_step, worst_where, worst_temp, worst_vdd,
             worst_vddq, wraps_seen, prbs_errors);
    $finish;
  end

endmodule
