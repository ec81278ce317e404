# Record of the sensor sweep

source [file join [file dirname [info script]] record.tcl]
source [file join [file dirname [info script]] periods.tcl]

namespace eval sweep_record {
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable selects {sel_sns_src sel_ref_src sel_tst_src}
    variable columns {sensor_pf error_pct error_pf period_offset_ns period_reference_ns period_sensor_ns period_joined_ns lambda_pct}
}

# Value of a SPICE number with its scale suffix
proc sweep_record::number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $suffixes [string tolower $suffix]]}]
    }
    return $value
}

# Value of a parameter expression; the last definition of each parameter counts, as in ngspice
proc sweep_record::evaluate {expression params {depth 0}} {
    if {$depth > 20} {
        error "parameters refer to each other in a loop: $expression"
    }
    set text [string trim [string trim $expression] "{}"]
    set result ""
    while {$text ne ""} {
        if {[regexp -nocase {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?(?:meg|[tgkmunpf])?[a-z]*)(.*)$} $text -> token text]} {
            append result [number $token]
        } elseif {[regexp {^([A-Za-z_]\w*)(.*)$} $text -> name text]} {
            set key [string tolower $name]
            if {![dict exists $params $key]} {
                error "unknown parameter $name"
            }
            append result "(" [evaluate [dict get $params $key] $params [expr {$depth + 1}]] ")"
        } elseif {[regexp {^([-+*/() ])(.*)$} $text -> token text]} {
            append result $token
        } else {
            error "cannot read expression: $expression"
        }
    }
    if {[catch {expr $result} value]} {
        error "cannot evaluate $expression: $value"
    }
    return [expr {double($value)}]
}

# Parameters and select waveforms of a deck as signoff ran it
# Returns a dict with params (name -> expression) and one list of times and values per select.
proc sweep_record::schedule {path} {
    variable selects
    if {![file exists $path]} {
        error "no deck $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set params [dict create]
    set sources [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} {
            foreach {all name value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|[^\s\{\}]+)} $body] {
                dict set params [string tolower $name] $value
            }
        } elseif {[regexp -nocase {^\s*v\w*\s+(\w+)\s+0\s+(.*)$} $line -> node body]} {
            set node [string tolower $node]
            if {$node in $selects} {
                dict set sources $node $body
            }
        }
    }
    set result [dict create params $params]
    foreach select $selects {
        if {![dict exists $sources $select]} {
            error "$path has no source on $select"
        }
        set body [dict get $sources $select]
        set points {}
        if {[regexp -nocase {^pwl\s*\((.*)\)\s*$} $body -> list]} {
            foreach token [regexp -all -inline {\{[^\}]*\}|[^\s\{\}]+} $list] {
                lappend points [evaluate $token $params]
            }
            if {[llength $points] < 2 || [llength $points] % 2} {
                error "$path: odd point list on $select"
            }
        } elseif {[regexp -nocase {^(?:dc\s+)?(\S+)\s*$} $body -> level]} {
            set points [list 0.0 [evaluate $level $params]]
        } else {
            error "$path: cannot read the source on $select: $body"
        }
        dict set result $select $points
    }
    return $result
}

# Value of a piecewise-linear waveform at a time
proc sweep_record::pwl_at {points time} {
    set previous_time {}
    set previous_value {}
    foreach {t v} $points {
        if {$time < $t} {
            if {$previous_time eq ""} {
                return $v
            }
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return $previous_value
}

# Phase of the deck's select schedule at a time
proc sweep_record::phase_at {schedule time} {
    variable selects
    set vdd [evaluate vdd [dict get $schedule params]]
    set code ""
    foreach select $selects {
        append code [expr {[pwl_at [dict get $schedule $select] $time] > $vdd / 2.0 ? 1 : 0}]
    }
    return [dict get $periods::labels $code]
}

# Simulated time and node of a simulator stop in a log, or empty
proc sweep_record::stop {text} {
    if {[regexp {Timestep too small; time = ([^,\s]+),[^\n]*trouble with node "([^"]+)"} $text -> time node]} {
        return [list [number $time] $node]
    }
    if {[regexp {Timestep too small; time = ([^,\s]+)} $text -> time]} {
        return [list [number $time] "none named"]
    }
    return ""
}

# Run folders under a sweep's output, as bench/run
proc sweep_record::runs {root} {
    set folders {}
    foreach bench [lsort -dictionary [glob -nocomplain -type d [file join $root * spec *]]] {
        foreach run [lsort -dictionary [glob -nocomplain -type d [file join $bench *]]] {
            lappend folders $run
        }
    }
    return $folders
}

# Name of a run for the tables
proc sweep_record::name {folder} {
    set bench [file tail [file dirname $folder]]
    regsub {^sweep_} $bench {} bench
    return "$bench [file tail $folder]"
}

# Markdown tables of readings, simulator stops and stopped oscillations
proc sweep_record::tables {folders} {
    variable columns
    set readings [list "| run | [join $columns { | }] | outcome |" "|[string repeat ---| [expr {[llength $columns] + 2}]]"]
    set stops {}
    set oscillations {}
    foreach folder $folders {
        set text [record::logs $folder]
        set figures [record::figures $text]
        set row [list [name $folder]]
        foreach column $columns {
            if {[dict exists $figures $column]} {
                lappend row [dict get $figures $column]
            } else {
                lappend row ""
            }
        }
        set stop [stop $text]
        if {$stop ne ""} {
            lassign $stop time node
            set phase [phase_at [schedule [file join $folder run.sp]] $time]
            set outcome [format "simulator stop at %.4f us in the %s phase" [expr {1e6 * $time}] $phase]
            lappend stops [format "| %s | %.4f | %s | %s |" [name $folder] [expr {1e6 * $time}] $node $phase]
        } elseif {[dict exists $figures osc_stopped_phases]} {
            set outcome "completed"
            dict for {key value} $figures {
                if {[regexp {^last_osc_edge_us_(\w+)$} $key -> phase]} {
                    set outcome "completed, OSC stopped in the $phase phase"
                    lappend oscillations "| [name $folder] | $phase | $value |"
                }
            }
        } else {
            set reason [record::failure $folder $text]
            if {$reason eq "" && [regexp {(?n)^sweep: .*$} $text line]} {
                set reason $line
            }
            if {$reason eq ""} {
                set reason "no figures"
            }
            set outcome "failed: $reason"
        }
        lappend row $outcome
        lappend readings "| [join $row { | }] |"
    }
    set lines [list "## Readings" "" {*}$readings "" "## Simulator stops" ""]
    if {[llength $stops] == 0} {
        lappend lines "No run stopped with \"timestep too small\"."
    } else {
        lappend lines "| run | simulated time (us) | node | phase |" "|---|---|---|---|" {*}$stops
    }
    lappend lines "" "## Stopped oscillations" ""
    if {[llength $oscillations] == 0} {
        lappend lines "OSC ran through every phase of every run."
    } else {
        lappend lines "| run | phase | last OSC edge (us) |" "|---|---|---|" {*}$oscillations
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh sweep_record.tcl RUNS_FOLDER OUTPUT EXPECTED_RUNS"
        exit 2
    }
    lassign $argv root output expected
    set folders [sweep_record::runs $root]
    puts "sweep_record: [llength $folders] runs under $root"
    if {[catch {sweep_record::tables $folders} tables]} {
        puts stderr "sweep_record: $tables"
        exit 1
    }
    set handle [open $output a]
    puts $handle $tables
    close $handle
    if {[llength $folders] != $expected} {
        puts stderr "sweep_record: [llength $folders] runs, expected $expected"
        exit 1
    }
    puts "sweep_record: written to $output"
}
