// One wire in the word domain: both slicers' trainers, the eye choice of the
// phase sweep and the interleaved checker used by verify. The eye is the
// longest run of codes where both slicers are error-free, and each slicer is
// then centred in its own run of passing codes around that eye, so the two
// slicers can never settle in eyes a UI apart.
module wire_trainer
  import scrim_pkg::*;
#(
  parameter logic [3:0] INDEX = 4'd0
) (
  input  logic              clock,
  input  logic              reset_n,
  input  logic              prbs31,
  input  logic [15:0]       word,
  input  logic [6:0]        min_window,

  // training commands
  input  logic [2:0]        trim_source,
  input  logic signed [7:0] trim_step,
  input  logic [1:0]        delay_source,
  input  logic [6:0]        delay_code,
  input  logic signed [1:0] delay_shift,
  input  logic              walk,
  input  logic              count_clear,
  input  logic              count_enable,
  input  logic              mask_last,
  input  logic              long_window,
  input  logic              evaluate,
  input  logic [3:0]        evaluate_kind,
  input  logic [2:0]        sar_bit,

  // register writes
  input  logic              reg_write,
  input  logic [7:0]        reg_address,
  input  logic [13:0]       reg_write_data,

  output logic [6:0]        trim_even,
  output logic [6:0]        trim_odd,
  output logic [6:0]        delay_even,
  output logic [6:0]        delay_odd,
  output logic [8*16-1:0]   registers,

  output logic              at_target,
  output logic              quiet_ok,
  output logic              range_fail,
  output logic              active,
  output logic              window_ok,
  output logic              dead,
  output logic              threshold_ok,
  output logic              verify_error
);

  logic [7:0]  bits [2];
  logic [6:0]  trim_codes [2];
  logic [6:0]  delays [2];
  logic [15:0] errors [2];
  logic [1:0]  slicer_at_target;
  logic [1:0]  slicer_quiet_ok;
  logic [1:0]  slicer_range_fail;
  logic [1:0]  slicer_active;
  logic [1:0]  slicer_density_ok;
  logic [1:0]  slicer_pass;
  logic [1:0]  slicer_threshold_ok;
  logic [6:0]  window_first [2];
  logic [6:0]  window_last [2];
  logic [6:0]  centre [2];
  logic [6:0]  quarter [2];
  logic        wire_selected;

  assign wire_selected = reg_write && reg_address[7] && (reg_address[6:3] == INDEX);

  for (genvar k = 0; k < 8; k++) begin : split
    assign bits[0][k] = word[2*k];
    assign bits[1][k] = word[2*k+1];
  end

  for (genvar s = 0; s < 2; s++) begin : slicer
    localparam logic [2:0] TRIM_FIELD  = (s == 0) ? WIRE_TRIM_EVEN : WIRE_TRIM_ODD;
    localparam logic [2:0] DELAY_FIELD = (s == 0) ? WIRE_DELAY_EVEN : WIRE_DELAY_ODD;

    assign centre[s]  = 7'((8'(window_first[s]) + 8'(window_last[s])) >> 1);
    assign quarter[s] = 7'((8'(window_last[s]) - 8'(window_first[s]) + 8'd1) >> 2);

    slicer_trainer trainer (
      .clock         (clock),
      .reset_n       (reset_n),
      .prbs31        (prbs31),
      .bits          (bits[s]),
      .trim_source   (trim_source),
      .trim_step     (trim_step),
      .delay_source  (delay_source),
      .delay_code    (delay_code),
      .delay_shift   (delay_shift),
      .walk          (walk),
      .count_clear   (count_clear),
      .count_enable  (count_enable),
      .mask_last     (mask_last),
      .long_window   (long_window),
      .evaluate      (evaluate),
      .evaluate_kind (evaluate_kind),
      .sar_bit       (sar_bit),
      .centre        (centre[s]),
      .quarter       (quarter[s]),
      .trim_write    (wire_selected && (reg_address[2:0] == TRIM_FIELD)),
      .delay_write   (wire_selected && (reg_address[2:0] == DELAY_FIELD)),
      .write_value   (reg_write_data[6:0]),
      .trim_code     (trim_codes[s]),
      .delay         (delays[s]),
      .errors        (errors[s]),
      .at_target     (slicer_at_target[s]),
      .quiet_ok      (slicer_quiet_ok[s]),
      .range_fail    (slicer_range_fail[s]),
      .active        (slicer_active[s]),
      .density_ok    (slicer_density_ok[s]),
      .pass          (slicer_pass[s]),
      .threshold_ok  (slicer_threshold_ok[s])
    );
  end

  assign trim_even  = trim_codes[0];
  assign trim_odd   = trim_codes[1];
  assign delay_even = delays[0];
  assign delay_odd  = delays[1];

  // phase sweep, runs tracked on the fly
  logic       both_pass;
  logic       common_running;
  logic [6:0] common_start;
  logic [7:0] common_length;
  logic [7:0] best_length;
  logic [6:0] run_first [2];
  logic [1:0] slicer_running;
  logic [1:0] extending;
  logic [6:0] best_first [2];
  logic [6:0] best_last [2];
  logic [1:0] zero_errors_seen;
  logic [6:0] common_first;

  assign both_pass     = slicer_pass[0] && slicer_pass[1];
  assign common_first  = common_running ? common_start : delay_code;
  assign common_length = 8'(delay_code - common_first) + 8'd1;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      common_running   <= 1'b0;
      common_start     <= '0;
      best_length      <= '0;
      slicer_running   <= '0;
      extending        <= '0;
      zero_errors_seen <= '0;
      window_ok        <= 1'b0;
      dead             <= 1'b0;
      for (int s = 0; s < 2; s++) begin
        run_first[s]    <= '0;
        best_first[s]   <= '0;
        best_last[s]    <= '0;
        window_first[s] <= '0;
        window_last[s]  <= '0;
      end
    end else if (evaluate && evaluate_kind == EVAL_START_PHASE) begin
      common_running   <= 1'b0;
      best_length      <= '0;
      slicer_running   <= '0;
      extending        <= '0;
      zero_errors_seen <= '0;
      window_ok        <= 1'b0;
      dead             <= 1'b0;
    end else if (evaluate && evaluate_kind == EVAL_PHASE) begin
      common_running <= both_pass;
      if (both_pass && !common_running) common_start <= delay_code;
      for (int s = 0; s < 2; s++) begin
        slicer_running[s] <= slicer_pass[s];
        if (slicer_pass[s] && !slicer_running[s]) run_first[s] <= delay_code;
        if (errors[s] == 16'd0 && !slicer_density_ok[s]) zero_errors_seen[s] <= 1'b1;
        if (extending[s] && slicer_pass[s]) best_last[s] <= delay_code;
        else                                extending[s] <= 1'b0;
      end
      // a longer common run restarts both slicers' windows around it
      if (both_pass && common_length > best_length) begin
        best_length <= common_length;
        for (int s = 0; s < 2; s++) begin
          best_first[s] <= slicer_running[s] ? run_first[s] : delay_code;
          best_last[s]  <= delay_code;
          extending[s]  <= 1'b1;
        end
      end
    end else if (evaluate && evaluate_kind == EVAL_PHASE_END) begin
      window_ok <= (best_length != 8'd0) && (best_length >= 8'(min_window));
      dead      <= ((best_length == 8'd0) || (best_length < 8'(min_window))) && (zero_errors_seen != 2'b00);
      for (int s = 0; s < 2; s++) begin
        window_first[s] <= (best_length != 8'd0) ? best_first[s] : 7'd0;
        window_last[s]  <= (best_length != 8'd0) ? best_last[s] : 7'd0;
      end
    end else if (wire_selected && reg_address[2:0] == WIRE_WINDOW_EVEN) begin
      window_first[0] <= reg_write_data[6:0];
      window_last[0]  <= reg_write_data[13:7];
    end else if (wire_selected && reg_address[2:0] == WIRE_WINDOW_ODD) begin
      window_first[1] <= reg_write_data[6:0];
      window_last[1]  <= reg_write_data[13:7];
    end
  end

  // interleaved stream for verify
  logic [15:0] interleaved_errors;
  logic        interleaved_error_seen;
  logic        interleaved_counted;

  prbs_checker #(.WIDTH(16)) interleaved_checker (
    .clock   (clock),
    .reset_n (reset_n),
    .prbs31  (prbs31),
    .data    (word),
    .errors  (interleaved_errors)
  );

  // lines up with the slicers' counters, one stage after their checkers
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) interleaved_counted <= 1'b0;
    else          interleaved_counted <= (interleaved_errors != 16'd0);
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      interleaved_error_seen <= 1'b0;
      verify_error           <= 1'b0;
    end else begin
      if (count_clear)                              interleaved_error_seen <= 1'b0;
      else if (count_enable && interleaved_counted) interleaved_error_seen <= 1'b1;
      if (evaluate && evaluate_kind == EVAL_START_VERIFY) verify_error <= 1'b0;
      else if (evaluate && evaluate_kind == EVAL_VERIFY)
        verify_error <= verify_error || interleaved_error_seen || (slicer_density_ok != 2'b11);
    end
  end

  // results and readback
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) at_target <= 1'b0;
    else          at_target <= (slicer_at_target == 2'b11);
  end

  assign quiet_ok     = (slicer_quiet_ok == 2'b11);
  assign range_fail   = (slicer_range_fail != 2'b00);
  assign active       = (slicer_active == 2'b11);
  assign threshold_ok = (slicer_threshold_ok == 2'b11);

  assign registers = {errors[1],
                      errors[0],
                      2'b00, window_last[1], window_first[1],
                      2'b00, window_last[0], window_first[0],
                      9'd0, delays[1],
                      9'd0, delays[0],
                      9'd0, trim_codes[1],
                      9'd0, trim_codes[0]};

endmodule
