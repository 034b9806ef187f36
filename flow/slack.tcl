# ------------------------------------------------------------------------------
# slack.tcl    worst setup and hold slack of the final layout, one corner
# ------------------------------------------------------------------------------

foreach name {CHUKAR_CORNER CHUKAR_LIB CHUKAR_ODB CHUKAR_SPEF CHUKAR_SDC CHUKAR_SLACK} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "slack.tcl: $name is not set"
    }
}

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

read_liberty $::env(CHUKAR_LIB)
read_db $::env(CHUKAR_ODB)

set ::clock_tree_built 1
read_sdc $::env(CHUKAR_SDC)

# The SPEF is the flow's own OpenRCX extraction of the routed layout. It holds
# one nominal RC corner, which both library corners share.
read_spef $::env(CHUKAR_SPEF)

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------

set setup [worst_slack -max]
set hold  [worst_slack -min]

set out [open $::env(CHUKAR_SLACK) w]
puts $out "corner $::env(CHUKAR_CORNER)"
puts $out [format "setup  %.4f" $setup]
puts $out [format "hold   %.4f" $hold]
close $out

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
