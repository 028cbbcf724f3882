// Receive gearbox of one DQ: rx_clk to clk2x through a four-entry FIFO, then 8:16 with slip and offset.
// The write pointer crosses in Gray code through two flops, and both pointers are held at zero while the
// gate is shut, as div2 is. The first byte after the gate opens ends with the read preamble's toggle; it
// only fills the history, so every burst starts on a word boundary and a slipped bit 0 is the toggle's fall
// sample. Bytes leave every DQ's FIFO in step and pair into raw words; the aligned word starts
// 2 * offset + slip bits before the newest raw word, so the slip pairs the fall bit of strobe cycle j with
// the rise bit of cycle j + 1.
`timescale 1ps / 1ps

module rx_gearbox (
  input  logic        rx_clk,
  input  logic [7:0]  rx_des,
  input  logic        clk2x,
  input  logic        rst_n,
  input  logic        gate,          // clk2x domain
  input  logic        pop,           // take one byte (only while ready on every DQ)
  input  logic        slip,          // quasi-static, changed between bursts
  input  logic [2:0]  offset,
  output logic        ready,
  output logic        word_toggle,   // flips with each new word, in the same clk2x edge
  output logic [15:0] raw_word,
  output logic [15:0] aligned_word
);

  logic [7:0]  entry [4];
  logic [2:0]  write_binary, write_gray;
  logic [2:0]  read_binary, read_gray;
  logic [2:0]  write_gray_meta, write_gray_sync;
  logic        write_clear_n;
  logic        half;
  logic        primed;        // the preamble's byte has been taken
  logic [7:0]  first_byte;

  function automatic logic [2:0] to_gray(input logic [2:0] value);
    return value ^ (value >> 1);
  endfunction

  // Write side: rx_clk is held low while the gate is shut, so the clear never meets an edge
  assign write_clear_n = rst_n & gate;

  always_ff @(posedge rx_clk or negedge write_clear_n) begin
    if (!write_clear_n) begin
      write_binary <= '0;
      write_gray   <= '0;
    end else begin
      entry[write_binary[1:0]] <= rx_des;
      write_binary <= write_binary + 1'b1;
      write_gray   <= to_gray(write_binary + 1'b1);
    end
  end

  // Read side
  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      read_binary     <= '0;
      read_gray       <= '0;
    end else if (!gate) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      read_binary     <= '0;
      read_gray       <= '0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      if (pop) begin
        read_binary <= read_binary + 1'b1;
        read_gray   <= to_gray(read_binary + 1'b1);
      end
    end
  end

  assign ready = (read_gray != write_gray_sync);

  // 8:16
  always_ff @(posedge clk2x or negedge rst_n) begin
    if (!rst_n) begin
      half         <= 1'b0;
      primed       <= 1'b0;
      first_byte   <= '0;
      raw_word     <= '1;
      aligned_word <= '1;
      word_toggle  <= 1'b0;
    end else begin
      if (!gate) begin
        half   <= 1'b0;
        primed <= 1'b0;
      end else if (pop && !primed) begin
        primed   <= 1'b1;
        raw_word <= {entry[read_binary[1:0]], raw_word[15:8]};
      end else if (pop) begin
        half <= ~half;
        if (!half) first_byte <= entry[read_binary[1:0]];
        else begin
          logic [31:0] pair;
          pair         = {entry[read_binary[1:0]], first_byte, raw_word};
          raw_word     <= pair[31:16];
          aligned_word <= pair[5'(16 - {offset, slip}) +: 16];
          word_toggle  <= ~word_toggle;
        end
      end
    end
  end

endmodule
