# cts_post.tcl: after the clock tree, the port budgets count from the tree's mean
# arrival ('signoff help timing'): read the SDC again with the tree built, repair setup
# and hold (HOLD_SLACK_MARGIN) against it, and legalise what the repair moved.
set ::clock_tree_built 1
source $::env(OPABIAS_SDC)
estimate_parasitics -placement
repair_timing_helper
source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
