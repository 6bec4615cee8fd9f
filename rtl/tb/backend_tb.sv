// ==============================================================================
// backend_tb.sv   self-checking testbench of recombination and decimation
// ==============================================================================
// One case file a run (+case=FILE). Each line is one clock: the inputs are
// applied at the falling edge before a P1D rise, and the outputs are compared
// at the falling edge after it.

`timescale 1ns / 1ps

module backend_tb;

  localparam real PERIOD = 50.0;

  logic               clk = 1'b0;
  logic               rst;
  logic        [1:0]  y1d;
  logic        [2:0]  c;
  logic        [14:0] f;
  logic        [7:0]  alpha_hat;
  logic        [7:0]  beta_hat;
  logic signed [17:0] y;
  logic               valid;
  logic signed [17:0] dec;
  logic               dec_valid;

  backend dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Case file
  // ----------------------------------------------------------------------------
  string              path;
  string              line;
  int                 file;
  int                 fields;
  int                 line_number = 0;
  logic               rst_next;
  logic        [1:0]  y1d_next;
  logic        [2:0]  c_next;
  logic        [14:0] f_next;
  logic        [7:0]  alpha_next;
  logic        [7:0]  beta_next;
  logic               valid_expected;
  logic signed [17:0] y_expected;
  logic               dec_valid_expected;
  logic signed [17:0] dec_expected;
  logic               pending = 1'b0;

  int cycles            = 0;
  int failures          = 0;
  int decimate_failures = 0;
  int unknown_outputs   = 0;

  task automatic compare();
    cycles++;
    // Icarus reads any concatenation wider than 32 bits as unknown, so each
    // output is tested alone
    if ($isunknown(y) || $isunknown(valid) || $isunknown(dec) || $isunknown(dec_valid))
      unknown_outputs++;
    if (valid !== valid_expected || y !== y_expected) begin
      failures++;
      if (failures <= 5)
        $display("mismatch at cycle %0d: valid %b y %0d, expected valid %b y %0d",
                 cycles, valid, y, valid_expected, y_expected);
    end
    if (dec_valid !== dec_valid_expected || dec !== dec_expected) begin
      decimate_failures++;
      if (decimate_failures <= 5)
        $display("decimated mismatch at cycle %0d: dec_valid %b dec %0d, expected dec_valid %b dec %0d",
                 cycles, dec_valid, dec, dec_valid_expected, dec_expected);
    end
  endtask

  initial begin
    if (!$value$plusargs("case=%s", path))
      $fatal(1, "no case file given (+case=FILE)");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    rst       = 1'b1;
    y1d       = 'x;
    c         = 'x;
    f         = 'x;
    alpha_hat = 'x;
    beta_hat  = 'x;

    while ($fgets(line, file)) begin
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;

      @(negedge clk);
      if (pending)
        compare();

      fields = $sscanf(line, "%b %b %b %b %h %h %b %d %b %d", rst_next, y1d_next, c_next, f_next,
                       alpha_next, beta_next, valid_expected, y_expected, dec_valid_expected,
                       dec_expected);
      if (fields != 10)
        $fatal(1, "%s line %0d: %0d fields read, 10 expected", path, line_number, fields);
      if ($isunknown(rst_next))
        $fatal(1, "%s line %0d: reset must be 0 or 1", path, line_number);

      rst       = rst_next;
      y1d       = y1d_next;
      c         = c_next;
      f         = f_next;
      alpha_hat = alpha_next;
      beta_hat  = beta_next;
      pending   = 1'b1;
    end
    $fclose(file);

    @(negedge clk);
    if (pending)
      compare();
    if (cycles == 0)
      $fatal(1, "%s holds no clock lines", path);

    $display("case %s: cycles %0d, failures %0d, decimate failures %0d, unknown outputs %0d",
             path, cycles, failures, decimate_failures, unknown_outputs);
    $finish;
  end

endmodule
