# Sensor sweep figures

source [file join [file dirname [info script]] periods.tcl]

namespace eval sweep {
    # A phase whose last OSC edge lies this many of the run's longest measured periods
    # before its end has a stopped OSC.
    variable stop_periods 3
}

# Longest measured period of a run, or fail when no phase has one
proc sweep::longest_period {phases} {
    set longest {}
    dict for {label phase} $phases {
        set period [dict get $phase period]
        if {$period ne "" && ($longest eq "" || $period > $longest)} {
            set longest $period
        }
    }
    if {$longest eq ""} {
        error "no phase has a measured period"
    }
    return $longest
}

# Phases in which OSC stopped
# Returns a dict: label -> time of the phase's last OSC edge, or of its start when it has none
proc sweep::osc_stops {table phases vdd} {
    variable stop_periods
    set times [wave::column $table time]
    set osc [wave::column $table osc]
    set level [expr {$vdd / 2.0}]
    set edges [lsort -real [concat [wave::crossings $times $osc $level rise] [wave::crossings $times $osc $level fall]]]
    set limit [expr {$stop_periods * [longest_period $phases]}]
    set stops [dict create]
    dict for {label phase} $phases {
        set start [dict get $phase start]
        set end [dict get $phase end]
        set inside [wave::edges_between $edges $start $end]
        set last [expr {[llength $inside] > 0 ? [lindex $inside end] : $start}]
        if {$end - $last > $limit} {
            dict set stops $label $last
        }
    }
    return $stops
}

# Print the figures of one sweep run
proc sweep::report {bench folder vdd} {
    set table [wave::read_table [file join $folder wave.txt]]
    set values [wave::read_values [file join $folder caps.txt]]
    foreach name {reference_pf sensor_nominal_pf} {
        if {![dict exists $values $name]} {
            error "caps.txt has no $name"
        }
    }
    set reference [dict get $values reference_pf]
    set nominal [dict get $values sensor_nominal_pf]
    set phases [periods::measure $table $vdd]

    # Print the period of each phase
    dict for {label phase} $phases {
        puts "periods_${label} = [dict get $phase complete]"
        if {[dict get $phase period] ne ""} {
            puts [format "period_%s_ns = %.4f" $label [expr {1e9 * [dict get $phase period]}]]
        }
    }

    # Report stopped oscillations
    set stops [osc_stops $table $phases $vdd]
    puts "osc_stopped_phases = [dict size $stops]"
    dict for {label last} $stops {
        puts [format "last_osc_edge_us_%s = %.4f" $label [expr {1e6 * $last}]]
    }

    # Read the sensor against the reference
    switch -- $bench {
        convert - lambda - open {
            set reading [expr {$reference * [periods::ratio $phases sensor]}]
            puts [format "sensor_pf = %.5f" $reading]
            puts [format "error_pf = %.5f" [expr {$reading - $nominal}]]
            if {$nominal > 0} {
                puts [format "error_pct = %.4f" [expr {100.0 * ($reading / $nominal - 1.0)}]]
            }
            if {$bench eq "lambda"} {
                puts [format "lambda_pct = %.5f" [periods::lambda_pct $phases]]
            }
        }
        short {
            if {![dict exists $stops sensor]} {
                error "OSC kept running in the sensor phase with the pins shorted"
            }
        }
        default {
            error "unknown sweep bench $bench"
        }
    }
}

# Run as a post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh sweep.tcl BENCH"
        exit 2
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            puts stderr "sweep: $name is not set"
            exit 2
        }
    }
    if {[catch {sweep::report [lindex $argv 0] $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
