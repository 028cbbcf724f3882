// rx_gearbox framed by rx_framer on the bytes of a file, read as one train of (count - 1) / 2 bursts, at all
// sixteen slip and offset settings: prints every aligned word.
`timescale 1ps / 1ps

module lane_gearbox_tb;

  logic        rx_clk = 0, clk2x = 0, rst_n = 1, gate = 0, slot = 0, slip = 0;
  logic [2:0]  offset = 0;
  logic [7:0]  rx_des = 0;
  logic        ready, pop, history, second, flush, word_toggle, end_toggle;
  logic [15:0] raw_word, aligned_word;
  logic        toggle_seen = 0;
  logic [7:0]  bytes [0:63];
  int          count;
  string       path;

  rx_framer framing (.clk2x, .rst_n, .slot, .gate, .ready_all(ready), .ready_any(ready), .pop, .history, .second,
                     .flush, .word_toggle, .end_toggle);

  rx_gearbox dut (.rx_clk, .rx_des, .clk2x, .rst_n, .pop, .history, .second, .flush, .slip, .offset, .ready,
                  .raw_word, .aligned_word);

  always #2500 clk2x = ~clk2x;

  task automatic run(input int shift);
    #1 rst_n = 0;
    gate = 0;
    toggle_seen = 0;
    slip = shift[0];
    offset = 3'(shift >> 1);
    #20000 rst_n = 1;
    // the gate opens with the train's first slot, one slot a burst on every other clk2x rise
    @(negedge clk2x);
    gate = 1;
    for (int burst = 0; burst < (count - 1) / 2; burst++) begin
      slot = 1;
      @(negedge clk2x);
      slot = 0;
      @(negedge clk2x);
    end
    // one byte every four strobe cycles, at a phase unrelated to clk2x
    fork
      begin
        #1370;
        for (int index = 0; index < count; index++) begin
          rx_des = bytes[index];
          #20 rx_clk = 1;
          #2480 rx_clk = 0;
          #2500;
        end
      end
      begin
        repeat (4 * count + 16) begin
          @(posedge clk2x);
          #1;
          if (word_toggle != toggle_seen) begin
            toggle_seen = word_toggle;
            $write("setting %0d word ", shift);
            for (int k = 0; k < 16; k++) $write("%0d", aligned_word[k]);
            $write("\n");
          end
        end
      end
    join
    gate = 0;
    #20000;
  endtask

  initial begin
    if (!$value$plusargs("bytes=%s", path) || !$value$plusargs("count=%d", count) || count < 1 || count > 64) begin
      $display("FAIL: +bytes=FILE and +count=N (1 to 64) are needed");
      $finish;
    end
    $readmemh(path, bytes, 0, count - 1);
    for (int shift = 0; shift < 16; shift++) run(shift);
    $display("done");
    $finish;
  end

endmodule
