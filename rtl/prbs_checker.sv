// Self-synchronising PRBS7 or PRBS31 checker, bit 0 oldest
module prbs_checker #(
  parameter int WIDTH = 8
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic             prbs31,
  input  logic [WIDTH-1:0] data,
  output logic [WIDTH-1:0] errors
);

  logic [30:0]      history;
  logic [30:0]      history_next;
  logic [WIDTH-1:0] errors_next;

  function automatic logic [WIDTH+30:0] check(input logic [30:0]      state_in,
                                               input logic [WIDTH-1:0] received,
                                               input logic             long_sequence);
    logic [30:0]      state;
    logic [WIDTH-1:0] flags;
    logic             predicted;
    state = state_in;
    for (int k = 0; k < WIDTH; k++) begin
      predicted = long_sequence ? (state[27] ^ state[30]) : (state[5] ^ state[6]);
      flags[k]  = received[k] ^ predicted;
      state     = {state[29:0], received[k]};
    end
    return {state, flags};
  endfunction

  assign {history_next, errors_next} = check(history, data, prbs31);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      history <= '0;
      errors  <= '0;
    end else begin
      history <= history_next;
      errors  <= errors_next;
    end
  end

endmodule
