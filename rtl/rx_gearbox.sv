// Receive gearbox of one DQ: rx_clk to clk2x through a four-entry FIFO, then 8:16 with slip and offset.
// The write pointer crosses in Gray code through two flops. Both pointers are reset by rst_n alone, so the
// FIFO drains on its own pointers across bursts and gate closings; rx_clk rises only while the gate is open.
// rx_framer tells each byte's part in its train: a train's first byte ends with the read preamble's toggle
// and only fills the history, and the bytes after it pair into raw words, so a slipped bit 0 is the toggle's
// fall sample. The aligned word starts 2 * offset + slip bits before the newest raw word, so the slip pairs
// the fall bit of strobe cycle j with the rise bit of cycle j + 1.
`timescale 1ps / 1ps

module rx_gearbox (
  input  logic        rx_clk,
  input  logic [7:0]  rx_des,
  input  logic        clk2x,
  input  logic        rst_n,
  input  logic        pop,           // take one byte (only while ready on every DQ)
  input  logic        history,       // the byte taken is a train's first
  input  logic        second,        // the byte taken completes a word
  input  logic        flush,         // drop the oldest byte, if one is held
  input  logic        slip,          // quasi-static, changed between bursts
  input  logic [2:0]  offset,
  output logic        ready,
  output logic [15:0] raw_word,
  output logic [15:0] aligned_word
);

  logic [7:0]  entry [4];
  logic [2:0]  write_binary, write_gray;
  logic [2:0]  read_binary, read_gray;
  logic [2:0]  write_gray_meta, write_gray_sync;
  logic [7:0]  first_byte;
  logic        advance;

  function automatic logic [2:0] to_gray(input logic [2:0] value);
    return value ^ (value >> 1);
  endfunction

  // Write side
  always_ff @(posedge rx_clk or negedge rst_n) begin
    if (!rst_n) begin
      write_binary <= '0;
      write_gray   <= '0;
    end else begin
      entry[write_binary[1:0]] <= rx_des;
      write_binary <= write_binary + 1'b1;
      write_gray   <= to_gray(write_binary + 1'b1);
    end
  end

  // Read side
  assign ready   = (read_gray != write_gray_sync);
  assign advance = pop || (flush && ready);

  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      read_binary     <= '0;
      read_gray       <= '0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      if (advance) begin
        read_binary <= read_binary + 1'b1;
        read_gray   <= to_gray(read_binary + 1'b1);
      end
    end
  end

  // Byte taken: the only path from the FIFO's entries, so the crossing is one entry mux long
  logic [7:0] taken;
  logic       taken_valid, taken_history, taken_second;
  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) begin
      taken_valid   <= 1'b0;
      taken_history <= 1'b0;
      taken_second  <= 1'b0;
    end else begin
      taken_valid   <= pop;
      taken_history <= history;
      taken_second  <= second;
    end
  end
  always_ff @(posedge clk2x) if (pop) taken <= entry[read_binary[1:0]];

  // Shift of the aligned word, taken into clk2x from the quasi-static slip and offset
  logic [4:0] shift;
  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) shift <= 5'd16;
    else shift <= 5'(16 - {offset, slip});
  end

  // 8:16, a cycle after the pop
  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) begin
      first_byte   <= '0;
      raw_word     <= '1;
      aligned_word <= '1;
    end else if (taken_valid) begin
      if (taken_history) raw_word <= {taken, raw_word[15:8]};
      else if (!taken_second) first_byte <= taken;
      else begin
        logic [31:0] pair;
        pair         = {taken, first_byte, raw_word};
        raw_word     <= pair[31:16];
        aligned_word <= pair[shift +: 16];
      end
    end
  end

endmodule
