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

# Noise of a spectrum over an interval of length T, from a one-sided density in units per root hertz
# kind charge weights it as the integral of a current over T, kind difference as the change of a voltage across T.
# Where the grid is too coarse to follow the weight's ripple (spacing above 1/4T), the ripple's mean is used.
proc modelbench::interval_noise {frequencies densities length kind} {
    set count [llength $frequencies]
    if {$count < 2 || $count != [llength $densities]} {
        error "noise spectrum needs two points or more"
    }
    if {$length <= 0} {
        error "interval must be positive"
    }
    if {$kind ni {charge difference}} {
        error "unknown noise kind $kind"
    }
    set pi 3.141592653589793
    set sum 0.0
    set previous {}
    for {set index 0} {$index < $count} {incr index} {
        set frequency [lindex $frequencies $index]
        set density [lindex $densities $index]
        if {![number $frequency] || ![number $density] || $frequency <= 0} {
            error "garbled noise point $frequency $density"
        }
        set spacing 0.0
        foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
            if {$neighbour >= 0 && $neighbour < $count} {
                set spacing [expr {max($spacing, abs([lindex $frequencies $neighbour] - $frequency))}]
            }
        }
        set ripple [expr {sin($pi * $frequency * $length) ** 2}]
        if {$spacing > 0.25 / $length} {
            set ripple 0.5
        }
        if {$kind eq "charge"} {
            set weight [expr {$ripple / ($pi * $frequency) ** 2}]
        } else {
            set weight [expr {4.0 * $ripple}]
        }
        set value [expr {$density ** 2 * $weight}]
        if {$previous ne ""} {
            lassign $previous last_frequency last_value
            set sum [expr {$sum + 0.5 * ($value + $last_value) * ($frequency - $last_frequency)}]
        }
        set previous [list $frequency $value]
    }
    return [expr {sqrt($sum)}]
}

# Read a wrdata noise spectrum, frequency and density columns under a header
proc modelbench::read_spectrum {path} {
    if {![file exists $path]} {
        error "no noise spectrum $path"
    }
    set handle [open $path r]
    set header [gets $handle]
    if {[lindex $header 0] ne "frequency" || [llength $header] != 2} {
        close $handle
        error "$path: header is not a noise spectrum: $header"
    }
    set frequencies {}
    set densities {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![number [lindex $line 0]] || ![number [lindex $line 1]]} {
            close $handle
            error "$path: garbled line: $line"
        }
        lappend frequencies [lindex $line 0]
        lappend densities [lindex $line 1]
    }
    close $handle
    return [list $frequencies $densities]
}

# Input-referred noise of an amplifier over an interval, from its output density and its gain
# The output density is divided by the gain at each frequency and kept up to the gain's 3 dB
# frequency, and the pi/2 factor turns that band into the noise bandwidth of one pole.
# Returns the noise and the 3 dB frequency.
proc modelbench::input_noise {frequencies densities gain_frequencies gains length} {
    set low [lindex $gains 0]
    set corner {}
    foreach frequency $gain_frequencies gain $gains {
        if {$gain < $low / sqrt(2.0)} {
            set corner $frequency
            break
        }
    }
    if {$corner eq ""} {
        error "the gain never falls 3 dB below [format %.4g $low]"
    }
    set kept_frequencies {}
    set kept {}
    foreach frequency $frequencies density $densities {
        if {$frequency >= $corner} {
            break
        }
        lappend kept_frequencies $frequency
        lappend kept [expr {$density / [wave::value_at $gain_frequencies $gains $frequency]}]
    }
    set noise [interval_noise $kept_frequencies $kept $length difference]
    return [list [expr {$noise * sqrt(3.141592653589793 / 2.0)}] $corner]
}
