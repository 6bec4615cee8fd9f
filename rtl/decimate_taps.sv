// ==============================================================================
// decimate_taps.sv   integer half-band taps of the decimation filter
// ==============================================================================
// Written by scripts/write_taps.py, do not edit.
// HB1: 11 taps over 2^12 at 20 MS/s, ripple 0.00047 dB in 0 to 1.25 MHz, rejection 91.3 dB from 8.75 MHz
// HB2: 19 taps over 2^16 at 10 MS/s, ripple 0.00090 dB in 0 to 1.25 MHz, rejection 85.4 dB from 3.75 MHz

package decimate_taps;

  // each tap as masks of its +1 and -1 signed digits, tap = plus - minus
  localparam int HB1_BITS = 12;
  localparam int HB1_TAP1_PLUS  = 'h00501;  // 1209
  localparam int HB1_TAP1_MINUS = 'h00048;
  localparam int HB1_TAP3_PLUS  = 'h0002a;  // -214
  localparam int HB1_TAP3_MINUS = 'h00100;
  localparam int HB1_TAP5_PLUS  = 'h00021;  // 29
  localparam int HB1_TAP5_MINUS = 'h00004;

  localparam int HB2_BITS = 16;
  localparam int HB2_TAP1_PLUS  = 'h05009;  // 20169
  localparam int HB2_TAP1_MINUS = 'h00140;
  localparam int HB2_TAP3_PLUS  = 'h00010;  // -5108
  localparam int HB2_TAP3_MINUS = 'h01404;
  localparam int HB2_TAP5_PLUS  = 'h00804;  // 1716
  localparam int HB2_TAP5_MINUS = 'h00150;
  localparam int HB2_TAP7_PLUS  = 'h00040;  // -466
  localparam int HB2_TAP7_MINUS = 'h00212;
  localparam int HB2_TAP9_PLUS  = 'h00049;  // 73
  localparam int HB2_TAP9_MINUS = 'h00000;

endpackage
