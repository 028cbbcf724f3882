// Shared constants, phase numbers and PRBS7 helpers of the Dapod byte logic.
`timescale 1ps / 1ps

package dapod_pkg;

  localparam int TOP_CODE  = 160;   // delay line codes 0..160
  localparam int VREF_TOP  = 73;    // reference codes 0..73

  // Sequencer phases, as reported in the status register
  typedef enum logic [3:0] {
    PHASE_IDLE        = 4'd0,
    PHASE_DELAY_CAL   = 4'd1,
    PHASE_LONG_ZQ     = 4'd2,
    PHASE_GATE        = 4'd3,
    PHASE_REFERENCE   = 4'd4,
    PHASE_CENTRE_55   = 4'd5,
    PHASE_CENTRE_PRBS = 4'd6,
    PHASE_ALIGN       = 4'd7,
    PHASE_SHORT_ZQ    = 4'd8,
    PHASE_RETRIM      = 4'd9,
    PHASE_RECENTRE    = 4'd10,
    PHASE_SCAN        = 4'd11
  } phase_t;

  localparam int PHASES = 12;

  // Time-outs: twice each phase's budget in clk cycles
  function automatic logic [19:0] phase_limit(input phase_t which);
    case (which)
      PHASE_DELAY_CAL:   return 20'd7650;    // (64 trims + 161 codes) x 17
      PHASE_LONG_ZQ:     return 20'd896;     // 2 x 7 steps x 32
      PHASE_GATE:        return 20'd5120;    // 64 slots x 40
      PHASE_REFERENCE:   return 20'd72000;   // 74 references x 40 delay points x 12
      PHASE_CENTRE_55:   return 20'd30800;   // 8 bits x 160 codes x 12, the bits in turn
      PHASE_CENTRE_PRBS: return 20'd30800;
      PHASE_ALIGN:       return 20'd384;     // 16 offsets x 12, one a train
      PHASE_SHORT_ZQ:    return 20'd128;     // 64
      PHASE_RETRIM:      return 20'd80;      // two trim steps of 17
      PHASE_RECENTRE:    return 20'd6600;    // 8 bits x 34 probes x 12, the bits in turn, and the last train
      PHASE_SCAN:        return 20'd1008;    // 42 points x 12
      default:           return 20'hFFFFF;
    endcase
  endfunction

  // Read patterns of the DRAM
  localparam logic [1:0] PATTERN_55     = 2'd0;
  localparam logic [1:0] PATTERN_PRBS   = 2'd1;
  localparam logic [1:0] PATTERN_STORED = 2'd2;

  // Mode-register write to the DRAM: cmd_read and cmd_write together, the mode on cmd_pattern; bit 0 selects
  // the two-clock read preamble with one toggle, the only preamble the receive path frames
  localparam logic [1:0] MODE_PREAMBLE_TWO = 2'd1;

  // PRBS7, x^7 + x^6 + 1: each new bit is the XOR of the bits six and seven back,
  // and the newest bit sits in state[0]
  function automatic logic [6:0] prbs7_step(input logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  // Sixteen bits from a state, the first in bit 0, and the state after them
  function automatic logic [22:0] prbs7_word(input logic [6:0] state);
    logic [15:0] bits;
    logic [6:0]  next;
    next = state;
    for (int n = 0; n < 16; n++) begin
      next    = prbs7_step(next);
      bits[n] = next[0];
    end
    return {next, bits};
  endfunction

  // The state after a number of steps
  function automatic logic [6:0] prbs7_advance(input logic [6:0] state, input int steps);
    logic [6:0] moved;
    moved = state;
    for (int n = 0; n < steps; n++) moved = prbs7_step(moved);
    return moved;
  endfunction

  // The polynomial is primitive, so every nonzero state lies on the one sequence of 127: each DQ's DRAM
  // generator runs DQ0's sequence a fixed number of steps ahead, and the logic follows DQ0's alone
  localparam logic [6:0] PRBS7_SEED = 7'h7F;    // DQ0's generator at its reset

  // A number of steps as a linear map: the state moved from each single bit, bit b's in bits 7b + 6 .. 7b
  function automatic logic [48:0] prbs7_columns(input int steps);
    logic [48:0] columns;
    for (int b = 0; b < 7; b++) columns[7 * b +: 7] = prbs7_advance(7'(1 << b), steps);
    return columns;
  endfunction

  // Steps from DQ0's seed to a DQ's seed
  function automatic int prbs7_phase(input logic [6:0] seed);
    logic [6:0] state;
    state = PRBS7_SEED;
    for (int n = 0; n < 127; n++) begin
      if (state == seed) return n;
      state = prbs7_step(state);
    end
    return -1;
  endfunction

endpackage
