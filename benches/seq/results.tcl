# Sequencer bench results

namespace eval seqresults {
    variable names {frames checks failures reset_unknowns}
}

# Read the RESULT lines of a bench log
# Returns a dict name -> count and fails on a missing, repeated or garbled line.
proc seqresults::parse {text} {
    variable names
    set result [dict create]
    set done 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {![string match RESULT* $line]} {
            continue
        }
        if {$line eq "RESULT done"} {
            incr done
            continue
        }
        if {![regexp {^RESULT ([a-z_]+) ([0-9]+)$} $line -> name value]} {
            error "garbled result line: $line"
        }
        if {$name ni $names} {
            error "unknown result $name"
        }
        if {[dict exists $result $name]} {
            error "result $name appears twice"
        }
        dict set result $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "no result $name"
        }
    }
    if {$done != 1} {
        error "the bench did not finish"
    }
    if {[dict get $result checks] == 0} {
        error "the bench made no checks"
    }
    return $result
}
