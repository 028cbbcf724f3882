// Module test of rx_framer: slots, gate and two DQs' byte counts driven directly, +scenario=N picks the case.
`timescale 1ps / 1ps

module rx_framer_tb;

  logic clk2x = 0, rst_n = 0, slot = 0, gate = 0;
  logic pop, history, second, flush, word_toggle, end_toggle;
  int   held [2];          // bytes each DQ's FIFO holds
  logic ready_all, ready_any;

  assign ready_all = (held[0] > 0) && (held[1] > 0);
  assign ready_any = (held[0] > 0) || (held[1] > 0);

  rx_framer dut (.clk2x, .rst_n, .slot, .gate, .ready_all, .ready_any, .pop, .history, .second, .flush,
                 .word_toggle, .end_toggle);

  always #2500 clk2x = ~clk2x;

  // Record of every edge: pops with their part, drops, words and ends, by clk2x cycle
  int cycle = 0;
  int words = 0, ends = 0, histories = 0, drops = 0, pops = 0;
  int word_cycle [$], end_cycle [$], history_cycle [$];
  logic word_before = 0, end_before = 0;

  always @(posedge clk2x) begin
    cycle++;
    if (rst_n) begin
      if (pop) begin
        pops++;
        if (history) begin
          histories++;
          history_cycle.push_back(cycle);
        end
        for (int d = 0; d < 2; d++) held[d]--;
      end else if (flush)
        for (int d = 0; d < 2; d++) if (held[d] > 0) begin
          held[d]--;
          drops++;
        end
    end
    #1;
    if (word_toggle != word_before) begin
      words++;
      word_cycle.push_back(cycle);
    end
    if (end_toggle != end_before) begin
      ends++;
      end_cycle.push_back(cycle);
    end
    word_before = word_toggle;
    end_before = end_toggle;
  end

  task automatic start();
    held[0] = 0;
    held[1] = 0;
    rst_n = 0;
    repeat (2) @(negedge clk2x);
    rst_n = 1;
    @(negedge clk2x);
  endtask

  // One slot pulse at the clk2x edge after the next; two calls in a row are slots one clk cycle apart
  task automatic arm();
    @(negedge clk2x);
    slot = 1;
    @(negedge clk2x);
    slot = 0;
  endtask

  task automatic give(input int bytes0, input int bytes1);
    held[0] += bytes0;
    held[1] += bytes1;
  endtask

  int failures = 0;

  task automatic expect_that(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // Fewest clk2x cycles from an end to a later word
  function automatic int end_to_word();
    int least = 1000;
    foreach (end_cycle[k])
      foreach (word_cycle[n])
        if (word_cycle[n] > end_cycle[k] && word_cycle[n] - end_cycle[k] < least) least = word_cycle[n] - end_cycle[k];
    return least;
  endfunction

  int scenario;

  initial begin
    if (!$value$plusargs("scenario=%d", scenario)) scenario = -1;
    start();
    case (scenario)
      // Two trains of one burst and one of two, their bytes already waiting: a history byte then two bytes
      // a word for each, an end with each train's last word, and at least four cycles from an end to the
      // next train's first word
      0: begin
        gate = 1;
        arm();
        repeat (3) @(negedge clk2x);
        arm();
        repeat (3) @(negedge clk2x);
        arm();
        arm();
        give(3 + 3 + 5, 3 + 3 + 5);
        repeat (40) @(negedge clk2x);
        $display("words %0d ends %0d histories %0d pops %0d drops %0d, end to next word %0d cycles", words, ends,
                 histories, pops, drops, end_to_word());
        expect_that(words == 4 && ends == 3 && histories == 3 && pops == 11 && drops == 0, "counts");
        expect_that(end_cycle.size() == 3 && end_cycle[0] == word_cycle[0] && end_cycle[1] == word_cycle[1]
                    && end_cycle[2] == word_cycle[3], "ends with the last words");
        expect_that(end_to_word() >= 4, "four cycles from an end to the next word");
        // the toggles follow the last pop by a cycle, and a rest cycle comes before the next history pop
        expect_that(history_cycle.size() == 3 && history_cycle[1] > end_cycle[0] && history_cycle[2] > end_cycle[1],
                    "history after each end");
      end
      // Three trains armed and no byte: no end while the gate is open or within three cycles of its
      // closing, then one end each, two cycles apart at least, and none more
      1: begin
        gate = 1;
        arm();
        repeat (5) @(negedge clk2x);
        arm();
        repeat (5) @(negedge clk2x);
        arm();
        repeat (20) @(negedge clk2x);
        expect_that(ends == 0, "no end while the gate is open");
        gate = 0;
        repeat (3) @(negedge clk2x);
        expect_that(ends == 0, "no end before the synchronisers have settled");
        repeat (20) @(negedge clk2x);
        $display("ends %0d at cycles %0d %0d %0d, words %0d", ends, end_cycle[0], end_cycle[1], end_cycle[2], words);
        expect_that(ends == 3 && words == 0, "one end a short train");
        expect_that(end_cycle[1] - end_cycle[0] >= 2 && end_cycle[2] - end_cycle[1] >= 2, "ends apart");
      end
      // A train short of two bytes on one DQ and one on the other: once the gate is shut the odd byte is
      // dropped and the train ends short; the next train is framed afresh from its history byte
      2: begin
        gate = 1;
        arm();
        arm();
        give(4, 3);
        repeat (12) @(negedge clk2x);
        gate = 0;
        repeat (12) @(negedge clk2x);
        $display("after the short train: words %0d ends %0d drops %0d held %0d %0d", words, ends, drops, held[0], held[1]);
        expect_that(words == 1 && ends == 1 && drops == 1 && held[0] == 0 && held[1] == 0, "short train");
        gate = 1;
        arm();
        give(3, 3);
        repeat (12) @(negedge clk2x);
        $display("after the whole train: words %0d ends %0d histories %0d", words, ends, histories);
        expect_that(words == 2 && ends == 2 && histories == 2, "whole train after it");
      end
      // Slots one clk cycle apart are one train, a slot two clk cycles after is the next
      3: begin
        gate = 1;
        arm();
        arm();
        arm();
        @(negedge clk2x);
        arm();
        give(7 + 3, 7 + 3);
        repeat (40) @(negedge clk2x);
        $display("words %0d ends %0d histories %0d", words, ends, histories);
        expect_that(words == 4 && ends == 2 && histories == 2 && end_cycle[0] == word_cycle[2], "continuation");
      end
      // A byte with no train armed is dropped on both DQs, and the next train frames from its own history
      4: begin
        gate = 1;
        give(1, 1);
        repeat (6) @(negedge clk2x);
        expect_that(drops == 2 && pops == 0 && words == 0, "stray byte dropped");
        arm();
        give(3, 3);
        repeat (12) @(negedge clk2x);
        expect_that(words == 1 && ends == 1 && histories == 1 && pops == 3, "train after the stray byte");
        $display("drops %0d pops %0d words %0d ends %0d", drops, pops, words, ends);
      end
      default: begin
        $display("FAIL unknown scenario %0d", scenario);
        $finish;
      end
    endcase
    if (failures == 0) $display("PASS scenario %0d", scenario);
    else $display("FAIL scenario %0d: %0d checks", scenario, failures);
    $finish;
  end

endmodule
