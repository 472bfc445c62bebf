// Parallel PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) source, bit 0 first
module prbs_generator #(
  parameter int          WIDTH = 16,
  parameter logic [30:0] SEED  = 31'h7fffffff
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic             load,
  input  logic             advance,
  input  logic             prbs31,
  output logic [WIDTH-1:0] word
);

  // history bit 0 holds the newest bit
  logic [30:0]      history;
  logic [30:0]      history_next;
  logic [WIDTH-1:0] word_next;

  function automatic logic [WIDTH+30:0] generate_word(input logic [30:0] state_in,
                                                       input logic        long_sequence);
    logic [30:0]      state;
    logic [WIDTH-1:0] bits;
    logic             bit_next;
    state = state_in;
    for (int k = 0; k < WIDTH; k++) begin
      bit_next = long_sequence ? (state[27] ^ state[30]) : (state[5] ^ state[6]);
      bits[k]  = bit_next;
      state    = {state[29:0], bit_next};
    end
    return {state, bits};
  endfunction

  assign {history_next, word_next} = generate_word(history, prbs31);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      history <= SEED;
      word    <= '0;
    end else if (load) begin
      history <= SEED;
      word    <= '0;
    end else if (advance) begin
      history <= history_next;
      word    <= word_next;
    end
  end

endmodule
