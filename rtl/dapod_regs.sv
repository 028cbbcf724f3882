// Register block of the byte: control and traffic requests in, status, codes and counts out.
`timescale 1ps / 1ps

module dapod_regs #(
  parameter int N = 8
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  reg_we,
  input  logic [7:0]            reg_addr,
  input  logic [31:0]           reg_wdata,
  output logic [31:0]           reg_rdata,
  // requests
  output logic                  start_training,
  output logic                  maintain_enable,
  output logic                  maintain_now,
  output logic [19:0]           maintain_interval,
  output logic                  scan_start,
  output logic [6:0]            scan_reference,
  output logic [2:0]            scan_bit,
  output logic                  traffic_start,
  output logic                  traffic_write,
  output logic [1:0]            traffic_pattern,
  output logic [4:0]            traffic_bursts,
  output logic [3:0]            traffic_trains,
  output logic [3:0]            traffic_gap,
  output logic                  clear_errors,
  output logic                  reseed,
  // status
  input  logic                  done,
  input  logic                  busy,
  input  logic                  zq_fail,
  input  logic                  train_fail,
  input  logic                  timeout,
  input  logic                  cal_fail,
  input  logic                  cal_done,
  input  logic [3:0]            phase,
  input  logic [3:0]            fail_phase,
  input  logic [2:0]            fail_bit,
  input  logic [6:0]            vref_code,
  input  logic [5:0]            dly_trim,
  input  logic [5:0]            pu_code,
  input  logic [5:0]            pd_code,
  input  logic [8:0]            codes_per_ui,
  input  logic [7:0]            code_1ui,
  input  logic [7:0]            code_1p5ui,
  input  logic [5:0]            open_slot,
  input  logic [4:0]            code_delay,
  input  logic [6:0]            ref_width_min,
  input  logic [N-1:0][7:0]     dly_code,
  input  logic [N-1:0]          slip,
  input  logic [N-1:0][2:0]     offset,
  input  logic [N-1:0][10:0]    left_edge,       // may lie outside the line after a wrap
  input  logic [N-1:0][10:0]    right_edge,
  input  logic [N-1:0][15:0]    error_count,
  input  logic [N-1:0][3:0]     wraps,
  input  logic [N-1:0]          from_fail,
  input  logic [dapod_pkg::PHASES-1:0][19:0] phase_cycles,
  input  logic [40:0]           scan_row
);

  import dapod_pkg::*;

  localparam logic [7:0] CONTROL     = 8'h00;
  localparam logic [7:0] INTERVAL    = 8'h01;
  localparam logic [7:0] TRAFFIC     = 8'h02;
  localparam logic [7:0] SCAN        = 8'h03;
  localparam logic [7:0] STATUS      = 8'h10;
  localparam logic [7:0] CODES       = 8'h11;
  localparam logic [7:0] CALIBRATION = 8'h12;
  localparam logic [7:0] GATE        = 8'h13;
  localparam logic [7:0] BITS        = 8'h20;   // 0x20 + bit
  localparam logic [7:0] ERRORS      = 8'h28;   // 0x28 + bit
  localparam logic [7:0] CYCLES      = 8'h30;   // 0x30 + phase
  localparam logic [7:0] SCAN_LOW    = 8'h40;
  localparam logic [7:0] SCAN_HIGH   = 8'h41;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_training    <= 1'b0;
      maintain_enable   <= 1'b0;
      maintain_now      <= 1'b0;
      maintain_interval <= 20'd20000;
      scan_start        <= 1'b0;
      scan_reference    <= '0;
      scan_bit          <= '0;
      traffic_start     <= 1'b0;
      traffic_write     <= 1'b0;
      traffic_pattern   <= '0;
      traffic_bursts    <= 5'd1;
      traffic_trains    <= 4'd1;
      traffic_gap       <= '0;
      clear_errors      <= 1'b0;
      reseed            <= 1'b0;
    end else begin
      start_training <= 1'b0;
      maintain_now   <= 1'b0;
      scan_start     <= 1'b0;
      traffic_start  <= 1'b0;
      clear_errors   <= 1'b0;
      reseed         <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          CONTROL: begin
            start_training  <= reg_wdata[0];
            maintain_now    <= reg_wdata[2];
            scan_start      <= reg_wdata[3];
            traffic_start   <= reg_wdata[4];
            clear_errors    <= reg_wdata[5];
            reseed          <= reg_wdata[6];
          end
          INTERVAL: begin
            maintain_interval <= reg_wdata[19:0];
            maintain_enable   <= reg_wdata[31];
          end
          TRAFFIC: begin
            traffic_write   <= reg_wdata[0];
            traffic_pattern <= reg_wdata[2:1];
            traffic_bursts  <= reg_wdata[8:4];
            traffic_trains  <= reg_wdata[15:12];
            traffic_gap     <= reg_wdata[19:16];
          end
          SCAN: begin
            scan_reference <= reg_wdata[6:0];
            scan_bit       <= reg_wdata[10:8];
          end
          default: ;
        endcase
      end
    end
  end

  // An edge as the bit register shows it: clipped to the line
  function automatic logic [7:0] on_line(input logic signed [10:0] edge_code);
    return (edge_code < 0) ? 8'd0 : (edge_code > TOP_CODE) ? 8'(TOP_CODE) : edge_code[7:0];
  endfunction

  // Read data two clk rises after the address: the address is registered, then the data, so the read mux
  // sits between two registers
  logic [31:0] read_value;
  logic [7:0]  read_address;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) read_address <= '0;
    else read_address <= reg_addr;
  end

  always_comb begin
    logic [2:0] index;
    index = read_address[2:0];
    read_value = '0;
    case (read_address)
      CONTROL:     read_value = '0;
      INTERVAL:    read_value = {maintain_enable, 11'd0, maintain_interval};
      TRAFFIC:     read_value = {12'd0, traffic_gap, traffic_trains, 3'd0, traffic_bursts, 1'b0, traffic_pattern,
                                traffic_write};
      SCAN:        read_value = {21'd0, scan_bit, 1'b0, scan_reference};
      STATUS:      read_value = {12'd0, phase, 1'b0, fail_bit, fail_phase, 1'b0, cal_done, cal_fail,
                                timeout, train_fail, zq_fail, busy, done};
      CODES:       read_value = {2'd0, pd_code, 2'd0, pu_code, 2'd0, dly_trim, 1'b0, vref_code};
      CALIBRATION: read_value = {code_1p5ui, code_1ui, 7'd0, codes_per_ui};
      GATE:        read_value = {9'd0, ref_width_min, 3'd0, code_delay, 2'd0, open_slot};
      SCAN_LOW:    read_value = scan_row[31:0];
      SCAN_HIGH:   read_value = {23'd0, scan_row[40:32]};
      default: begin
        if (read_address[7:3] == BITS[7:3] && 32'(index) < N)
          read_value = {on_line(right_edge[index]), on_line(left_edge[index]), 3'd0, from_fail[index],
                       offset[index], slip[index], dly_code[index]};
        else if (read_address[7:3] == ERRORS[7:3] && 32'(index) < N)
          read_value = {12'd0, wraps[index], error_count[index]};
        else if (read_address[7:4] == CYCLES[7:4] && 32'(read_address[3:0]) < PHASES)
          read_value = {12'd0, phase_cycles[read_address[3:0]]};
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else reg_rdata <= read_value;
  end

endmodule
