// One slicer's share of training: its PRBS checker and window counters, its
// trim and delay codes, the offset successive approximation and the threshold
// sweep. The codes walk one step per walk pulse toward a target chosen by the
// training sequencer, and every result is taken on an evaluate pulse.
module slicer_trainer
  import scrim_pkg::*;
(
  input  logic              clock,
  input  logic              reset_n,
  input  logic              prbs31,
  input  logic [7:0]        bits,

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

  // window chosen by the wire
  input  logic [6:0]        centre,
  input  logic [6:0]        quarter,

  // register writes
  input  logic              trim_write,
  input  logic              delay_write,
  input  logic [6:0]        write_value,

  output logic [6:0]        trim_code,
  output logic [6:0]        delay,
  output logic [15:0]       errors,
  output logic              at_target,
  output logic              quiet_ok,
  output logic              range_fail,
  output logic              active,
  output logic              density_ok,
  output logic              pass,
  output logic              threshold_ok
);

  localparam int SHORT_DECISIONS = 8 * PHASE_WORDS;
  localparam int LONG_DECISIONS  = 8 * VERIFY_WORDS;

  // checker and counters
  logic [7:0]  bit_errors;
  logic [7:0]  bits_delayed;
  logic        last_bit;
  logic [3:0]  word_errors;
  logic [2:0]  word_ones_lower;
  logic        word_newest;
  logic [3:0]  word_transitions;
  logic [13:0] ones;
  logic [9:0]  transitions;

  prbs_checker #(.WIDTH(8)) decision_checker (
    .clock   (clock),
    .reset_n (reset_n),
    .prbs31  (prbs31),
    .data    (bits),
    .errors  (bit_errors)
  );

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      bits_delayed <= '0;
      last_bit     <= 1'b0;
    end else begin
      bits_delayed <= bits;
      last_bit     <= bits_delayed[7];
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      word_errors      <= '0;
      word_ones_lower  <= '0;
      word_newest      <= 1'b0;
      word_transitions <= '0;
    end else begin
      word_errors      <= 4'($countones(bit_errors));
      word_ones_lower  <= 3'($countones(bits_delayed[6:0]));
      word_newest      <= bits_delayed[7];
      word_transitions <= 4'($countones(bits_delayed ^ {bits_delayed[6:0], last_bit}));
    end
  end

  // the newest decision is left out on a majority window's last word
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      errors      <= '0;
      ones        <= '0;
      transitions <= '0;
    end else if (count_clear) begin
      errors      <= '0;
      ones        <= '0;
      transitions <= '0;
    end else if (count_enable) begin
      errors      <= (17'(errors) + 17'(word_errors) > 17'hffff) ? 16'hffff : errors + 16'(word_errors);
      ones        <= (15'(ones) + 15'(word_ones_lower) + 15'(word_newest && !mask_last) > 15'h3fff)
                     ? 14'h3fff : ones + 14'(word_ones_lower) + 14'(word_newest && !mask_last);
      transitions <= (11'(transitions) + 11'(word_transitions) > 11'h3ff)
                     ? 10'h3ff : transitions + 10'(word_transitions);
    end
  end

  // window figures
  logic [16:0] ones_times_five;
  logic [16:0] decisions;
  logic        activity_ok;

  assign ones_times_five = 17'(ones) + {1'b0, ones, 2'b00};
  assign decisions       = long_window ? 17'(LONG_DECISIONS) : 17'(SHORT_DECISIONS);
  assign density_ok      = (ones_times_five >= 17'(2 * decisions)) && (ones_times_five <= 17'(3 * decisions));
  assign pass            = (errors == 16'd0) && density_ok;
  // one decision in 64 either way is enough, so a weak far stream still counts as live
  assign activity_ok     = (ones >= 14'(ACTIVITY_WORDS / 8)) && (ones <= 14'(8 * ACTIVITY_WORDS - ACTIVITY_WORDS / 8))
                           && (transitions >= 10'(ACTIVITY_WORDS / 8));

  // trim and delay targets
  logic signed [6:0] trim;
  logic signed [6:0] trim_target;
  logic [6:0]        delay_target;
  logic [6:0]        sar_value;
  logic signed [6:0] offset;
  logic signed [6:0] trained;

  function automatic logic signed [6:0] clamp_trim(input logic signed [8:0] value);
    if (value > 9'sd63)       return 7'sd63;
    else if (value < -9'sd63) return -7'sd63;
    else                      return 7'(value);
  endfunction

  function automatic logic [6:0] clamp_delay(input logic signed [8:0] value);
    if (value > 9'sd127)   return 7'd127;
    else if (value < 9'sd0) return 7'd0;
    else                    return 7'(value);
  endfunction

  logic [6:0] sar_trial;
  assign sar_trial = sar_value | (7'd1 << sar_bit);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      trim_target  <= '0;
      delay_target <= DELAY_RESET;
    end else begin
      case (trim_source)
        TRIM_HIGH:    trim_target <= 7'sd63;
        TRIM_LOW:     trim_target <= -7'sd63;
        TRIM_SAR:     trim_target <= clamp_trim(9'(sar_trial) - 9'sd64);
        TRIM_OFFSET:  trim_target <= clamp_trim(9'(offset) + 9'(trim_step));
        TRIM_TRAINED: trim_target <= clamp_trim(9'(trained) + 9'(trim_step));
        default:      trim_target <= trim;
      endcase
      case (delay_source)
        DELAY_SWEEP:  delay_target <= delay_code;
        DELAY_CENTRE: begin
          case (delay_shift)
            2'sd1:   delay_target <= clamp_delay(9'(centre) + 9'(quarter));
            -2'sd1:  delay_target <= clamp_delay(9'(centre) - 9'(quarter));
            default: delay_target <= centre;
          endcase
        end
        default:      delay_target <= delay;
      endcase
    end
  end

  // codes move one step a walk pulse
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      trim      <= '0;
      delay     <= DELAY_RESET;
      at_target <= 1'b0;
    end else begin
      if (trim_write)                       trim <= code_to_trim(write_value);
      else if (walk && trim < trim_target)  trim <= trim + 7'sd1;
      else if (walk && trim > trim_target)  trim <= trim - 7'sd1;
      if (delay_write)                        delay <= write_value;
      else if (walk && delay < delay_target)  delay <= delay + 7'd1;
      else if (walk && delay > delay_target)  delay <= delay - 7'd1;
      at_target <= (trim == trim_target) && (delay == delay_target);
    end
  end

  assign trim_code = trim_to_code(trim);

  // results
  logic        quiet_high;
  logic        quiet_low;
  logic        active_high;
  logic        active_low;
  logic        threshold_running;
  logic signed [7:0] threshold_start;
  logic signed [7:0] best_start;
  logic signed [7:0] best_end;
  logic [6:0]  best_length;
  logic signed [7:0] run_start;
  logic [7:0]  run_length;
  logic signed [8:0] middle;

  assign run_start  = threshold_running ? threshold_start : trim_step;
  assign run_length = 8'(trim_step - run_start) + 8'd1;
  assign middle     = (9'(best_start) + 9'(best_end)) >>> 1;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      sar_value         <= '0;
      offset            <= '0;
      trained           <= '0;
      quiet_high        <= 1'b0;
      quiet_low         <= 1'b0;
      range_fail        <= 1'b0;
      active_high       <= 1'b0;
      active_low        <= 1'b0;
      threshold_running <= 1'b0;
      threshold_start   <= '0;
      best_start        <= '0;
      best_end          <= '0;
      best_length       <= '0;
      threshold_ok      <= 1'b0;
    end else if (evaluate) begin
      case (evaluate_kind)
        EVAL_START_OFFSET: begin
          sar_value  <= '0;
          quiet_high <= 1'b0;
          quiet_low  <= 1'b0;
          range_fail <= 1'b0;
        end
        EVAL_QUIET_HIGH: quiet_high <= (ones == 14'd0);
        EVAL_QUIET_LOW:  quiet_low  <= (ones == 14'(8 * QUIET_WORDS));
        EVAL_SAR: if (ones >= 14'd16) sar_value <= sar_trial;
        EVAL_OFFSET_END: begin
          offset     <= clamp_trim(9'(sar_value) - 9'sd64);
          range_fail <= (sar_value <= 7'd1) || (sar_value == 7'd127);
        end
        EVAL_ACTIVITY_HIGH: active_high <= activity_ok;
        EVAL_ACTIVITY_LOW:  active_low  <= activity_ok;
        EVAL_START_THRESHOLD: begin
          threshold_running <= 1'b0;
          best_length       <= '0;
          threshold_ok      <= 1'b0;
        end
        EVAL_THRESHOLD: begin
          threshold_running <= pass;
          if (pass && !threshold_running) threshold_start <= trim_step;
          if (pass && (run_length > 8'(best_length))) begin
            best_start  <= run_start;
            best_end    <= trim_step;
            best_length <= 7'(run_length);
          end
        end
        EVAL_THRESHOLD_END: begin
          threshold_ok <= (best_length != 7'd0);
          if (best_length != 7'd0) trained <= clamp_trim(9'(offset) + middle);
        end
        default: ;
      endcase
    end
  end

  assign quiet_ok = quiet_high && quiet_low;
  assign active   = active_high && active_low;

endmodule
