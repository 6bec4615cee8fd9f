# ==============================================================================
# sta.tcl   routed back end timed at one corner
# ==============================================================================
# Run by benches/logic_flow.py with STA_LIBERTY, STA_RULES, STA_ODB, STA_SDC
# and STA_OUT set, one corner a session.

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
# OpenRCX's result reaches the timer only through a SPEF file.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RULES)
write_spef $::env(STA_OUT).spef
read_spef $::env(STA_OUT).spef

# Drivers left without parasitics must drive nothing (unused adder outputs,
# clock tree dummy loads).
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach word $annotation {
  if { [regexp {^[^ ]+/[^ ]+$} $word] } {
    set net [get_nets -quiet -of_objects [get_pins $word]]
    if { $net ne "" && $net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0 } {
      puts "sta: $word drives a load and has no parasitics"
      exit 1
    }
  }
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

with_output_to_variable problems { check_setup -verbose }
if { [string trim $problems] ne "" } {
  puts "sta: the constraints leave paths unchecked"
  puts $problems
  exit 1
}

report_checks -path_delay max -group_path_count 5 -digits 3 > $::env(STA_OUT).setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 > $::env(STA_OUT).hold.rpt

puts "corner setup slack [format %.3f [sta::worst_slack -max]]"
puts "corner hold slack [format %.3f [sta::worst_slack -min]]"
