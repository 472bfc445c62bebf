// 16:8 stage from the word domain to clock_1p5. The word clock is generated from
// clock_1p5 inside this die and reaches its flops late once the clock tree is
// built, so each word is taken on the clock_1p5 edge that starts the next word,
// two clock_1p5 periods after it was launched. The SDC must treat the transfer
// as a two-cycle path.
module tx_gearbox (
  input  logic        clock_1p5,
  input  logic        reset_n,
  input  logic        divider,
  input  logic [15:0] word,
  output logic [7:0]  tx_word
);

  logic [7:0] upper;

  always_ff @(posedge clock_1p5 or negedge reset_n) begin
    if (!reset_n) begin
      tx_word <= '0;
      upper   <= '0;
    end else if (!divider) begin
      tx_word <= word[7:0];
      upper   <= word[15:8];
    end else begin
      tx_word <= upper;
    end
  end

endmodule
