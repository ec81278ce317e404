# Tests of the flow bench's log reading

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
source [file join $root flow run.tcl]
set cases [file join $root tests cases]

# Run the bench on the stand-in makefile and return its exit status and output
proc run_stub {finish_status} {
    set work [file join $::root build tests flow stub$finish_status]
    file delete -force $work
    file mkdir $work
    set status [catch {exec env FLOW_HOME=[file join $::cases flow_stub] SIGNOFF_DIR=$work \
        FINISH_STATUS=$finish_status tclsh [file join $::root flow run.tcl] 2>@1} output]
    return [list $status $output]
}

set names {setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns antenna_violations cell_count}

puts "flow: known answers"
check last_route_iteration {
    expect_equal [flow::route_violations [file join $cases flow_route.log]] 3
}
check slack_figures {
    set figures [flow::read_figures [file join $cases flow_slack.log] $names]
    expect_equal [dict get $figures setup_slack_fast_ns] -0.0125
    expect_equal [dict get $figures hold_slack_fast_ns] 1.2e-3
    expect_equal [dict get $figures antenna_violations] 2
    expect_equal [dict get $figures cell_count] 815
}

puts "flow: bad inputs"
check route_log_missing {
    expect_error {flow::route_violations [file join $cases absent.log]} "*absent.log is missing"
}
check route_log_cut {
    expect_error {flow::route_violations [file join $cases flow_route_cut.log]} "no violation count in *"
}
check slack_garbled {
    expect_error {flow::read_figures [file join $cases flow_slack_garbled.log] $names} \
        "hold_slack_slow_ns in * is not a number: 'nan'"
}
check slack_cut {
    expect_error {flow::read_figures [file join $cases flow_slack_cut.log] $names} \
        "setup_slack_fast_ns missing from *"
}
check make_failure_stops_bench {
    lassign [run_stub 2] status output
    if {$status == 0 || ![string match "*make failed*" $output] || [string match "* = *" $output]} {
        error "status $status, output: $output"
    }
}
check missing_results_stop_bench {
    lassign [run_stub 0] status output
    if {$status == 0 || ![string match "*openroad failed*" $output] || [string match "* = *" $output]} {
        error "status $status, output: $output"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
