// ==============================================================================
// decimate.sv   half-band decimation of the recombined word by 4
// ==============================================================================
// HB1 takes every word and gives one after each odd word, HB2 takes those
// and gives one after words 3, 7, 11 ... counted from reset. Each sum is full
// width, and each stage rounds by adding one half before its arithmetic
// shift, exactly as amants/decimator.py does. A half band's side taps meet
// only inputs of the output's own parity and its centre tap one of the
// other, so each stage keeps the two parities in separate lines.

module decimate
  import decimate_taps::*;
(
  input  logic               clk,
  input  logic               rst,
  input  logic signed [17:0] word,
  input  logic               word_valid,
  input  logic               restart,
  output logic signed [17:0] dec,
  output logic               dec_valid
);

  localparam int SPAN = 47;

  // ----------------------------------------------------------------------------
  // Delay lines, newest first
  // ----------------------------------------------------------------------------
  logic signed [17:0] odd1  [6];    // words i, i-2 ... i-10 at an odd word i
  logic signed [17:0] even1 [3];    // words i-1, i-3, i-5
  logic signed [17:0] odd2  [10];   // HB1 outputs j, j-2 ... j-18 at an odd j
  logic signed [17:0] even2 [5];    // HB1 outputs j-1 ... j-9

  // ----------------------------------------------------------------------------
  // Constant taps as signed-digit shifts and adds
  // ----------------------------------------------------------------------------
  // The flow keeps a product as a general multiplier even when one side is a
  // constant, so each tap is written as the adds of its signed digits.
  function automatic logic signed [33:0] scaled(input logic signed [33:0] value, input int plus,
                                                input int minus);
    scaled = '0;
    for (int digit = 0; digit < 20; digit++) begin
      if (plus[digit])
        scaled = scaled + (value <<< digit);
      if (minus[digit])
        scaled = scaled - (value <<< digit);
    end
  endfunction

  // ----------------------------------------------------------------------------
  // HB1
  // ----------------------------------------------------------------------------
  logic signed [29:0] sum1;
  logic signed [29:0] middle_wide;
  logic signed [17:0] middle;

  always_comb begin
    sum1 = 30'((34'(even1[2]) <<< (HB1_BITS - 1))
             + scaled(34'(odd1[2]) + 34'(odd1[3]), HB1_TAP1_PLUS, HB1_TAP1_MINUS)
             + scaled(34'(odd1[1]) + 34'(odd1[4]), HB1_TAP3_PLUS, HB1_TAP3_MINUS)
             + scaled(34'(odd1[0]) + 34'(odd1[5]), HB1_TAP5_PLUS, HB1_TAP5_MINUS));
    middle_wide = (sum1 + 30'(1 <<< (HB1_BITS - 1))) >>> HB1_BITS;
    middle      = 18'(middle_wide);
  end

  // ----------------------------------------------------------------------------
  // HB2
  // ----------------------------------------------------------------------------
  logic signed [33:0] sum2;
  logic signed [33:0] result_wide;
  logic signed [17:0] result;

  always_comb begin
    sum2 = (34'(even2[4]) <<< (HB2_BITS - 1))
         + scaled(34'(odd2[4]) + 34'(odd2[5]), HB2_TAP1_PLUS, HB2_TAP1_MINUS)
         + scaled(34'(odd2[3]) + 34'(odd2[6]), HB2_TAP3_PLUS, HB2_TAP3_MINUS)
         + scaled(34'(odd2[2]) + 34'(odd2[7]), HB2_TAP5_PLUS, HB2_TAP5_MINUS)
         + scaled(34'(odd2[1]) + 34'(odd2[8]), HB2_TAP7_PLUS, HB2_TAP7_MINUS)
         + scaled(34'(odd2[0]) + 34'(odd2[9]), HB2_TAP9_PLUS, HB2_TAP9_MINUS);
    result_wide = (sum2 + 34'(1 <<< (HB2_BITS - 1))) >>> HB2_BITS;
    result      = 18'(result_wide);
  end

  // ----------------------------------------------------------------------------
  // Span count
  // ----------------------------------------------------------------------------
  // A restart leaves out the word taken with it, which is the one that a pin
  // change disturbed, so a word is flagged only when its whole span follows.
  logic [5:0] count;
  logic [5:0] count_next;

  always_comb begin
    if (restart)
      count_next = '0;
    else if (word_valid && count != 6'(SPAN))
      count_next = count + 6'd1;
    else
      count_next = count;
  end

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------
  logic odd_word;
  logic odd_middle;
  logic take1;
  logic take2;
  logic full1;
  logic full2;

  always_ff @(posedge clk) begin
    if (rst) begin
      for (int tap = 0; tap < 6; tap++)
        odd1[tap] <= '0;
      for (int tap = 0; tap < 3; tap++)
        even1[tap] <= '0;
      for (int tap = 0; tap < 10; tap++)
        odd2[tap] <= '0;
      for (int tap = 0; tap < 5; tap++)
        even2[tap] <= '0;
      odd_word   <= 1'b0;
      odd_middle <= 1'b0;
      take1      <= 1'b0;
      take2      <= 1'b0;
      full1      <= 1'b0;
      full2      <= 1'b0;
      count      <= '0;
      dec        <= '0;
      dec_valid  <= 1'b0;
    end else begin
      count <= count_next;

      take1 <= 1'b0;
      if (word_valid && odd_word) begin
        for (int tap = 5; tap > 0; tap--)
          odd1[tap] <= odd1[tap - 1];
        odd1[0] <= word;
      end
      if (word_valid && !odd_word) begin
        for (int tap = 2; tap > 0; tap--)
          even1[tap] <= even1[tap - 1];
        even1[0] <= word;
      end
      if (word_valid) begin
        odd_word <= ~odd_word;
        take1    <= odd_word;
        full1    <= count_next == 6'(SPAN);
      end

      take2 <= 1'b0;
      if (take1 && odd_middle) begin
        for (int tap = 9; tap > 0; tap--)
          odd2[tap] <= odd2[tap - 1];
        odd2[0] <= middle;
      end
      if (take1 && !odd_middle) begin
        for (int tap = 4; tap > 0; tap--)
          even2[tap] <= even2[tap - 1];
        even2[0] <= middle;
      end
      if (take1) begin
        odd_middle <= ~odd_middle;
        take2      <= odd_middle;
        full2      <= full1;
      end

      dec_valid <= take2 & full2;
      if (take2 && full2)
        dec <= result;
    end
  end

endmodule
