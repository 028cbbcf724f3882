// Delay bench's calibration loop: rtl/dly_cal.sv makes every decision; delay.py answers each of its
// (trim, master code) settings with the decisions of the transistor master, read on stdin.
// +previous=reset: start after reset. +previous=zero: a first calibration against a master that never
// reaches 2 UI leaves the trim pinned at 0. +previous=mid: a first calibration against a master that
// locks at trim 32 leaves it there. Behavioural masters stand in only for those first calibrations.
`timescale 1ps / 1ps

module delay_cal_tb;

  localparam int STDIN = 32'h8000_0000;

  logic clk = 0, rst_n = 0, start = 0, retrim = 0;
  logic hit_2ui = 0, hit_90 = 0;
  logic [5:0] trim;
  logic [7:0] master_code, code_1ui, code_1p5ui;
  logic [8:0] codes_per_ui;
  logic master_en, busy, done, fail;

  dly_cal dut (.*);

  always #5000 clk = ~clk;

  // master: 0 transistor (asks the bench), 1 never reaches 2 UI, 2 locks at trim 32
  int master = 0;
  int answers = 0;
  logic [5:0] held_trim = 0;
  logic [7:0] held_code = 0;
  logic held = 0;

  always @(posedge clk) begin
    if (master_en && (!held || trim != held_trim || master_code != held_code)) begin
      held <= 1;
      held_trim <= trim;
      held_code <= master_code;
      case (master)
        0: begin
          int level_2ui, level_90, count;
          $display("ASK %0d %0d", trim, master_code);
          $fflush();
          count = $fscanf(STDIN, "%d %d", level_2ui, level_90);
          if (count != 2) begin
            $display("ERROR no answer from the bench");
            $finish;
          end
          hit_2ui <= level_2ui[0];
          hit_90 <= level_90[0];
          answers++;
        end
        1: begin
          hit_2ui <= 1;
          hit_90 <= 0;
        end
        default: begin
          hit_2ui <= (trim > 32) ? 0 : (master_code < 50 || master_code > 150);
          hit_90 <= (trim > 32) ? 0 : (master_code >= 20 && master_code < 100);
        end
      endcase
    end
  end

  task automatic calibrate();
    int cycles = 0;
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    held = 0;
    while ((busy || cycles < 2) && cycles < 200000) begin
      @(negedge clk);
      cycles++;
    end
    if (busy) begin
      $display("ERROR calibration still busy after %0d cycles", cycles);
      $finish;
    end
  endtask

  string previous;

  initial begin
    if (!$value$plusargs("previous=%s", previous)) previous = "reset";
    repeat (3) @(negedge clk);
    rst_n = 1;
    if (previous == "zero") begin
      master = 1;
      calibrate();
    end else if (previous == "mid") begin
      master = 2;
      calibrate();
    end else if (previous != "reset") begin
      $display("ERROR unknown previous state %s", previous);
      $finish;
    end
    $display("PREVIOUS trim=%0d done=%0d fail=%0d", trim, done, fail);
    master = 0;
    calibrate();
    $display("RESULT trim=%0d code_1ui=%0d code_1p5ui=%0d codes_per_ui=%0d done=%0d fail=%0d answers=%0d",
             trim, code_1ui, code_1p5ui, codes_per_ui, done, fail, answers);
    $finish;
  end

endmodule
