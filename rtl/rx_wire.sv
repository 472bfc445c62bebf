// One RX wire, the tile placed sixteen times on the RX die. It holds everything that
// differs from wire to wire: the 8:16 stage and FIFO on the wire clock, the checkers and
// counts of both slicers, their codes, the window tracking of the phase and threshold
// sweeps, the error counter and the word aligner. The common part broadcasts one command
// and reads back one flag of each kind. Every output comes from a flop, the trims through
// their sign-magnitude conversion, except the register field, which follows the field
// address because register reads are combinational at the die's ports.
module rx_wire
  import scrim_pkg::*;
(
  input  logic          reset_n,
  input  logic          wire_clock,
  input  logic [7:0]    wire_data,
  input  logic          word_clock,
  input  logic          word_reset_n,

  // broadcast from the common part
  input  wire_command_t command,
  input  logic          prbs31,
  input  logic [1:0]    error_select,
  input  logic [6:0]    min_window,

  // register access
  input  logic          write,
  input  logic [2:0]    write_field,
  input  logic [13:0]   write_data,
  input  logic [2:0]    read_field,
  output logic [15:0]   read_data,

  output logic [6:0]    trim_even,
  output logic [6:0]    trim_odd,
  output logic [6:0]    delay_even,
  output logic [6:0]    delay_odd,
  output wire_flags_t   flags,
  output logic [15:0]   rx_word
);

  // wire clock side
  logic        wire_reset_n;
  logic        fifo_write;
  logic [15:0] fifo_data;
  logic [15:0] word;

  reset_sync wire_reset (
    .clock          (wire_clock),
    .reset_n        (reset_n),
    .synced_reset_n (wire_reset_n)
  );

  rx_gearbox gearbox (
    .wire_clock   (wire_clock),
    .reset_n      (wire_reset_n),
    .wire_data    (wire_data),
    .write_enable (fifo_write),
    .write_data   (fifo_data)
  );

  gray_fifo fifo (
    .write_clock   (wire_clock),
    .write_reset_n (wire_reset_n),
    .write_enable  (fifo_write),
    .write_data    (fifo_data),
    .read_clock    (word_clock),
    .read_reset_n  (word_reset_n),
    .read_data     (word)
  );

  // Checkers. Every second bit of PRBS7 or PRBS31 is the same sequence again, so each slicer's
  // own self-synchronising checker and the interleaved one read taps from one history of the
  // interleaved stream, the slicer taps twice as far back.
  logic [63:0] history;
  logic [79:0] stream;
  logic [15:0] interleaved_flags;
  logic [15:0] slicer_flags;
  logic [15:0] counted_flags;

  assign stream = {word, history};

  always_comb begin
    for (int j = 0; j < 16; j++) begin
      interleaved_flags[j] = stream[64+j] ^ (prbs31 ? stream[36+j] ^ stream[33+j] : stream[58+j] ^ stream[57+j]);
      slicer_flags[j]      = stream[64+j] ^ (prbs31 ? stream[8+j] ^ stream[2+j] : stream[52+j] ^ stream[50+j]);
    end
  end

  always_comb begin
    case (error_select)
      ERRORS_EVEN: counted_flags = slicer_flags & 16'h5555;
      ERRORS_ODD:  counted_flags = slicer_flags & 16'haaaa;
      default:     counted_flags = interleaved_flags;
    endcase
  end

  // payload alignment
  logic found;

  word_aligner aligner (
    .clock    (word_clock),
    .reset_n  (word_reset_n),
    .word     (word),
    .history  (history),
    .enable   (command.aligner_enable),
    .tap_load (command.tap_load),
    .found    (found),
    .rx_word  (rx_word)
  );

  // per word figures, bit 2k + s of a word is decision k of slicer s
  logic [7:0]  decisions [2];
  logic [1:0]  word_error;
  logic        word_interleaved_error;
  logic [4:0]  word_errors;
  logic [2:0]  word_ones_lower [2];
  logic [1:0]  word_newest;
  logic [3:0]  word_transitions [2];

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      decisions[0][k] = word[2*k];
      decisions[1][k] = word[2*k+1];
    end
  end

  always_comb begin
    word_error             = {|(slicer_flags & 16'haaaa), |(slicer_flags & 16'h5555)};
    word_interleaved_error = |interleaved_flags;
    word_errors            = 5'($countones(counted_flags));
    for (int s = 0; s < 2; s++) begin
      word_ones_lower[s]  = 3'($countones(decisions[s][6:0]));
      word_newest[s]      = decisions[s][7];
      word_transitions[s] = 4'($countones(decisions[s] ^ {decisions[s][6:0], history[62+s]}));
    end
  end

  always_ff @(posedge word_clock or negedge word_reset_n) begin
    if (!word_reset_n) history <= '0;
    else               history <= stream[79:16];
  end

  // The per-word figures and the count controls pass through one register stage, which keeps
  // the checkers and popcounts off the counters' adders at the slow corner. Every count then
  // lags its words by one word, and the sequencer evaluates a point two words after its last
  // count, so the counts are complete by then.
  logic [1:0] staged_error;
  logic       staged_interleaved_error;
  logic [4:0] staged_errors;
  logic [2:0] staged_ones_lower [2];
  logic [1:0] staged_newest;
  logic [3:0] staged_transitions [2];
  logic       staged_clear;
  logic       staged_enable;

  always_ff @(posedge word_clock or negedge word_reset_n) begin
    if (!word_reset_n) begin
      staged_error             <= '0;
      staged_interleaved_error <= 1'b0;
      staged_errors            <= '0;
      staged_newest            <= '0;
      staged_clear             <= 1'b0;
      staged_enable            <= 1'b0;
      for (int s = 0; s < 2; s++) begin
        staged_ones_lower[s]  <= '0;
        staged_transitions[s] <= '0;
      end
    end else begin
      staged_error             <= word_error;
      staged_interleaved_error <= word_interleaved_error;
      staged_errors            <= word_errors;
      staged_clear             <= command.count_clear;
      staged_enable            <= command.count_enable;
      for (int s = 0; s < 2; s++) begin
        staged_ones_lower[s]  <= word_ones_lower[s];
        staged_newest[s]      <= word_newest[s] && !command.mask_last;
        staged_transitions[s] <= word_transitions[s];
      end
    end
  end

  // Counts of the current point. The newest decision is left out on a majority window's last
  // word, which makes the offset step's majority one of 31.
  logic [1:0]  error_seen;
  logic        interleaved_error_seen;
  logic [15:0] errors;
  logic [13:0] ones [2];
  logic [3:0]  transitions [2];

  always_ff @(posedge word_clock or negedge word_reset_n) begin
    if (!word_reset_n) begin
      error_seen             <= '0;
      interleaved_error_seen <= 1'b0;
      errors                 <= '0;
      for (int s = 0; s < 2; s++) begin
        ones[s]        <= '0;
        transitions[s] <= '0;
      end
    end else if (staged_clear) begin
      error_seen             <= '0;
      interleaved_error_seen <= 1'b0;
      errors                 <= '0;
      for (int s = 0; s < 2; s++) begin
        ones[s]        <= '0;
        transitions[s] <= '0;
      end
    end else if (staged_enable) begin
      error_seen             <= error_seen | staged_error;
      interleaved_error_seen <= interleaved_error_seen || staged_interleaved_error;
      errors                 <= (17'(errors) + 17'(staged_errors) > 17'hffff) ? 16'hffff : errors + 16'(staged_errors);
      for (int s = 0; s < 2; s++) begin
        ones[s]        <= ones[s] + 14'(staged_ones_lower[s]) + 14'(staged_newest[s]);
        // the activity check needs no more than ACTIVITY_MINIMUM transitions
        transitions[s] <= (5'(transitions[s]) + 5'(staged_transitions[s]) >= 5'(ACTIVITY_MINIMUM))
                          ? 4'(ACTIVITY_MINIMUM) : transitions[s] + staged_transitions[s];
      end
    end
  end

  // point results
  logic [1:0] density_ok;
  logic [1:0] pass;
  logic [1:0] activity_ok;

  always_comb begin
    for (int s = 0; s < 2; s++) begin
      density_ok[s]  = command.long_window ? (ones[s] >= LONG_ONES_LOW && ones[s] <= LONG_ONES_HIGH)
                                           : (ones[s] >= SHORT_ONES_LOW && ones[s] <= SHORT_ONES_HIGH);
      pass[s]        = !error_seen[s] && density_ok[s];
      // one decision in 64 either way is enough, so a weak far stream still counts as live
      activity_ok[s] = (ones[s] >= 14'(ACTIVITY_MINIMUM)) && (ones[s] <= 14'(8 * ACTIVITY_WORDS - ACTIVITY_MINIMUM))
                       && (transitions[s] >= 4'(ACTIVITY_MINIMUM));
    end
  end

  // codes
  function automatic logic signed [6:0] clamp_trim(input logic signed [8:0] value);
    if (value > 9'sd63)       return 7'sd63;
    else if (value < -9'sd63) return -7'sd63;
    else                      return 7'(value);
  endfunction

  function automatic logic [6:0] clamp_delay(input logic signed [8:0] value);
    if (value > 9'sd127)    return 7'd127;
    else if (value < 9'sd0) return 7'd0;
    else                    return 7'(value);
  endfunction

  logic signed [6:0] trim [2];
  logic [6:0]        delay [2];
  logic signed [6:0] trim_target [2];
  logic [6:0]        delay_target [2];
  logic [6:0]        trim_base [2];
  logic [6:0]        sar_trial [2];
  logic signed [6:0] base [2];
  logic signed [6:0] base_sum [2];
  logic [6:0]        window_first [2];
  logic [6:0]        window_last [2];
  logic [6:0]        centre [2];
  logic [6:0]        quarter [2];
  logic signed [8:0] shifted_quarter [2];
  logic signed [6:0] middle [2];
  logic              trim_write [2];
  logic              delay_write [2];
  logic signed [7:0] trim_step;

  assign trim_step = command.trim_step;

  // Every trim target is a base plus a step, clamped. The trim base holds the offset step's
  // successive approximation in offset binary, with the trial bit of the SAR mask, and from
  // the end of the threshold step the trained trim. The quiet checks reach full scale with a
  // step of TRIM_REACH. A base of 0 is clamped to -63 and fails the range check anyway.
  always_comb begin
    for (int s = 0; s < 2; s++) begin
      sar_trial[s] = trim_base[s] | command.sar_mask;
      base[s]      = (sar_trial[s] == 7'd0) ? -7'sd63 : $signed({~sar_trial[s][6], sar_trial[s][5:0]});
      base_sum[s]  = clamp_trim(9'(base[s]) + (command.evaluate[EVAL_THRESHOLD_END] ? 9'(middle[s]) : 9'(trim_step)));
      centre[s]    = 7'((8'(window_first[s]) + 8'(window_last[s])) >> 1);
      quarter[s]   = 7'((8'(window_last[s]) - 8'(window_first[s]) + 8'd1) >> 2);
      case (command.delay_shift)
        2'sd1:   shifted_quarter[s] = 9'(quarter[s]);
        -2'sd1:  shifted_quarter[s] = -9'(quarter[s]);
        default: shifted_quarter[s] = '0;
      endcase
    end
  end

  assign trim_write[0]  = write && (write_field == WIRE_TRIM_EVEN);
  assign trim_write[1]  = write && (write_field == WIRE_TRIM_ODD);
  assign delay_write[0] = write && (write_field == WIRE_DELAY_EVEN);
  assign delay_write[1] = write && (write_field == WIRE_DELAY_ODD);

  // The targets change only from one point to the next, so we register them, which takes the
  // adders and clamps off the walk's path (the trim's would not fit a word period at the slow
  // corner). A held code counts as at its target whatever the target reads.
  logic trim_move;
  logic delay_move;

  assign trim_move  = !command.trim_hold;
  assign delay_move = (command.delay_source != DELAY_HOLD);

  always_ff @(posedge word_clock or negedge word_reset_n) begin
    if (!word_reset_n) begin
      for (int s = 0; s < 2; s++) begin
        trim_target[s]  <= '0;
        delay_target[s] <= DELAY_RESET;
      end
    end else begin
      for (int s = 0; s < 2; s++) begin
        trim_target[s]  <= base_sum[s];
        delay_target[s] <= (command.delay_source == DELAY_SWEEP) ? command.delay_code
                                                                  : clamp_delay(9'(centre[s]) + shifted_quarter[s]);
      end
    end
  end

  // Codes move one step a walk pulse. One difference a code gives the direction and the
  // at-target flag.
  logic [7:0] trim_gap [2];
  logic [7:0] delay_gap [2];
  logic [1:0] slicer_at_target;
  logic       at_target;

  always_comb begin
    for (int s = 0; s < 2; s++) begin
      trim_gap[s]  = 8'(trim_target[s]) - 8'(trim[s]);
      delay_gap[s] = {1'b0, delay_target[s]} - {1'b0, delay[s]};
    end
  end

  always_ff @(posedge word_clock or negedge word_reset_n) begin
    if (!word_reset_n) begin
      slicer_at_target <= '0;
      at_target        <= 1'b0;
      for (int s = 0; s < 2; s++) begin
        trim[s]  <= '0;
        delay[s] <= DELAY_RESET;
      end
    end else begin
      at_target <= (slicer_at_target == 2'b11);
      for (int s = 0; s < 2; s++) begin
        slicer_at_target[s] <= (!trim_move || trim_gap[s] == 8'd0) && (!delay_move || delay_gap[s] == 8'd0);
        if (trim_write[s])                                           trim[s] <= write_data[6:0];
        else if (command.walk && trim_move && trim_gap[s] != 8'd0)   trim[s] <= trim[s] + (trim_gap[s][7] ? -7'sd1 : 7'sd1);
        if (delay_write[s])                                          delay[s] <= write_data[6:0];
        else if (command.walk && delay_move && delay_gap[s] != 8'd0) delay[s] <= delay[s] + (delay_gap[s][7] ? 7'h7f : 7'h01);
      end
    end
  end

  assign trim_even  = trim_to_code(trim[0]);
  assign trim_odd   = trim_to_code(trim[1]);
  assign delay_even = delay[0];
  assign delay_odd  = delay[1];

  // offset, activity and threshold steps
  logic              quiet_high;
  logic              quiet_ok;
  logic              range_fail;
  logic              active_high;
  logic              active;
  logic              threshold_ok;
  logic [6:0]        run_next [2];

  // The phase and threshold sweeps never overlap, so they share their run registers. In the
  // phase step run_mark holds the first code of each slicer's passing run, and best[0] and
  // best[1] the common run and the longest one so far. In the threshold step run_mark holds
  // each slicer's run length and best its longest run.
  logic [6:0]        run_mark [2];
  logic [7:0]        best [2];

  // A run ending at the current step with length L has its middle L/2 steps back, rounded
  // toward the start.
  always_comb begin
    for (int s = 0; s < 2; s++) run_next[s] = run_mark[s] + 7'd1;
  end

  always_ff @(posedge word_clock or negedge word_reset_n) begin
    if (!word_reset_n) begin
      quiet_high        <= 1'b0;
      quiet_ok          <= 1'b0;
      range_fail        <= 1'b0;
      active_high       <= 1'b0;
      active            <= 1'b0;
      threshold_ok      <= 1'b0;
      for (int s = 0; s < 2; s++) begin
        trim_base[s] <= '0;
        middle[s]    <= '0;
      end
    end else begin
      if (command.evaluate[EVAL_START_OFFSET]) begin
        quiet_high <= 1'b0;
        quiet_ok   <= 1'b0;
        range_fail <= 1'b0;
        for (int s = 0; s < 2; s++) trim_base[s] <= '0;
      end
      if (command.evaluate[EVAL_QUIET_HIGH]) quiet_high <= !(|ones[0] || |ones[1]);
      if (command.evaluate[EVAL_QUIET_LOW])
        quiet_ok <= quiet_high && (ones[0] == 14'(8 * QUIET_WORDS)) && (ones[1] == 14'(8 * QUIET_WORDS));
      if (command.evaluate[EVAL_SAR]) begin
        for (int s = 0; s < 2; s++)
          if (|ones[s][13:4]) trim_base[s] <= sar_trial[s];
      end
      if (command.evaluate[EVAL_OFFSET_END]) begin
        range_fail <= (trim_base[0] <= 7'd1) || (trim_base[0] == 7'd127)
                      || (trim_base[1] <= 7'd1) || (trim_base[1] == 7'd127);
      end
      if (command.evaluate[EVAL_ACTIVITY_HIGH]) active_high <= (activity_ok == 2'b11);
      if (command.evaluate[EVAL_ACTIVITY_LOW])  active      <= active_high && (activity_ok == 2'b11);
      if (command.evaluate[EVAL_START_THRESHOLD]) threshold_ok <= 1'b0;
      if (command.evaluate[EVAL_THRESHOLD]) begin
        for (int s = 0; s < 2; s++)
          if (pass[s] && run_next[s] > best[s][6:0]) middle[s] <= 7'(trim_step) - $signed({1'b0, run_next[s][6:1]});
      end
      // the trained trim replaces the offset as the base of every later trim
      if (command.evaluate[EVAL_THRESHOLD_END]) begin
        threshold_ok <= (best[0] != 8'd0) && (best[1] != 8'd0);
        for (int s = 0; s < 2; s++)
          if (best[s] != 8'd0) trim_base[s] <= {~base_sum[s][6], base_sum[s][5:0]};
      end
    end
  end

  // Phase sweep, runs tracked on the fly. The eye is the longest run of codes where both
  // slicers pass, and each slicer's window is its own passing run around that eye, kept in
  // the window registers as the sweep goes.
  logic       both_pass;
  logic [7:0] common_length;
  logic [1:0] slicer_running;
  logic [1:0] extending;
  logic [1:0] zero_errors_seen;
  logic       window_ok;
  logic       dead;

  assign both_pass     = (pass == 2'b11);
  assign common_length = best[0] + 8'd1;

  always_ff @(posedge word_clock or negedge word_reset_n) begin
    if (!word_reset_n) begin
      slicer_running   <= '0;
      extending        <= '0;
      zero_errors_seen <= '0;
      window_ok        <= 1'b0;
      dead             <= 1'b0;
      for (int s = 0; s < 2; s++) begin
        best[s]         <= '0;
        run_mark[s]     <= '0;
        window_first[s] <= '0;
        window_last[s]  <= '0;
      end
    end else begin
      if (command.evaluate[EVAL_START_PHASE]) begin
        slicer_running   <= '0;
        extending        <= '0;
        zero_errors_seen <= '0;
        window_ok        <= 1'b0;
        dead             <= 1'b0;
        for (int s = 0; s < 2; s++) begin
          best[s]         <= '0;
          window_first[s] <= '0;
          window_last[s]  <= '0;
        end
      end else if (command.evaluate[EVAL_PHASE]) begin
        best[0] <= both_pass ? common_length : 8'd0;
        for (int s = 0; s < 2; s++) begin
          slicer_running[s] <= pass[s];
          if (pass[s] && !slicer_running[s]) run_mark[s] <= command.delay_code;
          if (!error_seen[s] && !density_ok[s]) zero_errors_seen[s] <= 1'b1;
          if (extending[s] && pass[s]) window_last[s] <= command.delay_code;
          else                         extending[s]   <= 1'b0;
        end
        // a longer common run restarts both slicers' windows around it
        if (both_pass && common_length > best[1]) begin
          best[1] <= common_length;
          for (int s = 0; s < 2; s++) begin
            window_first[s] <= slicer_running[s] ? run_mark[s] : command.delay_code;
            window_last[s]  <= command.delay_code;
            extending[s]    <= 1'b1;
          end
        end
      end else if (command.evaluate[EVAL_PHASE_END]) begin
        window_ok <= (best[1] != 8'd0) && (best[1] >= 8'(min_window));
        dead      <= ((best[1] == 8'd0) || (best[1] < 8'(min_window))) && (zero_errors_seen != 2'b00);
      end else if (write && write_field == WIRE_WINDOW_EVEN) begin
        window_first[0] <= write_data[6:0];
        window_last[0]  <= write_data[13:7];
      end else if (write && write_field == WIRE_WINDOW_ODD) begin
        window_first[1] <= write_data[6:0];
        window_last[1]  <= write_data[13:7];
      end

      // threshold sweep, each slicer on its own
      if (command.evaluate[EVAL_START_THRESHOLD]) begin
        for (int s = 0; s < 2; s++) begin
          run_mark[s] <= '0;
          best[s]     <= '0;
        end
      end
      if (command.evaluate[EVAL_THRESHOLD]) begin
        for (int s = 0; s < 2; s++) begin
          run_mark[s] <= pass[s] ? run_next[s] : 7'd0;
          if (pass[s] && run_next[s] > best[s][6:0]) best[s] <= 8'(run_next[s]);
        end
      end
    end
  end

  // Verify on the interleaved stream. Its first point, at the trained codes, restarts the flag
  // and is judged like every later point.
  logic verify_error;
  logic verify_point_error;

  assign verify_point_error = interleaved_error_seen || (density_ok != 2'b11);

  always_ff @(posedge word_clock or negedge word_reset_n) begin
    if (!word_reset_n) begin
      verify_error <= 1'b0;
    end else if (command.evaluate[EVAL_START_VERIFY]) begin
      verify_error <= verify_point_error;
    end else if (command.evaluate[EVAL_VERIFY]) begin
      verify_error <= verify_error || verify_point_error;
    end
  end

  assign flags.at_target    = at_target;
  assign flags.quiet_ok     = quiet_ok;
  assign flags.range_fail   = range_fail;
  assign flags.active       = active;
  assign flags.window_ok    = window_ok;
  assign flags.dead         = dead;
  assign flags.threshold_ok = threshold_ok;
  assign flags.verify_error = verify_error;
  assign flags.found        = found;

  // register field of this wire
  always_comb begin
    case (read_field)
      WIRE_TRIM_EVEN:   read_data = {9'd0, trim_even};
      WIRE_TRIM_ODD:    read_data = {9'd0, trim_odd};
      WIRE_DELAY_EVEN:  read_data = {9'd0, delay_even};
      WIRE_DELAY_ODD:   read_data = {9'd0, delay_odd};
      WIRE_WINDOW_EVEN: read_data = {2'b00, window_last[0], window_first[0]};
      WIRE_WINDOW_ODD:  read_data = {2'b00, window_last[1], window_first[1]};
      WIRE_ERRORS:      read_data = errors;
      default:          read_data = '0;
    endcase
  end

endmodule
