// RX register block, word_clock domain
module rx_registers
  import scrim_pkg::*;
(
  input  logic              clock,
  input  logic              reset_n,
  input  logic              reg_write,
  input  logic [7:0]        reg_address,
  input  logic [15:0]       reg_write_data,
  output logic [15:0]       reg_read_data,
  input  logic [7:0]        status,
  input  logic [15:0]       train_time,
  input  logic [15:0]       wire_read_data,
  output logic              restart,
  output logic              prbs31,
  output logic              checker_clear,
  output logic [1:0]        error_select,
  output logic [3:0]        boost,
  output logic [15:0]       quiet_time,
  output logic [15:0]       cal_timeout,
  output logic [15:0]       centre_timeout,
  output logic [6:0]        min_window,
  output logic [WIRES-1:0]  wire_write,
  output logic [2:0]        wire_field,
  output logic [13:0]       wire_write_data
);

  logic [7:0] control;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      control        <= '0;
      restart        <= 1'b0;
      checker_clear  <= 1'b0;
      boost          <= RX_BOOST_RESET;
      quiet_time     <= RX_QUIET_TIME_RESET;
      cal_timeout    <= RX_CAL_TIMEOUT_RESET;
      centre_timeout <= RX_CENTRE_TIMEOUT_RESET;
      min_window     <= RX_MIN_WINDOW_RESET;
    end else begin
      restart       <= 1'b0;
      checker_clear <= 1'b0;
      if (reg_write) begin
        case (reg_address)
          RX_CONTROL: begin
            control       <= reg_write_data[7:0];
            restart       <= reg_write_data[RX_RESTART];
            checker_clear <= reg_write_data[RX_CHECKER_CLEAR];
          end
          RX_BOOST:          boost          <= reg_write_data[3:0];
          RX_QUIET_TIME:     quiet_time     <= reg_write_data;
          RX_CAL_TIMEOUT:    cal_timeout    <= reg_write_data;
          RX_CENTRE_TIMEOUT: centre_timeout <= reg_write_data;
          RX_MIN_WINDOW:     min_window     <= reg_write_data[6:0];
          default: ;
        endcase
      end
    end
  end

  assign prbs31       = control[RX_PRBS31];
  assign error_select = control[RX_ERROR_SELECT +: 2];

  // Writes reach the wire tiles a word cycle later, from flops, so the tiles see no
  // logic between the die's ports and their own registers. Trims go out in two's
  // complement, the tiles' own form.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      wire_write      <= '0;
      wire_field      <= '0;
      wire_write_data <= '0;
    end else begin
      wire_write      <= (reg_write && reg_address[7]) ? WIRES'(1) << reg_address[6:3] : '0;
      wire_field      <= reg_address[2:0];
      wire_write_data <= reg_write_data[13:0];
      if (reg_address[2:0] == WIRE_TRIM_EVEN || reg_address[2:0] == WIRE_TRIM_ODD)
        wire_write_data[6:0] <= code_to_trim(reg_write_data[6:0]);
    end
  end

  always_comb begin
    reg_read_data = '0;
    if (reg_address[7]) begin
      reg_read_data = wire_read_data;
    end else begin
      case (reg_address)
        RX_CONTROL:        reg_read_data = {8'd0, control & 8'b1111_1010};
        RX_BOOST:          reg_read_data = {12'd0, boost};
        RX_QUIET_TIME:     reg_read_data = quiet_time;
        RX_CAL_TIMEOUT:    reg_read_data = cal_timeout;
        RX_CENTRE_TIMEOUT: reg_read_data = centre_timeout;
        RX_STATUS:         reg_read_data = {8'd0, status};
        RX_MIN_WINDOW:     reg_read_data = {9'd0, min_window};
        RX_TRAIN_TIME:     reg_read_data = train_time;
        default: ;
      endcase
    end
  end

endmodule
