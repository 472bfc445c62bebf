// Reset test: both dies with their clocks running, every output checked for x or z
`timescale 1ps / 1ps

module reset_test;
  import scrim_pkg::*;

  localparam int FAST_PERIOD  = 664;
  localparam int WORD_PERIOD  = 1328;
  localparam int LOCAL_PERIOD = 10000;
  localparam int RESET_TIME   = 20000;
  localparam int RUN_TIME     = 300 * LOCAL_PERIOD;

  logic                clock_1p5 = 1'b0;
  logic                rx_word_clock = 1'b0;
  logic                clock_local = 1'b0;
  logic [WIRES-1:0]    wire_clock = '0;
  logic                reset_n = 1'b1;
  logic [7:0]          address = '0;

  // TX die
  logic                tx_word_clock;
  logic [15:0]         tx_read_data;
  logic [WIRES*8-1:0]  tx_word;
  logic [3:0]          swing;

  scrim_tx tx (
    .clock_1p5      (clock_1p5),
    .reset_n        (reset_n),
    .word_clock     (tx_word_clock),
    .reg_write      (1'b0),
    .reg_address    (address[3:0]),
    .reg_write_data (16'd0),
    .reg_read_data  (tx_read_data),
    .user_word      ({WIRES{16'h5a3c}}),
    .tx_word        (tx_word),
    .swing          (swing)
  );

  // RX die
  logic [15:0]         rx_read_data;
  logic [3:0]          boost;
  logic [WIRES*7-1:0]  trim_even;
  logic [WIRES*7-1:0]  trim_odd;
  logic [WIRES*7-1:0]  delay_even;
  logic [WIRES*7-1:0]  delay_odd;
  logic [7:0]          status;
  logic [WIRES*16-1:0] rx_word;
  logic                rx_word_valid;

  scrim_rx rx (
    .reset_n        (reset_n),
    .clock_local    (clock_local),
    .word_clock     (rx_word_clock),
    .wire_clock     (wire_clock),
    .wire_data      ({WIRES{8'ha5}}),
    .reg_write      (1'b0),
    .reg_address    (address),
    .reg_write_data (16'd0),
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

  // clocks, each wire at its own phase
  always #(FAST_PERIOD / 2) clock_1p5 = !clock_1p5;
  always #(WORD_PERIOD / 2) rx_word_clock = !rx_word_clock;
  always #(LOCAL_PERIOD / 2) clock_local = !clock_local;

  for (genvar w = 0; w < WIRES; w++) begin : wire_clocks
    initial begin
      #(100 + 37 * w);
      forever #(FAST_PERIOD / 2) wire_clock[w] = !wire_clock[w];
    end
  end

  // every read address in turn
  always @(posedge rx_word_clock) address <= address + 8'd1;

  // unknown bits, counted once each
  localparam int OUTPUT_BITS = 1 + 16 + WIRES*8 + 4 + 16 + 4 + 4*WIRES*7 + 8 + WIRES*16 + 1;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int                     samples = 0;

  assign outputs = {tx_word_clock, tx_read_data, tx_word, swing,
                    rx_read_data, boost, trim_even, trim_odd, delay_even, delay_odd,
                    status, rx_word, rx_word_valid};

  task automatic sample();
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
    end
    samples++;
  endtask

  // a real falling edge, so the asynchronous resets act before any clock edge
  initial begin
    int unknown;
    #1 reset_n = 1'b0;
    #(RESET_TIME / 4) sample();
    #(RESET_TIME / 4) sample();
    #(RESET_TIME / 4) sample();
    #(RESET_TIME / 4 - 11) sample();
    #10 reset_n = 1'b1;
    repeat (RUN_TIME / 97) #97 sample();
    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) unknown += int'(ever_unknown[i]);
    if (samples < 1000) $fatal(1, "reset test took only %0d samples", samples);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
