// Strobe delay calibration against the byte's master line. A long calibration steps the starving-current
// trim down one step at a time from its strongest end (63) to the first low-to-high flip of the 2 UI
// slicer, where the master at code 160 reaches one clock period (the 1 and 3 UI flips are high-to-low).
// At that trim it sweeps the master code up from 0 to the 1 UI flip of the 2 UI slicer and the 1.5 UI
// flip of the 90 degree slicer; codes per UI are twice their difference. A re-trim moves the trim by at
// most one step, holding it at the highest trim where the master still reaches 2 UI.
`timescale 1ps / 1ps

module dly_cal #(
  // clk cycles from a trim or code change to its decision, which reads the slicers through two flops
  // (SETTLE - 1) cycles after the change: 50 ns against dly_bias's 24.4 ns from a one-step change to a
  // quarter step of its settled current at its worst crossing (ss, low R and C, 100 C, 1.71 V), 2.0 times over
  parameter int SETTLE = 6,
  // clk cycles before the first decision of a long calibration, after the jump to trim 63 from wherever
  // the trim was: 143 ns to a quarter step from trim 0 at the same crossing, 2.1 times over
  parameter int START_SETTLE = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       retrim,
  input  logic       hit_2ui,
  input  logic       hit_90,
  output logic [5:0] trim,
  output logic [7:0] master_code,
  output logic       master_en,
  output logic [7:0] code_1ui,
  output logic [7:0] code_1p5ui,
  output logic [8:0] codes_per_ui,
  output logic       busy,
  output logic       done,
  output logic       fail
);

  localparam logic [7:0] TOP_CODE = 8'd160;
  localparam logic [5:0] TRIM_MAX = 6'd63;
  localparam int COUNT_BITS = $clog2((START_SETTLE > SETTLE ? START_SETTLE : SETTLE) + 1);

  typedef enum logic [2:0] {
    IDLE,
    TRIM_STEP,    // long calibration: trim search
    CODE_STEP,    // long calibration: code sweep at the locked trim
    RETRIM_HERE,  // re-trim: decision at the present trim
    RETRIM_UP     // re-trim: decision one step stronger
  } state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] wait_count;
  logic                  seen_low;     // trim search: the 2 UI slicer has read low
  logic                  seen_high;    // code sweep: the 2 UI slicer has read high below 1 UI
  logic                  found_1ui;
  logic                  seen_90;      // code sweep: the 90 degree slicer has read high past 1 UI
  logic                  settled;

  assign settled = (wait_count == '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      wait_count   <= '0;
      trim         <= TRIM_MAX;
      master_code  <= TOP_CODE;
      master_en    <= 1'b0;
      code_1ui     <= '0;
      code_1p5ui   <= '0;
      codes_per_ui <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      seen_low     <= 1'b0;
      seen_high    <= 1'b0;
      found_1ui    <= 1'b0;
      seen_90      <= 1'b0;
    end else if (start) begin
      // a start always begins again from the strongest end, whatever trim was left
      state       <= TRIM_STEP;
      wait_count  <= COUNT_BITS'(START_SETTLE);
      trim        <= TRIM_MAX;
      master_code <= TOP_CODE;
      master_en   <= 1'b1;
      busy        <= 1'b1;
      done        <= 1'b0;
      fail        <= 1'b0;
      seen_low    <= 1'b0;
    end else if (!settled) begin
      wait_count <= wait_count - 1'b1;
    end else begin
      case (state)
        IDLE: begin
          if (retrim && done) begin
            state      <= RETRIM_HERE;
            wait_count <= COUNT_BITS'(SETTLE);
            master_en  <= 1'b1;
            busy       <= 1'b1;
          end
        end

        // Trim search: lock at the first high after a low. A master already past 2 UI at trim 63 would
        // lock at 4 UI; the code sweep fails that only when the line at code 0 then reads past 1 UI.
        TRIM_STEP: begin
          if (seen_low && hit_2ui) begin
            state       <= CODE_STEP;
            wait_count  <= COUNT_BITS'(SETTLE);
            master_code <= '0;
            seen_high   <= 1'b0;
            found_1ui   <= 1'b0;
            seen_90     <= 1'b0;
          end else if (trim == '0) begin
            state     <= IDLE;
            master_en <= 1'b0;
            busy      <= 1'b0;
            fail      <= 1'b1;
          end else begin
            seen_low   <= seen_low | ~hit_2ui;
            trim       <= trim - 1'b1;
            wait_count <= COUNT_BITS'(SETTLE);
          end
        end

        // Code sweep: 1 UI where the 2 UI slicer falls, then 1.5 UI where the 90 degree slicer falls
        CODE_STEP: begin
          if (master_code == '0 && !hit_2ui) begin
            // the line at code 0 is past 1 UI: the lock was not at 2 UI
            state       <= IDLE;
            master_code <= TOP_CODE;
            master_en   <= 1'b0;
            busy        <= 1'b0;
            fail        <= 1'b1;
          end else if (found_1ui && seen_90 && !hit_90) begin
            state        <= IDLE;
            code_1p5ui   <= master_code;
            codes_per_ui <= {master_code - code_1ui, 1'b0};
            master_code  <= TOP_CODE;
            master_en    <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b1;
          end else if (master_code == TOP_CODE) begin
            state     <= IDLE;
            master_en <= 1'b0;
            busy      <= 1'b0;
            fail      <= 1'b1;
          end else begin
            if (!found_1ui) begin
              if (seen_high && !hit_2ui) begin
                found_1ui <= 1'b1;
                code_1ui  <= master_code;
                seen_90   <= hit_90;
              end
              seen_high <= seen_high | hit_2ui;
            end else begin
              seen_90 <= seen_90 | hit_90;
            end
            master_code <= master_code + 1'b1;
            wait_count  <= COUNT_BITS'(SETTLE);
          end
        end

        // Re-trim: a low means the master falls short of 2 UI, so one step weaker;
        // a high is tried one step stronger and kept there only if it still reads high
        RETRIM_HERE: begin
          if (!hit_2ui) begin
            if (trim == '0) begin
              fail <= 1'b1;
              done <= 1'b0;
            end else begin
              trim <= trim - 1'b1;
            end
            state     <= IDLE;
            master_en <= 1'b0;
            busy      <= 1'b0;
          end else if (trim == TRIM_MAX) begin
            state     <= IDLE;
            master_en <= 1'b0;
            busy      <= 1'b0;
            fail      <= 1'b1;
            done      <= 1'b0;
          end else begin
            state      <= RETRIM_UP;
            trim       <= trim + 1'b1;
            wait_count <= COUNT_BITS'(SETTLE);
          end
        end

        RETRIM_UP: begin
          if (!hit_2ui) trim <= trim - 1'b1;
          state     <= IDLE;
          master_en <= 1'b0;
          busy      <= 1'b0;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
