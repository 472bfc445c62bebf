// Scrim RX die: per wire 8:16 stage and word FIFO, training of trims and
// delays, payload alignment, registers and the word clock watchdog. The status
// output shows NO_CLOCK from the watchdog's own flag while the word clock is
// dead, since the word domain cannot update its status then.
module scrim_rx
  import scrim_pkg::*;
(
  input  logic                reset_n,
  input  logic                clock_local,
  input  logic                word_clock,
  input  logic [WIRES-1:0]    wire_clock,
  input  logic [WIRES*8-1:0]  wire_data,
  input  logic                reg_write,
  input  logic [7:0]          reg_address,
  input  logic [15:0]         reg_write_data,
  output logic [15:0]         reg_read_data,
  output logic [3:0]          boost,
  output logic [WIRES*7-1:0]  trim_even,
  output logic [WIRES*7-1:0]  trim_odd,
  output logic [WIRES*7-1:0]  delay_even,
  output logic [WIRES*7-1:0]  delay_odd,
  output logic [7:0]          status,
  output logic [WIRES*16-1:0] rx_word,
  output logic                rx_word_valid
);

  logic                 word_reset_n;
  logic                 local_reset_n;
  logic                 dead;
  logic                 no_clock;
  logic                 restart;
  logic                 prbs31;
  logic                 checker_clear;
  logic [15:0]          quiet_time;
  logic [15:0]          cal_timeout;
  logic [15:0]          centre_timeout;
  logic [6:0]           min_window;
  logic [7:0]           word_status;
  logic [15:0]          train_time;
  logic [WIRES*128-1:0] wire_registers;

  // training commands
  logic [2:0]           trim_source;
  logic signed [7:0]    trim_step;
  logic [1:0]           delay_source;
  logic [6:0]           delay_code;
  logic signed [1:0]    delay_shift;
  logic                 walk;
  logic                 count_clear;
  logic                 count_enable;
  logic                 mask_last;
  logic                 long_window;
  logic                 evaluate;
  logic [3:0]           evaluate_kind;
  logic [2:0]           sar_bit;
  logic                 aligner_enable;
  logic                 tap_load;

  // wire flags
  logic [WIRES-1:0]     at_target;
  logic [WIRES-1:0]     quiet_ok;
  logic [WIRES-1:0]     range_fail;
  logic [WIRES-1:0]     active;
  logic [WIRES-1:0]     window_ok;
  logic [WIRES-1:0]     dead_stream;
  logic [WIRES-1:0]     threshold_ok;
  logic [WIRES-1:0]     verify_error;
  logic [WIRES-1:0]     found;

  // resets and watchdog
  reset_sync word_reset (
    .clock          (word_clock),
    .reset_n        (reset_n),
    .synced_reset_n (word_reset_n)
  );

  reset_sync local_reset (
    .clock          (clock_local),
    .reset_n        (reset_n),
    .synced_reset_n (local_reset_n)
  );

  clock_watchdog watchdog (
    .word_clock    (word_clock),
    .word_reset_n  (word_reset_n),
    .clock_local   (clock_local),
    .local_reset_n (local_reset_n),
    .dead          (dead)
  );

  bit_sync no_clock_sync (
    .clock   (word_clock),
    .reset_n (word_reset_n),
    .level   (dead),
    .synced  (no_clock)
  );

  assign status = dead ? {1'b0, 1'b1, CAUSE_NO_CLOCK, word_status[2:0]} : word_status;

  // registers and sequencer
  rx_registers registers (
    .clock          (word_clock),
    .reset_n        (word_reset_n),
    .reg_write      (reg_write),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_read_data  (reg_read_data),
    .status         (word_status),
    .train_time     (train_time),
    .wire_registers (wire_registers),
    .restart        (restart),
    .prbs31         (prbs31),
    .checker_clear  (checker_clear),
    .boost          (boost),
    .quiet_time     (quiet_time),
    .cal_timeout    (cal_timeout),
    .centre_timeout (centre_timeout),
    .min_window     (min_window)
  );

  training sequencer (
    .clock          (word_clock),
    .reset_n        (word_reset_n),
    .restart        (restart),
    .checker_clear  (checker_clear),
    .no_clock       (no_clock),
    .quiet_time     (quiet_time),
    .cal_timeout    (cal_timeout),
    .centre_timeout (centre_timeout),
    .at_target      (at_target),
    .quiet_ok       (quiet_ok),
    .range_fail     (range_fail),
    .active         (active),
    .window_ok      (window_ok),
    .dead           (dead_stream),
    .threshold_ok   (threshold_ok),
    .verify_error   (verify_error),
    .found          (found),
    .trim_source    (trim_source),
    .trim_step      (trim_step),
    .delay_source   (delay_source),
    .delay_code     (delay_code),
    .delay_shift    (delay_shift),
    .walk           (walk),
    .count_clear    (count_clear),
    .count_enable   (count_enable),
    .mask_last      (mask_last),
    .long_window    (long_window),
    .evaluate       (evaluate),
    .evaluate_kind  (evaluate_kind),
    .sar_bit        (sar_bit),
    .aligner_enable (aligner_enable),
    .tap_load       (tap_load),
    .rx_word_valid  (rx_word_valid),
    .status         (word_status),
    .train_time     (train_time)
  );

  // wires
  for (genvar w = 0; w < WIRES; w++) begin : wire_rx
    logic        wire_reset_n;
    logic        write_enable;
    logic [15:0] write_data;
    logic [15:0] word;

    reset_sync wire_reset (
      .clock          (wire_clock[w]),
      .reset_n        (reset_n),
      .synced_reset_n (wire_reset_n)
    );

    rx_gearbox gearbox (
      .wire_clock   (wire_clock[w]),
      .reset_n      (wire_reset_n),
      .wire_data    (wire_data[8*w +: 8]),
      .write_enable (write_enable),
      .write_data   (write_data)
    );

    gray_fifo fifo (
      .write_clock   (wire_clock[w]),
      .write_reset_n (wire_reset_n),
      .write_enable  (write_enable),
      .write_data    (write_data),
      .read_clock    (word_clock),
      .read_reset_n  (word_reset_n),
      .read_data     (word)
    );

    wire_trainer #(.INDEX(4'(w))) trainer (
      .clock          (word_clock),
      .reset_n        (word_reset_n),
      .prbs31         (prbs31),
      .word           (word),
      .min_window     (min_window),
      .trim_source    (trim_source),
      .trim_step      (trim_step),
      .delay_source   (delay_source),
      .delay_code     (delay_code),
      .delay_shift    (delay_shift),
      .walk           (walk),
      .count_clear    (count_clear),
      .count_enable   (count_enable),
      .mask_last      (mask_last),
      .long_window    (long_window),
      .evaluate       (evaluate),
      .evaluate_kind  (evaluate_kind),
      .sar_bit        (sar_bit),
      .reg_write      (reg_write),
      .reg_address    (reg_address),
      .reg_write_data (reg_write_data[13:0]),
      .trim_even      (trim_even[7*w +: 7]),
      .trim_odd       (trim_odd[7*w +: 7]),
      .delay_even     (delay_even[7*w +: 7]),
      .delay_odd      (delay_odd[7*w +: 7]),
      .registers      (wire_registers[128*w +: 128]),
      .at_target      (at_target[w]),
      .quiet_ok       (quiet_ok[w]),
      .range_fail     (range_fail[w]),
      .active         (active[w]),
      .window_ok      (window_ok[w]),
      .dead           (dead_stream[w]),
      .threshold_ok   (threshold_ok[w]),
      .verify_error   (verify_error[w])
    );

    word_aligner aligner (
      .clock    (word_clock),
      .reset_n  (word_reset_n),
      .word     (word),
      .enable   (aligner_enable),
      .tap_load (tap_load),
      .found    (found[w]),
      .rx_word  (rx_word[16*w +: 16])
    );
  end

endmodule
