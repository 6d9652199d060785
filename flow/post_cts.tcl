# Timing repair once the clock tree is built
# The SDC is read again so that the port delays count from the tree's mean arrival.
set ::clock_tree_built 1
read_sdc $::env(NUMBAT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
