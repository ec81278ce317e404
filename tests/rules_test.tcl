# Tests of the latch-up and wide-metal spacing check

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
source [file join $root tests gds_writer.tcl]

set checker [file join $root layout rules check_rules.tcl]
set work [file join $root build tests rules]
file delete -force $work
file mkdir $work

set started [clock milliseconds]

# Run the checker and return its exit status and output
proc run_checker {arguments} {
    set status 0
    if {[catch {exec tclsh $::checker {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "checker did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)_violations = ([0-9]+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Write one layout, check it, and compare every figure
proc expect_counts {name items lub m1 m2_m5 tm2} {
    set path [file join $::work $name.gds]
    gds::write $path [dict create $name $items]
    return [expect_counts_in $path $name $lub $m1 $m2_m5 $tm2]
}

proc expect_counts_in {path top lub m1 m2_m5 tm2} {
    lassign [run_checker [list $path $top]] status output
    if {$status != 0} {
        error "checker exited $status: [lindex [split [string trim $output] \n] end]"
    }
    set got [figures $output]
    set want [dict create lub $lub wide_space_m1 $m1 wide_space_m2_m5 $m2_m5 wide_space_topmetal2 $tm2]
    if {$got ne $want} {
        error "figures $got, expected $want"
    }
    set listed [regexp -all -line {^violation: } $output]
    if {$listed != $lub + $m1 + $m2_m5 + $tm2} {
        error "$listed location lines for [expr {$lub + $m1 + $m2_m5 + $tm2}] violations"
    }
    return $output
}

proc expect_failure {arguments pattern} {
    lassign [run_checker $arguments] status output
    if {$status == 0} {
        error "checker exited 0"
    }
    if {[regexp -line {_violations = } $output]} {
        error "checker printed figures although it failed"
    }
    if {![string match -nocase $pattern $output]} {
        error "output does not match $pattern: [string trim $output]"
    }
}

# Find the box of the first location line for a rule
proc violation_box {output rule} {
    set number {(-?[0-9.]+)}
    if {![regexp "$rule \\(\[^)\]*\\), box \\($number, $number\\) to \\($number, $number\\) um" \
            $output -> x1 y1 x2 y2]} {
        error "no location line for $rule"
    }
    return [list $x1 $y1 $x2 $y2]
}

proc expect_box {box want} {
    foreach got $box expected $want {
        if {abs($got - $expected) > 0.0015} {
            error "box $box, expected $want"
        }
    }
}

# Substrate tie at the origin: P+ Activ with a contact
proc tie {{x 0} {y 0}} {
    return [list \
        [list rect 1 0 $x $y [expr {$x + 1}] [expr {$y + 1}]] \
        [list rect 14 0 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]] \
        [list rect 6 0 [expr {$x + 0.42}] [expr {$y + 0.42}] [expr {$x + 0.58}] [expr {$y + 0.58}]]]
}

# N+ Activ square of 1 um with its lower-left corner at x, y
proc nplus {x y} {
    return [list [list rect 1 0 $x $y [expr {$x + 1}] [expr {$y + 1}]]]
}

# Wide line at the origin with a neighbour to its right, centred on the line
proc line_pair {layer width length gap run {neighbour 0.2}} {
    set x [expr {$width + $gap}]
    set y [expr {($length - $run) / 2.0}]
    return [list \
        [list rect $layer 0 0 0 $width $length] \
        [list rect $layer 0 $x $y [expr {$x + $neighbour}] [expr {$y + $run}]]]
}

puts "rules: LU.b"
check lub_pass_19_9 {
    expect_counts lub_pass_19_9 [concat [tie] [nplus 19.9 0]] 0 0 0 0
}
check lub_fail_20_1 {
    set output [expect_counts lub_fail_20_1 [concat [tie] [nplus 20.1 0]] 1 0 0 0]
    expect_box [violation_box $output LU.b] {21.0 0 21.1 1}
}
check lub_vertical_fail_20_1 {
    expect_counts lub_vertical_fail_20_1 [concat [tie] [nplus 0 20.1]] 1 0 0 0
}
# A square reach would pass the second diagonal case, whose far corner is 20.08 um away
check lub_diagonal_pass_19_8 {
    expect_counts lub_diagonal_pass_19_8 [concat [tie] [nplus 14.0 14.0]] 0 0 0 0
}
check lub_diagonal_fail_20_1 {
    expect_counts lub_diagonal_fail_20_1 [concat [tie] [nplus 14.2 14.2]] 1 0 0 0
}
# A whole-shape check would pass this strip because its near end touches the reach
check lub_strip_far_end {
    set strip [list [list rect 1 0 6 0 31 1]]
    set output [expect_counts lub_strip_far_end [concat [tie] $strip] 1 0 0 0]
    expect_box [violation_box $output LU.b] {21 0 31 1}
}
check lub_nplus_in_nwell {
    set well [list [list rect 1 0 40 0 41 1] [list rect 31 0 39 -1 42 2]]
    expect_counts lub_nplus_in_nwell [concat [tie] $well] 0 0 0 0
}
check lub_pplus_is_not_nplus {
    set pplus [list [list rect 1 0 40 0 41 1] [list rect 14 0 39.8 -0.2 41.2 1.2]]
    expect_counts lub_pplus_is_not_nplus [concat [tie] $pplus] 0 0 0 0
}
check lub_tie_in_nwell {
    set well [list [list rect 31 0 -1 -1 2 2]]
    expect_counts lub_tie_in_nwell [concat [tie] $well [nplus 6 0]] 1 0 0 0
}
check lub_tie_without_contact {
    set bare [lrange [tie] 0 1]
    expect_counts lub_tie_without_contact [concat $bare [nplus 6 0]] 1 0 0 0
}
check lub_no_tie {
    expect_counts lub_no_tie [nplus 0 0] 1 0 0 0
}

puts "rules: Metal1"
check m1_pass_0_23 {
    expect_counts m1_pass_0_23 [line_pair 8 0.5 5 0.23 1.1] 0 0 0 0
}
check m1_fail_0_21 {
    set output [expect_counts m1_fail_0_21 [line_pair 8 0.5 5 0.21 1.1] 0 1 0 0]
    expect_box [violation_box $output M1.e] {0.5 1.95 0.71 3.05}
}
check m1_short_run_0_9 {
    expect_counts m1_short_run_0_9 [line_pair 8 0.5 5 0.21 0.9] 0 0 0 0
}
check m1_short_wide_line {
    set items [list [list rect 8 0 0 2 0.5 2.9] [list rect 8 0 0.71 0 0.91 5]]
    expect_counts m1_short_wide_line $items 0 0 0 0
}
# A threshold taken as the half width would pass the 0.31 um line
check m1_narrow_0_29 {
    expect_counts m1_narrow_0_29 [line_pair 8 0.29 5 0.21 1.1] 0 0 0 0
}
check m1_wide_0_31 {
    expect_counts m1_wide_0_31 [line_pair 8 0.31 5 0.21 1.1] 0 1 0 0
}
# A 1.5 by 0.35 um bar is wide, but its end gives a run of only 0.35 um
check m1_bar_end_0_21 {
    set items [list [list rect 8 0 0 0 1.5 0.35] [list rect 8 0 1.71 -1 1.91 1.35]]
    expect_counts m1_bar_end_0_21 $items 0 0 0 0
}
check m1_bar_side_0_21 {
    set items [list [list rect 8 0 0 0 1.5 0.35] [list rect 8 0 -0.5 0.56 2 0.76]]
    expect_counts m1_bar_side_0_21 $items 0 1 0 0
}
check m1_notch_0_21 {
    set items [list [list rect 8 0 0 0 1.21 0.5] [list rect 8 0 0 0 0.5 5] [list rect 8 0 0.71 0 1.21 5]]
    expect_counts m1_notch_0_21 $items 0 1 0 0
}
check m1_clean_shapes {
    set items [list \
        [list rect 8 0 0 0 2 10] [list rect 8 0 2 5 6 5.2] \
        [list rect 8 0 10 0 10.5 5] [list rect 8 0 10.15 5 10.35 10] \
        [list rect 8 0 20 0 20.5 5] [list rect 8 0 20 4.5 25 5] \
        [list rect 8 0 30 0 31.3 0.5] [list rect 8 0 30 0 30.5 5] [list rect 8 0 30.8 0 31.3 5]]
    expect_counts m1_clean_shapes $items 0 0 0 0
}
check m1_10um_pass_0_61 {
    expect_counts m1_10um_pass_0_61 [line_pair 8 11 12 0.61 11 0.5] 0 0 0 0
}
check m1_10um_fail_0_59 {
    set output [expect_counts m1_10um_fail_0_59 [line_pair 8 11 12 0.59 11 0.5] 0 1 0 0]
    violation_box $output M1.f
}
check m1_10um_run_9_9 {
    expect_counts m1_10um_run_9_9 [line_pair 8 11 12 0.59 9.9 0.5] 0 0 0 0
}
check m1_10um_width_9_9 {
    expect_counts m1_10um_width_9_9 [line_pair 8 9.9 12 0.59 11 0.5] 0 0 0 0
}
check m1_in_subcell {
    set path [file join $work m1_in_subcell.gds]
    gds::write $path [dict create \
        wide [list [list rect 8 0 0 0 0.5 5]] \
        m1_in_subcell [list [list ref wide 100 100] [list rect 8 0 100.71 101 100.91 102.5]]]
    set output [expect_counts_in $path m1_in_subcell 0 1 0 0]
    expect_box [violation_box $output M1.e] {100.5 101 100.71 102.5}
}

puts "rules: Metal2 to Metal5"
check m2_pass_0_25 {
    expect_counts m2_pass_0_25 [line_pair 10 0.5 5 0.25 1.1] 0 0 0 0
}
check m2_fail_0_23 {
    expect_counts m2_fail_0_23 [line_pair 10 0.5 5 0.23 1.1] 0 0 1 0
}
check m2_short_run_0_9 {
    expect_counts m2_short_run_0_9 [line_pair 10 0.5 5 0.23 0.9] 0 0 0 0
}
check m2_narrow_0_38 {
    expect_counts m2_narrow_0_38 [line_pair 10 0.38 5 0.23 1.1] 0 0 0 0
}
check m2_wide_0_40 {
    expect_counts m2_wide_0_40 [line_pair 10 0.40 5 0.23 1.1] 0 0 1 0
}
check m3_fail_0_23 {
    expect_counts m3_fail_0_23 [line_pair 30 0.5 5 0.23 1.1] 0 0 1 0
}
check m4_pass_0_25 {
    expect_counts m4_pass_0_25 [line_pair 50 0.5 5 0.25 1.1] 0 0 0 0
}
check m4_fail_0_23 {
    expect_counts m4_fail_0_23 [line_pair 50 0.5 5 0.23 1.1] 0 0 1 0
}
check m5_short_run_0_9 {
    expect_counts m5_short_run_0_9 [line_pair 67 0.5 5 0.23 0.9] 0 0 0 0
}
check m3_10um_pass_0_61 {
    expect_counts m3_10um_pass_0_61 [line_pair 30 11 12 0.61 11 0.5] 0 0 0 0
}
check m3_10um_fail_0_59 {
    set output [expect_counts m3_10um_fail_0_59 [line_pair 30 11 12 0.59 11 0.5] 0 0 1 0]
    violation_box $output Mn.f
}

puts "rules: TopMetal2"
check tm2_pass_5_1 {
    expect_counts tm2_pass_5_1 [line_pair 134 6 60 5.1 51 3] 0 0 0 0
}
check tm2_fail_4_9 {
    set output [expect_counts tm2_fail_4_9 [line_pair 134 6 60 4.9 51 3] 0 0 0 1]
    expect_box [violation_box $output TM2.bR] {6 4.5 10.9 55.5}
}
check tm2_short_run_49 {
    expect_counts tm2_short_run_49 [line_pair 134 6 60 4.9 49 3] 0 0 0 0
}
check tm2_narrow_4_9 {
    expect_counts tm2_narrow_4_9 [line_pair 134 4.9 60 4.9 51 3] 0 0 0 0
}
check tm2_line_end_4_9 {
    set items [list [list rect 134 0 0 0 6 60] [list rect 134 0 -30 64.9 36 67.9]]
    expect_counts tm2_line_end_4_9 $items 0 0 0 0
}
check topmetal1_not_checked {
    set items [concat [line_pair 126 6 60 4.9 51 3] [list [list rect 134 0 100 0 103 3]]]
    expect_counts topmetal1_not_checked $items 0 0 0 0
}

puts "rules: several rules at once"
check mixed_counts {
    set items [concat [tie] [nplus 0 25]]
    foreach dx {100 200} {
        foreach item [line_pair 8 0.5 5 0.21 1.1] {
            lassign $item kind layer datatype x1 y1 x2 y2
            lappend items [list rect $layer $datatype [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
        }
    }
    lappend items [list rect 30 0 300 0 300.5 5] [list rect 30 0 300.71 1 300.91 4]
    lappend items [list rect 134 0 400 0 406 60] [list rect 134 0 410.9 0 413.9 60]
    expect_counts mixed_counts $items 1 2 1 1
}
check strict_exit {
    set path [file join $work m1_fail_0_21.gds]
    lassign [run_checker [list -strict $path m1_fail_0_21]] status output
    if {$status != 3} {
        error "strict run on a violation exited $status, expected 3"
    }
    lassign [run_checker [list -strict [file join $work m1_pass_0_23.gds] m1_pass_0_23]] status output
    if {$status != 0} {
        error "strict run on a clean layout exited $status"
    }
}

puts "rules: inputs that must fail"
check missing_file {
    expect_failure [list [file join $work no_such.gds] top] "*does not exist*"
}
check garbled_text {
    set path [file join $work garbled_text.gds]
    set handle [open $path w]
    puts $handle "this is not a layout"
    close $handle
    expect_failure [list $path top] "*not a GDSII stream*"
}
check garbled_binary {
    set path [file join $work garbled_binary.gds]
    set handle [open $path wb]
    puts -nonewline $handle [binary format H* 000600020258[string repeat 5a17c3 40]]
    close $handle
    expect_failure [list $path garbled_binary] "*geometry step failed*"
}
check truncated_gds {
    set source [open [file join $work m1_fail_0_21.gds] rb]
    set data [read $source]
    close $source
    set path [file join $work truncated.gds]
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] - 30}]]
    close $handle
    expect_failure [list $path m1_fail_0_21] "*geometry step failed*"
}
check missing_top_cell {
    expect_failure [list [file join $work m1_fail_0_21.gds] cesta_core] "*top cell cesta_core is not in*"
}
check empty_top_cell {
    set path [file join $work empty_top_cell.gds]
    gds::write $path [dict create empty_top_cell {}]
    expect_failure [list $path empty_top_cell] "*holds no shapes*"
}
check geometry_step_dies {
    set saved [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]
    set env(PYTHON_EXE) [auto_execok false]
    set result [catch {expect_failure [list [file join $work m1_fail_0_21.gds] m1_fail_0_21] "*geometry step failed*"} message]
    set env(PYTHON_EXE) [auto_execok true]
    if {!$result} {
        set result [catch {expect_failure [list [file join $work m1_fail_0_21.gds] m1_fail_0_21] "*wrote no report*"} message]
    }
    set env(PYTHON_EXE) $saved
    if {$result} {
        error $message
    }
}

puts [format "rules: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
