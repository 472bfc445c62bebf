// Bit and word alignment of one wire's payload. The wire first looks for
// ALIGN_WORD at the same one of 16 rotations in ALIGN_LOCK words in a row,
// then waits for ALIGN_END at that rotation. The words after it are user
// words, and a tap of up to three words lines them up with the slowest wire.
module word_aligner
  import scrim_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic [15:0] word,
  input  logic [15:0] previous,
  input  logic        enable,
  input  logic        tap_load,
  output logic        found,
  output logic [15:0] rx_word
);

  logic [31:0] window;
  logic [15:0] match;
  logic [3:0]  lowest_match;
  logic [2:0]  repeats;
  logic        locked;
  logic [3:0]  rotation;
  logic [15:0] aligned;
  logic [2:0]  age;
  logic [1:0]  tap;
  logic [15:0] line [ALIGN_TAPS-1];

  // the previous word, kept by the wire's checkers, holds the older bits
  assign window = {word, previous};

  always_comb begin
    lowest_match = '0;
    for (int r = 15; r >= 0; r--) begin
      match[r] = (window[r +: 16] == ALIGN_WORD);
      if (match[r]) lowest_match = 4'(r);
    end
  end

  // rotation as a four-stage shifter, which maps far smaller than an indexed part-select
  logic [22:0] shift_8;
  logic [18:0] shift_4;
  logic [16:0] shift_2;

  assign shift_8 = rotation[3] ? window[30:8]  : window[22:0];
  assign shift_4 = rotation[2] ? shift_8[22:4] : shift_8[18:0];
  assign shift_2 = rotation[1] ? shift_4[18:2] : shift_4[16:0];
  assign aligned = rotation[0] ? shift_2[16:1] : shift_2[15:0];

  // Rotation search, then the end word. The rotation under test is the one applied to the
  // aligned word, so one compare serves the search and the lock.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      repeats   <= '0;
      locked    <= 1'b0;
      rotation  <= '0;
      found     <= 1'b0;
      age       <= '0;
    end else if (!enable) begin
      repeats <= '0;
      locked  <= 1'b0;
      found   <= 1'b0;
      age     <= '0;
    end else if (found) begin
      if (age != 3'd7) age <= age + 3'd1;
    end else if (locked) begin
      if (aligned == ALIGN_END) begin
        found <= 1'b1;
        age   <= '0;
      end else if (aligned != ALIGN_WORD) begin
        locked  <= 1'b0;
        repeats <= '0;
      end
    end else if (match != 16'd0) begin
      if (repeats != 3'd0 && aligned == ALIGN_WORD) begin
        repeats <= repeats + 3'd1;
        if (repeats == 3'(ALIGN_LOCK - 1)) locked <= 1'b1;
      end else begin
        rotation <= lowest_match;
        repeats  <= 3'd1;
      end
    end else begin
      repeats <= '0;
    end
  end

  // word slip
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      tap     <= '0;
      rx_word <= '0;
      for (int i = 0; i < ALIGN_TAPS - 1; i++) line[i] <= '0;
    end else begin
      line[0] <= aligned;
      for (int i = 1; i < ALIGN_TAPS - 1; i++) line[i] <= line[i-1];
      // the slowest wire is two words old when tap_load arrives
      if (tap_load) tap <= (age < 3'd2) ? 2'd0 : (age > 3'(ALIGN_TAPS + 1)) ? 2'(ALIGN_TAPS - 1) : 2'(age - 3'd2);
      rx_word <= (tap == 2'd0) ? aligned : line[tap - 2'd1];
    end
  end

endmodule
