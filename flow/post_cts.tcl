# After clock tree synthesis (SKIP_CTS_REPAIR_TIMING = 1): the tree exists, so
# the SDC, read again, propagates the clock and counts its port budgets from
# the registers' mean clock arrival; then repair setup and hold at both
# corners and legalise what the repair moved.
set ::clock_tree_built 1
source $::env(SKIM_SDC)
source $::env(SKIM_ROOT)/flow/pad_conb.tcl
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
