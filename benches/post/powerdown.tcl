# Power-down bench measurements

source [file join [file dirname [info script]] wave.tcl]

namespace eval powerdown {
    # The bench's reference source and the shortest OSC pulse the sequencer takes safely
    variable host_current 20e-6
    variable host_resistance 1e6
    variable short_pulse 20e-9
    # Idle figures average the last microsecond of each power-down
    variable settle_window 1e-6
    variable labels {transfer reset}
    variable nodes {vint s x bus plate vrst vcm gate}
}

# Return the EN-low windows as {fall rise} pairs
proc powerdown::windows {times en level} {
    set falls [wave::crossings $times $en $level fall]
    set rises [wave::crossings $times $en $level rise]
    set windows {}
    foreach fall $falls {
        set next {}
        foreach rise $rises {
            if {$rise > $fall} {
                set next $rise
                break
            }
        }
        if {$next eq ""} {
            error "EN falls at [format %.4g $fall] s and never rises again"
        }
        lappend windows [list $fall $next]
    }
    return $windows
}

# Count the pulses of either level shorter than width whose both edges lie in start to end
proc powerdown::short_pulses {times values level start end width} {
    set edges [lsort -real [concat \
        [wave::crossings $times $values $level rise] \
        [wave::crossings $times $values $level fall]]]
    set count 0
    set shortest {}
    set previous {}
    foreach edge $edges {
        if {$edge < $start || $edge > $end} {
            continue
        }
        if {$previous ne ""} {
            set length [expr {$edge - $previous}]
            if {$shortest eq "" || $length < $shortest} {
                set shortest $length
            }
            if {$length < $width} {
                incr count
            }
        }
        set previous $edge
    }
    return [list $count $shortest]
}

# Largest absolute value of a column between two times
proc powerdown::largest {times values start end} {
    set zeros [lrepeat [llength $values] 0.0]
    return [wave::max_distance $times $values $zeros $start $end]
}

# Print every figure of the bench
proc powerdown::report {folder vdd} {
    variable host_current
    variable host_resistance
    variable short_pulse
    variable settle_window
    variable labels
    variable nodes

    set table [wave::read_table [file join $folder wave.txt]]
    set times [wave::column $table time]
    set osc [wave::column $table osc]
    set half [expr {$vdd / 2.0}]
    set windows [windows $times [wave::column $table en] $half]
    if {[llength $windows] != [llength $labels]} {
        error "EN falls [llength $windows] times, the bench needs [llength $labels]"
    }

    # Work out the current into IREF from the host's source and the pin
    set host_off [wave::column $table host_off]
    set pin [wave::column $table pin]
    set into_pin {}
    foreach off $host_off volts $pin {
        lappend into_pin [expr {$host_current * (1.0 - $off / $vdd) - $volts / $host_resistance}]
    }

    set rises [wave::crossings $times $osc $half rise]
    set falls [wave::crossings $times $osc $half fall]
    set idle_worst {}
    set wake_worst {}
    foreach label $labels window $windows {
        lassign $window down up
        if {$up - $down < 1.5 * $settle_window} {
            error "the $label power-down lasts [format %.3g $up-$down] s, too short to settle"
        }

        # Check the phase that EN fell in
        set high [expr {[wave::value_at $times $osc $down] > $half}]
        if {($label eq "transfer") != $high} {
            error "EN fell with OSC [expr {$high ? {high} : {low}}], not in a $label"
        }

        # Time from EN falling to OSC low
        set low_after 0.0
        if {$high} {
            set low_after {}
            foreach fall $falls {
                if {$fall > $down} {
                    set low_after [expr {$fall - $down}]
                    break
                }
            }
            if {$low_after eq "" || $low_after > $up - $down} {
                error "OSC stays high after EN falls in a transfer"
            }
        }
        puts [format "osc_low_ns_%s = %.3f" $label [expr {1e9 * $low_after}]]

        # Count OSC edges while powered down
        set quiet [llength [wave::edges_between [concat $rises $falls] [expr {$down + $low_after + 1e-12}] $up]]
        puts "osc_edges_idle_$label = $quiet"

        # Average the settled currents
        set from [expr {$up - $settle_window}]
        set supply [wave::span_average $times [wave::column $table isupply] $from $up]
        set reference [wave::span_average $times $into_pin $from $up]
        set volts [wave::span_average $times $pin $from $up]
        puts [format "idle_ua_%s = %.5f" $label [expr {1e6 * $supply}]]
        puts [format "iref_ua_%s = %.4f" $label [expr {1e6 * $reference}]]
        puts [format "pin_mv_%s = %.4f" $label [expr {1e3 * $volts}]]
        if {$idle_worst eq "" || $supply > $idle_worst} {
            set idle_worst $supply
        }

        # Print the largest level on the held nodes
        foreach node $nodes {
            set level [largest $times [wave::column $table $node] $from $up]
            puts [format "held_mv_%s_%s = %.3f" $node $label [expr {1e3 * $level}]]
        }

        # Time from EN rising to the end of the fourth period
        set after {}
        foreach rise $rises {
            if {$rise > $up} {
                lappend after $rise
            }
        }
        if {[llength $after] < 5} {
            error "only [llength $after] OSC rises after the $label power-down"
        }
        set wake [expr {[lindex $after 4] - $up}]
        puts [format "wake_us_%s = %.5f" $label [expr {1e6 * $wake}]]
        if {$wake_worst eq "" || $wake > $wake_worst} {
            set wake_worst $wake
        }
    }

    # Count short pulses from before the first fall to the end
    set start [expr {[lindex $windows 0 0] - $settle_window}]
    lassign [short_pulses $times $osc $half $start [lindex $times end] $short_pulse] count shortest
    puts "short_pulses = $count"
    if {$shortest ne ""} {
        puts [format "shortest_pulse_ns = %.3f" [expr {1e9 * $shortest}]]
    }
    puts [format "idle_ua = %.5f" [expr {1e6 * $idle_worst}]]
    puts [format "wake_us = %.5f" [expr {1e6 * $wake_worst}]]
}

# Run as a post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            puts stderr "powerdown: $name is not set"
            exit 2
        }
    }
    if {[catch {powerdown::report $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)} message]} {
        puts stderr "powerdown: $message"
        exit 1
    }
}
