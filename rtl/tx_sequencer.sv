// TX line sequence: quiet, then PRBS, then on payload select the alignment
// words and the user words. The word select is registered one cycle after the
// line state, so the first PRBS word leaves the generator as the swing turns on.
module tx_sequencer
  import scrim_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        restart,
  input  logic        hold_quiet,
  input  logic        payload_select,
  input  logic [15:0] quiet_time,
  output logic [1:0]  line_state,
  output logic        prbs_load,
  output logic [2:0]  word_select
);

  localparam logic [2:0] SELECT_QUIET = 3'd0;
  localparam logic [2:0] SELECT_PRBS  = 3'd1;
  localparam logic [2:0] SELECT_ALIGN = 3'd2;
  localparam logic [2:0] SELECT_END   = 3'd3;
  localparam logic [2:0] SELECT_USER  = 3'd4;

  logic [15:0] count;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      line_state <= LINE_QUIET;
      count      <= '0;
    end else if (restart || hold_quiet) begin
      line_state <= LINE_QUIET;
      count      <= '0;
    end else begin
      case (line_state)
        LINE_QUIET: begin
          if (count >= quiet_time) begin
            line_state <= LINE_PRBS;
            count      <= '0;
          end else begin
            count <= count + 16'd1;
          end
        end
        LINE_PRBS: begin
          if (payload_select) begin
            line_state <= LINE_ALIGNMENT;
            count      <= '0;
          end
        end
        LINE_ALIGNMENT: begin
          if (!payload_select) begin
            line_state <= LINE_PRBS;
          end else if (count == 16'(ALIGN_REPEAT)) begin
            line_state <= LINE_PAYLOAD;
          end
          count <= count + 16'd1;
        end
        default: begin
          if (!payload_select) line_state <= LINE_PRBS;
        end
      endcase
    end
  end

  assign prbs_load = (line_state == LINE_QUIET);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      word_select <= SELECT_QUIET;
    end else begin
      case (line_state)
        LINE_QUIET:     word_select <= SELECT_QUIET;
        LINE_PRBS:      word_select <= SELECT_PRBS;
        LINE_ALIGNMENT: word_select <= (count == 16'(ALIGN_REPEAT)) ? SELECT_END : SELECT_ALIGN;
        default:        word_select <= SELECT_USER;
      endcase
    end
  end

endmodule
