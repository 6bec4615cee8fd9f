# ==============================================================================
# constraint.sdc   back end at 20 MHz
# ==============================================================================
current_design backend

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name p1d -period 50.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks p1d]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Codes from the modulator
# ------------------------------------------------------------------------------
# F settles about 1 ns after the fine comparators' strobe at the P2 fall,
# 2.5 ns ahead of the P1D rise that captures it. C is the first code to change
# after a P1D rise, when SB latches it 8 ns later.
set codes [get_ports {y1d[*] c[*] f[*]}]
set_input_delay -clock p1d -max 47.5 $codes
set_input_delay -clock p1d -min 8.0 $codes

# ------------------------------------------------------------------------------
# Reset, pins and output word
# ------------------------------------------------------------------------------
# The host's registers on P1D drive the reset and the pins and take both
# words, with half a period given to each side.
set host_inputs [get_ports {rst alpha_hat[*] beta_hat[*]}]
set_input_delay -clock p1d -max 25.0 $host_inputs
set_input_delay -clock p1d -min 1.0 $host_inputs
set_output_delay -clock p1d -max 25.0 [all_outputs]
set_output_delay -clock p1d -min 0.0 [all_outputs]
