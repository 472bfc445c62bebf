// Bit and word alignment of one wire's payload. The wire first looks for
// ALIGN_WORD at the same one of 16 rotations in ALIGN_LOCK words in a row,
// then waits for ALIGN_END at that rotation. The words after it are user
// words, and a tap of up to three words lines them up with the slowest wire.
// The tap reads older words straight from the checkers' history, so the
// aligner keeps no line of its own.
module word_aligner
  import scrim_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic [15:0] word,
  input  logic [63:0] history,
  input  logic        enable,
  input  logic        tap_load,
  output logic        found,
  output logic [15:0] rx_word
);

  logic [79:0] window;
  logic [15:0] match;
  logic [3:0]  lowest_match;
  logic [2:0]  repeats;
  logic        locked;
  logic [3:0]  rotation;
  logic [15:0] aligned;
  logic [2:0]  age;
  logic [1:0]  tap;
  logic [5:0]  offset;

  // the last four words, kept by the wire's checkers, hold the older bits
  assign window = {word, history};

  always_comb begin
    lowest_match = '0;
    for (int r = 15; r >= 0; r--) begin
      match[r] = (window[48 + r +: 16] == ALIGN_WORD);
      if (match[r]) lowest_match = 4'(r);
    end
  end

  // Tap and rotation as one six-stage shifter, which maps far smaller than an indexed
  // part-select. A tap of t words takes the word t back, at the same rotation.
  logic [46:0] shift_32;
  logic [30:0] shift_16;
  logic [22:0] shift_8;
  logic [18:0] shift_4;
  logic [16:0] shift_2;

  assign offset   = {~tap, rotation};
  assign shift_32 = offset[5] ? window[78:32]   : window[46:0];
  assign shift_16 = offset[4] ? shift_32[46:16] : shift_32[30:0];
  assign shift_8  = offset[3] ? shift_16[30:8]  : shift_16[22:0];
  assign shift_4  = offset[2] ? shift_8[22:4]   : shift_8[18:0];
  assign shift_2  = offset[1] ? shift_4[18:2]   : shift_4[16:0];
  assign aligned  = offset[0] ? shift_2[16:1]   : shift_2[15:0];

  // Rotation search, then the end word. The rotation under test is the one applied to the
  // aligned word, so one compare serves the search and the lock. The tap stays 0 until the
  // search is over.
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
    end else begin
      // the slowest wire is two words old when tap_load arrives
      if (!enable)       tap <= '0;
      else if (tap_load) tap <= (age < 3'd2) ? 2'd0 : (age > 3'(ALIGN_TAPS + 1)) ? 2'(ALIGN_TAPS - 1) : 2'(age - 3'd2);
      rx_word <= aligned;
    end
  end

endmodule
