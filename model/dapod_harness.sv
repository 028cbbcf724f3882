// Bench harness: the byte logic (dapod_top) wired port for port to the behavioural model of its PHY side and
// DRAM (dapod_model), with the controller side's register access. The logic bench and the model bench
// instantiate it and reach the controller side's signals through the instance.
`timescale 1ps / 1ps

module dapod_harness #(
  parameter int N = 8
) (
  output logic clk
);

  // Controller side, driven by the bench
  logic                clk2x, rst_n;
  logic                reg_we;
  logic [7:0]          reg_addr;
  logic [31:0]         reg_wdata, reg_rdata;
  logic [N-1:0][15:0]  wr_data, rd_data;
  logic                rd_valid, done, busy, train_fail, zq_fail, timeout;

  // PHY side
  logic                cmd_read, cmd_write, gate, master_en, master_hit_2ui, master_hit_90;
  logic [1:0]          cmd_pattern;
  logic [N-1:0][7:0]   dly_code, rx_des, tx_par;
  logic [6:0]          vref_code;
  logic [5:0]          dly_trim, pu_code, pd_code;
  logic [7:0]          master_code;
  logic                zq_half, zq_sense_pd, zq_comp;
  logic [N-1:0]        rx_clk;

  dapod_model #(.N(N)) model (.*);
  dapod_top #(.N(N)) dut (.*);

  // In reset until the bench releases it
  initial begin
    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    wr_data   = '0;
  end

  // ---------------------------------------------------------------- register port
  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = value;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk);
    reg_addr = address;
    // the registers give their read data two clk rises after the address
    repeat (2) @(negedge clk);
    value = reg_rdata;
  endtask

  // Until the sequencer is idle or the limit in clk cycles has passed
  task automatic wait_idle(input int limit, output bit finished);
    int cycles = 0;
    repeat (4) @(posedge clk);
    while (busy && cycles < limit) begin
      @(posedge clk);
      cycles++;
    end
    finished = !busy;
  endtask

endmodule
