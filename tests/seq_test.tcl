# Tests of the sequencer bench runner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
source [file join $root benches seq results.tcl]

proc read_case {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Run the runner and return its exit status and output
proc run_runner {args} {
    set status [catch {exec tclsh [file join $::root benches seq run.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

set work [file join $root build tests seq]
file delete -force $work
file mkdir $work

puts "seq: known answer"
check known_log {
    set results [seqresults::parse [read_case seq_known.log]]
    expect_equal [dict get $results frames] 21
    expect_equal [dict get $results checks] 214
    expect_equal [dict get $results failures] 3
    expect_equal [dict get $results reset_unknowns] 2
}
check leading_zero_is_decimal {
    set results [seqresults::parse [string map {"failures 3" "failures 010"} [read_case seq_known.log]]]
    expect_equal [dict get $results failures] 10
}

puts "seq: bad inputs"
check missing_line_fails {
    expect_error {seqresults::parse [read_case seq_missing.log]} "no result reset_unknowns"
}
check garbled_line_fails {
    expect_error {seqresults::parse [read_case seq_garbled.log]} "garbled result line*"
}
check unfinished_bench_fails {
    expect_error {seqresults::parse [read_case seq_unfinished.log]} "*did not finish"
}
check repeated_line_fails {
    set text [read_case seq_known.log]
    expect_error {seqresults::parse "RESULT failures 0\n$text"} "*appears twice"
}
check empty_log_fails {
    expect_error {seqresults::parse ""} "no result*"
}
check no_checks_fails {
    set text [string map {"checks 214" "checks 0"} [read_case seq_known.log]]
    expect_error {seqresults::parse $text} "*no checks"
}

puts "seq: runner exits"
check missing_model_fails {
    set env(SIGNOFF_DIR) $work
    lassign [run_runner -model [file join $work absent.sv]] status output
    unset env(SIGNOFF_DIR)
    if {!$status} {
        error "runner exited 0 without a model"
    }
    if {[regexp -line {^failures = } $output]} {
        error "runner printed a figure without a model"
    }
}
check failed_compile_fails {
    set broken [file join $work broken_model.sv]
    set handle [open $broken w]
    puts $handle "module cesta_model (input wire sel_sns"
    close $handle
    set env(SIGNOFF_DIR) $work
    lassign [run_runner -model $broken -params [file join $root tests cases seq_known.log]] status output
    unset env(SIGNOFF_DIR)
    if {!$status || ![string match "*iverilog failed*" $output]} {
        error "runner did not fail on a broken model: $output"
    }
}
check failed_run_fails {
    set stopping [file join $work stopping_model.sv]
    set handle [open $stopping w]
    puts $handle "`timescale 1ps/1fs"
    puts $handle "module cesta_model (input wire en, input wire sel_sns, input wire sel_sns2, input wire sel_ref, input wire sel_tst, output reg osc);"
    puts $handle "  real c_sensor, c_sensor2, i_ref, period;"
    puts $handle "  initial \$fatal(1, \"no parameters\");"
    puts $handle "endmodule"
    close $handle
    set env(SIGNOFF_DIR) $work
    lassign [run_runner -model $stopping -params [file join $root tests cases seq_known.log]] status output
    unset env(SIGNOFF_DIR)
    if {!$status || ![string match "*vvp failed*" $output]} {
        error "runner did not fail when the simulation stopped: $output"
    }
    if {[regexp -line {^failures = } $output]} {
        error "runner printed a figure from a stopped simulation"
    }
}

puts "$passed passed, $failed failed"
foreach miss $misses {
    puts "miss: $miss"
}
