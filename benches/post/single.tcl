# Single-frame bench measurements

source [file join [file dirname [info script]] wave.tcl]

namespace eval single {
    variable fields {status offset reference test sensor}
    # Idle current averages the last microsecond before the deck stops
    variable settle_window 1e-6
}

# Read the received frame, one field name and an unsigned count a line
proc single::read_frame {path} {
    variable fields
    if {![file exists $path]} {
        error "no received frame $path"
    }
    set handle [open $path r]
    set frame [dict create]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) (\d+)$} $line -> name value]} {
            close $handle
            error "$path line $number is not a field and a count: $line"
        }
        dict set frame $name $value
    }
    close $handle
    foreach field $fields {
        if {![dict exists $frame $field]} {
            error "$path has no $field"
        }
    }
    return $frame
}

# Print every figure of the bench
proc single::report {folder vdd} {
    variable settle_window

    set frame [read_frame [file join $folder frame.txt]]
    set values [wave::read_values [file join $folder caps.txt]]
    if {![dict exists $values reference_pf]} {
        error "caps.txt has no reference_pf"
    }
    set table [wave::read_table [file join $folder wave.txt]]
    set times [wave::column $table time]
    set half [expr {$vdd / 2.0}]

    # Decode the status word
    set status [dict get $frame status]
    puts "status = $status"
    puts "mode = [expr {($status >> 14) & 3}]"
    puts "nsel = [expr {($status >> 11) & 7}]"
    puts "timeouts = [expr {$status & 15}]"

    # Print the counts and the reading they give
    foreach field {offset reference test sensor} {
        puts "count_$field = [dict get $frame $field]"
    }
    set offset [dict get $frame offset]
    set span [expr {[dict get $frame reference] - $offset}]
    if {$span <= 0} {
        error "the reference count $span above the offset leaves no ratio"
    }
    puts [format "m_test = %.5f" [expr {double([dict get $frame test] - $offset) / $span}]]
    puts [format "sensor_pf = %.4f" [expr {[dict get $values reference_pf] * ([dict get $frame sensor] - $offset) / double($span)}]]

    # Time the frame by EN
    set rises [wave::crossings $times [wave::column $table en] $half rise]
    set falls [wave::crossings $times [wave::column $table en] $half fall]
    if {[llength $rises] != 1 || [llength $falls] != 1 || [lindex $falls 0] < [lindex $rises 0]} {
        error "EN rises [llength $rises] and falls [llength $falls] times, the bench needs one frame"
    }
    puts [format "frame_us = %.4f" [expr {1e6 * ([lindex $falls 0] - [lindex $rises 0])}]]

    # Average the idle current before the deck stops
    set stops [wave::crossings $times [wave::column $table done] $half rise]
    if {[llength $stops] == 0} {
        error "the run ended before the idle time after the frame was over"
    }
    set end [lindex $stops 0]
    if {$end - $settle_window < [lindex $falls 0]} {
        error "the idle time after EN falls is shorter than [format %.3g $settle_window] s"
    }
    set idle [wave::span_average $times [wave::column $table isupply] [expr {$end - $settle_window}] $end]
    puts [format "idle_ua = %.5f" [expr {1e6 * $idle}]]
}

# Run as a post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            puts stderr "single: $name is not set"
            exit 2
        }
    }
    if {[catch {single::report $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)} message]} {
        puts stderr "single: $message"
        exit 1
    }
}
