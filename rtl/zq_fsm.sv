// ZQ calibration of the POD leg codes against the 240 ohm resistor on the ZQ pad.
// A long calibration runs two six-trial successive-approximation searches with the half-step finger on:
// the pull-up replica against the resistor, then the pull-down replica against a second pull-up replica at
// the found code, sensed by the same comparator input so that its offset cancels. Each search keeps the
// last weak code plus one, the code nearest the target, and a search whose trials all went one way has
// pinned its code, sets fail and restores the codes held before. A short calibration moves each code at
// most one step; zq_comp runs on clk / 8, so every trial waits for a decision taken after its code settled.
`timescale 1ps / 1ps

module zq_fsm #(
  parameter int SETTLE = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start_long,
  input  logic       start_short,
  input  logic       comp,
  output logic       sense_pd,
  output logic [5:0] pu_code,
  output logic [5:0] pd_code,
  output logic       half,
  output logic       busy,
  output logic       done,
  output logic       fail
);

  // zq_comp decides once in DECIDE clk cycles. A short trial starts within a step or two of the
  // threshold and settles fast, but it must still wait for one decision taken after its code was set.
  localparam int DECIDE = 8;
  localparam int SHORT_SETTLE = (DECIDE + 6 < SETTLE) ? DECIDE + 6 : SETTLE;
  localparam int COUNT_BITS = $clog2(SETTLE + 1);
  localparam logic [5:0] CODE_MAX = 6'd63;
  localparam logic [5:0] CODE_RESET = 6'd32;

  typedef enum logic [2:0] {
    IDLE,
    LONG_PU,      // search of the pull-up code against the resistor
    LONG_PD,      // search of the pull-down code against the pull-up replica
    SHORT_PU_UP,  // short: is the pull-up weak at its code with the half finger?
    SHORT_PU_DN,  // short: is it still strong one code lower?
    SHORT_PD_UP,
    SHORT_PD_DN
  } state_t;

  state_t state;
  logic [COUNT_BITS-1:0] count;
  logic [5:0] mask, result;
  logic [5:0] pu_kept, pd_kept, pu_before, pd_before;
  logic [5:0] trial;
  logic comp_meta, comp_sync;
  logic sample, is_weak, short_trial;

  // Comparator decision synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      comp_meta <= 1'b0;
      comp_sync <= 1'b0;
    end else begin
      comp_meta <= comp;
      comp_sync <= comp_meta;
    end
  end

  // A pull-up is weak when the pad stays below VDDQ/2; a pull-down when the shared node stays above it
  assign is_weak = sense_pd ? comp_sync : !comp_sync;
  assign short_trial = (state == SHORT_PU_UP) || (state == SHORT_PU_DN) ||
                       (state == SHORT_PD_UP) || (state == SHORT_PD_DN);
  assign sample = short_trial ? (count == COUNT_BITS'(SHORT_SETTLE - 1))
                              : (count == COUNT_BITS'(SETTLE - 1));

  // Trial code of the leg under search
  always_comb begin
    case (state)
      LONG_PU, LONG_PD: trial = result | mask;
      SHORT_PU_UP:      trial = pu_kept;
      SHORT_PU_DN:      trial = pu_kept - 6'd1;
      SHORT_PD_UP:      trial = pd_kept;
      SHORT_PD_DN:      trial = pd_kept - 6'd1;
      default:          trial = 6'd0;
    endcase
  end

  always_comb begin
    pu_code = pu_kept;
    pd_code = pd_kept;
    if (state == LONG_PU || state == SHORT_PU_UP || state == SHORT_PU_DN) pu_code = trial;
    if (state == LONG_PD || state == SHORT_PD_UP || state == SHORT_PD_DN) pd_code = trial;
  end

  assign sense_pd = (state == LONG_PD) || (state == SHORT_PD_UP) || (state == SHORT_PD_DN);
  assign half = (state != IDLE);
  assign busy = (state != IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      count     <= '0;
      mask      <= 6'd0;
      result    <= 6'd0;
      pu_kept   <= CODE_RESET;
      pd_kept   <= CODE_RESET;
      pu_before <= CODE_RESET;
      pd_before <= CODE_RESET;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else begin
      count <= sample ? '0 : count + 1'b1;

      case (state)
        IDLE: begin
          count <= '0;
          if (start_long) begin
            state     <= LONG_PU;
            mask      <= 6'b100000;
            result    <= 6'd0;
            pu_before <= pu_kept;
            pd_before <= pd_kept;
            done      <= 1'b0;
            fail      <= 1'b0;
          end else if (start_short) begin
            state     <= SHORT_PU_UP;
            pu_before <= pu_kept;
            pd_before <= pd_kept;
            done      <= 1'b0;
            fail      <= 1'b0;
          end
        end

        // Successive approximation: keep a trial bit while the leg is still weak
        LONG_PU, LONG_PD: if (sample) begin
          if (mask != 6'd1) begin
            if (is_weak) result <= result | mask;
            mask <= mask >> 1;
          end else begin
            mask   <= 6'b100000;
            result <= 6'd0;
            if ((is_weak && (result | mask) == CODE_MAX) || (!is_weak && result == 6'd0)) begin
              // every trial went the same way: the code is pinned at an end
              pu_kept <= pu_before;
              pd_kept <= pd_before;
              fail    <= 1'b1;
              done    <= 1'b1;
              state   <= IDLE;
            end else if (state == LONG_PU) begin
              pu_kept <= (is_weak ? (result | mask) : result) + 6'd1;
              state   <= LONG_PD;
            end else begin
              pd_kept <= (is_weak ? (result | mask) : result) + 6'd1;
              done    <= 1'b1;
              state   <= IDLE;
            end
          end
        end

        // Tracking: one step up when is_weak at the kept code, else one step down when strong below it
        SHORT_PU_UP, SHORT_PD_UP: if (sample) begin
          if (is_weak) begin
            if (trial == CODE_MAX) begin
              pu_kept <= pu_before;
              pd_kept <= pd_before;
              fail    <= 1'b1;
              done    <= 1'b1;
              state   <= IDLE;
            end else begin
              if (state == SHORT_PU_UP) begin
                pu_kept <= trial + 6'd1;
                state   <= SHORT_PD_UP;
              end else begin
                pd_kept <= trial + 6'd1;
                done    <= 1'b1;
                state   <= IDLE;
              end
            end
          end else if (trial == 6'd0) begin
            // nothing below code 0 to try: the code is pinned at the bottom
            pu_kept <= pu_before;
            pd_kept <= pd_before;
            fail    <= 1'b1;
            done    <= 1'b1;
            state   <= IDLE;
          end else if (state == SHORT_PU_UP) begin
            state <= SHORT_PU_DN;
          end else begin
            state <= SHORT_PD_DN;
          end
        end

        SHORT_PU_DN, SHORT_PD_DN: if (sample) begin
          if (state == SHORT_PU_DN) begin
            if (!is_weak) pu_kept <= trial;
            state <= SHORT_PD_UP;
          end else begin
            if (!is_weak) pd_kept <= trial;
            done  <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
