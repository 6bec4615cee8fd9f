# ==============================================================================
# taps.py   integer half-band taps of the decimation filter
# ==============================================================================
# Written by scripts/write_taps.py, do not edit.
# HB1: 11 taps over 2^12 at 20 MS/s, ripple 0.00047 dB in 0 to 1.25 MHz, rejection 91.3 dB from 8.75 MHz
# HB2: 19 taps over 2^16 at 10 MS/s, ripple 0.00090 dB in 0 to 1.25 MHz, rejection 85.4 dB from 3.75 MHz

HB1_BITS = 12
HB1 = (1209, -214, 29)
HB2_BITS = 16
HB2 = (20169, -5108, 1716, -466, 73)
