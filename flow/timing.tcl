# Routed TUNE register at one corner: worst setup and hold slack
read_liberty $::env(UNABAND_LIB)
read_db $::env(UNABAND_ODB)
read_spef $::env(UNABAND_SPEF)

set ::clock_tree_built 1
source $::env(UNABAND_SDC)
set_propagated_clock [all_clocks]

# A set_load after read_spef is timed wrongly until the SPEF is read again.
read_spef $::env(UNABAND_SPEF)

# Setup with recovery, hold with removal
set sta_recovery_removal_checks_enabled 1
set setup [worst_slack -max]
set hold [worst_slack -min]

sta::redirect_file_begin $::env(UNABAND_REPORT)
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
sta::redirect_file_end

# Cells and die
# Fill and tap cells are not counted.
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] ni {CORE_SPACER CORE_WELLTAP ENDCAP}} {
    incr cells
  }
}
set die [$block getDieArea]
set um [$block getDbUnitsPerMicron]

puts "unaband setup_slack_ns [format %.3f $setup]"
puts "unaband hold_slack_ns [format %.3f $hold]"
puts "unaband cells $cells"
puts "unaband die_um [format %.2f [expr {double([$die dx]) / $um}]] [format %.2f [expr {double([$die dy]) / $um}]]"
