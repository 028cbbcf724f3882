// Training sequencer of the byte: one phase at a time, each with a time-out at twice its budget.
// A start sets the DRAM's two-clock read preamble, then runs the delay calibration, long ZQ, gate training,
// the reference search, centring on 0x55 and on PRBS and word alignment, and sets done; after that, every
// interval or on request and only between reads, it runs a short ZQ, one re-trim step and, once the bias
// has settled, a re-centring.
// The centring sweeps and the re-centring take the bits in turn through one decision engine. The word
// alignment tries one word offset a train, all bits at once, over sixteen trains. A re-centring that loses
// an edge or finds no window is followed by the PRBS centring sweep of the bits it lost and the word
// alignment, as in training.
// Reads go out as trains of back-to-back bursts with the codes changed in the gap between trains at the
// pins, and a phase that finds nothing or times out keeps the codes it had and ends the sequence with its
// phase and bit recorded.
`timescale 1ps / 1ps

module dapod_ctrl #(
  parameter int N = 8,
  // clk cycles after a re-trim before re-centring: dly_cal's SETTLE, so the bias has settled as it has
  // for dly_cal's own decisions
  parameter int RETRIM_WAIT = 6
) (
  input  logic                  clk,
  input  logic                  rst_n,
  // requests
  input  logic                  start_training,
  input  logic                  maintain_enable,
  input  logic                  maintain_now,
  input  logic [19:0]           maintain_interval,
  input  logic                  scan_start,
  input  logic [6:0]            scan_reference,
  input  logic [2:0]            scan_bit,
  input  logic                  traffic_start,
  input  logic                  traffic_write,
  input  logic [1:0]            traffic_pattern,
  input  logic [4:0]            traffic_bursts,
  input  logic [3:0]            traffic_trains,
  input  logic [3:0]            traffic_gap,
  // delay calibration
  output logic                  cal_start,
  output logic                  cal_retrim,
  input  logic                  cal_busy,
  input  logic                  cal_done,
  input  logic                  cal_fail,
  input  logic [8:0]            codes_per_ui,
  // ZQ
  output logic                  zq_start_long,
  output logic                  zq_start_short,
  input  logic                  zq_busy,
  input  logic                  zq_done,
  input  logic                  zq_fail_in,
  // commands
  output logic                  cmd_read,
  output logic                  cmd_write,
  output logic [1:0]            cmd_pattern,
  output logic                  train_issue,
  output logic                  burst_issue,
  output logic                  train_prbs,
  output logic                  train_user,      // the train is traffic, not training
  input  logic                  queue_full,
  output logic [5:0]            open_slot,
  output logic [4:0]            code_delay,
  // train results
  input  logic                  train_end,
  input  logic [4:0]            words,           // of the train, the same on every bit
  input  logic [N-1:0]          clean_55,
  input  logic [N-1:0]          odd,
  input  logic [N-1:0]          stream_ok,
  input  logic [N-1:0]          prbs_clean,
  // codes
  output logic [N-1:0][7:0]     dly_code,
  output logic [6:0]            vref_code,
  output logic [N-1:0][7:0]     trained_code,
  output logic [N-1:0]          slip,            // trained
  output logic [N-1:0][2:0]     offset,
  output logic [N-1:0][3:0]     line_align,      // 2 * word offset + slip that each receive path applies
  output logic [N-1:0][10:0]    left_edge,       // may lie outside the line after a wrap
  output logic [N-1:0][10:0]    right_edge,
  output logic [N-1:0][3:0]     wraps,
  output logic [N-1:0]          from_fail,
  output logic [40:0]           scan_row,
  // status
  output logic                  done,
  output logic                  busy,
  output logic                  train_fail,
  output logic                  zq_fail,
  output logic                  timeout,
  output logic [3:0]            phase,
  output logic [3:0]            fail_phase,
  output logic [2:0]            fail_bit,
  output logic [6:0]            ref_width_min,
  output logic [dapod_pkg::PHASES-1:0][19:0] phase_cycles
);

  import dapod_pkg::*;

  localparam int TRACK_SPAN   = 8;
  localparam int TRACK_POINTS = 2 * (2 * TRACK_SPAN + 1);
  localparam int REF_COLUMNS  = 42;          // a settling point, then codes 0, 4 .. 160
  localparam int TRAIN        = 8;           // bursts in a training train: 128 bits, one PRBS7 period
  localparam int PERIOD       = TRAIN + 4;   // and four idle cycles for the code change
  localparam int GATE_SLOTS   = 64;
  localparam int GATE_PERIOD  = 40;          // one gate probe in flight at a time
  localparam int ALIGN_TRIALS = 16;          // word offsets tried, one a train
  localparam int WAIT_BITS    = (RETRIM_WAIT > 0) ? $clog2(RETRIM_WAIT + 1) : 1;


  logic [3:0]  state;
  logic [1:0]  step;          // 0: enter, 1: running, 2: decide, 3: close
  logic [19:0] phase_timer;
  logic [19:0] interval_timer;
  logic [WAIT_BITS-1:0] retrim_wait;

  // ---------------------------------------------------------------- read engine
  logic        engine_go, engine_run, engine_stop, engine_write, engine_user, engine_join;
  logic        joined;
  logic [11:0] engine_points, issue_count, apply_count, result_count;
  logic [4:0]  engine_bursts, bursts_left;
  logic [5:0]  engine_period, issue_timer;
  logic [1:0]  engine_pattern;
  logic [2:0]  in_flight;
  logic [31:0] apply_line;
  logic        apply, result;
  logic        engine_done;
  logic        mode_set;
  logic [5:0]  gate_slot_trained, gate_slot_probe;

  assign apply  = (code_delay == '0) ? train_issue : apply_line[code_delay - 1'b1];
  assign result = train_end && engine_run;
  assign engine_done = engine_run && (issue_count == engine_points || engine_stop)
                     && bursts_left == '0 && in_flight == '0;

  // Traffic with no gap: each later train continues the one before, as one longer train
  assign joined = engine_join && issue_count != '0;

  // The gate opens 5 to 10 ns before a train's first edge, and the previous train's last delayed edge
  // comes at least 37 ns before that edge; codes change as early in that gap as is safe, one clk cycle
  // before the gate's clk cycle, or with the command when that is earlier
  assign code_delay = (state == PHASE_GATE || gate_slot_trained < 6'd4) ? 5'd0
                    : 5'((gate_slot_trained >> 1) - 6'd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      engine_run   <= 1'b0;
      issue_count  <= '0;
      apply_count  <= '0;
      result_count <= '0;
      bursts_left  <= '0;
      issue_timer  <= '0;
      in_flight    <= '0;
      apply_line   <= '0;
      cmd_read     <= 1'b0;
      cmd_write    <= 1'b0;
      cmd_pattern  <= '0;
      train_issue  <= 1'b0;
      burst_issue  <= 1'b0;
      train_prbs   <= 1'b0;
      train_user   <= 1'b0;
      gate_slot_probe <= '0;
    end else begin
      cmd_read    <= 1'b0;
      cmd_write   <= 1'b0;
      train_issue <= 1'b0;
      burst_issue <= 1'b0;
      apply_line  <= {apply_line[30:0], train_issue};
      // mode-register write: the read preamble the receive path frames
      if (mode_set) begin
        cmd_read    <= 1'b1;
        cmd_write   <= 1'b1;
        cmd_pattern <= MODE_PREAMBLE_TWO;
      end
      if (train_issue && !train_end) in_flight <= in_flight + 1'b1;
      else if (train_end && !train_issue && in_flight != '0) in_flight <= in_flight - 1'b1;
      if (apply) apply_count <= apply_count + 1'b1;
      if (result) result_count <= result_count + 1'b1;

      if (engine_go) begin
        engine_run   <= 1'b1;
        issue_count  <= '0;
        apply_count  <= '0;
        result_count <= '0;
        bursts_left  <= '0;
        issue_timer  <= '0;
      end else if (engine_run) begin
        if (bursts_left != '0) begin
          cmd_read    <= 1'b1;
          burst_issue <= (engine_pattern == PATTERN_PRBS);
          bursts_left <= bursts_left - 1'b1;
        end
        if (issue_timer != '0) issue_timer <= issue_timer - 1'b1;
        else if (issue_count != engine_points && !engine_stop && (joined || (in_flight < 3'd4 && !queue_full))) begin
          issue_count <= issue_count + 1'b1;
          issue_timer <= engine_period - 1'b1;
          // gate_timer counts each read once at its slot, so a gate probe's slot is set with its first
          // command and holds until the next probe
          gate_slot_probe <= issue_count[5:0];
          cmd_pattern <= engine_pattern;
          if (engine_write) cmd_write <= 1'b1;
          else begin
            cmd_read    <= 1'b1;
            train_issue <= !joined;
            train_prbs  <= (engine_pattern == PATTERN_PRBS);
            train_user  <= engine_user;
            burst_issue <= (engine_pattern == PATTERN_PRBS);
            bursts_left <= engine_bursts - 1'b1;
          end
        end
        if (engine_done) engine_run <= 1'b0;
      end
    end
  end

  // ---------------------------------------------------------------- centring
  logic [6:0]  row_apply, row_result;
  logic [7:0]  column_apply, column_result, column_last;
  logic [7:0]  min_width, wrap_margin;
  logic [15:0] width_product, margin_product;
  assign width_product  = 16'(codes_per_ui) * 16'd77;    // 0.30 UI
  assign margin_product = 16'(codes_per_ui) * 16'd26;    // 0.10 UI
  // Registered: codes per UI changes only with a calibration or a re-trim, and the products would
  // otherwise sit on the window searches' paths
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      min_width   <= '0;
      wrap_margin <= '0;
    end else begin
      min_width   <= width_product[15:8];
      wrap_margin <= margin_product[15:8];
    end
  end

  logic        sweep_clear, sweep_decide, use_parity;
  logic        sweep_sample, sweep_row_end;
  logic        track_clear, track_sample, track_row_end, track_decide;
  logic [N-1:0] bit_pass, align_set, missed, lost;
  logic [7:0]  probe_code;
  logic [7:0]  sweep_code;     // one code for the lines that sweep
  logic [2:0]  sweep_line;     // the line that sweeps alone, in a re-centring
  logic        sweep_all;      // every line sweeps
  logic [N-1:0] sweep_mask;    // bits a centring sweep takes, in turn
  logic [2:0]  select;         // bit whose results come in
  logic        centre_pending; // a centring decision is being taken
  logic [2:0]  select_next;
  logic [6:0]  sweep_vref, vref_trained;
  logic        sweeping, sweep_reference;

  read_centre #(.N(N), .TRACK_SPAN(TRACK_SPAN)) centre (
    .clk, .rst_n, .codes_per_ui, .min_width, .wrap_margin, .select,
    .pass(bit_pass[select]), .parity(odd[select]),
    .sweep_clear, .sweep_sample, .sweep_code(column_result), .use_parity, .sweep_decide,
    .probe_bit(row_apply[2:0]), .probe_point(column_apply[5:0]), .probe_code,
    .track_clear, .track_sample, .sample_point(column_result[5:0]), .track_decide,
    .align_set, .align_value(result_count[3:0]),
    .code(trained_code), .slip, .offset, .left_edge, .right_edge, .missed, .lost, .from_fail, .wraps,
    .pending(centre_pending)
  );

  // Bits of the sweep: how many, the first, and the next after the one selected
  logic [3:0] sweep_count;
  logic [2:0] sweep_first;
  always_comb begin
    sweep_count = '0;
    sweep_first = '0;
    select_next = select;
    for (int i = N - 1; i >= 0; i--) begin
      sweep_count = sweep_count + 4'(sweep_mask[i]);
      if (sweep_mask[i]) sweep_first = 3'(i);
      if (sweep_mask[i] && 3'(i) > select) select_next = 3'(i);
    end
  end

  always_comb begin
    for (int i = 0; i < N; i++) begin
      case (state)
        PHASE_CENTRE_55: bit_pass[i] = (words == 5'(TRAIN)) && clean_55[i];
        default:         bit_pass[i] = (words == 5'(TRAIN)) && stream_ok[i];
      endcase
    end
  end

  // Alignment in the receive paths: the trained one, except in the phases that read. The word alignment
  // tries offset k on train k, and each bit takes the first that matches; the other reading phases take
  // the words as framed, which their checks and the 0x55 parity assume. It is registered, as the receive
  // paths take it in clk2x half a clk cycle later; the trains of the word alignment leave four idle cycles.
  for (genvar i = 0; i < N; i++) begin : alignment
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) line_align[i] <= '0;
      else case (state)
        PHASE_ALIGN: line_align[i] <= result_count[3:0] + 4'(result);
        PHASE_GATE, PHASE_REFERENCE, PHASE_CENTRE_55, PHASE_CENTRE_PRBS, PHASE_RECENTRE, PHASE_SCAN:
          line_align[i] <= '0;
        default: line_align[i] <= {offset[i], slip[i]};
      endcase
    end
  end

  // ---------------------------------------------------------------- reference, gate, scan
  logic        reference_found, reference_busy, gate_finished, gate_found;
  logic [6:0]  reference_code;
  logic [2:0]  reference_fail_bit;
  logic [7:0]  row_width_min;
  logic [5:0]  gate_open;
  logic        search_clear, gate_clear;

  // Grid of the reference search and the scan: a settling point, then codes 0, 4 .. 160; of a centring
  // sweep: codes 0 .. 160, one row a bit; of a re-centring: the probes, one row a bit
  assign column_last = (state == PHASE_CENTRE_55 || state == PHASE_CENTRE_PRBS) ? 8'(TOP_CODE)
                     : (state == PHASE_RECENTRE) ? 8'(TRACK_POINTS - 1) : 8'(REF_COLUMNS - 1);

  vref_search #(.N(N)) reference (
    .clk, .rst_n, .clear(search_clear), .codes_per_ui, .min_width,
    .sample(result && state == PHASE_REFERENCE && column_result != '0), .pass(bit_pass),
    .row_code(row_result), .row_last(column_result == 8'(REF_COLUMNS - 1)), .busy(reference_busy),
    .found(reference_found), .vref_code(reference_code), .fail_bit(reference_fail_bit),
    .row_width_min
  );
  assign ref_width_min = row_width_min[6:0];

  logic gate_pass;
  assign gate_pass = (words == 5'd2);

  gate_train gate (
    .clk, .rst_n, .clear(gate_clear), .probe(result && state == PHASE_GATE),
    .probe_slot(result_count[5:0]), .probe_pass(gate_pass),
    .finished(gate_finished), .found(gate_found), .open_slot(gate_open)
  );

  margin_scan #(.COLUMNS(41)) scan (
    .clk, .rst_n, .sample(result && state == PHASE_SCAN && column_result != '0),
    .pass(bit_pass[scan_bit]), .row(scan_row)
  );

  // The gate phase as a flop of its own, a cycle after the state, which keeps the phase decode out of the
  // clk2x path through gate_timer's slot select; no probe is issued in a phase's first cycle
  logic in_gate;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) in_gate <= 1'b0;
    else in_gate <= (state == PHASE_GATE);
  end
  assign open_slot = in_gate ? gate_slot_probe : gate_slot_trained;

  // Codes at the pins
  always_comb begin
    for (int i = 0; i < N; i++)
      dly_code[i] = (sweeping && (sweep_all || sweep_line == 3'(i))) ? sweep_code : trained_code[i];
    vref_code = sweep_reference ? sweep_vref : vref_trained;
  end

  // Clk cycles of each phase, following the phase timer while the phase runs; each record is as wide as
  // its time-out. A record has no reset and reads 0 until its phase has run.
  for (genvar p = 1; p < PHASES; p++) begin : record
    localparam int WIDTH = $clog2(int'(phase_limit(phase_t'(p))) + 1);
    logic [WIDTH-1:0] cycles;
    logic             recorded;
    always_ff @(posedge clk) if (state == 4'(p)) cycles <= WIDTH'(phase_timer);
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) recorded <= 1'b0;
      else if (state == 4'(p)) recorded <= 1'b1;
    end
    assign phase_cycles[p] = recorded ? 20'(cycles) : '0;
  end
  assign phase_cycles[0] = '0;

  // ---------------------------------------------------------------- sequencer
  logic [2:0]   fail_bit_next;
  logic [N-1:0] aligned;
  logic         timed_out;

  always_comb begin
    fail_bit_next = '0;
    for (int i = N - 1; i >= 0; i--) if (missed[i]) fail_bit_next = 3'(i);
  end

  // Results are valid only in the train_end cycle, so they are taken there
  assign sweep_sample  = result && (state == PHASE_CENTRE_55 || state == PHASE_CENTRE_PRBS);
  assign sweep_row_end = sweep_sample && (column_result == 8'(TOP_CODE));
  assign track_sample  = result && (state == PHASE_RECENTRE);
  assign track_row_end = track_sample && (column_result == 8'(TRACK_POINTS - 1));
  always_comb begin
    for (int i = 0; i < N; i++)
      align_set[i] = result && (state == PHASE_ALIGN) && !aligned[i] && prbs_clean[i]
                  && (words == 5'(TRAIN));
  end

  assign timed_out = (state != PHASE_IDLE) && (phase_timer >= phase_limit(phase_t'(state)));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state             <= PHASE_IDLE;
      step              <= '0;
      phase_timer       <= '0;
      interval_timer    <= '0;
      retrim_wait       <= '0;
      engine_go         <= 1'b0;
      mode_set          <= 1'b0;
      engine_stop       <= 1'b0;
      engine_write      <= 1'b0;
      engine_user       <= 1'b0;
      engine_join       <= 1'b0;
      engine_points     <= '0;
      engine_bursts     <= '0;
      engine_period     <= '0;
      engine_pattern    <= '0;
      cal_start         <= 1'b0;
      cal_retrim        <= 1'b0;
      zq_start_long     <= 1'b0;
      zq_start_short    <= 1'b0;
      done              <= 1'b0;
      train_fail        <= 1'b0;
      zq_fail           <= 1'b0;
      timeout           <= 1'b0;
      fail_phase        <= '0;
      fail_bit          <= '0;
      sweeping          <= 1'b0;
      sweep_reference   <= 1'b0;
      sweep_code        <= '0;
      sweep_line        <= '0;
      sweep_all         <= 1'b1;
      sweep_vref        <= '0;
      vref_trained      <= 7'd36;
      gate_slot_trained <= '0;
      row_apply         <= '0;
      column_apply      <= '0;
      row_result        <= '0;
      column_result     <= '0;
      sweep_clear       <= 1'b0;
      sweep_decide      <= 1'b0;
      sweep_mask        <= '1;
      select            <= '0;
      use_parity        <= 1'b0;
      track_clear       <= 1'b0;
      track_decide      <= 1'b0;
      search_clear      <= 1'b0;
      gate_clear        <= 1'b0;
      aligned           <= '0;
    end else begin
      engine_go      <= 1'b0;
      mode_set       <= 1'b0;
      cal_start      <= 1'b0;
      cal_retrim     <= 1'b0;
      zq_start_long  <= 1'b0;
      zq_start_short <= 1'b0;
      sweep_clear    <= 1'b0;
      sweep_decide   <= 1'b0;
      track_clear    <= 1'b0;
      track_decide   <= 1'b0;
      search_clear   <= 1'b0;
      gate_clear     <= 1'b0;

      // Grid: apply side and result side
      if (apply) begin
        if (column_apply == column_last) begin
          column_apply <= '0;
          row_apply    <= row_apply + 1'b1;
        end else column_apply <= column_apply + 1'b1;
      end
      if (result) begin
        if (column_result == column_last) begin
          column_result <= '0;
          row_result    <= row_result + 1'b1;
        end else column_result <= column_result + 1'b1;
      end

      // Centring and re-centring: each bit's row decided after its last point, then the next bit
      if (sweep_row_end) begin
        sweep_decide <= 1'b1;
        sweep_clear  <= 1'b1;
      end
      if (track_row_end) begin
        track_decide <= 1'b1;
        track_clear  <= 1'b1;
      end
      if (sweep_decide || track_decide) select <= select_next;

      // Codes applied for the next train; the lines leave their trained codes with the first
      if (apply) begin
        if (state != PHASE_GATE && state != PHASE_ALIGN && state != PHASE_IDLE) sweeping <= 1'b1;
        case (state)
          PHASE_REFERENCE, PHASE_SCAN: begin
            sweep_code <= (column_apply == '0) ? 8'd0 : 8'((column_apply - 8'd1) << 2);
            sweep_vref <= (state == PHASE_SCAN) ? scan_reference : row_apply;
          end
          PHASE_CENTRE_55, PHASE_CENTRE_PRBS: sweep_code <= column_apply;
          PHASE_RECENTRE: begin
            sweep_code <= probe_code;
            sweep_line <= row_apply[2:0];
          end
          default: ;
        endcase
      end

      // Word alignment found per bit
      if (state == PHASE_ALIGN && step == 2'd0) aligned <= '0;
      else aligned <= aligned | align_set;

      // Maintenance interval
      if (state == PHASE_IDLE && done && interval_timer != 20'hFFFFF) interval_timer <= interval_timer + 1'b1;

      if (state != PHASE_IDLE) phase_timer <= phase_timer + 1'b1;

      // Phase time-out
      if (timed_out) begin
        timeout     <= 1'b1;
        train_fail  <= 1'b1;
        fail_phase  <= state;
        engine_stop <= 1'b1;
        done        <= 1'b0;
        state       <= PHASE_IDLE;
        step        <= 2'd3;
      end else case (state)
        PHASE_IDLE: begin
          phase_timer <= '0;
          if (step == 2'd3) begin
            // after a time-out: wait for the reads in flight, then the line codes go back
            if (!engine_run || in_flight == '0) begin
              sweeping        <= 1'b0;
              sweep_reference <= 1'b0;
              step            <= '0;
            end
          end else if (start_training && !engine_run) begin
            done       <= 1'b0;
            train_fail <= 1'b0;
            zq_fail    <= 1'b0;
            timeout    <= 1'b0;
            fail_phase <= '0;
            fail_bit   <= '0;
            mode_set   <= 1'b1;
            state      <= PHASE_DELAY_CAL;
            step       <= '0;
          end else if (done && !engine_run && (maintain_now ||
                       (maintain_enable && interval_timer >= maintain_interval))) begin
            interval_timer <= '0;
            state          <= PHASE_SHORT_ZQ;
            step           <= '0;
          end else if (scan_start && !engine_run) begin
            state <= PHASE_SCAN;
            step  <= '0;
          end else if (traffic_start && !engine_run) begin
            engine_go      <= 1'b1;
            engine_stop    <= 1'b0;
            engine_write   <= traffic_write;
            engine_user    <= 1'b1;
            engine_join    <= (traffic_gap == '0) && !traffic_write;
            engine_points  <= (traffic_trains == '0) ? 12'd1 : 12'(traffic_trains);
            engine_bursts  <= (traffic_bursts == '0) ? 5'd1 : traffic_bursts;
            engine_period  <= ((traffic_bursts == '0) ? 6'd1 : 6'(traffic_bursts)) + 6'(traffic_gap);
            engine_pattern <= traffic_pattern;
          end
        end

        PHASE_DELAY_CAL, PHASE_RETRIM: begin
          case (step)
            2'd0: begin
              if (state == PHASE_DELAY_CAL) cal_start <= 1'b1;
              else cal_retrim <= 1'b1;
              step <= 2'd1;
            end
            2'd1: begin
              retrim_wait <= WAIT_BITS'(RETRIM_WAIT);
              step        <= 2'd2;
            end
            default: if (!cal_busy && !cal_start && !cal_retrim) begin
              // a re-trim's last step may move the trim as dly_cal finishes
              if (state == PHASE_RETRIM && retrim_wait != '0) retrim_wait <= retrim_wait - 1'b1;
              else begin
                phase_timer <= '0;
                step <= '0;
                if (cal_fail || !cal_done) begin
                  train_fail <= 1'b1;
                  fail_phase <= state;
                  done       <= 1'b0;
                  state      <= PHASE_IDLE;
                end else state <= (state == PHASE_DELAY_CAL) ? PHASE_LONG_ZQ : PHASE_RECENTRE;
              end
            end
          endcase
        end

        PHASE_LONG_ZQ, PHASE_SHORT_ZQ: begin
          case (step)
            2'd0: begin
              if (state == PHASE_LONG_ZQ) zq_start_long <= 1'b1;
              else zq_start_short <= 1'b1;
              step <= 2'd1;
            end
            2'd1: step <= 2'd2;
            default: if (!zq_busy) begin
              phase_timer <= '0;
              step <= '0;
              if (zq_fail_in || !zq_done) begin
                zq_fail    <= 1'b1;
                fail_phase <= state;
                done       <= 1'b0;
                state      <= PHASE_IDLE;
              end else state <= (state == PHASE_LONG_ZQ) ? PHASE_GATE : PHASE_RETRIM;
            end
          endcase
        end

        PHASE_GATE, PHASE_REFERENCE, PHASE_CENTRE_55, PHASE_CENTRE_PRBS, PHASE_ALIGN,
        PHASE_RECENTRE, PHASE_SCAN: begin
          case (step)
            2'd0: begin
              engine_go      <= 1'b1;
              engine_stop    <= 1'b0;
              engine_write   <= 1'b0;
              engine_user    <= 1'b0;
              engine_join    <= 1'b0;
              engine_bursts  <= 5'(TRAIN);
              engine_period  <= 6'(PERIOD);
              engine_pattern <= PATTERN_PRBS;
              row_apply      <= '0;
              column_apply   <= '0;
              row_result     <= '0;
              column_result  <= '0;
              sweep_vref     <= vref_trained;
              sweep_all      <= (state != PHASE_RECENTRE);
              sweep_reference <= (state == PHASE_REFERENCE || state == PHASE_SCAN);
              case (state)
                PHASE_GATE: begin
                  engine_points  <= 12'(GATE_SLOTS);
                  engine_bursts  <= 5'd2;
                  engine_period  <= 6'(GATE_PERIOD);
                  engine_pattern <= PATTERN_55;
                  gate_clear     <= 1'b1;
                end
                PHASE_REFERENCE: begin
                  engine_points <= 12'((VREF_TOP + 1) * REF_COLUMNS);
                  search_clear  <= 1'b1;
                end
                PHASE_CENTRE_55, PHASE_CENTRE_PRBS: begin
                  // every bit in training; after a re-centring, the bits it missed or lost
                  engine_points  <= 12'(sweep_count) * 12'(TOP_CODE + 1);
                  if (state == PHASE_CENTRE_55) engine_pattern <= PATTERN_55;
                  sweep_clear    <= 1'b1;
                  use_parity     <= (state == PHASE_CENTRE_55);
                  select         <= sweep_first;
                end
                PHASE_ALIGN:    engine_points <= 12'(ALIGN_TRIALS);
                PHASE_RECENTRE: begin
                  engine_points <= 12'(N * TRACK_POINTS);
                  track_clear   <= 1'b1;
                  sweep_mask    <= '1;
                  select        <= '0;
                end
                default: engine_points <= 12'(REF_COLUMNS);
              endcase
              step <= 2'd1;
            end
            2'd1: begin
              if (state == PHASE_GATE && gate_finished) engine_stop <= 1'b1;
              if (engine_done) step <= 2'd2;
            end
            2'd2: if (!reference_busy && !centre_pending) step <= 2'd3;   // decisions settle
            default: begin
              logic failed, reacquire;
              logic [2:0] bit_index;
              failed    = 1'b0;
              reacquire = 1'b0;
              bit_index = '0;
              case (state)
                PHASE_GATE: begin
                  if (gate_found) gate_slot_trained <= gate_open;
                  else failed = 1'b1;
                end
                PHASE_REFERENCE: begin
                  if (reference_found) vref_trained <= reference_code;
                  else begin
                    failed    = 1'b1;
                    bit_index = reference_fail_bit;
                  end
                end
                PHASE_CENTRE_55, PHASE_CENTRE_PRBS, PHASE_RECENTRE, PHASE_ALIGN: begin
                  if (state == PHASE_ALIGN) begin
                    for (int i = N - 1; i >= 0; i--)
                      if (!aligned[i]) begin
                        failed    = 1'b1;
                        bit_index = 3'(i);
                      end
                  end else if (state == PHASE_RECENTRE && (missed != '0 || lost != '0)) begin
                    // an edge moved past the probe span: find the windows again
                    reacquire = 1'b1;
                  end else if (missed != '0) begin
                    failed    = 1'b1;
                    bit_index = fail_bit_next;
                  end
                end
                default: ;
              endcase
              sweeping        <= 1'b0;
              sweep_reference <= 1'b0;
              phase_timer <= '0;
              step        <= '0;
              if (failed) begin
                train_fail <= 1'b1;
                fail_phase <= state;
                fail_bit   <= bit_index;
                done       <= 1'b0;
                state      <= PHASE_IDLE;
              end else begin
                case (state)
                  PHASE_GATE:        state <= PHASE_REFERENCE;
                  PHASE_REFERENCE: begin
                    sweep_mask <= '1;
                    state      <= PHASE_CENTRE_55;
                  end
                  PHASE_CENTRE_55: begin
                    sweep_mask <= '1;
                    state      <= PHASE_CENTRE_PRBS;
                  end
                  PHASE_CENTRE_PRBS: state <= PHASE_ALIGN;
                  PHASE_ALIGN: begin
                    done  <= 1'b1;
                    state <= PHASE_IDLE;
                  end
                  PHASE_RECENTRE: begin
                    sweep_mask <= missed | lost;
                    state      <= reacquire ? PHASE_CENTRE_PRBS : PHASE_IDLE;
                  end
                  default: state <= PHASE_IDLE;
                endcase
              end
            end
          endcase
        end

        default: state <= PHASE_IDLE;
      endcase
    end
  end

  assign phase = state;
  assign busy  = (state != PHASE_IDLE);

endmodule
