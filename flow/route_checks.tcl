# Routing DRC and antenna checks on the final nt_search
if {![info exists ::env(CHECK_ODB)] || ![info exists ::env(CHECK_REPORT)]} {
    error "route_checks.tcl: CHECK_ODB and CHECK_REPORT must be set"
}

read_db $::env(CHECK_ODB)
drt::check_drc -output_file $::env(CHECK_REPORT)
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} { error "route_checks.tcl: check_drc left no DRC markers category" }
puts "drc violations [$category getMarkerCount]"
check_antennas
