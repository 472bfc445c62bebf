// Word clock watchdog on clock_local. A word-domain counter makes a slow
// heartbeat (word clock / 32), which is synchronised into clock_local; dead
// is set when the heartbeat has not changed for WATCHDOG_CYCLES local cycles.
// The heartbeat stays below half the local clock, so it cannot alias to a
// steady level.
module clock_watchdog
  import scrim_pkg::*;
(
  input  logic word_clock,
  input  logic word_reset_n,
  input  logic clock_local,
  input  logic local_reset_n,
  output logic dead
);

  logic [4:0] divider;
  logic       heartbeat;
  logic       heartbeat_previous;
  logic [6:0] idle;

  always_ff @(posedge word_clock or negedge word_reset_n) begin
    if (!word_reset_n) divider <= '0;
    else               divider <= divider + 5'd1;
  end

  bit_sync heartbeat_sync (
    .clock   (clock_local),
    .reset_n (local_reset_n),
    .level   (divider[4]),
    .synced  (heartbeat)
  );

  always_ff @(posedge clock_local or negedge local_reset_n) begin
    if (!local_reset_n) begin
      heartbeat_previous <= 1'b0;
      idle               <= '0;
      dead               <= 1'b0;
    end else begin
      heartbeat_previous <= heartbeat;
      if (heartbeat != heartbeat_previous) begin
        idle <= '0;
        dead <= 1'b0;
      end else if (idle == 7'(WATCHDOG_CYCLES - 1)) begin
        dead <= 1'b1;
      end else begin
        idle <= idle + 7'd1;
      end
    end
  end

endmodule
