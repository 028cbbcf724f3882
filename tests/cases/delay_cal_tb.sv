// Module test of dly_cal with a behavioural master line (Icarus, driven from tests/test_rtl_modules.py).
// The master's delay at code c and trim t is (K + c) units, a unit growing by STEP a trim step below 63;
// its bias follows the trim with a lag and its slicer decisions reach dly_cal through a synchroniser.
`timescale 1ps / 1ps

module delay_cal_unit_tb;

  localparam real UI = 625.0;
  localparam int SETTLE = 6;
  localparam int LAG = 2;          // bias: half its error left each clk cycle (dly_bias: a quarter step in 24 ns)
  localparam int SYNC = 2;         // dapod_top's two synchroniser flops

  logic clk = 0, rst_n = 0, start = 0, retrim = 0;
  logic hit_2ui, hit_90;
  logic [5:0] trim;
  logic [7:0] master_code, code_1ui, code_1p5ui;
  logic [8:0] codes_per_ui;
  logic master_en, busy, done, fail;
  int errors = 0;

  dly_cal #(.SETTLE(SETTLE)) dut (.*);

  always #5000 clk = ~clk;

  // Behavioural master
  real k_units = 60.0;      // fixed load in units
  real unit_63 = 5.0;       // unit delay at trim 63, ps
  real step = 0.03;         // unit grows by this fraction each trim step down
  real bias_trim = 63.0;    // trim the bias has reached
  logic [SYNC-1:0] sync_2ui = '0, sync_90 = '0;

  function automatic real unit_ps(real t);
    return unit_63 * ((1.0 + step) ** (63.0 - t));
  endfunction

  function automatic real master_ps(real t, int code);
    return (k_units + code) * unit_ps(t);
  endfunction

  function automatic logic level_2ui(real d);
    real phase = d - 2.0 * UI * $floor(d / (2.0 * UI));
    return phase > 0.0 && phase < UI;
  endfunction

  function automatic logic level_90(real d);
    return level_2ui(d - 0.5 * UI);
  endfunction

  always @(posedge clk) begin
    // the first flop samples the master as the bias stands at the edge
    bias_trim = bias_trim + (trim - bias_trim) / LAG;
    sync_2ui <= {sync_2ui[SYNC-2:0], master_en & level_2ui(master_ps(bias_trim, master_code))};
    sync_90 <= {sync_90[SYNC-2:0], master_en & level_90(master_ps(bias_trim, master_code))};
  end
  assign hit_2ui = sync_2ui[SYNC-1];
  assign hit_90 = sync_90[SYNC-1];

  // Expected results from the same model
  function automatic int expected_trim();
    for (int t = 63; t >= 0; t--) if (master_ps(t, 160) >= 2.0 * UI) return t;
    return -1;
  endfunction

  function automatic int expected_code(int t, real target);
    for (int c = 0; c <= 160; c++) if (master_ps(t, c) >= target) return c;
    return -1;
  endfunction

  task automatic pulse_start();
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
  endtask

  task automatic pulse_retrim();
    @(negedge clk) retrim = 1;
    @(negedge clk) retrim = 0;
  endtask

  task automatic wait_idle();
    int cycles = 0;
    @(negedge clk);
    while (busy && cycles < 40000) begin
      @(negedge clk);
      cycles++;
    end
    if (busy) begin
      $display("FAIL: still busy after %0d cycles", cycles);
      errors++;
    end
  endtask

  task automatic calibrate(string name);
    int t, c1, c15;
    pulse_start();
    wait_idle();
    t = expected_trim();
    c1 = expected_code(t, UI);
    c15 = expected_code(t, 1.5 * UI);
    $display("%s: trim %0d (model %0d), code_1ui %0d (%0d), code_1p5ui %0d (%0d), codes_per_ui %0d, done %0b fail %0b",
             name, trim, t, code_1ui, c1, code_1p5ui, c15, codes_per_ui, done, fail);
    if (!(done && !fail && trim == t && code_1ui == c1 && code_1p5ui == c15 && codes_per_ui == 2 * (c15 - c1))) begin
      $display("FAIL: %s", name);
      errors++;
    end
  endtask

  task automatic expect_fail(string name);
    pulse_start();
    wait_idle();
    $display("%s: trim %0d, done %0b fail %0b", name, trim, done, fail);
    if (!(fail && !done)) begin
      $display("FAIL: %s", name);
      errors++;
    end
  endtask

  task automatic set_master(real units, real unit_ps_63, real fraction);
    k_units = units;
    unit_63 = unit_ps_63;
    step = fraction;
  endtask

  // scenarios by number (Icarus cannot case on a string): 0 slow, 1 fast, 2 from_zero, 3 mid_trim,
  // 4 one_step_long, 5 retrim, 6 pinned, 7 past_2ui
  int scenario;
  int locked, long_lock;

  initial begin
    if (!$value$plusargs("scenario=%d", scenario)) scenario = -1;
    repeat (3) @(negedge clk);
    rst_n = 1;
    case (scenario)
      // master below 2 UI at trim 63, between 1 and 2 UI: lock near the top
      0: begin  // slow
        set_master(60.0, 5.3, 0.03);
        calibrate("slow");
      end
      // master below 1 UI at trim 63: the 1 UI flip (high to low) must not end the search
      1: begin  // fast
        set_master(60.0, 2.6, 0.03);
        if (level_2ui(master_ps(63, 160)) != 1) begin
          $display("FAIL: fast master is not below 1 UI at trim 63");
          errors++;
        end
        calibrate("fast");
      end
      // a previous calibration left the trim at 0 (failed) or mid-way, the bias still there
      2: begin  // from_zero
        set_master(60.0, 1.0, 0.01);
        expect_fail("too fast");
        if (trim != 0) begin
          $display("FAIL: failed search did not end at trim 0");
          errors++;
        end
        set_master(60.0, 2.6, 0.03);
        calibrate("after trim 0");
      end
      3: begin  // mid_trim
        set_master(60.0, 2.6, 0.03);
        calibrate("first");
        $display("previous trim %0d", trim);
        set_master(60.0, 4.0, 0.03);
        calibrate("after mid trim");
        set_master(80.0, 3.1, 0.02);
        calibrate("again");
      end
      // the master one trim step longer than the reference case locks one step stronger
      4: begin  // one_step_long
        set_master(60.0, 3.3, 0.03);
        calibrate("reference");
        locked = trim;
        set_master(60.0, 3.3 * 1.03, 0.03);
        calibrate("one step long");
        long_lock = trim;
        if (long_lock != locked + 1) begin
          $display("FAIL: one step long locked at %0d against %0d", long_lock, locked);
          errors++;
        end
      end
      // re-trims after a drift of one step either way, and with no drift
      5: begin  // retrim
        set_master(60.0, 3.3, 0.03);
        calibrate("lock");
        locked = trim;
        pulse_retrim();
        wait_idle();
        if (trim != locked || !done) begin
          $display("FAIL: re-trim without drift moved to %0d from %0d", trim, locked);
          errors++;
        end
        set_master(60.0, 3.3 * 1.03, 0.03);
        pulse_retrim();
        wait_idle();
        if (trim != locked + 1 || trim != expected_trim()) begin
          $display("FAIL: re-trim after a slower step gave %0d, model %0d", trim, expected_trim());
          errors++;
        end
        set_master(60.0, 3.3, 0.03);
        pulse_retrim();
        wait_idle();
        if (trim != locked || trim != expected_trim()) begin
          $display("FAIL: re-trim after a faster step gave %0d, model %0d", trim, expected_trim());
          errors++;
        end
        set_master(60.0, 3.3 / 1.03, 0.03);
        pulse_retrim();
        wait_idle();
        if (trim != locked - 1 || trim != expected_trim()) begin
          $display("FAIL: second re-trim after a faster step gave %0d, model %0d", trim, expected_trim());
          errors++;
        end
        $display("retrim: trims %0d, %0d, %0d, %0d", locked, locked + 1, locked, trim);
      end
      // a trim pinned at either end is a failed calibration
      6: begin  // pinned
        set_master(60.0, 1.0, 0.01);
        expect_fail("never reaches 2 UI");
        set_master(60.0, 5.6, 0.03);
        calibrate("lock at 62");
        if (trim != 62) begin
          $display("FAIL: expected the lock at 62, got %0d", trim);
          errors++;
        end
        // the master slows by two steps: a re-trim from 62 reads high at 63 and cannot go stronger
        set_master(60.0, 5.6 * 1.03 * 1.03, 0.03);
        pulse_retrim();
        wait_idle();
        pulse_retrim();
        wait_idle();
        $display("pinned at 63: trim %0d, done %0b fail %0b", trim, done, fail);
        if (!(fail && !done && trim == 63)) begin
          $display("FAIL: re-trim at 63 not failed");
          errors++;
        end
      end
      // master between 2 and 3 UI already at trim 63: the search locks at 4 UI, and the code sweep rejects
      // it because the line at code 0 is then past 1 UI (it would not with a fixed load under 53 units)
      7: begin  // past_2ui
        set_master(85.0, 6.12, 0.03);
        expect_fail("past 2 UI at trim 63");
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
