# Routed cal_ctrl at the slow and fast corners

# Load the routed design with both corners' libraries and its extraction
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(ROUTED_ODB)
read_spef $::env(ROUTED_SPEF)

# Read the constraints against the built tree
# The SDC sets its port loads after the extraction was read, so read the
# extraction again to time those nets right.
set ::clock_tree_built 1
read_sdc $::env(CAL_CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)

# Hold the derates at 5% whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report each corner's worst slacks in ns
check_setup -verbose
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    foreach {check side} {setup max hold min} {
        set slack [expr {[sta::worst_slack_scene $scene $side] * 1e9}]
        puts [format "slack %s %s = %.4f" $check $corner $slack]
    }
}

report_checks -path_delay max -scenes slow -format full_clock -group_path_count 1
report_checks -path_delay min -scenes fast -format full_clock -group_path_count 1
