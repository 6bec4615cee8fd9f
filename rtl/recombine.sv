// ==============================================================================
// recombine.sv   MASH 1-1 recombination of the modulator codes
// ==============================================================================
// The word is the recombined output Y = Y1*VREF + (1 - 1/z)(c + f/beta)/alpha
// scaled by the product of the pins, which needs no divider and is exact for
// every pin setting. The pins are unsigned with 6 fraction bits (2.0 = 8'h80)
// and are read below as integers.
//
//   y = alpha_hat * beta_hat * Y / VREF
//
//   quantity       design pins (8'h80)     any pins
//   Y / VREF       y / 16384               y / (alpha_hat * beta_hat)
//   word LSB       48.828125 uV            VREF / (alpha_hat * beta_hat)
//   full scale     +/-16384                +/-(alpha_hat * beta_hat)
//   range          +/-36352                +/-97185
//
// The word of samples n - 1 and n is registered one clock after sample n is
// captured, so valid is first asserted at the third clock after reset. A pin
// change disturbs the one word whose difference spans it.

module recombine (
  input  logic               clk,
  input  logic               rst,
  input  logic        [1:0]  y1d,
  input  logic        [2:0]  c,
  input  logic        [14:0] f,
  input  logic        [7:0]  alpha_hat,
  input  logic        [7:0]  beta_hat,
  output logic signed [17:0] y,
  output logic               valid
);

  // ----------------------------------------------------------------------------
  // Code registers
  // ----------------------------------------------------------------------------
  // Y1D, C and F are captured together at the P1D rise, so they hold Y1[n],
  // C[n] and F[n] of one sample.
  logic [1:0]  y1d_q;
  logic [2:0]  c_q;
  logic [14:0] f_q;
  logic        loaded;

  // ----------------------------------------------------------------------------
  // Thermometer decoding
  // ----------------------------------------------------------------------------
  // Every code counts its ones, so a bubble weighs exactly as the model's
  // recombination weighs it.
  logic [1:0] y1_count;
  logic [1:0] c_count;
  logic [3:0] f_count;

  assign y1_count = 2'($countones(y1d_q));
  assign c_count  = 2'($countones(c_q));
  assign f_count  = 4'($countones(f_q));

  // ----------------------------------------------------------------------------
  // Stage terms
  // ----------------------------------------------------------------------------
  logic        [15:0] gain;           // alpha_hat * beta_hat
  logic signed [16:0] first;          // Y1 * gain
  logic signed [3:0]  coarse_level;   // 2C - 3
  logic signed [5:0]  fine_level;     // 2F - 15
  logic signed [10:0] coarse_weight;  // beta_hat * (2C - 3)
  logic signed [14:0] second;         // 16 * coarse_weight + 256 * (2F - 15)
  logic signed [14:0] second_q;
  logic               primed;
  logic signed [17:0] sum;

  always_comb begin
    gain = alpha_hat * beta_hat;
    case (y1_count)
      2'd0:    first = -$signed({1'b0, gain});
      2'd2:    first = $signed({1'b0, gain});
      default: first = '0;
    endcase

    coarse_level  = $signed({1'b0, c_count, 1'b1}) - 4'sd4;
    fine_level    = $signed({1'b0, f_count, 1'b1}) - 6'sd16;
    coarse_weight = $signed({1'b0, beta_hat}) * coarse_level;
    second        = $signed({coarse_weight, 4'b0}) + $signed({fine_level, 8'b0});
    sum           = 18'(first) + 18'(second) - 18'(second_q);
  end

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------
  always_ff @(posedge clk) begin
    if (rst) begin
      y1d_q    <= '0;
      c_q      <= '0;
      f_q      <= '0;
      loaded   <= 1'b0;
      second_q <= '0;
      primed   <= 1'b0;
      y        <= '0;
      valid    <= 1'b0;
    end else begin
      y1d_q    <= y1d;
      c_q      <= c;
      f_q      <= f;
      loaded   <= 1'b1;
      second_q <= second;
      primed   <= loaded;
      valid    <= loaded & primed;
      y        <= (loaded & primed) ? sum : '0;
    end
  end

endmodule
