# Model bench measurements

source [file join [file dirname [info script]] .. post wave.tcl]

namespace eval modelbench {}

# A finite number in decimal or exponent form, so nan and inf fail
proc modelbench::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Read the named figures that a deck printed as name = value
proc modelbench::figures {path names} {
    if {![file exists $path]} {
        error "no log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path: no figure $name"
        }
        set value [dict get $found $name]
        if {![number $value]} {
            error "$path: figure $name is no number: $value"
        }
        dict set result $name $value
    }
    return $result
}

# Charge of a current between two times, split into its positive and negative parts
proc modelbench::split_charge {times values start end} {
    if {$end <= $start} {
        error "empty interval $start to $end"
    }
    if {$start < [lindex $times 0] || $end > [lindex $times end]} {
        error "interval $start to $end lies outside the waveform"
    }
    set positive 0.0
    set negative 0.0
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start && $previous_time < $end && $time > $previous_time} {
            set t0 [expr {max($previous_time, $start)}]
            set t1 [expr {min($time, $end)}]
            set v0 [wave::value_at [list $previous_time $time] [list $previous_value $value] $t0]
            set v1 [wave::value_at [list $previous_time $time] [list $previous_value $value] $t1]
            if {($v0 >= 0) == ($v1 >= 0)} {
                set area [expr {0.5 * ($v0 + $v1) * ($t1 - $t0)}]
                if {$v0 >= 0} {
                    set positive [expr {$positive + $area}]
                } else {
                    set negative [expr {$negative + $area}]
                }
            } else {
                # split the segment at its zero crossing
                set cross [expr {$t0 + double($v0) * ($t1 - $t0) / ($v0 - $v1)}]
                set first [expr {0.5 * $v0 * ($cross - $t0)}]
                set second [expr {0.5 * $v1 * ($t1 - $cross)}]
                if {$v0 >= 0} {
                    set positive [expr {$positive + $first}]
                    set negative [expr {$negative + $second}]
                } else {
                    set negative [expr {$negative + $first}]
                    set positive [expr {$positive + $second}]
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return [list $positive $negative]
}

# Equivalent switching delays of the currents into S at one comparator edge
# The source flows into S (positive) in transfer and the sink out of it in reset. At a rising
# edge the sink stops and the source starts, at a falling edge the reverse. Each delay is the
# time after the edge at which an ideal step would carry the same charge.
# Returns {off_delay on_delay}.
proc modelbench::steering {times current edge direction before after source sink} {
    if {$source <= 0 || $sink <= 0} {
        error "steering needs positive source and sink currents"
    }
    lassign [split_charge $times $current [expr {$edge - $before}] [expr {$edge + $after}]] positive negative
    switch -- $direction {
        rise {
            set off [expr {-$negative / $sink - $before}]
            set on [expr {$after - $positive / $source}]
        }
        fall {
            set off [expr {$positive / $source - $before}]
            set on [expr {$after + $negative / $sink}]
        }
        default {
            error "unknown edge direction $direction"
        }
    }
    return [list $off $on]
}

# Mean period of the last count periods after a start-up time, with skip settling periods before them
# Returns the mean, the periods after start-up, and the settling periods' mean less the measured mean.
proc modelbench::settled_period {edges start skip count} {
    set later {}
    foreach edge $edges {
        if {$edge >= $start} {
            lappend later $edge
        }
    }
    lassign [wave::mean_period $later $skip $count] period complete measured
    set periods [expr {max([llength $later] - 1, 0)}]
    if {$period eq ""} {
        error "$periods periods after [format %.3g $start] s, fewer than [expr {$skip + $count}]"
    }
    set first [lindex $measured 0]
    set index [lsearch -exact $later $first]
    set settling [expr {([lindex $later $index] - [lindex $later [expr {$index - $skip}]]) / double($skip)}]
    return [list $period $periods [expr {$settling - $period}]]
}

# Write a parameter file, one name and value a line
proc modelbench::write_params {path comments parameters} {
    set handle [open $path w]
    foreach comment $comments {
        puts $handle "# $comment"
    }
    dict for {name value} $parameters {
        puts $handle [format "%s %.6e" $name $value]
    }
    close $handle
}

# Read a parameter file back
proc modelbench::read_params {path} {
    if {![file exists $path]} {
        error "no parameter file $path"
    }
    set handle [open $path r]
    set parameters [dict create]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![number [lindex $line 1]]} {
            close $handle
            error "$path: line $number is not a name and a number: $line"
        }
        dict set parameters [lindex $line 0] [lindex $line 1]
    }
    close $handle
    return $parameters
}
