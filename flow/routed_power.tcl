# Routed cal_ctrl power at the typical corner

# Load the routed design with the typical library and its extraction
read_liberty $::env(TYP_LIB)
read_db $::env(ROUTED_ODB)
read_spef $::env(ROUTED_SPEF)

set ::clock_tree_built 1
read_sdc $::env(CAL_CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)

# Take the switching activity of one calibration from the logic simulation
read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY_VCD)
report_activity_annotation

report_power
