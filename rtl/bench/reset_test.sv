// Icarus reset test of dapod_top: every output bit after reset, clocks running, inputs held low.
`timescale 1ps / 1ps

module reset_test;

  localparam int N = 8;

  logic                clk = 0, clk2x = 0, rst_n = 0;
  logic                reg_we = 0;
  logic [7:0]          reg_addr = 0;
  logic [31:0]         reg_wdata = 0, reg_rdata;
  logic                cmd_read, cmd_write, gate, master_en;
  logic                master_hit_2ui = 0, master_hit_90 = 0, zq_comp = 0;
  logic [1:0]          cmd_pattern;
  logic [N-1:0][7:0]   dly_code, tx_par;
  logic [N-1:0][7:0]   rx_des = '0;
  logic [6:0]          vref_code;
  logic [5:0]          dly_trim, pu_code, pd_code;
  logic [7:0]          master_code;
  logic                zq_half, zq_sense_pd;
  logic [N-1:0]        rx_clk = '0;
  logic [N-1:0][15:0]  wr_data = '0, rd_data;
  logic                rd_valid, done, busy, train_fail, zq_fail, timeout;

  dapod_top #(.N(N)) dut (.*);

  always #5000 clk = ~clk;
  always #2500 clk2x = ~clk2x;

  // Every output, as one vector
  wire [N*8*2 + N*16 + 32 + 7 + 6*3 + 8 + 20:0] outputs = {
    reg_rdata, cmd_read, cmd_write, cmd_pattern, gate, dly_code, vref_code, dly_trim, master_code, master_en,
    pu_code, pd_code, zq_half, zq_sense_pd, tx_par, rd_data, rd_valid, done, busy, train_fail, zq_fail, timeout};

  function automatic int unknowns(input logic [$bits(outputs)-1:0] value);
    int count;
    count = 0;
    for (int k = 0; k < $bits(value); k++) if (value[k] === 1'bx || value[k] === 1'bz) count++;
    return count;
  endfunction

  initial begin
    int worst, now;
    worst = 0;
    #20000;
    // during reset, then after release with the clocks running, every register address read back
    now = unknowns(outputs);
    if (now > worst) worst = now;
    @(negedge clk) rst_n = 1;
    repeat (20) begin
      @(negedge clk);
      now = unknowns(outputs);
      if (now > worst) worst = now;
    end
    for (int address = 0; address < 256; address++) begin
      @(negedge clk) reg_addr = 8'(address);
      #1;
      now = unknowns(outputs);
      if (now > worst) begin
        worst = now;
        $display("unknown output bits with register address %0d: %0d", address, now);
      end
    end
    $display("output bits checked: %0d", $bits(outputs));
    $display("logic.reset_unknowns = %0d", worst);
    $finish;
  end

endmodule
