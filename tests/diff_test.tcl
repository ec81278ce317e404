# Tests of the differential record

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
source [file join $root benches model records.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests diff]
file delete -force $work
file mkdir $work

proc read_rows {name} {
    set handle [open [file join $::cases $name]]
    set lines [split [read $handle] \n]
    close $handle
    return [records::parse $lines diff]
}

# Run differential frames of cesta_seq around the model and return their rows
proc diff_frames {params select c0 dc frames extra} {
    set vvp [file join $::work diff.vvp]
    if {![file exists $vvp]} {
        exec iverilog -g2012 -s cesta_model_diff_tb -o $vvp [file join $::root cells cesta_seq.sv] \
            [file join $::root cells cesta_model.sv] [file join $::root benches model diff_tb.sv]
    }
    set arguments [list +cesta_params=$params +nsel=$select +c0_pf=$c0 +frames=$frames {*}$extra]
    if {$dc ne ""} {
        lappend arguments +dc_pf=$dc
    }
    return [records::parse [split [exec vvp -n $vvp {*}$arguments] \n] diff]
}

puts "diff: frame fields"
check decode_known {
    set fields [records::decode_frame 900000f2f0199e80010028c5]
    expect_equal [dict get $fields mode] 2
    expect_equal [dict get $fields nsel] 2
    expect_equal [dict get $fields spare] 0
    expect_equal [dict get $fields timeouts] 0
    expect_equal [dict get $fields first] 3887
    expect_equal [dict get $fields second] 6558
    expect_equal [dict get $fields third] 524304
    expect_equal [dict get $fields fourth] 10437
}
check decode_timeouts_and_flag {
    set fields [records::decode_frame 900900f2f0199effffffffff]
    expect_equal [dict get $fields timeouts] 9
    expect_equal [dict get $fields third] 1048575
    expect_equal [dict get $fields fourth] 1048575
}
check decode_garbled_fails {
    expect_error {records::decode_frame 900000f2f0199e8001z028c5} "*not 24 hex digits"
    expect_error {records::decode_frame 900000f2f0199e80010028c} "*not 24 hex digits"
    expect_error {records::decode_frame ""} "*not 24 hex digits"
}

puts "diff: host D"
check host_d_known {
    expect_near [records::host_d [records::decode_frame 900000f2f0199e80010028c5]] [expr {16.0 / 2663}] 1e-12
    expect_near [records::host_d [records::decode_frame 900000f2f0199e7fff0028c5]] [expr {-16.0 / 2663}] 1e-12
    expect_near [records::host_d [records::decode_frame 900000f2f0199e80000028c5]] 0.0 1e-12
}
check host_d_rejects_frames {
    expect_error {records::host_d [records::decode_frame 100000f2f0199e80010028c5]} "*not differential"
    expect_error {records::host_d [records::decode_frame 900100f2f0199e80010028c5]} "*timeout bits 0001"
    expect_error {records::host_d [records::decode_frame 900000f2f0199efffff028c5]} "*flag code in its third*"
    expect_error {records::host_d [records::decode_frame 900000f2f0199e80010fffff]} "*flag code in its fourth*"
    expect_error {records::host_d [records::decode_frame 900000f2f0199e8001001e5e]} "*not above twice the offset*"
}

puts "diff: statistics"
check diff_case_known {
    lassign [records::diff_case [read_rows diff_frames.txt]] count mean deviation expected error
    expect_equal $count 3
    expect_near $mean 0.0 1e-12
    expect_near $deviation [expr {16.0 / 2663}] 1e-12
    # (500 - 400) / (900 - 600) ns
    expect_near $expected [expr {1.0 / 3.0}] 1e-12
    expect_near $error [expr {-1.0 / 3.0}] 1e-12
}
check diff_case_bad_rows_fail {
    expect_error {records::diff_case [read_rows diff_garbled.txt]} "*not 24 hex digits"
    expect_error {records::diff_case [read_rows diff_missing.txt]} "*without t_off_s*"
}
check worst_known_both_orders {
    expect_equal [records::worst {0.1 -0.3 0.2}] {-0.3 1}
    expect_equal [records::worst {0.2 -0.3 0.1}] {-0.3 1}
    expect_equal [records::worst {-0.5 0.4}] {-0.5 0}
    expect_equal [records::worst {0.4 -0.5}] {-0.5 1}
    expect_error {records::worst {}} "no values*"
}

puts "diff: sequencer and model in Icarus"
check chain_known {
    # C1 of 6 pF and C2 of 2 pF on a period of 252 ns plus 25 ns/pF read D = 100 / 200 ns
    foreach {dc sign} {2 1.0 -2 -1.0} {
        set rows [diff_frames [file join $cases model_known.params] 0 4 $dc 2 {+cesta_jitter=0}]
        expect_equal [llength $rows] 2
        lassign [records::diff_case $rows] count mean deviation expected
        expect_near $expected [expr {0.5 * $sign}] 1e-9
        expect_near $mean [expr {0.5 * $sign}] 0.01
    }
}
check chain_counts_known {
    # 32 periods of 252 ns are 806.4 counts, 32 of 402 ns and 32 of 302 ns give 2252.8 in the sum and 320 in the difference
    set fields [records::decode_frame [dict get [lindex [diff_frames [file join $cases model_known.params] 0 4 2 1 {+cesta_jitter=0}] 0] bits]]
    if {abs([dict get $fields first] - 806.4) > 1.0} {
        error "offset count [dict get $fields first]"
    }
    if {abs([dict get $fields fourth] - 2252.8) > 3.0} {
        error "sum count [dict get $fields fourth]"
    }
    if {abs([dict get $fields third] - 524288 - 320.0) > 3.0} {
        error "difference code [dict get $fields third]"
    }
}
check chain_needs_inputs {
    expect_error {diff_frames [file join $cases model_known.params] 0 4 {} 1 {}} "*no +dc_pf*"
    expect_error {diff_frames [file join $cases model_missing.params] 0 4 0 1 {}} "*lacks parameters*"
}
check diff_record_bad_params_fail {
    expect_error {records::diff_main [file join $work records.md] $work [file join $cases model_garbled.params] 2 2} "*not a name and a number*"
    expect_error {records::diff_main [file join $work records.md] $work [file join $cases model_known.params] 1 2} "frame counts must be*"
}

puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
