// TX register block, word_clock domain
module tx_registers
  import scrim_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  input  logic [1:0]  line_state,
  output logic        restart,
  output logic        prbs31,
  output logic        hold_quiet,
  output logic        payload_select,
  output logic [3:0]  swing,
  output logic [15:0] quiet_time
);

  logic [7:1] control;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      control    <= '0;
      restart    <= 1'b0;
      swing      <= TX_SWING_RESET;
      quiet_time <= TX_QUIET_TIME_RESET;
    end else begin
      restart <= 1'b0;
      if (reg_write) begin
        case (reg_address)
          TX_CONTROL: begin
            control <= reg_write_data[7:1];
            restart <= reg_write_data[TX_RESTART];
          end
          TX_SWING:      swing      <= reg_write_data[3:0];
          TX_QUIET_TIME: quiet_time <= reg_write_data;
          default: ;
        endcase
      end
    end
  end

  assign prbs31         = control[TX_PRBS31];
  assign hold_quiet     = control[TX_HOLD_QUIET];
  assign payload_select = control[TX_PAYLOAD_SELECT];

  always_comb begin
    case (reg_address)
      TX_CONTROL:    reg_read_data = {8'd0, control, 1'b0};
      TX_SWING:      reg_read_data = {12'd0, swing};
      TX_QUIET_TIME: reg_read_data = quiet_time;
      TX_STATE:      reg_read_data = {14'd0, line_state};
      default:       reg_read_data = '0;
    endcase
  end

endmodule
