// Module test of the receive chain as dapod_top wires it: gate_timer, rx_framer and two rx_gearbox (DQ0 and
// DQ1, 700 ps apart), fed with bytes timed as the receive tree gives them; +scenario=N picks the case.
// Every read is answered at the trained gate slot: the preamble toggle's falling edge reaches the tree 7.5 ns
// after the gate opens, and a byte follows at that edge and at every fourth falling edge after it.
`timescale 1ps / 1ps

module rx_gearbox_tb;

  localparam real UI        = 625.0;
  localparam int  OPEN_SLOT = 6;
  localparam int  MAX_BURSTS = 11;
  localparam int  MAX_SAMPLES = 8 * (2 * MAX_BURSTS + 1);

  logic       clk = 0, clk2x = 0, rst_n = 1, clk_phase = 0, cmd_read = 0;
  logic       gate_timed, gate_own = 0, own_gate = 0, gate, slot;
  logic       pop, history, second, flush, word_toggle, end_toggle;
  logic [1:0] rx_clk = '0, ready, slip;
  logic [1:0][7:0]  rx_des;
  logic [1:0][2:0]  offset;
  logic [1:0][15:0] raw_word, aligned_word;

  always #2500 clk2x = ~clk2x;
  always #5000 clk = ~clk;
  always @(posedge clk) clk_phase <= ~clk_phase;

  gate_timer timing (.clk2x, .rst_n, .clk_phase, .cmd_read, .open_slot(6'(OPEN_SLOT)), .gate(gate_timed), .slot);

  assign gate = own_gate ? gate_own : gate_timed;

  rx_framer framing (.clk2x, .rst_n, .slot, .gate, .ready_all(&ready), .ready_any(|ready), .pop, .history, .second,
                     .flush, .word_toggle, .end_toggle);

  rx_gearbox dq0 (.rx_clk(rx_clk[0]), .rx_des(rx_des[0]), .clk2x, .rst_n, .pop, .history, .second, .flush,
                  .slip(slip[0]), .offset(offset[0]), .ready(ready[0]), .raw_word(raw_word[0]),
                  .aligned_word(aligned_word[0]));
  rx_gearbox dq1 (.rx_clk(rx_clk[1]), .rx_des(rx_des[1]), .clk2x, .rst_n, .pop, .history, .second, .flush,
                  .slip(slip[1]), .offset(offset[1]), .ready(ready[1]), .raw_word(raw_word[1]),
                  .aligned_word(aligned_word[1]));

  // ---------------------------------------------------------------- trains and their samples
  // Bits the DRAM sends, and the samples each DQ's tree takes: strobe edge e (-2 and -1 the toggle's) samples
  // bit e + 2 * offset + slip, an idle one outside the train; the first byte holds six stale samples first
  int  train_bursts [8];
  real train_fall [8];                 // the toggle's falling edge at DQ0's tree
  logic [16 * MAX_BURSTS - 1:0] bits [8][2];
  logic [MAX_SAMPLES - 1:0]    samples [8][2];
  int  lost [8][2];                    // leading bytes a late gate keeps from the tree
  int  trains = 0;
  real delay_ps [2] = '{0.0, 700.0};

  int  failures = 0;
  int  words_seen = 0, ends_seen = 0, word_errors = 0, shut_rises = 0, closings = 0;

  always @(negedge gate_timed) closings++;
  logic [15:0] expected [2][64];
  int          expected_count [2], expected_next [2];

  task automatic expect_that(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic int shift_of(input int dq);
    return 2 * int'(offset[dq]) + int'(slip[dq]);
  endfunction

  task automatic expect_word(input int dq, input logic [15:0] word);
    expected[dq][expected_count[dq]] = word;
    expected_count[dq]++;
  endtask

  function automatic int left_over(input int dq);
    return expected_count[dq] - expected_next[dq];
  endfunction

  // A train read as bits, with the words every DQ must give for it (whole bursts only)
  task automatic add_train(input int bursts, input int lost0, input int lost1, input bit keep_words);
    int k = trains;
    trains++;
    train_bursts[k] = bursts;
    lost[k][0] = lost0;
    lost[k][1] = lost1;
    for (int dq = 0; dq < 2; dq++) begin
      logic [16 * MAX_BURSTS - 1:0] sent;
      logic [MAX_SAMPLES - 1:0] taken;
      for (int n = 0; n < 16 * MAX_BURSTS; n++) sent[n] = (n < 16 * bursts) ? 1'($urandom()) : 1'b1;
      for (int n = 0; n < MAX_SAMPLES; n++) taken[n] = 1'($urandom());
      for (int e = -2; e < 16 * bursts; e++) begin
        int at = e + shift_of(dq);
        taken[8 + e] = (at >= 0 && at < 16 * bursts) ? sent[at] : 1'b1;
      end
      bits[k][dq] = sent;
      samples[k][dq] = taken;
      if (keep_words)
        for (int j = 0; j < bursts; j++) expect_word(dq, sent[16 * j +: 16]);
    end
  endtask

  // The tree's bytes of train k on one DQ
  task automatic play(input int k, input int dq);
    for (int m = lost[k][dq]; m <= 2 * train_bursts[k]; m++) begin
      real at = train_fall[k] + delay_ps[dq] + real'(8 * m) * UI + 300.0;
      if (at > $realtime) #(at - $realtime);
      rx_des[dq] = samples[k][dq][8 * m +: 8];
      #20;
      if (!gate) shut_rises++;
      rx_clk[dq] = 1'b1;
      #2000;
      rx_clk[dq] = 1'b0;
    end
  endtask

  // Each DQ's tree plays the trains in the order they were issued
  int issued = 0, played [2];

  for (genvar dq = 0; dq < 2; dq++) begin : tree
    initial begin
      played[dq] = 0;
      forever begin
        wait (issued > played[dq]);
        play(played[dq], dq);
        played[dq]++;
      end
    end
  end

  // Read commands of train k, bursts clk cycles in a row from the next clk rise; clk2x rises half its period
  // after clk, as the model's clocks do, and the gate opens OPEN_SLOT + 1 clk2x cycles after the first clk2x
  // rise that sees the command
  task automatic issue(input int k);
    @(posedge clk);
    train_fall[k] = $realtime + 2500.0 + real'(OPEN_SLOT + 1) * 5000.0 + 7500.0;
    cmd_read <= 1'b1;
    issued = k + 1;
    repeat (train_bursts[k]) @(posedge clk);
    cmd_read <= 1'b0;
  endtask

  // Words and ends as the framer gives them
  logic word_before = 0, end_before = 0;
  always @(posedge clk2x) begin
    #1;
    if (word_toggle != word_before) begin
      words_seen++;
      for (int dq = 0; dq < 2; dq++)
        if (left_over(dq) == 0) word_errors += 16;
        else begin
          logic [15:0] want, got;
          want = expected[dq][expected_next[dq]];
          got = aligned_word[dq];
          expected_next[dq]++;
          if (got !== want) $display("DQ%0d word %04h, sent %04h", dq, got, want);
          for (int n = 0; n < 16; n++) if (got[n] !== want[n]) word_errors++;
        end
    end
    if (end_toggle != end_before) ends_seen++;
    word_before = word_toggle;
    end_before = end_toggle;
  end

  task automatic start(input int shift0, input int shift1);
    #1 rst_n = 0;
    #1;
    word_before = word_toggle;
    end_before = end_toggle;
    trains = 0;
    words_seen = 0;
    ends_seen = 0;
    word_errors = 0;
    shut_rises = 0;
    closings = 0;
    issued = 0;
    played = '{0, 0};
    expected_count = '{0, 0};
    expected_next = '{0, 0};
    slip[0] = shift0[0];
    offset[0] = 3'(shift0 >> 1);
    slip[1] = shift1[0];
    offset[1] = 3'(shift1 >> 1);
    repeat (3) @(posedge clk);
    rst_n = 1;
    repeat (3) @(posedge clk);
  endtask

  // Trains of two and one bursts, gap idle clk cycles apart (a gap of none is one train of three), at three
  // pairs of settings that give each DQ every shift of 0 to 2
  task automatic gapped(input int gap);
    int shifts [3][2];
    shifts = '{'{0, 1}, '{1, 2}, '{2, 0}};
    for (int setting = 0; setting < 3; setting++) begin
      start(shifts[setting][0], shifts[setting][1]);
      if (gap == 0) begin
        add_train(3, 0, 0, 1);
        issue(0);
      end else begin
        add_train(2, 0, 0, 1);
        add_train(1, 0, 0, 1);
        // issue() returns on the clk rise after the last command, and the next waits for one more rise
        issue(0);
        repeat (gap - 1) @(posedge clk);
        issue(1);
      end
      repeat (30) @(posedge clk);
      $display("gap %0d shifts %0d %0d: %0d words, %0d bit errors, %0d ends, gate shut %0d times between, %0d bytes to a shut gate",
               gap, shifts[setting][0], shifts[setting][1], words_seen, word_errors, ends_seen, closings - 1, shut_rises);
      expect_that(closings == ((gap >= 4) ? 2 : 1), "gate shut between the reads from a gap of four cycles on");
      expect_that(words_seen == 3 && word_errors == 0 && ends_seen == ((gap == 0) ? 1 : 2) && shut_rises == 0 &&
                  left_over(0) == 0 && left_over(1) == 0, $sformatf("gap %0d setting %0d", gap, setting));
    end
  endtask

  int scenario;

  initial begin
    if (!$value$plusargs("scenario=%d", scenario)) scenario = -1;
    case (scenario)
      0, 1, 2, 3, 4, 5: gapped(scenario);

      // A train that loses its first bytes (the gate opened late: two on DQ0, three on DQ1) gives no word
      // and ends once the gate has shut and the odd byte is dropped; the next train is read whole
      6: begin
        start(1, 2);
        add_train(2, 2, 3, 0);
        add_train(1, 0, 0, 1);
        issue(0);
        repeat (12) @(posedge clk);
        issue(1);
        repeat (30) @(posedge clk);
        $display("short then whole: %0d words, %0d bit errors, %0d ends, %0d bytes to a shut gate", words_seen,
                 word_errors, ends_seen, shut_rises);
        expect_that(words_seen == 1 && word_errors == 0 && ends_seen == 2 && shut_rises == 0 &&
                    left_over(0) == 0, "short train then a whole one");
      end

      // The gate shut 500 ps after DQ1's last rx_clk rise, before the byte has crossed: the word still comes,
      // both pointers stay where the train left them, and the next train after another closing reads whole
      7: begin
        int written, read, waiting;
        start(1, 0);
        own_gate = 1;
        add_train(2, 0, 0, 1);
        add_train(2, 0, 0, 1);
        for (int k = 0; k < 2; k++) begin
          fork
            issue(k);
            begin
              @(posedge gate_timed);
              gate_own = 1;
            end
          join
          #(train_fall[k] + delay_ps[1] + real'(16 * train_bursts[k]) * UI + 320.0 + 500.0 - $realtime);
          gate_own = 0;
          waiting = 3'(dq1.write_binary - dq1.read_binary);
          repeat (10) @(posedge clk);
          written = dq0.write_binary;
          read = dq0.read_binary;
          $display("train %0d: %0d bytes in DQ1's FIFO as the gate shut; then write pointer %0d, read pointer %0d, %0d words",
                   k, waiting, written, read, words_seen);
          expect_that(waiting > 0 && written == ((k == 0) ? 5 : 2) && read == written, $sformatf("pointers after train %0d", k));
        end
        expect_that(words_seen == 4 && word_errors == 0 && ends_seen == 2 && left_over(0) == 0 && left_over(1) == 0,
                    "words across gate closings");
        own_gate = 0;
      end

      // One long train of a known stream at five settings: word j holds stream bits 8 + 16 j - (2 offset +
      // slip) onwards, the first word reaching into the first byte
      8: begin
        int settings [5];
        settings = '{0, 1, 2, 3, 7};
        foreach (settings[s]) begin
          start(settings[s], settings[s]);
          add_train(MAX_BURSTS, 0, 0, 0);
          for (int dq = 0; dq < 2; dq++) begin
            logic [MAX_SAMPLES - 1:0] stream;
            for (int n = 0; n < MAX_SAMPLES; n++) stream[n] = 1'($urandom());
            samples[0][dq] = stream;
            for (int j = 0; j < MAX_BURSTS; j++) expect_word(dq, stream[8 + 16 * j - settings[s] +: 16]);
          end
          issue(0);
          repeat (30) @(posedge clk);
          $display("%s slip %0d offset %0d: %0d words, %0d bit errors", (words_seen == MAX_BURSTS && word_errors == 0)
                   ? "PASS" : "FAIL", settings[s] % 2, settings[s] / 2, words_seen, word_errors);
          expect_that(words_seen == MAX_BURSTS && word_errors == 0 && ends_seen == 1, "long train");
        end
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
