// Training sequencer in the RX word domain. It runs the offset, activity,
// phase, threshold and verify steps for all wires at once by broadcasting a
// measurement point (trim and delay sources, count length, result kind) to the
// wire tiles and reading back one flag of each kind from every tile. Every
// point walks the codes one step per WALK_WORDS words, waits SETTLE_WORDS,
// counts, then evaluates.
module training
  import scrim_pkg::*;
(
  input  logic                    clock,
  input  logic                    reset_n,
  input  logic                    restart,
  input  logic                    checker_clear,
  input  logic                    no_clock,
  input  logic [15:0]             quiet_time,
  input  logic [15:0]             cal_timeout,
  input  logic [15:0]             centre_timeout,

  input  wire_flags_t [WIRES-1:0] flags,
  output wire_command_t           command,
  output logic                    rx_word_valid,

  output logic [7:0]              status,
  output logic [15:0]             train_time
);

  typedef enum logic [3:0] {
    STEP_IDLE,
    STEP_START,
    STEP_QUIET_HIGH,
    STEP_QUIET_LOW,
    STEP_SAR,
    STEP_OFFSET_END,
    STEP_ACTIVITY_HIGH,
    STEP_ACTIVITY_LOW,
    STEP_PHASE_START,
    STEP_PHASE,
    STEP_PHASE_END,
    STEP_THRESHOLD_START,
    STEP_THRESHOLD,
    STEP_THRESHOLD_END,
    STEP_VERIFY,
    STEP_RETURN
  } step_t;

  typedef enum logic [2:0] {
    POINT_SETUP,
    POINT_WALK,
    POINT_SETTLE,
    POINT_CLEAR,
    POINT_COUNT,
    POINT_EVALUATE,
    POINT_WAIT
  } point_t;

  localparam int WALK_MINIMUM = 5;
  localparam int WAIT_WORDS   = 3;

  // command fields, each a flop
  logic              trim_hold;
  logic signed [7:0] trim_step;
  logic [1:0]        delay_source;
  logic [6:0]        delay_code;
  logic signed [1:0] delay_shift;
  logic [6:0]        sar_mask;
  logic              walk;
  logic              count_clear;
  logic              count_enable;
  logic              mask_last;
  logic              long_window;
  logic [14:0]       evaluate;
  logic              aligner_enable;
  logic              tap_load;

  assign command.trim_hold      = trim_hold;
  assign command.trim_step      = trim_step;
  assign command.delay_source   = delay_source;
  assign command.delay_code     = delay_code;
  assign command.delay_shift    = delay_shift;
  assign command.sar_mask       = sar_mask;
  assign command.walk           = walk;
  assign command.count_clear    = count_clear;
  assign command.count_enable   = count_enable;
  assign command.mask_last      = mask_last;
  assign command.long_window    = long_window;
  assign command.evaluate       = evaluate;
  assign command.aligner_enable = aligner_enable;
  assign command.tap_load       = tap_load;

  logic [2:0]  state;
  logic        done;
  logic        failed;
  logic [2:0]  cause;
  step_t       step;
  point_t      point;
  logic [10:0] timer;
  logic [15:0] timeout_count;
  logic        second_pass;
  logic [2:0]  verify_point;
  logic        valid_stage;

  // wire flags, registered once
  logic [WIRES-1:0] at_target;
  logic [WIRES-1:0] quiet_ok;
  logic [WIRES-1:0] range_fail;
  logic [WIRES-1:0] active;
  logic [WIRES-1:0] window_ok;
  logic [WIRES-1:0] dead;
  logic [WIRES-1:0] threshold_ok;
  logic [WIRES-1:0] verify_error;
  logic [WIRES-1:0] found;

  for (genvar w = 0; w < WIRES; w++) begin : wire_flags
    assign at_target[w]    = flags[w].at_target;
    assign quiet_ok[w]     = flags[w].quiet_ok;
    assign range_fail[w]   = flags[w].range_fail;
    assign active[w]       = flags[w].active;
    assign window_ok[w]    = flags[w].window_ok;
    assign dead[w]         = flags[w].dead;
    assign threshold_ok[w] = flags[w].threshold_ok;
    assign verify_error[w] = flags[w].verify_error;
    assign found[w]        = flags[w].found;
  end

  logic all_at_target;
  logic all_quiet;
  logic any_range_fail;
  logic all_active;
  logic all_window;
  logic any_dead;
  logic all_threshold;
  logic any_verify_error;
  logic all_found;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      all_at_target    <= 1'b0;
      all_quiet        <= 1'b0;
      any_range_fail   <= 1'b0;
      all_active       <= 1'b0;
      all_window       <= 1'b0;
      any_dead         <= 1'b0;
      all_threshold    <= 1'b0;
      any_verify_error <= 1'b0;
      all_found        <= 1'b0;
    end else begin
      all_at_target    <= &at_target;
      all_quiet        <= &quiet_ok;
      any_range_fail   <= |range_fail;
      all_active       <= &active;
      all_window       <= &window_ok;
      any_dead         <= |dead;
      all_threshold    <= &threshold_ok;
      any_verify_error <= |verify_error;
      all_found        <= &found;
    end
  end

  // plan of the current point
  logic              plan_trim_hold;
  logic signed [7:0] plan_trim_step;
  logic [1:0]        plan_delay_source;
  logic signed [1:0] plan_delay_shift;
  logic [10:0]       plan_words;
  logic [3:0]        plan_kind;
  logic              plan_walk;
  logic              plan_evaluate;

  always_comb begin
    plan_trim_hold    = 1'b1;
    plan_trim_step    = '0;
    plan_delay_source = DELAY_HOLD;
    plan_delay_shift  = '0;
    plan_words        = 11'(PHASE_WORDS);
    plan_kind         = EVAL_START_OFFSET;
    plan_walk         = 1'b1;
    plan_evaluate     = 1'b1;
    case (step)
      STEP_START: begin
        plan_walk = 1'b0;
        plan_kind = EVAL_START_OFFSET;
      end
      STEP_QUIET_HIGH: begin
        plan_trim_hold   = 1'b0;
        plan_trim_step   = 8'(TRIM_REACH);
        plan_words       = 11'(QUIET_WORDS);
        plan_kind        = EVAL_QUIET_HIGH;
      end
      STEP_QUIET_LOW: begin
        plan_trim_hold   = 1'b0;
        plan_trim_step   = -8'(TRIM_REACH);
        plan_words       = 11'(QUIET_WORDS);
        plan_kind        = EVAL_QUIET_LOW;
      end
      STEP_SAR: begin
        plan_trim_hold   = 1'b0;
        plan_words       = 11'(MAJORITY_WORDS);
        plan_kind        = EVAL_SAR;
      end
      STEP_OFFSET_END: begin
        plan_walk = 1'b0;
        plan_kind = EVAL_OFFSET_END;
      end
      STEP_ACTIVITY_HIGH: begin
        plan_trim_hold   = 1'b0;
        plan_trim_step   = 8'(ACTIVITY_TRIM);
        plan_words       = 11'(ACTIVITY_WORDS);
        plan_kind        = EVAL_ACTIVITY_HIGH;
      end
      STEP_ACTIVITY_LOW: begin
        plan_trim_hold   = 1'b0;
        plan_trim_step   = -8'(ACTIVITY_TRIM);
        plan_words       = 11'(ACTIVITY_WORDS);
        plan_kind        = EVAL_ACTIVITY_LOW;
      end
      STEP_PHASE_START: begin
        plan_walk = 1'b0;
        plan_kind = EVAL_START_PHASE;
      end
      STEP_PHASE: begin
        plan_trim_hold    = 1'b0;
        plan_delay_source = DELAY_SWEEP;
        plan_words        = 11'(PHASE_WORDS);
        plan_kind         = EVAL_PHASE;
      end
      STEP_PHASE_END: begin
        plan_walk = 1'b0;
        plan_kind = EVAL_PHASE_END;
      end
      STEP_THRESHOLD_START: begin
        plan_walk = 1'b0;
        plan_kind = EVAL_START_THRESHOLD;
      end
      STEP_THRESHOLD: begin
        plan_trim_hold    = 1'b0;
        plan_trim_step    = trim_step;
        plan_delay_source = DELAY_CENTRE;
        plan_words        = 11'(THRESHOLD_WORDS);
        plan_kind         = EVAL_THRESHOLD;
      end
      STEP_THRESHOLD_END: begin
        plan_walk = 1'b0;
        plan_kind = EVAL_THRESHOLD_END;
      end
      STEP_VERIFY: begin
        plan_trim_hold    = 1'b0;
        plan_delay_source = DELAY_CENTRE;
        plan_words        = 11'(VERIFY_WORDS);
        plan_kind         = (verify_point == 3'd0) ? EVAL_START_VERIFY : EVAL_VERIFY;
        case (verify_point)
          3'd1:    plan_trim_step   = 8'(VERIFY_TRIM);
          3'd2:    plan_trim_step   = -8'(VERIFY_TRIM);
          3'd3:    plan_delay_shift = 2'sd1;
          3'd4:    plan_delay_shift = -2'sd1;
          default: ;
        endcase
      end
      STEP_RETURN: begin
        plan_trim_hold    = 1'b0;
        plan_delay_source = DELAY_CENTRE;
        plan_evaluate     = 1'b0;
      end
      default: begin
        plan_walk     = 1'b0;
        plan_evaluate = 1'b0;
      end
    endcase
  end

  // time-out of the current state
  logic [15:0] timeout_limit;

  always_comb begin
    case (state)
      STATE_OFFSET:                 timeout_limit = quiet_time;
      STATE_ACTIVITY:               timeout_limit = cal_timeout;
      STATE_THRESHOLD:              timeout_limit = cal_timeout;
      STATE_PHASE, STATE_VERIFY:    timeout_limit = centre_timeout;
      default:                      timeout_limit = 16'hffff;
    endcase
  end

  logic timing_out;
  assign timing_out = (step != STEP_IDLE) && (timeout_count >= timeout_limit);

  // sequencer
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state          <= STATE_RESET;
      done           <= 1'b0;
      failed         <= 1'b0;
      cause          <= CAUSE_NONE;
      step           <= STEP_IDLE;
      point          <= POINT_SETUP;
      timer          <= '0;
      timeout_count  <= '0;
      second_pass    <= 1'b0;
      verify_point   <= '0;
      train_time     <= '0;
      trim_hold      <= 1'b1;
      trim_step      <= '0;
      delay_source   <= DELAY_HOLD;
      delay_code     <= '0;
      delay_shift    <= '0;
      walk           <= 1'b0;
      count_clear    <= 1'b0;
      count_enable   <= 1'b0;
      mask_last      <= 1'b0;
      long_window    <= 1'b0;
      evaluate       <= '0;
      sar_mask       <= '0;
      aligner_enable <= 1'b0;
      tap_load       <= 1'b0;
      rx_word_valid  <= 1'b0;
      valid_stage    <= 1'b0;
    end else begin
      walk        <= 1'b0;
      count_clear <= checker_clear;
      evaluate    <= '0;
      tap_load    <= 1'b0;
      mask_last   <= 1'b0;

      if (step != STEP_IDLE && train_time != 16'hffff) train_time <= train_time + 16'd1;
      if (step != STEP_IDLE) timeout_count <= timeout_count + 16'd1;

      if (restart || state == STATE_RESET) begin
        state          <= STATE_OFFSET;
        done           <= 1'b0;
        failed         <= 1'b0;
        cause          <= CAUSE_NONE;
        step           <= STEP_START;
        point          <= POINT_SETUP;
        timeout_count  <= '0;
        train_time     <= '0;
        sar_mask       <= '0;
        count_enable   <= 1'b0;
        aligner_enable <= 1'b0;
        rx_word_valid  <= 1'b0;
        valid_stage    <= 1'b0;
      end else if (no_clock && !failed) begin
        failed         <= 1'b1;
        done           <= 1'b0;
        cause          <= CAUSE_NO_CLOCK;
        step           <= STEP_IDLE;
        trim_hold      <= 1'b1;
        delay_source   <= DELAY_HOLD;
        count_enable   <= 1'b1;
        aligner_enable <= 1'b0;
        rx_word_valid  <= 1'b0;
        valid_stage    <= 1'b0;
      end else if (timing_out) begin
        failed       <= 1'b1;
        // Silence on every wire at the end of the activity wait is a dead stream too: a
        // channel beyond reach can leave no swing above the activity trims.
        cause        <= (state == STATE_ACTIVITY) ? CAUSE_DEAD_STREAM : CAUSE_TIMEOUT;
        step         <= STEP_IDLE;
        trim_hold    <= 1'b1;
        delay_source <= DELAY_HOLD;
        count_enable <= 1'b1;
      end else if (step == STEP_IDLE) begin
        // alignment and monitoring after training
        if (state == STATE_ALIGNMENT && !failed && all_found) begin
          tap_load <= 1'b1;
          state    <= STATE_TRAINED;
        end
        // the aligners apply their taps two words after tap_load
        valid_stage   <= (state == STATE_TRAINED) && !failed;
        rx_word_valid <= valid_stage;
      end else begin
        case (point)
          POINT_SETUP: begin
            trim_hold     <= plan_trim_hold;
            trim_step     <= plan_trim_step;
            delay_source  <= plan_delay_source;
            delay_shift   <= plan_delay_shift;
            long_window   <= (step == STEP_VERIFY);
            timer         <= '0;
            if (plan_walk) point <= POINT_WALK;
            else           point <= POINT_EVALUATE;
          end
          POINT_WALK: begin
            timer <= timer + 11'd1;
            walk  <= (timer % 11'(WALK_WORDS)) == 11'(WALK_WORDS - 1);
            if (timer >= 11'(WALK_MINIMUM) && all_at_target && !walk) begin
              timer <= '0;
              if (plan_evaluate) point <= POINT_SETTLE;
              else               point <= POINT_WAIT;
              walk  <= 1'b0;
            end
          end
          POINT_SETTLE: begin
            timer <= timer + 11'd1;
            if (timer == 11'(SETTLE_WORDS - 1)) begin
              point       <= POINT_CLEAR;
              count_clear <= 1'b1;
            end
          end
          POINT_CLEAR: begin
            timer        <= '0;
            count_enable <= 1'b1;
            point        <= POINT_COUNT;
          end
          POINT_COUNT: begin
            timer     <= timer + 11'd1;
            mask_last <= (step == STEP_SAR) && (timer == plan_words - 11'd2);
            if (timer == plan_words - 11'd1) begin
              count_enable <= 1'b0;
              point        <= POINT_EVALUATE;
            end
          end
          POINT_EVALUATE: begin
            evaluate <= 15'(1) << plan_kind;
            timer    <= '0;
            point    <= POINT_WAIT;
          end
          default: begin
            timer <= timer + 11'd1;
            if (timer == 11'(WAIT_WORDS)) begin
              point <= POINT_SETUP;
              case (step)
                STEP_START: begin
                  second_pass <= 1'b0;
                  step        <= STEP_QUIET_HIGH;
                end
                STEP_QUIET_HIGH: step <= STEP_QUIET_LOW;
                STEP_QUIET_LOW: begin
                  if (!all_quiet)       step <= STEP_START;
                  else if (second_pass) step <= STEP_OFFSET_END;
                  else begin
                    step     <= STEP_SAR;
                    sar_mask <= 7'b1000000;
                  end
                end
                STEP_SAR: begin
                  if (sar_mask[0]) begin
                    sar_mask    <= '0;
                    second_pass <= 1'b1;
                    step        <= STEP_QUIET_HIGH;
                  end else begin
                    sar_mask <= sar_mask >> 1;
                  end
                end
                STEP_OFFSET_END: begin
                  if (any_range_fail) begin
                    failed <= 1'b1;
                    cause  <= CAUSE_OFFSET_RANGE;
                    step   <= STEP_IDLE;
                  end else begin
                    state         <= STATE_ACTIVITY;
                    timeout_count <= '0;
                    step          <= STEP_ACTIVITY_HIGH;
                  end
                end
                STEP_ACTIVITY_HIGH: step <= STEP_ACTIVITY_LOW;
                STEP_ACTIVITY_LOW: begin
                  if (all_active) begin
                    state         <= STATE_PHASE;
                    timeout_count <= '0;
                    step          <= STEP_PHASE_START;
                  end else begin
                    step <= STEP_ACTIVITY_HIGH;
                  end
                end
                STEP_PHASE_START: begin
                  delay_code <= '0;
                  step       <= STEP_PHASE;
                end
                STEP_PHASE: begin
                  if (delay_code == 7'd127) step <= STEP_PHASE_END;
                  else                      delay_code <= delay_code + 7'd1;
                end
                STEP_PHASE_END: begin
                  if (all_window) begin
                    state         <= STATE_THRESHOLD;
                    timeout_count <= '0;
                    step          <= STEP_THRESHOLD_START;
                  end else begin
                    failed <= 1'b1;
                    cause  <= any_dead ? CAUSE_DEAD_STREAM : CAUSE_NO_WINDOW;
                    step   <= STEP_IDLE;
                  end
                end
                STEP_THRESHOLD_START: begin
                  trim_step <= -8'(THRESHOLD_SPAN);
                  step      <= STEP_THRESHOLD;
                end
                STEP_THRESHOLD: begin
                  if (trim_step == 8'(THRESHOLD_SPAN)) step <= STEP_THRESHOLD_END;
                  else                                 trim_step <= trim_step + 8'sd1;
                end
                STEP_THRESHOLD_END: begin
                  if (all_threshold) begin
                    state         <= STATE_VERIFY;
                    timeout_count <= '0;
                    verify_point  <= '0;
                    step          <= STEP_VERIFY;
                  end else begin
                    failed <= 1'b1;
                    cause  <= CAUSE_NO_WINDOW;
                    step   <= STEP_IDLE;
                  end
                end
                STEP_VERIFY: begin
                  if (verify_point != 3'd4) begin
                    verify_point <= verify_point + 3'd1;
                  end else if (any_verify_error) begin
                    failed <= 1'b1;
                    cause  <= CAUSE_VERIFY;
                    step   <= STEP_IDLE;
                  end else begin
                    step <= STEP_RETURN;
                  end
                end
                default: begin
                  state          <= STATE_ALIGNMENT;
                  done           <= 1'b1;
                  step           <= STEP_IDLE;
                  aligner_enable <= 1'b1;
                end
              endcase
            end
          end
        endcase
      end

      // hold the codes and keep counting once training has stopped
      if (failed && !restart) begin
        trim_hold      <= 1'b1;
        delay_source   <= DELAY_HOLD;
        count_enable   <= 1'b1;
        aligner_enable <= 1'b0;
      end
      if (step == STEP_IDLE && !failed && state >= STATE_ALIGNMENT) begin
        trim_hold    <= 1'b1;
        delay_source <= DELAY_HOLD;
        count_enable <= 1'b1;
      end
    end
  end

  assign status = {done, failed, cause, state};

endmodule
