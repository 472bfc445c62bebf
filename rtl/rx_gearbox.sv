// 8:16 stage on a wire's own clock, beat 0 in the low byte
module rx_gearbox (
  input  logic        wire_clock,
  input  logic        reset_n,
  input  logic [7:0]  wire_data,
  output logic        write_enable,
  output logic [15:0] write_data
);

  logic [7:0] beat;
  logic [7:0] lower;
  logic       phase;
  logic       even_last;

  // The demultiplexers pair each even decision with the odd one made a UI before it, so the
  // even stream is held back one slot to put every pair in time order, even then odd.
  always_ff @(posedge wire_clock or negedge reset_n) begin
    if (!reset_n) begin
      beat      <= '0;
      lower     <= '0;
      phase     <= 1'b0;
      even_last <= 1'b0;
    end else begin
      beat      <= {wire_data[7], wire_data[4], wire_data[5], wire_data[2],
                    wire_data[3], wire_data[0], wire_data[1], even_last};
      even_last <= wire_data[6];
      phase     <= !phase;
      if (!phase) lower <= beat;
    end
  end

  assign write_enable = phase;
  assign write_data   = {beat, lower};

endmodule
