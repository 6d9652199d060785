# One Liberty corner on the routed nt_search, with the SDC's derates and the routed design's parasitics
foreach name {STA_CORNER STA_LIB STA_ODB STA_SPEF STA_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta.tcl: $name is not set" }
}

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

puts "corner $::env(STA_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# The violation counts crash OpenSTA in a session that has not yet run report_check_types.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"
