// Asynchronous assert, synchronous release
module reset_sync (
  input  logic clock,
  input  logic reset_n,
  output logic synced_reset_n
);

  logic stage;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      stage          <= 1'b0;
      synced_reset_n <= 1'b0;
    end else begin
      stage          <= 1'b1;
      synced_reset_n <= stage;
    end
  end

endmodule
