# Frame energy and average power

set here [file normalize [file dirname [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here records.tcl]

namespace eval power {
    variable table_rates {1 2 5 10 20 50 100 200 500 1000 2000 4000}
    variable plot_lengths {32 128 1024}
}

proc power::progress {text} {
    puts "power: $text"
    flush stdout
}

# Read the noise results into a dict keyed by N and C_X, each with rms_ff, enob and run_s
proc power::read_noise {path} {
    if {![file exists $path]} {
        error "no noise results $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set results [dict create]
    foreach row [records::parse $lines noise] {
        foreach name {periods c_pf rms_ff enob run_s} {
            if {![dict exists $row $name]} {
                error "$path: noise line without $name"
            }
            if {![string is double -strict [dict get $row $name]]} {
                error "$path: $name is no number: [dict get $row $name]"
            }
        }
        if {[dict get $row run_s] <= 0.0 || [dict get $row rms_ff] <= 0.0} {
            error "$path: run time and noise must be positive at N = [dict get $row periods]"
        }
        dict set results [dict get $row periods] [format %.2f [dict get $row c_pf]] $row
    }
    return $results
}

# Row of one N and C_X, failing when the noise run lacks it
proc power::result {results periods capacitance} {
    set key [format %.2f $capacitance]
    if {![dict exists $results $periods $key]} {
        error "no noise result at N = $periods and $capacitance pF"
    }
    return [dict get $results $periods $key]
}

# Active time of a frame: wake-up, then the model's run from the first edge of OSC to the last counted edge
proc power::active_time {wake run} {
    if {$wake < 0.0 || $run <= 0.0} {
        error "wake-up must not be negative and the run must be positive"
    }
    return [expr {$wake + $run}]
}

# Longest active time of a list
proc power::longest {times} {
    if {[llength $times] == 0} {
        error "no frame times"
    }
    return [tcl::mathfunc::max {*}$times]
}

# Energy of one frame in joules: the converter alone and with the host's reference while EN is high
proc power::frame_energy {settings active} {
    set vdd [dict get $settings vdd]
    set converter [expr {$vdd * [dict get $settings active_a] * $active}]
    set reference [expr {$vdd * [dict get $settings reference_a] * $active}]
    return [list $converter [expr {$converter + $reference}]]
}

# Energy per conversion step: the frame energy with the reference over 2 to the effective bits
proc power::step_energy {energy bits} {
    if {$bits <= 0.0} {
        error "effective bits must be positive"
    }
    return [expr {$energy / pow(2.0, $bits)}]
}

# Average power at a frame rate, reference switched with EN or left on; empty when a frame does not fit
proc power::average {settings active rate reference} {
    if {$rate <= 0.0} {
        error "frame rate must be positive"
    }
    if {$active * $rate > 1.0} {
        return {}
    }
    set vdd [dict get $settings vdd]
    lassign [frame_energy $settings $active] converter total
    set idle [expr {$vdd * [dict get $settings idle_a] * (1.0 - $active * $rate)}]
    switch -- $reference {
        switched {
            return [expr {$rate * $total + $idle}]
        }
        on {
            return [expr {$rate * $converter + $idle + $vdd * [dict get $settings reference_a]}]
        }
        default {
            error "unknown reference case $reference"
        }
    }
}

# Check the command-line figures and turn them into SI units
proc power::settings {options} {
    set settings [dict create placeholders {}]
    foreach {name key scale} {-active_ua active_a 1e-6 -idle_ua idle_a 1e-6 -wake_us wake_s 1e-6 -vdd vdd 1.0 -reference_ua reference_a 1e-6} {
        if {![dict exists $options $name]} {
            error "missing $name"
        }
        set value [dict get $options $name]
        if {![string is double -strict $value] || $value < 0.0} {
            error "$name must be a number of 0 or more, not '$value'"
        }
        dict set settings $key [expr {$value * $scale}]
    }
    if {[dict get $settings vdd] <= 0.0 || [dict get $settings active_a] <= 0.0} {
        error "-vdd and -active_ua must be positive"
    }
    if {[dict exists $options -placeholders]} {
        foreach name [split [dict get $options -placeholders] ", "] {
            if {$name eq ""} {
                continue
            }
            if {$name ni {active idle wake}} {
                error "unknown placeholder $name, expected active, idle or wake"
            }
            dict lappend settings placeholders $name
        }
    }
    return $settings
}

# Frame rates of the plot, ten a decade from 1 to 4000 a second
proc power::plot_rates {} {
    set rates {}
    for {set index 0} {$index <= 36} {incr index} {
        lappend rates [expr {10.0 ** ($index / 10.0)}]
    }
    lappend rates 4000.0
    return $rates
}

# Label of a figure, marked when it is a placeholder
proc power::label {settings name text} {
    return [expr {$name in [dict get $settings placeholders] ? "$text (placeholder)" : $text}]
}

# Tables of the record and the points of the plot
proc power::report {results settings sensors} {
    variable table_rates
    variable plot_lengths
    set wake [dict get $settings wake_s]
    set energy_lines [list "| N | C_X (pF) | Active time (us) | Converter (nJ) | With the reference (nJ) | Effective bits at 16 pF | Energy per step (pJ) |" "|---|---|---|---|---|---|---|"]
    set worst [dict create]
    foreach periods [lsort -integer [dict keys $results]] {
        set bits [dict get [result $results $periods 16] enob]
        set times {}
        foreach capacitance $sensors {
            set active [active_time $wake [dict get [result $results $periods $capacitance] run_s]]
            lappend times $active
            lassign [frame_energy $settings $active] converter total
            lappend energy_lines [format "| %d | %.0f | %.1f | %.2f | %.2f | %.2f | %.1f |" $periods $capacitance \
                [expr {1e6 * $active}] [expr {1e9 * $converter}] [expr {1e9 * $total}] $bits [expr {1e12 * [step_energy $total $bits]}]]
        }
        dict set worst $periods [longest $times]
    }

    set header "| N | Reference |"
    set rule "|---|---|"
    foreach rate $table_rates {
        append header " $rate/s |"
        append rule "---|"
    }
    set power_lines [list $header $rule]
    set points {}
    foreach periods $plot_lengths {
        if {![dict exists $worst $periods]} {
            error "no noise result at N = $periods"
        }
        set active [dict get $worst $periods]
        foreach reference {switched on} {
            set row "| $periods | $reference |"
            foreach rate $table_rates {
                set value [average $settings $active $rate $reference]
                append row [expr {$value eq "" ? " |" : [format " %.3g |" [expr {1e6 * $value}]]}]
            }
            lappend power_lines $row
            set line {}
            foreach rate [plot_rates] {
                set value [average $settings $active $rate $reference]
                if {$value ne ""} {
                    lappend line $rate [expr {1e6 * $value}]
                }
            }
            lappend points [list "N = $periods, [expr {$reference eq "on" ? "left on" : "switched"}]" $line]
        }
    }
    return [list $energy_lines $power_lines $points]
}

# Run as the make target's script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set usage "usage: tclsh power.tcl NOISE DOCUMENT POINTS -active_ua A -idle_ua A -wake_us T -vdd V -reference_ua A ?-placeholders LIST?"
    if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
        puts stderr $usage
        exit 2
    }
    lassign $argv noise document points_path
    set options [lrange $argv 3 end]
    foreach name [dict keys $options] {
        if {$name ni {-active_ua -idle_ua -wake_us -vdd -reference_ua -placeholders}} {
            puts stderr "power: unknown option $name\n$usage"
            exit 2
        }
    }
    if {[catch {
        set settings [power::settings $options]
        set results [power::read_noise $noise]
        set handle [open $noise r]
        set origin [string trim [string range [gets $handle] 1 end]]
        close $handle
        lassign [power::report $results $settings {8 16}] energy_lines power_lines points
    } message]} {
        puts stderr "power: $message"
        exit 1
    }

    # Figures used, placeholders marked
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain -- benches/model] ne ""} {
        append commit " with uncommitted changes"
    }
    set figures [list \
        [power::label $settings active [format "active VDD current %.1f uA" [expr {1e6 * [dict get $settings active_a]}]]] \
        [power::label $settings idle [format "idle VDD current %.3g uA with EN low" [expr {1e6 * [dict get $settings idle_a]}]]] \
        [power::label $settings wake [format "wake-up %.3g us" [expr {1e6 * [dict get $settings wake_s]}]]] \
        [format "VDD %.2f V" [dict get $settings vdd]] \
        [format "host reference %.3g uA" [expr {1e6 * [dict get $settings reference_a]}]]]
    set placeholders [dict get $settings placeholders]
    power::progress "figures: [join $figures {, }]"
    if {[llength $placeholders] > 0} {
        power::progress "placeholders, not transistor figures: [join $placeholders {, }]"
    }
    puts [join $energy_lines \n]
    puts ""
    puts "Average power (uW) with a 16 pF frame"
    puts [join $power_lines \n]

    set handle [open $points_path w]
    foreach entry $points {
        lassign $entry name line
        foreach {rate value} $line {
            puts $handle [list $name $rate $value]
        }
    }
    close $handle

    set note [expr {[llength $placeholders] > 0 ? " The [join $placeholders { and }] [expr {[llength $placeholders] > 1 ? "figures are placeholders" : "figure is a placeholder"}] until the power-down circuit has its own transistor figures." : ""}]
    set text [list "From `make model-power` (benches/model/power.tcl) at commit $commit, [clock format [clock seconds] -format %Y-%m-%d -gmt 1], on the reading noise record above ($origin). The figures are [join $figures {, }].$note A frame is active from EN rising to the last counted edge, which is the wake-up plus the model's run from the first edge of OSC over the warm-up and the four phases. The converter draws its active current over the whole active time and its idle current for the rest. The energy per step is the frame energy with the reference over 2 to the effective bits at 16 pF, E_frame / 2^ENOB." \
        "" {*}$energy_lines "" \
        "The average power uses the longer of the 8 and 16 pF frames. With the reference switched, the host turns its current off with EN and it costs VDD times the current only while active. Left on, it costs VDD times the current always. A rate whose frame period is shorter than the active time is left blank." \
        "" "!\[Average power against frame rate\](power_vs_rate.png)" "" \
        "The plot is drawn from the model by `make model-power` at commit $commit with the 16 pF frame, [join [lrange $figures 0 2] {, }]." "" \
        "Average power in uW, from the model with the figures above." "" {*}$power_lines]
    lassign [records::write_section $document "Energy and average power" [join $text \n]] order sections
    records::write_document $document [records::header $document $commit] $order $sections
    power::progress "wrote $document and $points_path"
}
