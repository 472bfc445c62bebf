// Two-flop synchroniser for a single level
module bit_sync #(
  parameter logic RESET_VALUE = 1'b0
) (
  input  logic clock,
  input  logic reset_n,
  input  logic level,
  output logic synced
);

  logic stage;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      stage  <= RESET_VALUE;
      synced <= RESET_VALUE;
    end else begin
      stage  <= level;
      synced <= stage;
    end
  end

endmodule
