# One corner of the routed droop_ctrl, read by flow/run.py
set_cmd_units -time ns

foreach lib $::env(STA_LIBERTY) {
  read_liberty $lib
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# A driver with no load, such as the tree's dummy clock load, is left out of the SPEF.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)\s*$} $line -> name]} {
    continue
  }
  set net [[get_pins $name] net]
  if {$net ne "NULL" && [llength [get_pins -quiet -of_objects $net]] > 1} {
    puts "error: $name drives a net with no parasitics"
    exit 1
  }
}

# every port, register and endpoint constrained
if {![check_setup -verbose]} {
  puts "error: check_setup found unconstrained or unclocked timing"
  exit 1
}

report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3

puts "corner $::env(STA_CORNER)"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
