// Pass and fail windows of one sweep, taken point by point in rising code order. A window is a run of
// equal results (a pass run also ends where the data's parity changes), and it is whole only when other
// runs precede and follow it, so a run touching code 0 or 160 is never whole. The sweep keeps the lowest
// whole pass window at least min_width wide, the widest whole pass window (the lower on a tie) and the
// lowest whole fail window with the parity of the pass runs beside it, and the longest pass run of any kind.
`timescale 1ps / 1ps

module window_track #(
  parameter int BITS = 8
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            clear,
  input  logic            sample,
  input  logic [BITS-1:0] code,
  input  logic            pass,
  input  logic            parity,
  input  logic [BITS-1:0] step,        // codes between points
  input  logic [BITS-1:0] min_width,
  output logic            lowest_found,
  output logic [BITS-1:0] lowest_start, lowest_end,
  output logic            lowest_parity,
  output logic            widest_found,
  output logic [BITS-1:0] widest_start, widest_end,
  output logic [BITS-1:0] widest_width,
  output logic            fail_found,
  output logic [BITS-1:0] fail_start, fail_end,
  output logic [BITS-1:0] fail_width,
  output logic            parity_below, parity_above,
  output logic            all_pass,      // every point so far passed
  output logic [BITS-1:0] longest_pass   // longest pass run so far, clipped runs included
);

  typedef struct packed {
    logic            started;
    logic            run_pass;
    logic            run_parity;
    logic            run_whole_start;
    logic [BITS-1:0] run_start;
    logic [BITS-1:0] last_code;
    logic            last_pass_parity;
    logic            lowest_found;
    logic [BITS-1:0] lowest_start;
    logic [BITS-1:0] lowest_end;
    logic            lowest_parity;
    logic            widest_found;
    logic [BITS-1:0] widest_start;
    logic [BITS-1:0] widest_end;
    logic [BITS-1:0] widest_width;
    logic            fail_found;
    logic [BITS-1:0] fail_start;
    logic [BITS-1:0] fail_end;
    logic [BITS-1:0] fail_width;
    logic            parity_below;
    logic            parity_above;
    logic [BITS-1:0] longest_width;
  } track_t;

  track_t now, next;
  logic            boundary;
  logic [BITS-1:0] run_width;

  assign boundary  = (pass != now.run_pass) || (pass && parity != now.run_parity);
  assign run_width = now.last_code - now.run_start + step;

  always_comb begin
    next = now;
    if (sample) begin
      next.last_code = code;
      if (!now.started || boundary) begin
        // Close the run before this point; it is whole if it did not start the sweep
        if (now.started && now.run_whole_start) begin
          if (now.run_pass) begin
            if (!now.lowest_found && run_width >= min_width) begin
              next.lowest_found  = 1'b1;
              next.lowest_start  = now.run_start;
              next.lowest_end    = now.last_code;
              next.lowest_parity = now.run_parity;
            end
            if (!now.widest_found || run_width > now.widest_width) begin
              next.widest_found = 1'b1;
              next.widest_start = now.run_start;
              next.widest_end   = now.last_code;
              next.widest_width = run_width;
            end
          end else if (!now.fail_found) begin
            // a fail run closes only at a passing point
            next.fail_found   = 1'b1;
            next.fail_start   = now.run_start;
            next.fail_end     = now.last_code;
            next.fail_width   = run_width;
            next.parity_below = now.last_pass_parity;
            next.parity_above = parity;
          end
        end
        if (now.started && now.run_pass) begin
          next.last_pass_parity = now.run_parity;
          if (run_width > now.longest_width) next.longest_width = run_width;
        end
        next.run_whole_start = now.started;
        next.started         = 1'b1;
        next.run_pass        = pass;
        next.run_parity      = parity;
        next.run_start       = code;
      end
      // the run that reaches the last point is clipped, so it never closes
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) now <= '0;
    else if (clear) now <= '0;
    else now <= next;
  end

  assign lowest_found  = now.lowest_found;
  assign lowest_start  = now.lowest_start;
  assign lowest_end    = now.lowest_end;
  assign lowest_parity = now.lowest_parity;
  assign widest_found  = now.widest_found;
  assign widest_start  = now.widest_start;
  assign widest_end    = now.widest_end;
  assign widest_width  = now.widest_width;
  assign fail_found    = now.fail_found;
  assign fail_start    = now.fail_start;
  assign fail_end      = now.fail_end;
  assign fail_width    = now.fail_width;
  assign parity_below  = now.parity_below;
  assign parity_above  = now.parity_above;
  assign all_pass      = now.started && now.run_pass && !now.run_whole_start;
  assign longest_pass  = (now.started && now.run_pass && run_width > now.longest_width) ? run_width
                                                                                       : now.longest_width;

endmodule
