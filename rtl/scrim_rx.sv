// Scrim RX die: sixteen rx_wire tiles around a common part that holds the
// training sequencer, the registers and the word clock watchdog. The status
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

  logic                   word_reset_n;
  logic                   local_reset_n;
  logic                   dead;
  logic                   no_clock;
  logic                   restart;
  logic                   prbs31;
  logic                   checker_clear;
  logic [1:0]             error_select;
  logic [15:0]            quiet_time;
  logic [15:0]            cal_timeout;
  logic [15:0]            centre_timeout;
  logic [6:0]             min_window;
  logic [7:0]             word_status;
  logic [15:0]            train_time;
  logic [WIRES-1:0]       wire_write;
  logic [2:0]             wire_field;
  logic [13:0]            wire_write_data;
  logic [15:0]            wire_read_data [WIRES];
  wire_command_t          command;
  wire_flags_t [WIRES-1:0] flags;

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
    .clock           (word_clock),
    .reset_n         (word_reset_n),
    .reg_write       (reg_write),
    .reg_address     (reg_address),
    .reg_write_data  (reg_write_data),
    .reg_read_data   (reg_read_data),
    .status          (word_status),
    .train_time      (train_time),
    .wire_read_data  (wire_read_data[reg_address[6:3]]),
    .restart         (restart),
    .prbs31          (prbs31),
    .checker_clear   (checker_clear),
    .error_select    (error_select),
    .boost           (boost),
    .quiet_time      (quiet_time),
    .cal_timeout     (cal_timeout),
    .centre_timeout  (centre_timeout),
    .min_window      (min_window),
    .wire_write      (wire_write),
    .wire_field      (wire_field),
    .wire_write_data (wire_write_data)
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
    .flags          (flags),
    .command        (command),
    .rx_word_valid  (rx_word_valid),
    .status         (word_status),
    .train_time     (train_time)
  );

  // wire tiles
  for (genvar w = 0; w < WIRES; w++) begin : wire_rx
    rx_wire tile (
      .reset_n      (reset_n),
      .wire_clock   (wire_clock[w]),
      .wire_data    (wire_data[8*w +: 8]),
      .word_clock   (word_clock),
      .word_reset_n (word_reset_n),
      .command      (command),
      .prbs31       (prbs31),
      .error_select (error_select),
      .min_window   (min_window),
      .write        (wire_write[w]),
      .write_field  (wire_field),
      .write_data   (wire_write_data),
      .read_field   (reg_address[2:0]),
      .read_data    (wire_read_data[w]),
      .trim_even    (trim_even[7*w +: 7]),
      .trim_odd     (trim_odd[7*w +: 7]),
      .delay_even   (delay_even[7*w +: 7]),
      .delay_odd    (delay_odd[7*w +: 7]),
      .flags        (flags[w]),
      .rx_word      (rx_word[16*w +: 16])
    );
  end

endmodule
