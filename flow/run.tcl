# Sequencer through the stock OpenROAD flow

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cores [expr {[info exists ::env(FLOW_CORES)] ? $::env(FLOW_CORES) : 4}]
    variable start [clock seconds]
}

proc flow::progress {text} {
    variable start
    puts [format "flow: %4d s  %s" [expr {[clock seconds] - $start}] $text]
    flush stdout
}

proc flow::read_text {file} {
    if {![file readable $file]} {
        error "$file is missing"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# Return the violation count of the last detailed-route iteration
proc flow::route_violations {log} {
    set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} [read_text $log]]
    if {[llength $counts] == 0} {
        error "no violation count in $log"
    }
    return [lindex $counts end]
}

# Return the figures printed as "name = number", failing on any that is absent or not a number
proc flow::read_figures {log names} {
    set figures [dict create]
    foreach line [split [read_text $log] \n] {
        if {[regexp {^(\w+) = (.*)$} [string trim $line] -> name value]} {
            dict set figures $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$name missing from $log"
        }
        set value [dict get $figures $name]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$name in $log is not a number: '$value'"
        }
    }
    return $figures
}

# Run a command with its output in a log, echoing the flow's stage lines
proc flow::run_logged {command log} {
    set output [open $log w]
    set pipe [open |[concat $command [list 2>@1]] r]
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]
                || [regexp {synth\.sh \S+/(\w+\.tcl) \S+/(\w+)\.log} $line -> script stage]} {
            progress "$stage ($script)"
        }
    }
    close $output
    if {[catch {close $pipe} message]} {
        error "[lindex $command 0] failed, see $log"
    }
}

# Ask the flow's makefile for one variable
proc flow::make_variable {make name} {
    set lines [exec {*}$make print-$name 2>@1]
    if {![regexp -line "^$name: (.*)\$" $lines -> value] || [string trim $value] eq ""} {
        error "the flow gives no $name"
    }
    return [string trim $value]
}

proc flow::main {} {
    variable root
    variable cores

    foreach name {FLOW_HOME SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set source [file join $root cells cesta_seq.sv]
    if {![file readable $source]} {
        error "$source is missing"
    }

    # Start from an empty work area in the run folder
    set work [file normalize $::env(SIGNOFF_DIR)]
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores]
    set results [make_variable $make RESULTS_DIR]
    set logs [make_variable $make LOG_DIR]

    # Synthesise, place, route and extract
    progress "make finish on $cores cores, log in [file join $work make.log]"
    run_logged [concat $make finish] [file join $work make.log]
    progress "flow finished"

    # Time both corners and count antennas and cells
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_SDC) [file join $root flow constraint.sdc]
    set ::env(SLOW_LIB_FILES) [make_variable $make SLOW_LIB_FILES]
    set ::env(FAST_LIB_FILES) [make_variable $make FAST_LIB_FILES]
    progress "timing 6_final.odb with its SPEF"
    run_logged [list openroad -exit -no_init -threads $cores [file join $root flow slack.tcl]] \
        [file join $work slack.log]

    set slacks {setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns}
    set figures [read_figures [file join $work slack.log] [concat $slacks antenna_violations cell_count filler_count]]
    set routing [route_violations [file join $logs 5_2_route.log]]
    set antennas [dict get $figures antenna_violations]
    progress "detailed route left $routing violations, check_antennas found $antennas"
    progress "[dict get $figures filler_count] fillers left out of the cell count"

    foreach name $slacks {
        puts "$name = [dict get $figures $name]"
    }
    puts "route_violations = [expr {$routing + $antennas}]"
    puts "cell_count = [dict get $figures cell_count]"
}

# Run as the bench
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
