# ------------------------------------------------------------------------------
# post_cts.tcl    timing repair against the built clock tree
# ------------------------------------------------------------------------------

# Re-read constraints
set ::clock_tree_built 1
read_sdc $::env(CHUKAR_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
source $::env(CHUKAR_ROOT)/flow/padding.tcl
detailed_placement
check_placement -verbose
estimate_parasitics -placement
