# Record the figures of signoff sim runs as a Markdown table

namespace eval record {}

# Text of a run folder's logs, run.log then post.log, those that exist
proc record::logs {folder} {
    set text ""
    foreach name {run.log post.log} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            set handle [open $path r]
            append text [read $handle] \n
            close $handle
        }
    }
    return $text
}

# Every name = value line of the logs
proc record::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# First line of the logs that says why the run stopped, or empty
proc record::failure {folder text} {
    if {![file isdirectory $folder]} {
        return "no run folder"
    }
    foreach pattern {{Timestep too small[^\n]*} {(?n)^periods: .*$} {(?n)^\s*Error:.*$} {(?n)^ERROR.*$}} {
        if {[regexp $pattern $text reason]} {
            return [string trim $reason]
        }
    }
    return ""
}

# One table row per run folder, one column per figure
proc record::table {names folders} {
    set lines [list "| run | [join $names { | }] | note |" "|[string repeat ---| [expr {[llength $names] + 2}]]"]
    foreach folder $folders {
        set text [logs $folder]
        set figures [figures $text]
        set row [list [file tail $folder]]
        set missing 0
        foreach name $names {
            if {[dict exists $figures $name]} {
                lappend row [dict get $figures $name]
            } else {
                lappend row "no value"
                incr missing
            }
        }
        set note [failure $folder $text]
        if {$note eq "" && $missing > 0} {
            set note "figures missing"
        }
        lappend row $note
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh record.tcl FIGURES RUNS_FOLDER OUTPUT"
        exit 2
    }
    lassign $argv names runs output
    set folders [lsort [glob -nocomplain -type d [file join $runs *]]]
    if {[llength $folders] == 0} {
        puts stderr "record: no run folders under $runs"
        exit 1
    }
    set handle [open $output a]
    puts $handle [record::table [split $names ,] $folders]
    puts $handle ""
    close $handle
    puts "record: [llength $folders] runs written to $output"
}
