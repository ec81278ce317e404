# Waveform measurements for the converter benches

namespace eval wave {}

# Read a wrdata table with a header line of names
proc wave::read_table {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set header [gets $handle]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $handle
        error "$path: header is not a time table: $header"
    }
    foreach name $names {
        set columns($name) {}
    }
    set count 0
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            close $handle
            error "$path: line [expr {$count + 2}] has [llength $fields] fields, header has [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                close $handle
                error "$path: line [expr {$count + 2}] has a value that is no number: $value"
            }
            lappend columns($name) $value
        }
        incr count
    }
    close $handle
    if {$count < 2} {
        error "$path: fewer than two samples"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $columns($name)
    }
    return $table
}

# Return one column, or fail naming it
proc wave::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform has no column $name"
    }
    return [dict get $table $name]
}

# Find crossings of a level, interpolated; direction rise or fall
proc wave::crossings {times values level direction} {
    set edges {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous_value < $level && $value >= $level}]
        set down [expr {$previous_value > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend edges [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# Split the run into phases of constant select code
# A code must hold for min_length seconds to count, so pin edges make no phase.
proc wave::phases {table names level min_length} {
    set times [column $table time]
    set selects {}
    foreach name $names {
        lappend selects [column $table $name]
    }
    set segments {}
    set start [lindex $times 0]
    set code ""
    for {set index 0} {$index < [llength $times]} {incr index} {
        set bits {}
        foreach select $selects {
            lappend bits [expr {[lindex $select $index] > $level ? 1 : 0}]
        }
        set now [join $bits ""]
        if {$now ne $code} {
            set time [lindex $times $index]
            if {$code ne "" && $time - $start >= $min_length} {
                lappend segments [list $code $start $time]
            }
            set code $now
            set start $time
        }
    }
    set end [lindex $times end]
    if {$end - $start >= $min_length} {
        lappend segments [list $code $start $end]
    }

    # Merge neighbours that carry the same code
    set merged {}
    foreach segment $segments {
        if {[llength $merged] > 0 && [lindex $merged end 0] eq [lindex $segment 0]} {
            lset merged end 2 [lindex $segment 2]
        } else {
            lappend merged $segment
        }
    }
    return $merged
}

# Edges that fall inside one phase
proc wave::edges_between {edges start end} {
    set inside {}
    foreach edge $edges {
        if {$edge > $start && $edge <= $end} {
            lappend inside $edge
        }
    }
    return $inside
}

# Mean of the last count periods of a phase, which must have skip settling periods before them
# Returns the mean, the complete periods after settling, and the measured edges.
proc wave::mean_period {edges skip count} {
    set complete [expr {max([llength $edges] - 1 - $skip, 0)}]
    if {$complete < $count} {
        return [list {} $complete {}]
    }
    set measured [lrange $edges end-$count end]
    return [list [expr {double([lindex $measured end] - [lindex $measured 0]) / $count}] $complete $measured]
}

# Fewest and most of some edges inside each period between neighbouring period edges
proc wave::count_range {inner edges} {
    set most {}
    set fewest {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set number [llength [edges_between $inner $start $end]]
        if {$most eq "" || $number > $most} {
            set most $number
        }
        if {$fewest eq "" || $number < $fewest} {
            set fewest $number
        }
    }
    return [list $fewest $most]
}

# Value of a column at a time, interpolated
proc wave::value_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$time >= [lindex $times end]} {
        return [lindex $values end]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time average of a column between two times, trapezoidal
proc wave::average {times values start end} {
    set area 0.0
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$time < $start || $time > $end} {
            continue
        }
        if {$previous_time ne ""} {
            set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$previous_time eq "" || $end <= $start} {
        error "no samples between $start and $end"
    }
    return [expr {$area / ($end - $start)}]
}

# Time average over the samples between two times, divided by the span that they cover
proc wave::span_average {times values start end} {
    set area 0.0
    set first {}
    set previous_time {}
    foreach time $times value $values {
        if {$time < $start || $time > $end} {
            continue
        }
        if {$previous_time eq ""} {
            set first $time
        } else {
            set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$first eq "" || $previous_time <= $first} {
        error "no samples between $start and $end"
    }
    return [expr {$area / ($previous_time - $first)}]
}

# Largest absolute difference of two columns between two times
proc wave::max_distance {times values reference start end} {
    set largest {}
    foreach time $times value $values base $reference {
        if {$time < $start || $time > $end} {
            continue
        }
        set distance [expr {abs($value - $base)}]
        if {$largest eq "" || $distance > $largest} {
            set largest $distance
        }
    }
    if {$largest eq ""} {
        error "no samples between $start and $end"
    }
    return $largest
}

# Read name = value lines
proc wave::read_values {path} {
    if {![file exists $path]} {
        error "no value file $path"
    }
    set handle [open $path r]
    set values [dict create]
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            close $handle
            error "$path: unreadable line: $line"
        }
        dict set values $name $value
    }
    close $handle
    return $values
}

# Slope of a column over a window that ends at a time, in units per second
proc wave::slope_before {times values time window} {
    if {$window <= 0} {
        error "slope window must be positive"
    }
    if {$time - $window < [lindex $times 0] || $time > [lindex $times end]} {
        error "slope window at $time lies outside the waveform"
    }
    set late [value_at $times $values $time]
    set early [value_at $times $values [expr {$time - $window}]]
    return [expr {($late - $early) / $window}]
}

# Time that a column spends above a level between two times
proc wave::time_above {times values level start end} {
    if {$end <= $start} {
        error "empty interval $start to $end"
    }
    set total 0.0
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start && $previous_time < $end} {
            set t0 [expr {max($previous_time, $start)}]
            set t1 [expr {min($time, $end)}]
            set v0 [value_at [list $previous_time $time] [list $previous_value $value] $t0]
            set v1 [value_at [list $previous_time $time] [list $previous_value $value] $t1]
            if {$v0 > $level && $v1 > $level} {
                set total [expr {$total + $t1 - $t0}]
            } elseif {$v0 > $level || $v1 > $level} {
                # split the segment at its crossing
                set cross [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                set total [expr {$total + ($v0 > $level ? $cross - $t0 : $t1 - $cross)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $total
}
