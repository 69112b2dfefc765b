# Timing repair after the clock tree

# Re-read the constraints against the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair and legalise
source [file join [file dirname [info script]] padding.tcl]
repair_timing_helper
detailed_placement
check_placement -verbose
