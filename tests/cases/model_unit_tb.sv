// Unit bench of the behavioural model on its own: prints what the model answers at set codes, for tests/test_model_sv.py.
`timescale 1ps / 1ps

module model_unit_tb;

  localparam int N = 8;

  logic               clk, clk2x;
  logic               cmd_read = 1'b0, cmd_write = 1'b0;
  logic [1:0]         cmd_pattern = 2'd0;
  logic               gate = 1'b0;
  logic [N-1:0][7:0]  dly_code = '0;
  logic [6:0]         vref_code = 7'd36;
  logic [5:0]         dly_trim = 6'd63;
  logic [7:0]         master_code = 8'd160;
  logic               master_en = 1'b1;
  logic               master_hit_2ui, master_hit_90;
  logic [5:0]         pu_code = 6'd32, pd_code = 6'd32;
  logic               zq_half = 1'b1, zq_sense_pd = 1'b0;
  logic               zq_comp;
  logic [N-1:0]       rx_clk;
  logic [N-1:0][7:0]  rx_des;
  logic [N-1:0][7:0]  tx_par = '0;

  dapod_model #(.N(N)) model (.*);

  for (genvar i = 0; i < N; i++) begin : words
    always @(posedge rx_clk[i]) $display("word %0d %0d %b", i, $time, rx_des[i]);
  end
  always @(negedge rx_clk[0]) $display("low 0 %0d", $time);

  initial begin
    int code, gap;
    wait (model.loaded);
    if ($value$plusargs("temp=%d", code)) model.set_conditions(real'(code), model.vdd, model.vddq);

    // master slicers against trim
    for (int trim = 63; trim >= 0; trim -= 3) begin
      dly_trim = 6'(trim);
      #30000;
      $display("master %0d %.3f %0d %0d", trim, model.master_delay_ps(), master_hit_2ui, master_hit_90);
    end

    // ZQ comparator against the pull-up code, then the pull-down against it
    for (int c = 0; c < 64; c++) begin
      pu_code = 6'(c);
      #25000;
      $display("zq_pu %0d %.3f %0d", c, model.pull_up_ohm(c, 1), zq_comp);
    end
    zq_sense_pd = 1'b1;
    pu_code = 6'd32;
    for (int c = 0; c < 64; c++) begin
      pd_code = 6'(c);
      #25000;
      $display("zq_pd %0d %.3f %0d", c, model.pull_down_ohm(c, 1), zq_comp);
    end

    // margins and eye at set codes
    dly_trim = 6'd48;
    for (int c = 0; c <= 160; c += 10) begin
      for (int i = 0; i < N; i++) dly_code[i] = 8'(c);
      #10;
      $display("margin %0d %.4f %.4f %.2f", c, model.margin_ui(0), model.margin_ui(7), model.strobe_ps(0));
    end
    $display("eye %.4f", model.eye_height_v());

    // reads: the code with the widest margin on DQ0, then 0x55 and PRBS bursts
    if ($value$plusargs("code=%d", code)) for (int i = 0; i < N; i++) dly_code[i] = 8'(code);
    @(posedge clk);
    gate <= 1'b1;
    cmd_read <= 1'b1;
    cmd_pattern <= 2'd0;
    @(posedge clk);
    cmd_pattern <= 2'd1;
    @(posedge clk);
    cmd_read <= 1'b0;
    #60000;
    // sampling delays of DQ0's edges in the two bursts, which make one train
    for (int slot = 0; slot < 2; slot++)
      for (int e = 0; e < 16; e++)
        $display("edge %0d %0d %.3f", slot, e, model.edge_delay[slot][2 + e][0]);

    // with +gap: the two-clock preamble, then two PRBS reads of a burst each, gap idle clk cycles apart, the
    // gate open throughout after a closing
    if ($value$plusargs("gap=%d", gap)) begin
      gate <= 1'b0;
      @(posedge clk);
      cmd_read <= 1'b1;
      cmd_write <= 1'b1;
      cmd_pattern <= 2'd1;
      @(posedge clk);
      cmd_read <= 1'b0;
      cmd_write <= 1'b0;
      repeat (4) @(posedge clk);
      $display("gapped %.1f", model.clk_to_q_ps);
      gate <= 1'b1;
      cmd_read <= 1'b1;
      @(posedge clk);
      cmd_read <= 1'b0;
      repeat (gap) @(posedge clk);
      cmd_read <= 1'b1;
      @(posedge clk);
      cmd_read <= 1'b0;
      #80000;
    end
    $display("done");
    $finish;
  end

endmodule
