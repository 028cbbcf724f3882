// Module test of rx_gearbox: a known bit stream through the FIFO and 8:16, every slip and some offsets.
// The first byte after the gate opens stands for the read preamble's toggle and only fills the history.
`timescale 1ps / 1ps

module rx_gearbox_tb;

  logic        rx_clk = 0, clk2x = 0, rst_n = 1, gate = 1, slip = 0;
  logic [2:0]  offset = 0;
  logic [7:0]  rx_des = 0;
  logic        ready, word_toggle;
  logic [15:0] raw_word, aligned_word;
  logic        toggle_seen = 0;

  rx_gearbox dut (.rx_clk, .rx_des, .clk2x, .rst_n, .gate, .pop(ready), .slip, .offset, .ready, .word_toggle,
                  .raw_word, .aligned_word);

  always #2500 clk2x = ~clk2x;

  // Stream: an LFSR other than the logic's own PRBS7
  bit stream [0:1023];
  initial begin
    logic [9:0] state;
    state = 10'h2A5;
    for (int n = 0; n < 1024; n++) begin
      state = {state[8:0], state[9] ^ state[6]};
      stream[n] = state[0];
    end
  end

  int failures = 0;

  task automatic check(input bit slipped, input int shift);
    int words = 0, errors = 0, byte_index = 0;
    logic [15:0] seen [0:15];
    // reset and gate fall after time 0 so that the asynchronous clears see an edge
    #1 rst_n = 0;
    gate = 0;
    toggle_seen = 0;
    slip = slipped;
    offset = 3'(shift);
    #20000 rst_n = 1;
    #10000 gate = 1;
    // bytes at a strobe phase unrelated to clk2x
    fork
      begin
        #1370;
        repeat (24) begin
          for (int k = 0; k < 8; k++) rx_des[k] = stream[8 * byte_index + k];
          byte_index++;
          #20 rx_clk = 1;
          #2480 rx_clk = 0;
          #2500;
        end
      end
      begin
        repeat (80) begin
          @(posedge clk2x);
          #1;
          if (word_toggle != toggle_seen) begin
            toggle_seen = word_toggle;
            if (words < 16) seen[words] = aligned_word;
            words++;
          end
        end
      end
    join
    // word j holds stream bits 8 + 16 j - (2 offset + slip) onwards; the first word reaches into the
    // preamble byte, and the last byte has no partner
    for (int j = 0; j < 11; j++)
      for (int k = 0; k < 16; k++)
        if (seen[j][k] !== stream[8 + 16 * j - (2 * shift + slipped) + k]) errors++;
    $display("%s slip %0d offset %0d: %0d words, %0d bit errors", (errors == 0 && words == 11) ? "PASS" : "FAIL",
             slipped, shift, words, errors);
    if (errors != 0 || words != 11) failures++;
    gate = 1;
    #20000;
  endtask

  initial begin
    check(0, 0);
    check(1, 0);
    check(0, 1);
    check(1, 1);
    check(1, 3);
    $display("rx_gearbox failures = %0d", failures);
    $finish;
  end

endmodule
