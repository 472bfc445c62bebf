// Developer testbench: both dies joined by a behavioural link, training checked
`timescale 1ps / 1fs

module training_test;
  import scrim_pkg::*;

  // link timing
  localparam real UI           = 83.0;
  localparam real FAST_PERIOD  = 8.0 * UI;
  localparam real WORD_PERIOD  = 16.0 * UI;
  localparam real LOCAL_PERIOD = 10000.0;
  localparam real CODE_STEP    = 1.43;
  localparam real TX_START     = FAST_PERIOD / 2.0;

  // slicer model
  localparam real TRIM_MV      = 1.2;
  localparam real EYE_WIDTH    = 0.45;
  localparam real EYE_HEIGHT   = 24.0;
  localparam real AMPLITUDE    = 100.0;
  localparam real FAR_AMPLITUDE = 20.0;
  localparam real QUIET_NOISE  = 0.5;

  localparam int BUFFER_BITS = 4096;

  // verify_first: even decisions of one wire flipped inside verify's first count
  localparam int FLIPPED_WIRE = 4;
  localparam int FLIPS        = 7;
  localparam int FLIP_START   = 256;

  string       test_case;
  logic        unreachable = 1'b0;
  logic        word_clock_running = 1'b1;

  logic        clock_1p5 = 1'b0;
  logic        rx_word_clock = 1'b0;
  logic        clock_local = 1'b0;
  logic [WIRES-1:0] wire_clock = '0;
  logic        tx_reset_n = 1'b1;
  logic        rx_reset_n = 1'b1;

  // TX die
  logic                tx_word_clock;
  logic                tx_write = 1'b0;
  logic [3:0]          tx_address = '0;
  logic [15:0]         tx_write_data = '0;
  logic [15:0]         tx_read_data;
  logic [WIRES*16-1:0] user_word = '0;
  logic [WIRES*8-1:0]  tx_word;
  logic [3:0]          swing;

  scrim_tx tx (
    .clock_1p5      (clock_1p5),
    .reset_n        (tx_reset_n),
    .word_clock     (tx_word_clock),
    .reg_write      (tx_write),
    .reg_address    (tx_address),
    .reg_write_data (tx_write_data),
    .reg_read_data  (tx_read_data),
    .user_word      (user_word),
    .tx_word        (tx_word),
    .swing          (swing)
  );

  // RX die
  logic                rx_write = 1'b0;
  logic [7:0]          rx_address = '0;
  logic [15:0]         rx_write_data = '0;
  logic [15:0]         rx_read_data;
  logic [WIRES*8-1:0]  wire_data = '0;
  logic [3:0]          boost;
  logic [WIRES*7-1:0]  trim_even;
  logic [WIRES*7-1:0]  trim_odd;
  logic [WIRES*7-1:0]  delay_even;
  logic [WIRES*7-1:0]  delay_odd;
  logic [7:0]          status;
  logic [WIRES*16-1:0] rx_word;
  logic                rx_word_valid;

  scrim_rx rx (
    .reset_n        (rx_reset_n),
    .clock_local    (clock_local),
    .word_clock     (rx_word_clock),
    .wire_clock     (wire_clock),
    .wire_data      (wire_data),
    .reg_write      (rx_write),
    .reg_address    (rx_address),
    .reg_write_data (rx_write_data),
    .reg_read_data  (rx_read_data),
    .boost          (boost),
    .trim_even      (trim_even),
    .trim_odd       (trim_odd),
    .delay_even     (delay_even),
    .delay_odd      (delay_odd),
    .status         (status),
    .rx_word        (rx_word),
    .rx_word_valid  (rx_word_valid)
  );

  // clocks
  always #(FAST_PERIOD / 2.0) clock_1p5 = !clock_1p5;
  always #(LOCAL_PERIOD / 2.0) clock_local = !clock_local;

  initial begin
    #250.0;
    forever begin
      #(WORD_PERIOD / 2.0);
      if (word_clock_running) rx_word_clock = !rx_word_clock;
    end
  end

  // transmitted bits and swing, launch time of bit j is TX_START + j * UI
  logic [BUFFER_BITS-1:0] line_bits [WIRES];
  logic [3:0]             line_swing [BUFFER_BITS/8];
  int                     tx_words = 0;

  always @(negedge clock_1p5) begin
    for (int w = 0; w < WIRES; w++)
      for (int i = 0; i < 8; i++)
        line_bits[w][(8 * tx_words + i) % BUFFER_BITS] = tx_word[8*w + i];
    line_swing[tx_words % (BUFFER_BITS/8)] = swing;
    tx_words++;
  end

  // link parameters, stated per wire
  real  eye_centre [WIRES];
  real  odd_skew [WIRES];
  real  base_phase [WIRES];
  real  channel_delay [WIRES];
  real  offset_mv [WIRES][2];
  real  tx_offset_mv [WIRES];

  function automatic real trim_value(input logic [6:0] code);
    return code[6] ? -real'(code[5:0]) : real'(code[5:0]);
  endfunction

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real fraction(input real x);
    return x - $floor(x);
  endfunction

  initial begin
    for (int w = 0; w < WIRES; w++) begin
      eye_centre[w]  = 5.0 + real'((w * 23) % 53);
      odd_skew[w]    = real'((w * 7) % 13) - 6.0;
      base_phase[w]  = 90.0 + 37.0 * w;
      offset_mv[w][0] = real'((w * 37 + 11) % 61) - 30.0;
      offset_mv[w][1] = real'((w * 29 + 5) % 57) - 28.0;
      tx_offset_mv[w] = real'((w * 13) % 11) - 5.0;
    end
    // two eyes in the sweep, the odd slicer's first one cut by code 0
    eye_centre[1] = 15.0;
    odd_skew[1]   = -4.0;
    eye_centre[2] = 12.0;
    odd_skew[2]   = -5.0;
    for (int w = 0; w < WIRES; w++) begin
      // the even slicer sits mid-eye at code eye_centre
      channel_delay[w] = base_phase[w] - TX_START + eye_centre[w] * CODE_STEP - 0.5 * UI + 30.0 * UI;
    end
  end

  // one slicer decision at a line position (in UI from the first launched bit)
  function automatic logic decide(input int w, input int s, input real position, input logic [6:0] trim_code,
                                  input real uniform);
    real  f;
    real  v;
    real  amplitude;
    int   bit_index;
    int   swing_code;
    logic value;
    bit_index = $rtoi($floor(position));
    f         = fraction(position);
    if (bit_index < 0 || bit_index >= 8 * tx_words) begin
      swing_code = 0;
      value      = 1'b0;
    end else begin
      swing_code = line_swing[(bit_index / 8) % (BUFFER_BITS/8)];
      value      = line_bits[w][bit_index % BUFFER_BITS];
    end
    if (swing_code == 0) begin
      v = QUIET_NOISE * (2.0 * uniform - 1.0);
    end else begin
      amplitude = AMPLITUDE * real'(swing_code) / 8.0;
      if (unreachable)
        v = FAR_AMPLITUDE * (2.0 * uniform - 1.0);
      else if (f >= 0.5 - EYE_WIDTH / 2.0 && f <= 0.5 + EYE_WIDTH / 2.0)
        v = (value ? 1.0 : -1.0) * (EYE_HEIGHT + (amplitude - EYE_HEIGHT) * uniform);
      else
        v = amplitude * (2.0 * uniform - 1.0);
      v = v + tx_offset_mv[w];
    end
    return (v - offset_mv[w][s] - TRIM_MV * trim_value(trim_code)) > 0.0;
  endfunction

  // Words counted so far in verify's first point, at the trained codes
  int first_point_words = 0;
  int flips           = 0;
  int flips_elsewhere = 0;
  logic flipping;

  always @(posedge rx_word_clock)
    if (rx.sequencer.state == STATE_VERIFY && rx.sequencer.verify_point == 3'd0 && rx.sequencer.count_enable)
      first_point_words++;

  assign flipping = (test_case == "verify_first") && (first_point_words >= FLIP_START) && (flips < FLIPS);

  // wire clocks and decisions
  int odd_minus_even [WIRES];

  for (genvar w = 0; w < WIRES; w++) begin : wire_link
    integer seed = 1000 + w;

    initial begin
      real  edge_time;
      real  even_position;
      real  odd_position;
      real  uniform;
      logic [7:0] decisions;
      longint k;
      k = 0;
      forever begin
        edge_time = base_phase[w] + real'(k) * FAST_PERIOD + real'(delay_even[7*w +: 7]) * CODE_STEP;
        if (edge_time > $realtime) #(edge_time - $realtime);
        wire_clock[w] = 1'b1;
        for (int i = 0; i < 4; i++) begin
          even_position = (edge_time - FAST_PERIOD + real'(2 * i) * UI - TX_START - channel_delay[w]) / UI;
          odd_position  = (edge_time - FAST_PERIOD + real'(2 * i - 1) * UI - TX_START - channel_delay[w]
                           + (real'(delay_odd[7*w +: 7]) - real'(delay_even[7*w +: 7]) - odd_skew[w]) * CODE_STEP) / UI;
          uniform          = real'($random(seed) & 32'h7fffffff) / 2147483648.0;
          decisions[2*i]   = decide(w, 0, even_position, trim_even[7*w +: 7], uniform);
          uniform          = real'($random(seed) & 32'h7fffffff) / 2147483648.0;
          decisions[2*i+1] = decide(w, 1, odd_position, trim_odd[7*w +: 7], uniform);
        end
        if (w == FLIPPED_WIRE && flipping) begin
          decisions[0] = !decisions[0];
          flips++;
          if (!(rx.sequencer.verify_point == 3'd0 && rx.sequencer.count_enable)) flips_elsewhere++;
        end
        // the odd decision of a slot is the one made a period before the slot's even one
        odd_minus_even[w] = $rtoi($floor(odd_position)) + 2 - $rtoi($floor(even_position));
        #50.0 wire_data[8*w +: 8] = decisions;
        #(FAST_PERIOD / 2.0 - 50.0) wire_clock[w] = 1'b0;
        k++;
      end
    end
  end

  // FIFO check: every entry is read exactly once after each write
  int  fifo_violations = 0;
  real fifo_age_min = 1.0e9;
  real fifo_age_max = 0.0;

  for (genvar w = 0; w < WIRES; w++) begin : fifo_monitor
    real written [4];
    int  writes [4];

    initial for (int e = 0; e < 4; e++) begin written[e] = 0.0; writes[e] = 0; end

    always @(posedge wire_clock[w]) begin
      if (rx.wire_rx[w].tile.fifo.write_enable && rx.wire_rx[w].tile.fifo.write_reset_n) begin
        written[rx.wire_rx[w].tile.fifo.write_pointer] = $realtime;
        writes[rx.wire_rx[w].tile.fifo.write_pointer]++;
      end
    end

    int reads = 0;

    // the first reads follow writes made before the read side started
    always @(posedge rx_word_clock) begin
      int e;
      real age;
      if (rx.wire_rx[w].tile.fifo.started && rx_reset_n) begin
        e   = rx.wire_rx[w].tile.fifo.read_pointer;
        age = $realtime - written[e];
        reads++;
        if (writes[e] != 1 && reads > 4 && test_case != "clock_stop") begin
          fifo_violations++;
          if (fifo_violations < 5) $display("wire %0d FIFO entry %0d written %0d times before read %0d", w, e, writes[e], reads);
        end
        if (age < fifo_age_min) fifo_age_min = age;
        if (age > fifo_age_max) fifo_age_max = age;
        writes[e] = 0;
      end
    end
  end

  always @(status) $display("%9.3f us  status %b", $realtime / 1.0e6, status);

  // register access
  task automatic tx_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge tx_word_clock);
    tx_address = address; tx_write_data = data; tx_write = 1'b1;
    @(negedge tx_word_clock);
    tx_write = 1'b0;
  endtask

  task automatic rx_register(input logic [7:0] address, input logic [15:0] data);
    @(negedge rx_word_clock);
    rx_address = address; rx_write_data = data; rx_write = 1'b1;
    @(negedge rx_word_clock);
    rx_write = 1'b0;
  endtask

  // checks
  int failures = 0;

  task automatic expect_true(input logic condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic wait_training(input real limit_us, output real trained_us, output int words);
    real start;
    start = $realtime;
    while (!(status[7] || status[6]) && ($realtime - start) < limit_us * 1.0e6) #(WORD_PERIOD);
    trained_us = ($realtime - start) / 1.0e6;
    rx_address = RX_TRAIN_TIME;
    #1.0 words = rx_read_data;
  endtask

  task automatic check_codes();
    real even_f;
    real odd_f;
    real ideal;
    int  de;
    int  do_;
    for (int w = 0; w < WIRES; w++) begin
      de     = delay_even[7*w +: 7];
      do_    = delay_odd[7*w +: 7];
      even_f = fraction((real'(de) - eye_centre[w]) * CODE_STEP / UI + 0.5);
      odd_f  = fraction((real'(do_) - eye_centre[w] - odd_skew[w]) * CODE_STEP / UI + 0.5);
      expect_true(even_f > 0.5 - EYE_WIDTH / 4.0 && even_f < 0.5 + EYE_WIDTH / 4.0,
                  $sformatf("wire %0d even delay %0d off centre (%.2f UI)", w, de, even_f));
      expect_true(odd_f > 0.5 - EYE_WIDTH / 4.0 && odd_f < 0.5 + EYE_WIDTH / 4.0,
                  $sformatf("wire %0d odd delay %0d off centre (%.2f UI)", w, do_, odd_f));
      expect_true(odd_minus_even[w] == 1, $sformatf("wire %0d odd slicer %0d bits after even", w, odd_minus_even[w]));
      ideal = (tx_offset_mv[w] - offset_mv[w][0]) / TRIM_MV;
      expect_true(magnitude(trim_value(trim_even[7*w +: 7]) - ideal) <= 3.0,
                  $sformatf("wire %0d even trim %0.0f, ideal %.1f", w, trim_value(trim_even[7*w +: 7]), ideal));
      ideal = (tx_offset_mv[w] - offset_mv[w][1]) / TRIM_MV;
      expect_true(magnitude(trim_value(trim_odd[7*w +: 7]) - ideal) <= 3.0,
                  $sformatf("wire %0d odd trim %0.0f, ideal %.1f", w, trim_value(trim_odd[7*w +: 7]), ideal));
    end
  endtask

  // user words: wire in the top nibble, a count below
  logic [11:0] user_count = '0;

  always @(posedge tx_word_clock) begin
    user_count <= user_count + 12'd1;
    for (int w = 0; w < WIRES; w++) user_word[16*w +: 16] <= {4'(w), user_count};
  end

  task automatic check_payload();
    int   good;
    logic [11:0] expected;
    good = 0;
    for (int cycle = 0; cycle < 2000 && !rx_word_valid; cycle++) @(posedge rx_word_clock);
    expect_true(rx_word_valid, "rx_word_valid never set");
    if (!rx_word_valid) return;
    @(negedge rx_word_clock);
    expected = rx_word[11:0];
    for (int cycle = 0; cycle < 200; cycle++) begin
      for (int w = 0; w < WIRES; w++) begin
        if (rx_word[16*w +: 16] == {4'(w), expected}) good++;
        else if (cycle < 3) $display("wire %0d word %h expected %h", w, rx_word[16*w +: 16], {4'(w), expected});
      end
      expected++;
      @(negedge rx_word_clock);
    end
    expect_true(good == 200 * WIRES, $sformatf("%0d of %0d user words aligned", good, 200 * WIRES));
  endtask

  // cases
  initial begin
    real trained_us;
    int  words;
    if (!$value$plusargs("case=%s", test_case)) test_case = "normal";
    unreachable = (test_case == "unreachable");
    word_clock_running = (test_case != "dead_clock");

    #1.0 tx_reset_n = 1'b0; rx_reset_n = 1'b0;
    #20000.0 tx_reset_n = 1'b1; rx_reset_n = 1'b1;

    if (test_case == "dead_clock") begin
      #2.0e6;
      expect_true(status[6] && status[5:3] == CAUSE_NO_CLOCK, $sformatf("status %b without a word clock", status));
    end else if (test_case == "clock_stop") begin
      // the word clock stops in the phase step and comes back later
      #12.0e6 word_clock_running = 1'b0;
      #1.0e6;
      expect_true(status[6] && status[5:3] == CAUSE_NO_CLOCK, $sformatf("status %b with the word clock stopped", status));
      word_clock_running = 1'b1;
      #1.0e6;
      expect_true(status[6] && status[5:3] == CAUSE_NO_CLOCK, $sformatf("status %b after the word clock returned", status));
    end else begin
      wait_training(100.0, trained_us, words);
      $display("%s: status %b, %0d word cycles, %.2f us at 750 MHz, %.2f us after reset",
               test_case, status, words, real'(words) / 750.0, trained_us);
      $display("fifo: %0d violations, read %.0f to %.0f ps after write", fifo_violations, fifo_age_min, fifo_age_max);
      expect_true(fifo_violations == 0, "FIFO lost or repeated a word");
      if (test_case == "unreachable") begin
        expect_true(status[6] && (status[5:3] == CAUSE_NO_WINDOW || status[5:3] == CAUSE_DEAD_STREAM
                                  || status[5:3] == CAUSE_VERIFY),
                    $sformatf("unreachable channel ended with status %b", status));
      end else if (test_case == "verify_first") begin
        // errors at the trained codes alone must fail verify
        $display("verify_first: %0d even decisions of wire %0d flipped from word %0d of verify's first count, %0d outside it",
                 flips, FLIPPED_WIRE, FLIP_START, flips_elsewhere);
        expect_true(flips == FLIPS && flips_elsewhere == 0, "the flips did not all land in verify's first count");
        expect_true(status[6] && status[5:3] == CAUSE_VERIFY && status[2:0] == STATE_VERIFY,
                    $sformatf("errors in verify's first point ended with status %b", status));
      end else begin
        expect_true(status[7] && !status[6], $sformatf("training ended with status %b", status));
        check_codes();
        for (int w = 0; w < 3; w++)
          $display("wire %0d: delay %0d %0d, trim %0.0f %0.0f", w, delay_even[7*w +: 7], delay_odd[7*w +: 7],
                   trim_value(trim_even[7*w +: 7]), trim_value(trim_odd[7*w +: 7]));
        tx_register(TX_CONTROL, 16'h0008);
        check_payload();
        if (test_case == "restart") begin
          // RX restart on live PRBS must not train
          tx_register(TX_CONTROL, 16'h0000);
          rx_register(RX_CONTROL, 16'h0001);
          #1.0e6;
          wait_training(40.0, trained_us, words);
          expect_true(status[6] && status[5:3] == CAUSE_TIMEOUT && status[2:0] == STATE_OFFSET,
                      $sformatf("restart on live PRBS ended with status %b", status));
          // the stated procedure: hold quiet, restart, release once the offset step is done
          tx_register(TX_CONTROL, 16'h0004);
          rx_register(RX_CONTROL, 16'h0001);
          while (status[2:0] < STATE_ACTIVITY && !status[6]) #(WORD_PERIOD);
          tx_register(TX_CONTROL, 16'h0000);
          wait_training(100.0, trained_us, words);
          $display("restart: status %b, %0d word cycles", status, words);
          expect_true(status[7] && !status[6], $sformatf("restart procedure ended with status %b", status));
          check_codes();
        end
        if (test_case == "prbs31") begin
          // the restart procedure with PRBS31 selected on both dies
          tx_register(TX_CONTROL, 16'h0006);
          rx_register(RX_CONTROL, 16'h0003);
          while (status[2:0] < STATE_ACTIVITY && !status[6]) #(WORD_PERIOD);
          tx_register(TX_CONTROL, 16'h0002);
          wait_training(100.0, trained_us, words);
          $display("prbs31: status %b, %0d word cycles", status, words);
          expect_true(status[7] && !status[6], $sformatf("restart with PRBS31 ended with status %b", status));
          check_codes();
        end
      end
    end
    $display("training_test %s: %0d failures", test_case, failures);
    $finish;
  end

endmodule
