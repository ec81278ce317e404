# Slack, antennas and cell count of the routed sequencer

foreach name {FLOW_RESULTS FLOW_SDC SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "slack.tcl: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)
foreach file [list $results/6_final.odb $results/6_final.spef $::env(FLOW_SDC)] {
    if {![file readable $file]} {
        puts stderr "slack.tcl: $file is missing"
        exit 1
    }
}

# Load both corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
    read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
    read_liberty -corner fast $lib
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Print the worst slack of each corner
# worst_slack_scene gives seconds and a huge value when nothing is timed, so both are caught here.
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $min_max]
        if {![string is double -strict $slack] || abs($slack) > 1e-6} {
            puts stderr "slack.tcl: no $check path timed at $corner"
            exit 1
        }
        puts [format "%s_slack_%s_ns = %.4f" $check $corner [expr {$slack * 1e9}]]
    }
}

# Count antenna violations
set antennas [check_antennas]
puts "antenna_violations = $antennas"

# Count standard cells without fillers
set cells 0
set fillers 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[[$instance getMaster] isFiller]} {
        incr fillers
    } else {
        incr cells
    }
}
puts "cell_count = $cells"
puts "filler_count = $fillers"
