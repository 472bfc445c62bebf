// Scrim logic constants, register map and reset values
`ifndef SCRIM_PKG_SV
`define SCRIM_PKG_SV

// Each die uses only part of this package.
/* verilator lint_off UNUSEDPARAM */
package scrim_pkg;

  localparam int WIRES = 16;

  // status causes
  localparam logic [2:0] CAUSE_NONE         = 3'd0;
  localparam logic [2:0] CAUSE_TIMEOUT      = 3'd1;
  localparam logic [2:0] CAUSE_OFFSET_RANGE = 3'd2;
  localparam logic [2:0] CAUSE_DEAD_STREAM  = 3'd3;
  localparam logic [2:0] CAUSE_NO_WINDOW    = 3'd4;
  localparam logic [2:0] CAUSE_VERIFY       = 3'd5;
  localparam logic [2:0] CAUSE_NO_CLOCK     = 3'd6;

  // status states
  localparam logic [2:0] STATE_RESET     = 3'd0;
  localparam logic [2:0] STATE_OFFSET    = 3'd1;
  localparam logic [2:0] STATE_ACTIVITY  = 3'd2;
  localparam logic [2:0] STATE_PHASE     = 3'd3;
  localparam logic [2:0] STATE_THRESHOLD = 3'd4;
  localparam logic [2:0] STATE_VERIFY    = 3'd5;
  localparam logic [2:0] STATE_ALIGNMENT = 3'd6;
  localparam logic [2:0] STATE_TRAINED   = 3'd7;

  // TX register map
  localparam logic [3:0] TX_CONTROL    = 4'h0;
  localparam logic [3:0] TX_SWING      = 4'h1;
  localparam logic [3:0] TX_QUIET_TIME = 4'h2;
  localparam logic [3:0] TX_STATE      = 4'h3;

  localparam int TX_RESTART        = 0;
  localparam int TX_PRBS31         = 1;
  localparam int TX_HOLD_QUIET     = 2;
  localparam int TX_PAYLOAD_SELECT = 3;

  localparam logic [3:0]  TX_SWING_RESET      = 4'd8;
  localparam logic [15:0] TX_QUIET_TIME_RESET = 16'd6000;

  // TX line states, read back in TX_STATE
  localparam logic [1:0] LINE_QUIET     = 2'd0;
  localparam logic [1:0] LINE_PRBS      = 2'd1;
  localparam logic [1:0] LINE_ALIGNMENT = 2'd2;
  localparam logic [1:0] LINE_PAYLOAD   = 2'd3;

  // RX register map, global block
  localparam logic [7:0] RX_CONTROL        = 8'h00;
  localparam logic [7:0] RX_BOOST          = 8'h01;
  localparam logic [7:0] RX_QUIET_TIME     = 8'h02;
  localparam logic [7:0] RX_CAL_TIMEOUT    = 8'h03;
  localparam logic [7:0] RX_CENTRE_TIMEOUT = 8'h04;
  localparam logic [7:0] RX_STATUS         = 8'h05;
  localparam logic [7:0] RX_MIN_WINDOW     = 8'h06;
  localparam logic [7:0] RX_TRAIN_TIME     = 8'h07;

  localparam int RX_RESTART       = 0;
  localparam int RX_PRBS31        = 1;
  localparam int RX_CHECKER_CLEAR = 2;
  localparam int RX_ERROR_SELECT  = 3;

  // stream counted by each wire's error counter, control bits 4:3
  localparam logic [1:0] ERRORS_INTERLEAVED = 2'd0;
  localparam logic [1:0] ERRORS_EVEN        = 2'd1;
  localparam logic [1:0] ERRORS_ODD         = 2'd2;

  // RX register map, per wire at 8'h80 + 8 * wire + offset
  localparam logic [2:0] WIRE_TRIM_EVEN    = 3'd0;
  localparam logic [2:0] WIRE_TRIM_ODD     = 3'd1;
  localparam logic [2:0] WIRE_DELAY_EVEN   = 3'd2;
  localparam logic [2:0] WIRE_DELAY_ODD    = 3'd3;
  localparam logic [2:0] WIRE_WINDOW_EVEN  = 3'd4;
  localparam logic [2:0] WIRE_WINDOW_ODD   = 3'd5;
  localparam logic [2:0] WIRE_ERRORS       = 3'd6;

  localparam logic [3:0]  RX_BOOST_RESET          = 4'd9;
  localparam logic [15:0] RX_QUIET_TIME_RESET     = 16'd12000;
  localparam logic [15:0] RX_CAL_TIMEOUT_RESET    = 16'd12000;
  localparam logic [15:0] RX_CENTRE_TIMEOUT_RESET = 16'd16000;
  localparam logic [6:0]  RX_MIN_WINDOW_RESET     = 7'd14;
  localparam logic [6:0]  DELAY_RESET             = 7'd64;

  // training step lengths in word cycles
  localparam int WALK_WORDS      = 2;
  localparam int SETTLE_WORDS    = 12;
  localparam int QUIET_WORDS     = 64;
  localparam int MAJORITY_WORDS  = 4;
  localparam int ACTIVITY_WORDS  = 64;
  localparam int PHASE_WORDS     = 64;
  localparam int THRESHOLD_WORDS = 64;
  localparam int VERIFY_WORDS    = 1024;

  // Density limits of 1/8 and 7/8 ones as ones counts of one slicer, for 64-word and 1024-word
  // points. They only have to reject a stuck or dead stream, because any other wrong stream makes
  // checker errors. Limits of 40 and 60 % split PRBS31 eyes, since one slicer's 512 decisions of
  // PRBS31 hold anywhere from 84 to 325 ones.
  localparam int          SHORT_DECISIONS  = 8 * PHASE_WORDS;
  localparam int          LONG_DECISIONS   = 8 * VERIFY_WORDS;
  localparam logic [13:0] SHORT_ONES_LOW   = 14'(SHORT_DECISIONS / 8);
  localparam logic [13:0] SHORT_ONES_HIGH  = 14'(7 * SHORT_DECISIONS / 8);
  localparam logic [13:0] LONG_ONES_LOW    = 14'(LONG_DECISIONS / 8);
  localparam logic [13:0] LONG_ONES_HIGH   = 14'(7 * LONG_DECISIONS / 8);

  // An activity point needs this many ones, zeros and transitions
  localparam int          ACTIVITY_MINIMUM = ACTIVITY_WORDS / 8;

  // training code offsets
  localparam int ACTIVITY_TRIM  = 16;
  localparam int THRESHOLD_SPAN = 32;
  localparam int VERIFY_TRIM    = 2;
  localparam int TRIM_FULL      = 63;

  // A trim step that takes any trim base to full scale, for the quiet checks
  localparam int TRIM_REACH = 2 * TRIM_FULL;

  // delay sources of a training command
  localparam logic [1:0] DELAY_HOLD   = 2'd0;
  localparam logic [1:0] DELAY_SWEEP  = 2'd1;
  localparam logic [1:0] DELAY_CENTRE = 2'd2;

  localparam logic [3:0] EVAL_START_OFFSET    = 4'd0;
  localparam logic [3:0] EVAL_QUIET_HIGH      = 4'd1;
  localparam logic [3:0] EVAL_QUIET_LOW       = 4'd2;
  localparam logic [3:0] EVAL_SAR             = 4'd3;
  localparam logic [3:0] EVAL_OFFSET_END      = 4'd4;
  localparam logic [3:0] EVAL_ACTIVITY_HIGH   = 4'd5;
  localparam logic [3:0] EVAL_ACTIVITY_LOW    = 4'd6;
  localparam logic [3:0] EVAL_START_PHASE     = 4'd7;
  localparam logic [3:0] EVAL_PHASE           = 4'd8;
  localparam logic [3:0] EVAL_PHASE_END       = 4'd9;
  localparam logic [3:0] EVAL_START_THRESHOLD = 4'd10;
  localparam logic [3:0] EVAL_THRESHOLD       = 4'd11;
  localparam logic [3:0] EVAL_THRESHOLD_END   = 4'd12;
  localparam logic [3:0] EVAL_START_VERIFY    = 4'd13;
  localparam logic [3:0] EVAL_VERIFY          = 4'd14;

  // One training command, broadcast to every wire tile. The evaluate field is one-hot, one bit
  // for each EVAL_ kind.
  typedef struct packed {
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
  } wire_command_t;

  // results of one wire tile, each straight from a flop
  typedef struct packed {
    logic at_target;
    logic quiet_ok;
    logic range_fail;
    logic active;
    logic window_ok;
    logic dead;
    logic threshold_ok;
    logic verify_error;
    logic found;
  } wire_flags_t;

  // word clock watchdog, clock_local cycles without a word clock edge
  localparam int WATCHDOG_CYCLES = 64;

  // alignment pattern, no rotation of ALIGN_WORD equals itself
  localparam logic [15:0] ALIGN_WORD   = 16'hF4C2;
  localparam logic [15:0] ALIGN_END    = 16'h2B3D;
  localparam int          ALIGN_REPEAT = 32;
  localparam int          ALIGN_LOCK   = 4;
  localparam int          ALIGN_TAPS   = 4;

  // two's complement trim to and from the slicer's sign-magnitude code
  function automatic logic [6:0] trim_to_code(input logic signed [6:0] trim);
    logic [5:0] magnitude;
    magnitude = trim[6] ? 6'(-trim) : 6'(trim);
    return {trim[6], magnitude};
  endfunction

  function automatic logic signed [6:0] code_to_trim(input logic [6:0] code);
    return code[6] ? -$signed({1'b0, code[5:0]}) : $signed({1'b0, code[5:0]});
  endfunction

  // fixed non-zero PRBS seeds, one a wire
  function automatic logic [30:0] prbs_seed(input logic [4:0] index);
    logic [30:0] seed;
    seed = 31'h2B5C93E1 ^ (31'(index) * 31'h01234567);
    if (seed[6:0] == 7'd0) seed[0] = 1'b1;
    return seed;
  endfunction

endpackage
/* verilator lint_on UNUSEDPARAM */

`endif
