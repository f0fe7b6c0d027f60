# ----------------------------------------------------------------------------
# corner_report.tcl: routed controller's slack and power by corner
# ----------------------------------------------------------------------------

set reports $::env(CORNER_REPORT_DIR)

# ---- Design
# The typical corner is for power only; timing is judged at slow and fast.
set power_corners [concat $::env(CORNERS) typ]
define_corners {*}$power_corners
foreach corner $power_corners {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(CONTROLLER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# ---- Floorplan
set floorplan [open $reports/floorplan.rpt w]
puts $floorplan "die  [ord::get_die_area]"
puts $floorplan "core [ord::get_core_area]"
close $floorplan

# ---- Activity
# The gate-level testbench dumps the pins of every cell, so the whole netlist
# is annotated and nothing is left to propagated defaults.
read_vcd -scope kabsar_ctrl_tb/dut $::env(ACTIVITY_VCD)
report_activity_annotation > $reports/activity.rpt

# ---- Corners
foreach corner $::env(CORNERS) {
    report_checks -path_delay max -scenes $corner -group_path_count 1 -format end -digits 3 \
        > $reports/setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -group_path_count 1 -format end -digits 3 \
        > $reports/hold_$corner.rpt
}
foreach corner $power_corners {
    report_power -corner $corner > $reports/power_$corner.rpt
}
