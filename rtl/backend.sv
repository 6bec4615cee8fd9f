// ==============================================================================
// backend.sv   recombination and decimation of the modulator codes
// ==============================================================================

module backend (
  input  logic               clk,
  input  logic               rst,
  input  logic        [1:0]  y1d,
  input  logic        [2:0]  c,
  input  logic        [14:0] f,
  input  logic        [7:0]  alpha_hat,
  input  logic        [7:0]  beta_hat,
  output logic signed [17:0] y,
  output logic               valid,
  output logic signed [17:0] dec,
  output logic               dec_valid
);

  recombine recombination (
    .clk, .rst, .y1d, .c, .f, .alpha_hat, .beta_hat, .y, .valid
  );

  // ----------------------------------------------------------------------------
  // Pin change
  // ----------------------------------------------------------------------------
  // New pins at a P1D rise weigh the word registered there against a stage-2
  // value of the old ones. The restart registered at that rise reaches the
  // filter together with that word, one clock later.
  logic [7:0] alpha_q;
  logic [7:0] beta_q;
  logic       pins_loaded;
  logic       restart;

  always_ff @(posedge clk) begin
    if (rst) begin
      alpha_q     <= '0;
      beta_q      <= '0;
      pins_loaded <= 1'b0;
      restart     <= 1'b0;
    end else begin
      alpha_q     <= alpha_hat;
      beta_q      <= beta_hat;
      pins_loaded <= 1'b1;
      restart     <= pins_loaded && (alpha_hat != alpha_q || beta_hat != beta_q);
    end
  end

  decimate decimation (
    .clk, .rst, .word(y), .word_valid(valid), .restart, .dec, .dec_valid
  );

endmodule
