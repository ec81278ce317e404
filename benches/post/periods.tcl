# Period and ratio figures of the converter benches

source [file join [file dirname [info script]] wave.tcl]

namespace eval periods {
    variable labels {000 offset 010 reference 100 sensor 001 test 110 joined 011 reference_test 101 sensor_test 111 all}
    variable skip 2
    variable count 4
    variable selects {sel_sns sel_ref sel_tst}
    variable supply_labels {0000 offset 0100 reference 1000 sensor 1001 stepped}
}

# Measure every phase of one run, split by the select columns and named by their codes
# Returns a dict: label -> {period complete needed start end edges}
proc periods::measure {table vdd {selects {}} {labels {}}} {
    variable skip
    variable count
    if {$selects eq ""} {
        set selects $periods::selects
    }
    if {$labels eq ""} {
        set labels $periods::labels
    }
    set times [wave::column $table time]
    set osc [wave::column $table osc]
    set level [expr {$vdd / 2.0}]
    set rises [wave::crossings $times $osc $level rise]
    set result [dict create]
    foreach segment [wave::phases $table $selects $level 20e-9] {
        lassign $segment code start end
        if {![dict exists $labels $code]} {
            error "select code $code names no phase"
        }
        set label [dict get $labels $code]
        if {[dict exists $result $label]} {
            error "phase $label appears twice"
        }
        set edges [wave::edges_between $rises $start $end]
        lassign [wave::mean_period $edges $skip $count] period complete measured
        dict set result $label [dict create period $period complete $complete needed $count start $start end $end edges $measured]
    }
    return $result
}

# Mean period of a phase that must have been measured
proc periods::period {phases label} {
    if {![dict exists $phases $label]} {
        error "the run has no $label phase"
    }
    set period [dict get $phases $label period]
    if {$period eq ""} {
        error "the $label phase had [dict get $phases $label complete] complete periods after settling, fewer than [dict get $phases $label needed]"
    }
    return $period
}

# Three-signal ratio of one phase against the reference
proc periods::ratio {phases label} {
    set offset [period $phases offset]
    set reference [period $phases reference]
    return [expr {([period $phases $label] - $offset) / ($reference - $offset)}]
}

# Four-measurement nonlinearity in percent: reference and sensor against the two joined
proc periods::lambda_pct {phases} {
    set offset [period $phases offset]
    set sum [expr {[period $phases reference] + [period $phases sensor] - 2.0 * $offset}]
    return [expr {100.0 * ($sum / ([period $phases joined] - $offset) - 1.0)}]
}

# Add the step bit and the supply of supply.txt to a run's table
# Both files come from one transient, so their time points must agree.
proc periods::join_supply {table path} {
    set supply [wave::read_table $path]
    foreach name {step supply} {
        set column($name) [wave::column $supply $name]
    }
    set times [wave::column $table time]
    set supply_times [wave::column $supply time]
    if {[llength $supply_times] != [llength $times]} {
        error "$path has [llength $supply_times] samples, the waveform [llength $times]"
    }
    foreach first [list [lindex $times 0] [lindex $times end]] second [list [lindex $supply_times 0] [lindex $supply_times end]] {
        if {abs($first - $second) > 1e-15} {
            error "$path spans other times than the waveform"
        }
    }
    foreach name {step supply} {
        dict set table $name $column($name)
    }
    return $table
}

# Mean supply at the middle of each measured period of one phase
proc periods::phase_supply {table phases label} {
    period $phases $label
    set times [wave::column $table time]
    set supply [wave::column $table supply]
    set edges [dict get $phases $label edges]
    set sum 0.0
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set sum [expr {$sum + [wave::value_at $times $supply [expr {0.5 * ($start + $end)}]]}]
    }
    return [expr {$sum / ([llength $edges] - 1)}]
}

# Print watch figures of the measured periods of one phase
proc periods::watch {table phases label vdd} {
    set times [wave::column $table time]
    set level [expr {$vdd / 2.0}]
    set edges [dict get $phases $label edges]
    if {[llength $edges] < 2} {
        return
    }
    set first [lindex $edges 0]
    set last [lindex $edges end]
    set cmp [wave::column $table cmp]
    set s3 [wave::column $table s3]
    set x [wave::column $table x]
    set vint [wave::column $table vint]
    set vcmc [wave::column $table vcmc]
    set vrst [wave::column $table vrst]
    set vcm [wave::column $table vcm]
    set s [wave::column $table s]
    set bus [wave::column $table bus]
    set coff [wave::column $table coff]

    # Count comparator edges in each measured period
    set comparator_edges [concat [wave::crossings $times $cmp $level rise] [wave::crossings $times $cmp $level fall]]
    lassign [wave::count_range $comparator_edges $edges] fewest most
    puts "comparator_edges_most_${label} = $most"
    puts "comparator_edges_fewest_${label} = $fewest"

    # Sample the switch edges of the measured periods
    set closing [wave::edges_between [wave::crossings $times $s3 $level rise] $first $last]
    set opening [wave::edges_between [wave::crossings $times $s3 $level fall] $first $last]
    set trips [wave::edges_between [wave::crossings $times $cmp $level fall] $first $last]
    set plates {}
    foreach {name code} {sns_a 0 ref_a 1 tst_a 2} {
        if {[string index [dict get $phases $label code] $code] eq "1"} {
            lappend plates $name
        }
    }
    foreach {figure samples expression} {
        vrst_at_closing_mv closing {[wave::value_at $times $vrst $t] - [wave::value_at $times $vcm $t]}
        vrst_at_opening_mv opening {[wave::value_at $times $vrst $t] - [wave::value_at $times $vcm $t]}
        lag_at_opening_mv opening {[wave::value_at $times $s $t] - [wave::value_at $times $vcm $t]}
        x_at_trip_mv trips {[wave::value_at $times $x $t]}
        vcmc_at_trip_mv trips {[wave::value_at $times $vcmc $t]}
        coff_at_trip_mv trips {[wave::value_at $times $coff $t]}
        slope_at_trip_mv_ns trips {1e-9 * [wave::slope_before $times $vint $t 2e-9]}
    } {
        set sum 0.0
        set number 0
        foreach t [set $samples] {
            set sum [expr {$sum + [expr [subst $expression]]}]
            incr number
        }
        if {$number > 0} {
            puts [format "%s_%s = %.4f" $figure $label [expr {1000.0 * $sum / $number}]]
        }
    }
    foreach plate $plates {
        set column [wave::column $table $plate]
        set sum 0.0
        foreach t $closing {
            set sum [expr {$sum + [wave::value_at $times $column $t] - [wave::value_at $times $bus $t]}]
        }
        if {[llength $closing] > 0} {
            puts [format "plate_at_closing_mv_%s_%s = %.4f" $label $plate [expr {1000.0 * $sum / [llength $closing]}]]
        }
    }

    # Split the measured periods into S3-closed and S3-open time
    set periods [expr {[llength $edges] - 1}]
    set closed [expr {[wave::time_above $times $s3 $level $first $last] / $periods}]
    puts [format "s3_closed_ns_%s = %.4f" $label [expr {1e9 * $closed}]]
    puts [format "s3_open_ns_%s = %.4f" $label [expr {1e9 * (($last - $first) / $periods - $closed)}]]

    # Find the hold margin above the low threshold while X still carries charge
    set margin {}
    set previous_time {}
    foreach time $times value $vint reference $vcmc node $x gate $s3 {
        if {$time < $first || $time > $last} {
            continue
        }
        if {$gate > $level && $node > 0.02} {
            set distance [expr {$value - $reference}]
            if {$margin eq "" || $distance < $margin} {
                set margin $distance
            }
        }
    }
    if {$margin ne ""} {
        puts [format "hold_margin_mv_%s = %.4f" $label [expr {1000.0 * $margin}]]
    }
}

# Print every figure of one bench
proc periods::report {bench folder vdd} {
    set table [wave::read_table [file join $folder wave.txt]]
    set values [wave::read_values [file join $folder caps.txt]]
    set selects $periods::selects
    set labels $periods::labels
    if {$bench eq "fullscale"} {
        set table [join_supply $table [file join $folder supply.txt]]
        lappend selects step
        set labels $periods::supply_labels
    }
    set phases [measure $table $vdd $selects $labels]
    dict for {label phase} $phases {
        dict set phases $label code [dict get [lreverse $labels] $label]
    }

    # Print periods and settling counts
    dict for {label phase} $phases {
        puts "periods_${label} = [dict get $phase complete]"
        if {[dict get $phase period] ne ""} {
            puts [format "period_%s_ns = %.4f" $label [expr {1e9 * [dict get $phase period]}]]
        }
    }
    if {![dict exists $values reference_pf]} {
        error "caps.txt has no reference_pf"
    }
    set reference [dict get $values reference_pf]
    puts [format "offset_period_ns = %.4f" [expr {1e9 * [period $phases offset]}]]

    switch -- $bench {
        convert {
            set reading [expr {$reference * [ratio $phases sensor]}]
            puts [format "ratio = %.6f" [ratio $phases sensor]]
            puts [format "sensor_pf = %.5f" $reading]
            puts [format "error_pct = %.4f" [expr {100.0 * ($reading / [dict get $values sensor_nominal_pf] - 1.0)}]]
        }
        fullscale {
            set reading [expr {$reference * [ratio $phases sensor]}]
            puts [format "period_us = %.6f" [expr {1e6 * [period $phases sensor]}]]
            puts [format "error_16p_pct = %.4f" [expr {100.0 * ($reading / [dict get $values sensor_nominal_pf] - 1.0)}]]
            set times [wave::column $table time]
            set start [dict get $phases sensor start]
            set edges [dict get $phases sensor edges]
            set end [lindex $edges end]
            puts [format "excursion_v = %.5f" [wave::max_distance $times [wave::column $table vint] [wave::column $table vcm] [lindex $edges 0] $end]]
            set current [wave::average $times [wave::column $table isupply] [lindex $edges 0] $end]
            puts [format "power_mw = %.5f" [expr {1000.0 * $vdd * $current}]]

            # Work out the reading's change with the raised supply
            set stepped [expr {$reference * [ratio $phases stepped]}]
            set step_pct [expr {100.0 * ([phase_supply $table $phases stepped] / [phase_supply $table $phases sensor] - 1.0)}]
            if {abs($step_pct) < 0.1} {
                error [format "the supply moved by %.4f%% between the sensor phases" $step_pct]
            }
            set sensitivity [expr {100.0 * ($stepped / $reading - 1.0) / $step_pct}]
            puts [format "sensor_pf = %.5f" $reading]
            puts [format "stepped_pf = %.5f" $stepped]
            puts [format "supply_step_pct = %.4f" $step_pct]
            puts [format "sensitivity = %.4f" $sensitivity]

            # Hold the reading within 0.1%
            if {abs($sensitivity) < 1e-4} {
                error [format "sensitivity %.6f leaves the supply unbounded" $sensitivity]
            }
            set stability_pct [expr {0.1 / abs($sensitivity)}]
            puts [format "stability_pct = %.4f" $stability_pct]
            puts [format "stability_mv = %.3f" [expr {10.0 * $stability_pct * $vdd}]]

            # Compare the first and last measured periods, to show the step had settled
            foreach label {sensor stepped} {
                set edges [dict get $phases $label edges]
                set first [expr {[lindex $edges 1] - [lindex $edges 0]}]
                set last [expr {[lindex $edges end] - [lindex $edges end-1]}]
                puts [format "drift_ns_%s = %.4f" $label [expr {1e9 * ($last - $first)}]]
            }
        }
        lambda {
            puts [format "lambda_pct = %.5f" [lambda_pct $phases]]
            set reading [expr {$reference * [ratio $phases sensor]}]
            puts [format "error_8p_pct = %.4f" [expr {100.0 * ($reading / [dict get $values sensor_nominal_pf] - 1.0)}]]
        }
        ratio {
            set reading [expr {$reference * [ratio $phases sensor]}]
            puts [format "error_2p_pct = %.4f" [expr {100.0 * ($reading / [dict get $values sensor_nominal_pf] - 1.0)}]]
        }
        testmode {
            puts [format "m_test = %.6f" [ratio $phases test]]
            if {[dict exists $values test_pf]} {
                puts [format "m_test_expected = %.6f" [expr {[dict get $values test_pf] / $reference}]]
            }
        }
        startup {
            set rises [wave::crossings [wave::column $table time] [wave::column $table osc] [expr {$vdd / 2.0}] rise]
            if {[llength $rises] < 5} {
                error "only [llength $rises] oscillator edges after the supply ramp"
            }
            puts [format "start_us = %.5f" [expr {1e6 * [lindex $rises 4]}]]
        }
        default {
            error "unknown bench $bench"
        }
    }

    # Print watch figures per phase
    dict for {label phase} $phases {
        watch $table $phases $label $vdd
    }
}

# Run as a post script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh periods.tcl BENCH"
        exit 2
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            puts stderr "periods: $name is not set"
            exit 2
        }
    }
    if {[catch {periods::report [lindex $argv 0] $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)} message]} {
        puts stderr "periods: $message"
        exit 1
    }
}
