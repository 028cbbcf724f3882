// Byte logic of the Dapod PHY: N DQ bits with their strobe paths, training, registers and gearboxes.
// The sequencer and registers run on clk, the gearboxes and the dqs_rx gate on clk2x (edge-aligned, twice
// the rate), and each DQ's receive FIFO on that DQ's divided delayed strobe. Received words cross into
// clk on a toggle that changes in the same clk2x edge as the word, so each word is taken exactly once.
`timescale 1ps / 1ps

module dapod_top #(
  parameter int N = 8
) (
  input  logic                clk,
  input  logic                clk2x,
  input  logic                rst_n,
  // register port
  input  logic                reg_we,
  input  logic [7:0]          reg_addr,
  input  logic [31:0]         reg_wdata,
  output logic [31:0]         reg_rdata,
  // DRAM commands; cmd_read and cmd_write together are a mode-register write
  output logic                cmd_read,
  output logic                cmd_write,
  output logic [1:0]          cmd_pattern,
  // analog controls
  output logic                gate,
  output logic [N-1:0][7:0]   dly_code,
  output logic [6:0]          vref_code,
  output logic [5:0]          dly_trim,
  output logic [7:0]          master_code,
  output logic                master_en,
  input  logic                master_hit_2ui,
  input  logic                master_hit_90,
  output logic [5:0]          pu_code,
  output logic [5:0]          pd_code,
  output logic                zq_half,
  output logic                zq_sense_pd,
  input  logic                zq_comp,
  // receive
  input  logic [N-1:0]        rx_clk,
  input  logic [N-1:0][7:0]   rx_des,
  // transmit
  output logic [N-1:0][7:0]   tx_par,
  // controller data
  input  logic [N-1:0][15:0]  wr_data,
  output logic [N-1:0][15:0]  rd_data,
  output logic                rd_valid,
  // status
  output logic                done,
  output logic                busy,
  output logic                train_fail,
  output logic                zq_fail,
  output logic                timeout
);

  import dapod_pkg::*;

  // ---------------------------------------------------------------- clocks and inputs
  logic clk_phase;
  logic hit_2ui_meta, hit_2ui_sync, hit_90_meta, hit_90_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clk_phase    <= 1'b0;
      hit_2ui_meta <= 1'b0;
      hit_2ui_sync <= 1'b0;
      hit_90_meta  <= 1'b0;
      hit_90_sync  <= 1'b0;
    end else begin
      clk_phase    <= ~clk_phase;
      hit_2ui_meta <= master_hit_2ui;
      hit_2ui_sync <= hit_2ui_meta;
      hit_90_meta  <= master_hit_90;
      hit_90_sync  <= hit_90_meta;
    end
  end

  // ---------------------------------------------------------------- registers and sequencer
  logic        start_training, maintain_enable, maintain_now, scan_start, traffic_start;
  logic        traffic_write, clear_errors, reseed;
  logic [19:0] maintain_interval;
  logic [6:0]  scan_reference;
  logic [2:0]  scan_bit;
  logic [1:0]  traffic_pattern;
  logic [4:0]  traffic_bursts;
  logic [3:0]  traffic_trains, traffic_gap;
  logic        cal_start, cal_retrim, cal_busy, cal_done, cal_fail;
  logic [7:0]  code_1ui, code_1p5ui;
  logic [8:0]  codes_per_ui;
  logic        zq_start_long, zq_start_short, zq_busy, zq_done, zq_fail_raw;
  logic        train_issue, burst_issue, train_prbs, train_user;
  logic        queue_full, head_prbs, first_word;
  logic [6:0]  head_state;
  logic [5:0]  open_slot;
  logic [4:0]  code_delay;
  logic        train_end;
  logic [4:0]         words;
  logic [N-1:0]       clean_55, odd, stream_ok, prbs_clean, slip, trained_slip;
  logic [N-1:0][3:0]  line_align;
  logic [N-1:0][15:0] error_count;
  logic [N-1:0][2:0]  offset, trained_offset;
  logic [N-1:0][7:0]  trained_code;
  logic [N-1:0][10:0] left_edge, right_edge;
  logic [N-1:0][3:0]  wraps;
  logic [N-1:0]       from_fail;
  logic [40:0] scan_row;
  logic [3:0]  phase, fail_phase;
  logic [2:0]  fail_bit;
  logic [6:0]  ref_width_min;
  logic [PHASES-1:0][19:0] phase_cycles;

  dapod_regs #(.N(N)) regs (
    .clk, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .start_training, .maintain_enable, .maintain_now, .maintain_interval, .scan_start, .scan_reference,
    .scan_bit, .traffic_start, .traffic_write, .traffic_pattern, .traffic_bursts, .traffic_trains,
    .traffic_gap, .clear_errors, .reseed,
    .done, .busy, .zq_fail, .train_fail, .timeout, .cal_fail, .cal_done, .phase, .fail_phase, .fail_bit,
    .vref_code, .dly_trim, .pu_code, .pd_code, .codes_per_ui, .code_1ui, .code_1p5ui, .open_slot,
    .code_delay, .ref_width_min, .dly_code(trained_code), .slip(trained_slip), .offset(trained_offset),
    .left_edge, .right_edge,
    .error_count, .wraps, .from_fail, .phase_cycles, .scan_row
  );

  dapod_ctrl #(.N(N)) ctrl (
    .clk, .rst_n, .start_training, .maintain_enable, .maintain_now, .maintain_interval, .scan_start,
    .scan_reference, .scan_bit, .traffic_start, .traffic_write, .traffic_pattern, .traffic_bursts,
    .traffic_trains, .traffic_gap,
    .cal_start, .cal_retrim, .cal_busy, .cal_done, .cal_fail, .codes_per_ui,
    .zq_start_long, .zq_start_short, .zq_busy, .zq_done, .zq_fail_in(zq_fail_raw),
    .cmd_read, .cmd_write, .cmd_pattern, .train_issue, .burst_issue, .train_prbs, .train_user,
    .queue_full, .open_slot, .code_delay,
    .train_end, .words, .clean_55, .odd, .stream_ok, .prbs_clean,
    .dly_code, .vref_code, .trained_code, .slip(trained_slip), .offset(trained_offset), .line_align,
    .left_edge, .right_edge, .wraps, .from_fail, .scan_row,
    .done, .busy, .train_fail, .zq_fail, .timeout, .phase, .fail_phase, .fail_bit, .ref_width_min,
    .phase_cycles
  );

  // The receive paths apply the sequencer's alignment; the registers show the trained one
  for (genvar i = 0; i < N; i++) begin : alignment
    assign slip[i]   = line_align[i][0];
    assign offset[i] = line_align[i][3:1];
  end

  dly_cal delay_cal (
    .clk, .rst_n, .start(cal_start), .retrim(cal_retrim), .hit_2ui(hit_2ui_sync), .hit_90(hit_90_sync),
    .trim(dly_trim), .master_code, .master_en, .code_1ui, .code_1p5ui, .codes_per_ui,
    .busy(cal_busy), .done(cal_done), .fail(cal_fail)
  );

  zq_fsm zq (
    .clk, .rst_n, .start_long(zq_start_long), .start_short(zq_start_short), .comp(zq_comp),
    .sense_pd(zq_sense_pd), .pu_code, .pd_code, .half(zq_half),
    .busy(zq_busy), .done(zq_done), .fail(zq_fail_raw)
  );

  // ---------------------------------------------------------------- gate and receive
  logic        toggle_taken, toggle_before, end_taken, end_before;
  logic        word_new;
  logic [N-1:0][15:0] aligned_taken, tx_word;
  logic        end_delay;
  logic [3:0]  user_queue;
  logic [2:0]  user_write, user_read, user_next;
  logic        user_head;
  logic        read_slot, word_toggle, end_toggle;
  logic        pop, pop_history, pop_second, flush;
  logic [N-1:0] ready;
  logic [N-1:0][15:0] raw_word, aligned_word;
  logic        read_command;

  // cmd_read with cmd_write is a mode-register write, not a read
  assign read_command = cmd_read && !cmd_write;

  gate_timer gate_timing (
    .clk2x, .rst_n, .clk_phase, .cmd_read(read_command), .open_slot, .gate, .slot(read_slot)
  );

  // Bytes leave every FIFO in step; the strobe is common, so each DQ holds as many
  rx_framer framing (
    .clk2x, .rst_n, .slot(read_slot), .gate, .ready_all(&ready), .ready_any(|ready), .pop,
    .history(pop_history), .second(pop_second), .flush, .word_toggle, .end_toggle
  );

  for (genvar i = 0; i < N; i++) begin : lane
    rx_gearbox receive (
      .rx_clk(rx_clk[i]), .rx_des(rx_des[i]), .clk2x, .rst_n, .pop, .history(pop_history), .second(pop_second),
      .flush, .slip(slip[i]), .offset(offset[i]), .ready(ready[i]), .raw_word(raw_word[i]),
      .aligned_word(aligned_word[i])
    );

    tx_gearbox transmit (
      .clk2x, .rst_n, .clk_phase, .word(tx_word[i]), .tx_par(tx_par[i])
    );

    train_check #(.SEED(7'h7F ^ 7'(i))) check (
      .clk, .rst_n, .reseed, .word_valid(word_new), .word(aligned_taken[i]), .first_word, .head_prbs,
      .head_state, .train_end, .align(line_align[i]), .clear_count(clear_errors), .clean_55(clean_55[i]),
      .odd(odd[i]), .stream_ok(stream_ok[i]), .prbs_clean(prbs_clean[i]), .error_count(error_count[i])
    );
  end

  // ---------------------------------------------------------------- clk2x to clk

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_taken  <= 1'b0;
      toggle_before <= 1'b0;
      end_taken     <= 1'b0;
      end_before    <= 1'b0;
      rd_data       <= '0;
      rd_valid      <= 1'b0;
      end_delay     <= 1'b0;
      tx_word       <= '0;
    end else begin
      toggle_taken  <= word_toggle;
      toggle_before <= toggle_taken;
      end_taken     <= end_toggle;
      end_before    <= end_taken;
      rd_data       <= (word_new && user_head) ? aligned_taken : rd_data;
      rd_valid      <= word_new && user_head;
      end_delay     <= (end_taken != end_before);
      tx_word       <= wr_data;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) aligned_taken <= '1;
    else aligned_taken <= aligned_word;
  end

  assign word_new  = (toggle_taken != toggle_before);

  // A train's end toggle flips with its last word, which the checkers take with word_new, so the train ends
  // the cycle after; the framer leaves the next train's first word at least two cycles after this one's last
  assign train_end = end_delay;

  // Only traffic reaches rd_data: one flag a train in flight, in issue order, taken past a train that ends
  // in the cycle of the next train's first word
  assign user_next = user_read + 3'(train_end && user_write != user_read);
  assign user_head = (user_write != user_next) && user_queue[user_next[1:0]];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      user_queue <= '0;
      user_write <= '0;
      user_read  <= '0;
    end else begin
      if (train_issue && (user_write - user_read) != 3'd4) begin
        user_queue[user_write[1:0]] <= train_user;
        user_write <= user_write + 1'b1;
      end
      user_read <= user_next;
    end
  end

  // ---------------------------------------------------------------- read trains
  // The trains in flight and the framing of the one received, the same for every bit's checker
  train_queue trains (
    .clk, .rst_n, .reseed, .train_issue, .burst_issue, .train_prbs, .queue_full,
    .word_valid(word_new), .train_end, .head_prbs, .head_state, .words, .first_word
  );

endmodule
