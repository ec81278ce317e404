#!/usr/bin/env tclsh
# Latch-up and wide-metal spacing check

set here [file dirname [file normalize [info script]]]
set groups {lub wide_space_m1 wide_space_m2_m5 wide_space_topmetal2}

# Group and meaning of each rule in the report
set rules {
    LU.b   {lub "N+ more than 20 um from a substrate tie"}
    M1.e   {wide_space_m1 "space below 0.22 um beside a line wider than 0.3 um, run above 1 um"}
    M1.f   {wide_space_m1 "space below 0.6 um beside a line wider than 10 um, run above 10 um"}
    Mn.e   {wide_space_m2_m5 "space below 0.24 um beside a line wider than 0.39 um, run above 1 um"}
    Mn.f   {wide_space_m2_m5 "space below 0.6 um beside a line wider than 10 um, run above 10 um"}
    TM2.bR {wide_space_topmetal2 "space below 5 um beside a line wider than 5 um, run above 50 um"}
}

proc fail {message} {
    puts stderr "rules: error: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh check_rules.tcl ?-strict? ?-report FILE? GDS ?TOP?"
}

# Read the options
proc parse_arguments {arguments} {
    set options [dict create strict 0 report "" gds "" top ""]
    set positional {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -strict { dict set options strict 1 }
            -report {
                if {![llength $arguments]} { usage }
                set arguments [lassign $arguments value]
                dict set options report $value
            }
            default {
                if {[string match -* $word]} { usage }
                lappend positional $word
            }
        }
    }
    if {[llength $positional] < 1 || [llength $positional] > 2} { usage }
    lassign $positional gds top
    if {$top eq ""} {
        set top [file rootname [file tail $gds]]
    }
    if {[dict get $options report] eq ""} {
        dict set options report "[file rootname $gds].rules.rpt"
    }
    dict set options gds $gds
    dict set options top $top
    return $options
}

# Check that the file is there and starts with a GDSII HEADER record
proc check_input {gds} {
    if {![file exists $gds]} {
        fail "GDS file $gds does not exist"
    }
    if {![file isfile $gds] || ![file readable $gds]} {
        fail "GDS file $gds is not a readable file"
    }
    if {[file size $gds] < 8} {
        fail "GDS file $gds is empty or truncated ([file size $gds] bytes)"
    }
    set handle [open $gds rb]
    set head [read $handle 4]
    close $handle
    binary scan $head SuSu length type
    if {$length != 6 || $type != 0x0002} {
        fail "$gds is not a GDSII stream (it does not begin with a HEADER record)"
    }
}

proc find_python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    set python [auto_execok python3]
    if {$python eq ""} {
        fail "no Python found (set PYTHON_EXE to a Python with the klayout module)"
    }
    return [lindex $python 0]
}

# Run the geometry step, echoing its progress
proc run_geometry {gds top report} {
    file delete -force $report
    set command [list [find_python] -u [file join $::here rules.py] $gds $top $report]
    if {[catch {open |[concat $command [list 2>@1]] r} pipe]} {
        fail "cannot start the geometry step: $pipe"
    }
    set last ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        set last $line
    }
    if {[catch {close $pipe} message]} {
        if {[regexp {^rules: error: (.*)$} $last -> reason]} {
            set message $reason
        }
        fail "geometry step failed on $gds: $message"
    }
    if {![file exists $report]} {
        fail "geometry step wrote no report $report"
    }
}

# Parse the report strictly
# Any line out of place is an error, so a damaged report can never read as clean.
proc read_report {report gds top} {
    set handle [open $report r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle

    set expected [list "rules-report 1" "gds $gds" "top $top"]
    foreach want $expected got [lrange $lines 0 2] {
        if {$want ne $got} {
            fail "report $report: expected '$want', found '$got'"
        }
    }
    if {[lindex $lines end] ne "end"} {
        fail "report $report does not end with 'end'"
    }

    set violations {}
    set counts [dict create]
    set number 3
    foreach line [lrange $lines 3 end-1] {
        incr number
        set real {-?[0-9]+\.[0-9]+}
        if {[regexp "^violation (\\w+) (\\S+) (\\S+) ($real) ($real) ($real) ($real)\$" $line \
                -> group rule layer x1 y1 x2 y2]} {
            if {![dict exists $::rules $rule] || [lindex [dict get $::rules $rule] 0] ne $group} {
                fail "report $report line $number: rule $rule does not belong to $group"
            }
            if {[dict size $counts]} {
                fail "report $report line $number: violation after the counts"
            }
            lappend violations [list $group $rule $layer $x1 $y1 $x2 $y2]
        } elseif {[regexp {^count (\w+) ([0-9]+)$} $line -> group count]} {
            if {$group ni $::groups || [dict exists $counts $group]} {
                fail "report $report line $number: unknown or repeated count $group"
            }
            dict set counts $group $count
        } else {
            fail "report $report line $number: cannot read '$line'"
        }
    }

    foreach group $::groups {
        if {![dict exists $counts $group]} {
            fail "report $report has no count for $group"
        }
        set listed [llength [lsearch -all -index 0 $violations $group]]
        if {$listed != [dict get $counts $group]} {
            fail "report $report: $group counts [dict get $counts $group] but lists $listed"
        }
    }
    return [list $violations $counts]
}

proc main {arguments} {
    set options [parse_arguments $arguments]
    set gds [dict get $options gds]
    set top [dict get $options top]
    set report [dict get $options report]

    puts "rules: checking $gds, top cell $top"
    check_input $gds
    run_geometry $gds $top $report
    lassign [read_report $report $gds $top] violations counts

    # Print the locations, then the figures
    foreach violation $violations {
        lassign $violation group rule layer x1 y1 x2 y2
        set meaning [lindex [dict get $::rules $rule] 1]
        puts [format "violation: %s %s (%s), box (%s, %s) to (%s, %s) um" \
            $layer $rule $meaning $x1 $y1 $x2 $y2]
    }
    set total 0
    foreach group $::groups {
        set count [dict get $counts $group]
        puts "${group}_violations = $count"
        incr total $count
    }
    puts "rules: $total violations in $top"
    if {[dict get $options strict] && $total > 0} {
        exit 3
    }
}

if {[catch {main $argv} message]} {
    puts stderr "rules: error: internal failure: $message"
    exit 1
}
exit 0
