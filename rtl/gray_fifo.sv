// Four-word crossing from a wire clock into the word clock. Both sides run at
// the same word rate, so there are no full or empty flags. The read side waits
// for the first change of the synchronised write pointer, which it sees two to
// three words after that write, and starts one entry ahead of it. Every read
// then comes one to two words after its write (two to three if the
// synchroniser resolves late), which leaves room for the 0.3 wire clock period
// that the delay codes move the wire clock.
module gray_fifo (
  input  logic        write_clock,
  input  logic        write_reset_n,
  input  logic        write_enable,
  input  logic [15:0] write_data,
  input  logic        read_clock,
  input  logic        read_reset_n,
  output logic [15:0] read_data
);

  logic [15:0] memory [4];
  logic [1:0]  write_pointer;
  logic [1:0]  write_gray;
  logic [1:0]  gray_stage;
  logic [1:0]  gray_synced;
  logic [1:0]  gray_previous;
  logic [1:0]  read_pointer;
  logic [1:0]  synced_pointer;
  logic        started;

  // write side
  always_ff @(posedge write_clock or negedge write_reset_n) begin
    if (!write_reset_n) begin
      write_pointer <= '0;
      write_gray    <= '0;
      for (int i = 0; i < 4; i++) memory[i] <= '0;
    end else if (write_enable) begin
      memory[write_pointer] <= write_data;
      write_pointer         <= write_pointer + 2'd1;
      write_gray            <= (write_pointer + 2'd1) ^ ((write_pointer + 2'd1) >> 1);
    end
  end

  // Read side. The entry is read straight from memory, and the word domain samples it on the
  // edge that moves the read pointer on.
  assign read_data      = memory[read_pointer];
  assign synced_pointer = {gray_synced[1], gray_synced[1] ^ gray_synced[0]};

  always_ff @(posedge read_clock or negedge read_reset_n) begin
    if (!read_reset_n) begin
      gray_stage    <= '0;
      gray_synced   <= '0;
      gray_previous <= '0;
      read_pointer  <= '0;
      started       <= 1'b0;
    end else begin
      gray_stage    <= write_gray;
      gray_synced   <= gray_stage;
      gray_previous <= gray_synced;
      if (started) begin
        read_pointer <= read_pointer + 2'd1;
      end else if (gray_synced != gray_previous) begin
        read_pointer <= synced_pointer + 2'd1;
        started      <= 1'b1;
      end
    end
  end

endmodule
