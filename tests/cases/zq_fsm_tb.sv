// Module test of zq_fsm with behavioural replica legs, resistor and comparator (Icarus, from tests/test_zq_fsm.py).
// A leg's conductance rises by one step per code and half a step with the half finger; the comparator
// decides on every eighth clk rise with an offset, and its decision reaches zq_fsm 2 ns later.
`timescale 1ps / 1ps

module zq_fsm_tb;

  localparam int SETTLE = 32;
  localparam real VDDQ = 1.2;
  localparam int LONG_BUDGET = 448;
  localparam int SHORT_BUDGET = 64;

  logic clk = 0, rst_n = 0, start_long = 0, start_short = 0, comp = 0;
  logic sense_pd, half, busy, done, fail;
  logic [5:0] pu_code, pd_code;
  int errors = 0;

  zq_fsm #(.SETTLE(SETTLE)) dut (.*);

  always #5000 clk = ~clk;

  // Behavioural legs: 1/ohm at code 0 and per code
  real pu_base = 1.0 / 320.0, pu_step = (1.0 / 190.0 - 1.0 / 320.0) / 63.0;
  real pd_base = 1.0 / 310.0, pd_step = (1.0 / 200.0 - 1.0 / 310.0) / 63.0;
  real resistor = 240.0;          // 0 stands for an open resistor
  real offset = 0.0;              // comparator offset, volts

  function automatic real g_pu(int code, logic with_half);
    return pu_base + pu_step * (code + (with_half ? 0.5 : 0.0));
  endfunction

  function automatic real g_pd(int code, logic with_half);
    return pd_base + pd_step * (code + (with_half ? 0.5 : 0.0));
  endfunction

  // Replica 1 against the resistor; replica 2 (no half finger) against the pull-down replica
  function automatic real sensed();
    real g_res = (resistor > 0.0) ? 1.0 / resistor : 0.0;
    if (!sense_pd) return VDDQ * g_pu(pu_code, half) / (g_pu(pu_code, half) + g_res);
    return VDDQ * g_pu(pu_code, 1'b0) / (g_pu(pu_code, 1'b0) + g_pd(pd_code, half));
  endfunction

  // the comparator runs on clk / 8 from a free-running divider, as zq_cal's clock does
  logic [2:0] divide = 3'd0;
  always @(posedge clk) begin
    divide <= divide + 3'd1;
    if (divide == 3'd0) comp <= #2000 (sensed() > VDDQ / 2.0 + offset);
  end

  // Cycle count of one calibration
  task automatic run(input logic long_cal, output int cycles);
    @(negedge clk);
    if (long_cal) start_long = 1; else start_short = 1;
    @(negedge clk);
    start_long = 0;
    start_short = 0;
    cycles = 1;
    while (busy && cycles < 4 * LONG_BUDGET) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  task automatic check(input logic condition, input string message);
    if (!condition) begin
      errors++;
      $display("FAIL: %s (pu %0d, pd %0d, fail %0b, done %0b)", message, pu_code, pd_code, fail, done);
    end
  endtask

  // The code whose conductance is nearest the target, by search over every code
  function automatic int nearest_pu(real target);
    int best = 0;
    for (int c = 1; c < 64; c++)
      if ((g_pu(c, 0) - target) ** 2 < (g_pu(best, 0) - target) ** 2) best = c;
    return best;
  endfunction

  function automatic int nearest_pd(real target);
    int best = 0;
    for (int c = 1; c < 64; c++)
      if ((g_pd(c, 0) - target) ** 2 < (g_pd(best, 0) - target) ** 2) best = c;
    return best;
  endfunction

  // Conductances at which the comparator flips, offset included
  function automatic real pu_threshold();
    real share = 0.5 + offset / VDDQ;
    return share / (1.0 - share) / resistor;
  endfunction

  function automatic real pd_threshold();
    real share = 0.5 + offset / VDDQ;
    return g_pu(pu_code, 0) * (1.0 - share) / share;
  endfunction

  task automatic long_and_check(input string name);
    int cycles;
    run(1, cycles);
    check(done && !fail, {name, ": long calibration ends done without fail"});
    check(cycles <= LONG_BUDGET, $sformatf("%s: long calibration took %0d cycles", name, cycles));
    check(pu_code == nearest_pu(pu_threshold()), $sformatf("%s: pull-up code, nearest is %0d",
                                                          name, nearest_pu(pu_threshold())));
    check(pd_code == nearest_pd(pd_threshold()), $sformatf("%s: pull-down code, nearest is %0d",
                                                          name, nearest_pd(pd_threshold())));
    check(!busy && !half && !sense_pd, {name, ": idle outputs after the calibration"});
    $display("%s: pu %0d (%.2f ohm), pd %0d (%.2f ohm), %0d cycles", name, pu_code, 1.0 / g_pu(pu_code, 0),
             pd_code, 1.0 / g_pd(pd_code, 0), cycles);
  endtask

  // scenarios by number: 0 nominal, 1 strong_pd, 2 offset, 3 open, 4 weak_legs, 5 short_track,
  // 6 short_hold, 7 busy_start, 8 reset_outputs, 9 pd_pinned
  int scenario, cycles, pu_was, pd_was;
  real pd_ohm_plus, pd_ohm_minus;

  initial begin
    if (!$value$plusargs("scenario=%d", scenario)) scenario = -1;
    repeat (3) @(negedge clk);
    rst_n = 1;
    repeat (2) @(negedge clk);

    case (scenario)
      0: long_and_check("nominal");

      1: begin
        // pull-down much stronger per code than the pull-up; several resistor values
        pd_base = 1.0 / 400.0;
        pd_step = (1.0 / 150.0 - 1.0 / 400.0) / 63.0;
        resistor = 230.0;
        long_and_check("strong_pd 230");
        resistor = 251.0;
        long_and_check("strong_pd 251");
      end

      2: begin
        // an offset moves the pull-up; the pull-down lands on the same resistance with either sign
        offset = 0.010;
        long_and_check("offset +10 mV");
        check(pu_code > nearest_pu(1.0 / 240.0) + 2, "offset +10 mV moves the pull-up code up");
        pd_ohm_plus = 1.0 / g_pd(pd_code, 0);
        offset = -0.010;
        long_and_check("offset -10 mV");
        pd_ohm_minus = 1.0 / g_pd(pd_code, 0);
        check(pd_ohm_plus > 236.0 && pd_ohm_plus < 244.0, $sformatf("pull-down %.2f ohm at +10 mV", pd_ohm_plus));
        check(pd_ohm_minus > 236.0 && pd_ohm_minus < 244.0, $sformatf("pull-down %.2f ohm at -10 mV", pd_ohm_minus));
      end

      3: begin
        // open resistor: the pad sits at VDDQ, every pull-up trial reads strong
        long_and_check("before open");
        pu_was = pu_code;
        pd_was = pd_code;
        resistor = 0.0;
        run(1, cycles);
        check(done && fail, "open resistor sets fail");
        check(cycles <= LONG_BUDGET, $sformatf("open resistor: %0d cycles", cycles));
        check(pu_code == pu_was && pd_code == pd_was, "open resistor keeps the codes held before");
        $display("open: fail %0b, pu %0d, pd %0d, %0d cycles", fail, pu_code, pd_code, cycles);
      end

      4: begin
        // legs too weak for the resistor at every code: every trial reads weak
        pu_base = 1.0 / 900.0;
        pu_step = (1.0 / 500.0 - 1.0 / 900.0) / 63.0;
        run(1, cycles);
        check(done && fail, "weak legs set fail");
        check(pu_code == 6'd32 && pd_code == 6'd32, "weak legs keep the reset codes");
      end

      5: begin
        // the resistor drifts by about 1.5 steps each way; each short calibration moves one step
        long_and_check("short_track start");
        pu_was = pu_code;
        resistor = 1.0 / (1.0 / 240.0 + 1.5 * pu_step);
        run(0, cycles);
        check(done && !fail, "short calibration ends done without fail");
        check(cycles <= SHORT_BUDGET, $sformatf("short calibration took %0d cycles", cycles));
        $display("short step up: %0d cycles", cycles);
        check(pu_code == pu_was + 1, $sformatf("short step up from %0d", pu_was));
        run(0, cycles);
        check(pu_code == nearest_pu(1.0 / resistor), "second short step reaches the nearest code");
        check(pd_code == nearest_pd(g_pu(pu_code, 0)), "pull-down follows the pull-up");
        pu_was = pu_code;
        resistor = 1.0 / (1.0 / 240.0 - 1.5 * pu_step);
        run(0, cycles);
        check(cycles <= SHORT_BUDGET, $sformatf("short calibration took %0d cycles", cycles));
        $display("short step down: %0d cycles", cycles);
        check(pu_code == pu_was - 1, $sformatf("short step down from %0d", pu_was));
      end

      6: begin
        // no drift: short calibrations hold both codes
        long_and_check("short_hold start");
        pu_was = pu_code;
        pd_was = pd_code;
        repeat (3) run(0, cycles);
        check(pu_code == pu_was && pd_code == pd_was, "short calibration holds the codes");
      end

      7: begin
        // a start pulse during a calibration is ignored
        @(negedge clk);
        start_long = 1;
        @(negedge clk);
        start_long = 0;
        repeat (100) @(negedge clk);
        start_short = 1;
        start_long = 1;
        @(negedge clk);
        start_short = 0;
        start_long = 0;
        cycles = 101;
        while (busy) begin
          @(negedge clk);
          cycles++;
        end
        check(cycles <= LONG_BUDGET, $sformatf("restart attempt: %0d cycles", cycles));
        check(pu_code == nearest_pu(1.0 / 240.0), "codes after an ignored start");
      end

      8: begin
        // known outputs straight after reset
        rst_n = 0;
        #1;
        $display("in reset: sense_pd %b pu %b pd %b half %b busy %b done %b fail %b",
                 sense_pd, pu_code, pd_code, half, busy, done, fail);
        check((^{sense_pd, pu_code, pd_code, half, busy, done, fail}) !== 1'bx, "unknown output in reset");
        check(pu_code == 6'd32 && pd_code == 6'd32 && !busy && !done && !fail, "reset values");
        rst_n = 1;
      end

      9: begin
        // the pull-down cannot match: fail, and the pull-up found on the way is dropped as well
        long_and_check("pd_pinned start");
        pu_was = pu_code;
        pd_was = pd_code;
        resistor = 230.0;
        pd_base = 1.0 / 900.0;
        pd_step = (1.0 / 500.0 - 1.0 / 900.0) / 63.0;
        run(1, cycles);
        check(done && fail, "pinned pull-down sets fail");
        check(pu_code == pu_was && pd_code == pd_was, "pinned pull-down keeps both codes held before");
      end

      default: begin
        errors++;
        $display("FAIL: unknown scenario %0d", scenario);
      end
    endcase

    if (errors == 0) $display("PASS scenario %0d", scenario);
    else $display("FAIL scenario %0d: %0d errors", scenario, errors);
    $finish;
  end

  initial begin
    #50_000_000;
    $display("FAIL: time-out");
    $finish;
  end

endmodule
