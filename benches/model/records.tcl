# Long records of the model

set here [file normalize [file dirname [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here measure.tcl]

namespace eval records {
    variable clock_period 10e-9
    variable skip 2
    variable counted 128
}

proc records::progress {text} {
    puts "records: $text"
    flush stdout
}

# Compile the records testbench once
proc records::compile {folder} {
    global root here
    set vvp [file join $folder records.vvp]
    exec iverilog -g2012 -s cesta_model_records_tb -o $vvp [file join $root cells cesta_model.sv] [file join $here records_tb.sv]
    return $vvp
}

# Run the model in one mode and return its output lines
proc records::run {vvp params mode {extra {}}} {
    return [split [exec vvp -n $vvp +cesta_params=$params +mode=$mode {*}$extra] \n]
}

# Read lines of the form "KIND name = value name = value ..." into a list of dicts
proc records::parse {lines kind} {
    set rows {}
    foreach line $lines {
        if {[lindex $line 0] ne $kind} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] % 3 != 0} {
            error "garbled $kind line: $line"
        }
        set row [dict create]
        foreach {name equals value} $fields {
            if {$equals ne "="} {
                error "garbled $kind line: $line"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "no $kind lines in the model output"
    }
    return $rows
}

# Three-signal reading from offset, reference and sensor counts
# Returns the ratio M, the reading in pF against the on-chip reference, and its error in percent of the true value.
proc records::reading {offset reference sensor reference_pf true_pf} {
    if {$reference == $offset} {
        error "reference count equals the offset count"
    }
    set ratio [expr {double($sensor - $offset) / ($reference - $offset)}]
    set value [expr {$ratio * $reference_pf}]
    return [list $ratio $value [expr {100.0 * ($value / $true_pf - 1.0)}]]
}

# Mean, sample standard deviation, least and largest of a list
proc records::statistics {values} {
    set number [llength $values]
    if {$number < 2} {
        error "statistics need two values or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($number)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($number - 1))}] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Reading sweep of one corner as Markdown rows and plot points
proc records::sweep {vvp params corner} {
    set parameters [modelbench::read_params $params]
    set reference_pf [expr {1e12 * [dict get $parameters c_ref]}]
    set counts [dict create]
    foreach row [parse [run $vvp $params sweep] sweep] {
        dict set counts [dict get $row c_pf] [dict get $row phase] [dict get $row count]
    }
    set lines {}
    set points {}
    dict for {capacitance phases} $counts {
        foreach phase {offset reference sensor} {
            if {![dict exists $phases $phase]} {
                error "$corner: no $phase count at $capacitance pF"
            }
        }
        lassign [reading [dict get $phases offset] [dict get $phases reference] [dict get $phases sensor] $reference_pf $capacitance] ratio value error
        lappend lines [format "| %s | %.2f | %d | %d | %d | %.5f | %.4f | %+.3f |" $corner $capacitance \
            [dict get $phases offset] [dict get $phases reference] [dict get $phases sensor] $ratio $value $error]
        lappend points [list $capacitance $error]
    }
    return [list $lines $points]
}

# Count spread against the number of counted periods for one corner
proc records::counts {vvp params corner} {
    variable clock_period
    set groups [dict create]
    set period {}
    foreach row [parse [run $vvp $params counts] counts] {
        dict lappend groups [dict get $row periods] [dict get $row count]
        set period [dict get $row period_s]
    }
    set lines {}
    dict for {periods values} $groups {
        lassign [statistics $values] mean deviation least largest
        set ideal [expr {$periods * $period / $clock_period}]
        lappend lines [format "| %s | %d | %d | %.3f | %.3f | %d | %d | %.3f | %.4f |" $corner $periods [llength $values] \
            $ideal $mean $least $largest $deviation [expr {100.0 * $deviation / $ideal}]]
    }
    return $lines
}

# Frame time and rate from the phase periods, normal mode
proc records::frame {vvp params corner} {
    variable skip
    variable counted
    set periods [dict create]
    foreach row [parse [run $vvp $params frame] frame] {
        dict set periods [dict get $row c_pf] [dict get $row phase] [dict get $row period_s]
    }
    set lines {}
    dict for {capacitance phases} $periods {
        set total 0.0
        foreach phase {offset reference test sensor} {
            set total [expr {$total + ($skip + $counted) * [dict get $phases $phase]}]
        }
        lappend lines [format "| %s | %.1f | %.2f | %.2f | %.2f | %.2f | %.1f | %.0f |" $corner $capacitance \
            [expr {1e9 * [dict get $phases offset]}] [expr {1e9 * [dict get $phases reference]}] \
            [expr {1e9 * [dict get $phases test]}] [expr {1e9 * [dict get $phases sensor]}] \
            [expr {1e6 * $total}] [expr {1.0 / $total}]]
    }
    return $lines
}

# Run the noise mode for each case, two simulations at a time, and return their output lines
# Each case is a list of the counted periods and C_X in pF.
proc records::noise_runs {vvp params cases frames} {
    set lines {}
    set running {}
    set queue $cases
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $queue] > 0 && [llength $running] < 2} {
            set queue [lassign $queue case]
            lassign $case periods capacitance
            progress "noise run at N = $periods, $capacitance pF, $frames frames"
            lappend running [open [list | vvp -n $vvp +cesta_params=$params +mode=noise +counted=$periods \
                +c_sensor_pf=$capacitance +frames=$frames +cesta_seed=1 +frame_seed=1 2>@1] r]
        }
        set running [lassign $running channel]
        set text [read $channel]
        if {[catch {close $channel} message]} {
            set reason [lsearch -inline -glob [split $text \n] "*FATAL*"]
            error "noise run failed: [expr {$reason eq "" ? $message : $reason}]"
        }
        lappend lines {*}[split $text \n]
    }
    return $lines
}

# Reading statistics of the noise frames of one case
# Returns the number of frames, the mean reading in pF, its rms deviation in fF and the mean wake-up and run times.
proc records::reading_noise {rows reference_pf} {
    set readings {}
    set wakes {}
    set runs {}
    foreach row $rows {
        foreach name {offset reference sensor wake_s run_s} {
            if {![dict exists $row $name]} {
                error "noise frame without $name: $row"
            }
        }
        lassign [reading [dict get $row offset] [dict get $row reference] [dict get $row sensor] $reference_pf 1.0] ratio value
        lappend readings $value
        lappend wakes [dict get $row wake_s]
        lappend runs [dict get $row run_s]
    }
    lassign [statistics $readings] mean deviation
    set count [llength $rows]
    return [list $count $mean [expr {1000.0 * $deviation}] \
        [expr {[tcl::mathop::+ {*}$wakes] / $count}] [expr {[tcl::mathop::+ {*}$runs] / $count}]]
}

# Effective bits over a span: those of an ideal quantizer whose rms error, step over the root of 12, equals the noise
proc records::effective_bits {span noise} {
    if {$noise <= 0.0 || $span <= 0.0} {
        error "effective bits need a positive span and noise"
    }
    return [expr {log($span / (sqrt(12.0) * $noise)) / log(2.0)}]
}

# Reading noise against N and C_X, as Markdown rows and result lines for the power script
proc records::noise {vvp params lengths sensors frames} {
    set parameters [modelbench::read_params $params]
    if {![dict exists $parameters c_ref]} {
        error "$params has no c_ref"
    }
    set reference_pf [expr {1e12 * [dict get $parameters c_ref]}]
    set cases {}
    foreach periods [lsort -integer -decreasing $lengths] {
        foreach capacitance $sensors {
            lappend cases [list $periods $capacitance]
        }
    }
    set groups [dict create]
    foreach row [parse [noise_runs $vvp $params $cases $frames] noise] {
        dict lappend groups [format "%d %.2f" [dict get $row periods] [dict get $row c_pf]] $row
    }
    set rows {}
    set results {}
    foreach periods [lsort -integer $lengths] {
        foreach capacitance $sensors {
            set key [format "%d %.2f" $periods $capacitance]
            if {![dict exists $groups $key]} {
                error "no noise frames at N = $periods and $capacitance pF"
            }
            lassign [reading_noise [dict get $groups $key] $reference_pf] count mean deviation wake run
            if {$count != $frames} {
                error "$count of $frames noise frames at N = $periods and $capacitance pF"
            }
            set bits [effective_bits 16000.0 $deviation]
            lappend rows [format "| %d | %.0f | %d | %.4f | %.2f | %.0f | %.2f | %.1f |" $periods $capacitance $count \
                $mean $deviation [expr {1e6 * $deviation / 16000.0}] $bits [expr {1e6 * $run}]]
            lappend results [format "noise periods = %d c_pf = %.2f frames = %d mean_pf = %.5f rms_ff = %.4f enob = %.3f wake_s = %.6e run_s = %.6e" \
                $periods $capacitance $count $mean $deviation $bits $wake $run]
        }
    }
    return [list $rows $results]
}

# Split a 96-bit frame, given as 24 hex digits, into its status fields and four counts
proc records::decode_frame {hex} {
    if {![regexp {^[0-9a-fA-F]{24}$} $hex]} {
        error "frame '$hex' is not 24 hex digits"
    }
    # Each 20-bit count is five hex digits after the 16-bit status word
    set status [scan [string range $hex 0 3] %x]
    set fields {}
    foreach start {4 9 14 19} {
        lappend fields [scan [string range $hex $start [expr {$start + 4}]] %x]
    }
    lassign $fields first second third fourth
    return [dict create mode [expr {$status >> 14}] nsel [expr {($status >> 11) & 7}] \
        spare [expr {($status >> 4) & 0x7F}] timeouts [expr {$status & 15}] \
        first $first second $second third $third fourth $fourth]
}

# Normalized difference D of a differential frame, as a host forms it
# D = N (T1 - T2) / (N (T1 + T2) - 2 N T_OFF), with the difference in offset binary about 2^19.
proc records::host_d {fields} {
    if {[dict get $fields mode] != 2} {
        error "frame mode [dict get $fields mode] is not differential"
    }
    if {[dict get $fields timeouts] != 0} {
        error "frame has timeout bits [format %04b [dict get $fields timeouts]]"
    }
    foreach name {first second third fourth} {
        if {[dict get $fields $name] >= 0xFFFFE} {
            error "frame carries a flag code in its $name count"
        }
    }
    set denominator [expr {[dict get $fields fourth] - 2 * [dict get $fields first]}]
    if {$denominator <= 0} {
        error "sum count [dict get $fields fourth] is not above twice the offset count [dict get $fields first]"
    }
    return [expr {double([dict get $fields third] - 524288) / $denominator}]
}

# Largest magnitude of a list, with its position
proc records::worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick the worst from"
    }
    set index 0
    set found 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $found])} {
            set found $index
        }
        incr index
    }
    return [list [lindex $values $found] $found]
}

# D statistics of the frames of one case
# Returns the number of frames, the mean D, its rms deviation, the D of the model's periods
# without jitter and the mean error against it.
proc records::diff_case {rows} {
    set values {}
    set expected {}
    foreach row $rows {
        foreach name {bits t1_s t2_s t_off_s} {
            if {![dict exists $row $name]} {
                error "differential frame without $name: $row"
            }
        }
        lappend values [host_d [decode_frame [dict get $row bits]]]
        set t1 [dict get $row t1_s]
        set t2 [dict get $row t2_s]
        set expected [expr {($t1 - $t2) / ($t1 + $t2 - 2.0 * [dict get $row t_off_s])}]
    }
    lassign [statistics $values] mean deviation
    return [list [llength $values] $mean $deviation $expected [expr {$mean - $expected}]]
}

# Run the differential testbench for each case, two simulations at a time, and return their output lines
# Each case is a list of nsel, C0 and dC in pF and the number of frames.
proc records::diff_runs {vvp params cases} {
    set lines {}
    set running {}
    set queue $cases
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $queue] > 0 && [llength $running] < 2} {
            set queue [lassign $queue case]
            lassign $case select c0 dc frames
            progress "differential run at N = [expr {32 << $select}], C0 $c0 pF, dC $dc pF, $frames frames"
            lappend running [open [list | vvp -n $vvp +cesta_params=$params +nsel=$select +c0_pf=$c0 +dc_pf=$dc \
                +frames=$frames +cesta_seed=1 +frame_seed=1 2>@1] r]
        }
        set running [lassign $running channel]
        set text [read $channel]
        if {[catch {close $channel} message]} {
            set reason [lsearch -inline -glob [split $text \n] "*FATAL*"]
            error "differential run failed: [expr {$reason eq "" ? $message : $reason}]"
        }
        lappend lines {*}[split $text \n]
    }
    return $lines
}

# Group differential frames by nsel, C0 and dC
proc records::diff_groups {lines} {
    set groups [dict create]
    foreach row [parse $lines diff] {
        dict lappend groups [format "%d %.4f %.4f" [dict get $row nsel] [dict get $row c0_pf] [dict get $row dc_pf]] $row
    }
    return $groups
}

# Take one case's frames, failing when some are missing
proc records::diff_take {groups select c0 dc frames} {
    set key [format "%d %.4f %.4f" $select $c0 $dc]
    if {![dict exists $groups $key]} {
        error "no differential frames at nsel $select, C0 $c0 pF, dC $dc pF"
    }
    set result [diff_case [dict get $groups $key]]
    if {[lindex $result 0] != $frames} {
        error "[lindex $result 0] of $frames differential frames at nsel $select, C0 $c0 pF, dC $dc pF"
    }
    return $result
}

# Run the differential record: records.tcl diff DOCUMENT FOLDER PARAMS FRAMES SWEEP_FRAMES
proc records::diff_main {document folder params frames sweep_frames} {
    global root here
    foreach count [list $frames $sweep_frames] {
        if {![string is integer -strict $count] || $count < 2} {
            error "frame counts must be whole numbers of 2 or more, not $count"
        }
    }
    modelbench::read_params $params
    set source [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain -- cells benches/model] ne ""} {
        append source " with uncommitted changes"
    }
    set vvp [file join $folder diff.vvp]
    exec iverilog -g2012 -s cesta_model_diff_tb -o $vvp [file join $root cells cesta_seq.sv] \
        [file join $root cells cesta_model.sv] [file join $here diff_tb.sv]

    # Noise at C0 = 4 pF for every N, at rest and at dC of 2 pF
    set noise_cases {}
    foreach select {5 4 3 2 1 0} {
        foreach dc {0 2} {
            lappend noise_cases [list $select 4 $dc $frames]
        }
    }

    # C0 over one whole clock cycle of the period at N = 128, 0.004 pF a step
    set sweep_values {}
    for {set step 0} {$step <= 100} {incr step} {
        lappend sweep_values [format %.4f [expr {4.0 + 0.004 * $step}]]
    }
    # Group the two sets apart, because the sweep's first step is also a noise case
    set sweep_cases [lmap c0 $sweep_values {list 2 $c0 0 $sweep_frames}]
    set groups [diff_groups [diff_runs $vvp $params $noise_cases]]
    set sweep_groups [diff_groups [diff_runs $vvp $params $sweep_cases]]

    set noise_rows {}
    set results {}
    foreach select {0 1 2 3 4 5} {
        foreach dc {0 2} {
            lassign [diff_take $groups $select 4 $dc $frames] count mean deviation expected error
            lappend noise_rows [format "| %d | %.1f | %d | %.6f | %.6f | %.6f | %+.6f |" \
                [expr {32 << $select}] $dc $count $expected $mean $deviation $error]
            lappend results [format "diff_noise periods = %d dc_pf = %.1f frames = %d expected = %.7f mean = %.7f rms = %.7f error = %.7f" \
                [expr {32 << $select}] $dc $count $expected $mean $deviation $error]
        }
    }
    set errors {}
    set deviations {}
    foreach c0 $sweep_values {
        lassign [diff_take $sweep_groups 2 $c0 0 $sweep_frames] count mean deviation expected error
        lappend errors $error
        lappend deviations $deviation
        lappend results [format "diff_sweep c0_pf = %s frames = %d mean = %.7f rms = %.7f error = %.7f" $c0 $count $mean $deviation $error]
    }
    lassign [worst $errors] worst_error at_error
    lassign [worst $deviations] worst_rms at_rms
    set handle [open [file join $folder diff.txt] w]
    puts $handle "# make model-diff at commit $source with $params"
    puts $handle [join $results \n]
    close $handle

    set origin [first_comment $params]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set lines [list "From `make model-diff` at commit $source, $date, with the parameter file $params ($origin). These figures come from the model. Each case runs single differential frames of cesta_seq around the model, each from idle, with en reaching the model after a random part of a clock cycle (+frame_seed=1), so that OSC starts at a random phase of the 100 MHz clock. The model adds its jitter estimate (+cesta_seed=1). C1 is C0 + dC and C2 is C0 - dC. D is formed from each frame's fields as a host forms it, (difference - 524288) / (sum - 2 offset), and it is compared with the D of the model's periods without jitter, (T1 - T2) / (T1 + T2 - 2 T_OFF). The noise is the rms deviation over $frames frames." \
        "" "| N | dC (pF) | Frames | D of the model's periods | Mean D | D noise (rms) | Mean error |" "|---|---|---|---|---|---|---|"]
    lappend lines {*}$noise_rows
    lappend lines "" [format "C0 was then swept from 4.000 to 4.400 pF in 0.004 pF steps at dC = 0 and N = 128, $sweep_frames frames a step. The period moves by about one clock cycle over the sweep, so some steps land near a whole number of clock cycles. The worst mean error was %+.6f at C0 = %s pF, and the largest D noise %.6f at C0 = %s pF." \
        $worst_error [lindex $sweep_values $at_error] $worst_rms [lindex $sweep_values $at_rms]]
    lassign [write_section $document "Differential reading" [join $lines \n]] order sections
    write_document $document [header $document $source] $order $sections
    progress "wrote $document and [file join $folder diff.txt]"
}

# Replace one section of the records document, keeping the others
proc records::write_section {path title text} {
    set sections [dict create]
    set order {}
    if {[file exists $path]} {
        set handle [open $path r]
        set current {}
        foreach line [split [read $handle] \n] {
            if {[regexp {^## (.+)$} $line -> name]} {
                set current $name
                lappend order $name
                dict set sections $name {}
            } elseif {$current ne ""} {
                dict append sections $current "$line\n"
            }
        }
        close $handle
    }
    if {$title ni $order} {
        lappend order $title
    }
    dict set sections $title "\n$text\n"
    return [list $order $sections]
}

# Write the whole document from its sections under the generated header
proc records::write_document {path header order sections} {
    set handle [open $path w]
    puts -nonewline $handle $header
    foreach name $order {
        puts $handle "## $name"
        puts -nonewline $handle [string trimright [dict get $sections $name] \n]
        puts $handle "\n"
    }
    close $handle
}

# Agreement rows from each corner's bench log
proc records::agreement {corners folder} {
    set lines {}
    foreach corner $corners {
        set log [file join $folder $corner.log]
        set text ""
        if {[file exists $log]} {
            set handle [open $log r]
            set text [read $handle]
            close $handle
        }
        set figures [dict create]
        foreach name {transistor_period_ns model_period_ns period_error_pct} {
            if {[regexp "(?:^|\[ ,\])$name=(\[-0-9.e+\]+)" $text -> value]} {
                dict set figures $name $value
            }
        }
        if {[dict size $figures] == 3} {
            lappend lines [format "| %s | %.2f | %.2f | %+.3f | %s |" $corner [dict get $figures transistor_period_ns] \
                [dict get $figures model_period_ns] [dict get $figures period_error_pct] \
                [expr {abs([dict get $figures period_error_pct]) <= 2.0 ? "met" : "missed"}]]
        } else {
            set reason "no run"
            if {[regexp {exited with \d+: ([^;\n]+)} $text -> message]} {
                set reason $message
            }
            lappend lines "| $corner | no value | no value | no value | $reason |"
        }
    }
    return $lines
}

# Header of the records document, kept as it is when only the noise section is written
proc records::header {path commit} {
    set text "# Model records\n\nThis file is generated by `make model-sweep` and `make model-counts` (benches/model/records.tcl)\nfrom cells/cesta_model.sv at commit $commit, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]. Each corner's parameters come\nfrom its own run of the model bench (signoff sim signoff/cesta_cap.toml model), whose block runs\nsimulate the extracted core with the other blocks on their schematics. A corner whose run\nfailed is listed with its reason. The reading noise and power sections come from `make model-noise`\nand `make model-power` and name their own commit and parameter file.\n\n"
    if {$path eq "" || ![file exists $path]} {
        return $text
    }
    set handle [open $path r]
    set kept ""
    foreach line [split [read $handle] \n] {
        if {[string match "## *" $line]} {
            break
        }
        append kept "$line\n"
    }
    close $handle
    return [expr {[string trim $kept] eq "" ? $text : "[string trimright $kept \n]\n\n"}]
}

# Run the noise record: records.tcl noise DOCUMENT FOLDER PARAMS FRAMES
proc records::noise_main {document folder params frames} {
    global root
    if {![string is integer -strict $frames] || $frames < 2} {
        error "frames must be a whole number of 2 or more, not $frames"
    }
    modelbench::read_params $params
    set source [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain -- cells benches/model] ne ""} {
        append source " with uncommitted changes"
    }
    set vvp [compile $folder]
    set lengths {32 64 128 256 512 1024}
    set sensors {1 8 16}
    lassign [noise $vvp $params $lengths $sensors $frames] rows results
    set handle [open [file join $folder noise.txt] w]
    puts $handle "# make model-noise at commit $source with $params"
    puts $handle [join $results \n]
    close $handle

    set origin [first_comment $params]
    set lines [list "From `make model-noise` at commit $source, [clock format [clock seconds] -format %Y-%m-%d -gmt 1], with the parameter file $params ($origin). Each case is $frames single-shot frames as the sequencer counts them: en rises at a random phase of the 100 MHz clock (+frame_seed=1), the window opens after two skipped periods, six more after power-up, and each count is the clock cycles between edges of OSC through a two-flop synchroniser. The model adds its jitter estimate (+cesta_seed=1). The reading is C_REF (count_X - count_OFF) / (count_REF - count_OFF) with the model's C_REF, and the noise is the rms deviation of the readings about their mean. With $frames frames the rms is good to about [format %.0f [expr {100.0 / sqrt(2.0 * ($frames - 1))}]]% (one standard deviation). The effective bits are those of an ideal quantizer over the 16 pF span with the same rms error, log2(16 pF / (sqrt(12) noise)). The frame runs from the first edge of OSC to the last counted edge and leaves out the wake-up." \
        "" "| N | C_X (pF) | Frames | Mean reading (pF) | Noise (fF rms) | Noise (ppm of 16 pF) | Effective bits | Frame (us) |" "|---|---|---|---|---|---|---|---|"]
    lappend lines {*}$rows
    lassign [write_section $document "Reading noise" [join $lines \n]] order sections
    write_document $document [header $document $source] $order $sections
    progress "wrote $document and [file join $folder noise.txt]"
}

# First comment line of a file, without its hash
proc records::first_comment {path} {
    set handle [open $path r]
    set found "no comment line"
    while {[gets $handle line] >= 0} {
        if {[string index $line 0] eq "#"} {
            set found [string trim [string range $line 1 end]]
            break
        }
    }
    close $handle
    return $found
}

# Run as the make targets' script: records.tcl sweep|counts DOCUMENT FOLDER CORNER..., noise DOCUMENT FOLDER PARAMS FRAMES
# or diff DOCUMENT FOLDER PARAMS FRAMES SWEEP_FRAMES
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv kind document folder
    if {$kind eq "diff"} {
        if {[llength $argv] != 6} {
            puts stderr "usage: tclsh records.tcl diff DOCUMENT FOLDER PARAMS FRAMES SWEEP_FRAMES"
            exit 2
        }
        file mkdir $folder
        if {[catch {records::diff_main $document $folder {*}[lrange $argv 3 end]} message]} {
            puts stderr "records: $message"
            exit 1
        }
        exit 0
    }
    if {$kind eq "noise"} {
        if {[llength $argv] != 5} {
            puts stderr "usage: tclsh records.tcl noise DOCUMENT FOLDER PARAMS FRAMES"
            exit 2
        }
        file mkdir $folder
        if {[catch {records::noise_main $document $folder [lindex $argv 3] [lindex $argv 4]} message]} {
            puts stderr "records: $message"
            exit 1
        }
        exit 0
    }
    set corners [lrange $argv 3 end]
    if {$kind ni {sweep counts} || [llength $corners] == 0} {
        puts stderr "usage: tclsh records.tcl sweep|counts DOCUMENT FOLDER CORNER..."
        exit 2
    }
    set status 0
    set vvp [records::compile $folder]
    set commit [exec git -C $root rev-parse --short HEAD]
    lassign [records::write_section $document "Model agreement at 8 pF" [join [concat \
        [list "Each corner's model bench compares the model with one whole-circuit transistor run at 8 pF." \
        "" "| Corner | Transistor period (ns) | Model period (ns) | Error (%) | Status |" "|---|---|---|---|---|"] \
        [records::agreement $corners $folder]] \n]] order sections

    if {$kind eq "sweep"} {
        set lines [list "Each sensor value is read in its own offset, reference and sensor phases, each with two settling periods and 128 counted periods of the 100 MHz clock. The reading is M times the on-chip reference at that corner, against the true sensor value. The model adds its jitter estimate with its fixed seed, so the error holds both count quantization and the estimated jitter." \
            "" "!\[Reading error against C_X\](model_sweep.png)" "" "| Corner | C_X (pF) | Offset count | Reference count | Sensor count | M | Reading (pF) | Error (%) |" "|---|---|---|---|---|---|---|---|"]
        set plot {}
        foreach corner $corners {
            set params [file join $folder $corner model.params]
            records::progress "sweep at $corner"
            if {[catch {records::sweep $vvp $params $corner} result]} {
                lappend lines "| $corner | no value | | | | | | $result |"
                set status 1
                continue
            }
            lassign $result rows points
            lappend lines {*}$rows
            lappend plot $corner $points
        }
        set handle [open [file join $folder sweep_points.txt] w]
        foreach {corner points} $plot {
            foreach point $points {
                puts $handle "$corner $point"
            }
        }
        close $handle
        dict set sections "Reading sweep" "\n[join $lines \n]\n"
        if {"Reading sweep" ni $order} {
            lappend order "Reading sweep"
        }
    } else {
        set lines [list "An 8 pF sensor is counted over windows of 16 to 1024 periods, sixteen windows back to back at each length, after two settling periods each. The ideal count is the number of periods times the model's period over 10 ns. The spread holds count quantization and the model's jitter, which is an estimate from ngspice .noise of the switched currents, the integrator and the comparator (table below), drawn with a fixed seed." \
            "" "| Corner | Periods | Windows | Ideal count | Mean count | Least | Largest | Deviation | Deviation (% of count) |" "|---|---|---|---|---|---|---|---|---|"]
        set frames [list "A normal frame has offset, reference, test and sensor phases of 130 periods each (two settling and 128 counted)." \
            "" "| Corner | C_X (pF) | T_OFF (ns) | T_REF (ns) | T_TEST (ns) | T_X (ns) | Frame (us) | Frame rate (1/s) |" "|---|---|---|---|---|---|---|---|"]
        foreach corner $corners {
            set params [file join $folder $corner model.params]
            records::progress "counts and frame at $corner"
            if {[catch {records::counts $vvp $params $corner} result]} {
                lappend lines "| $corner | no value | | | | | | | $result |"
                set status 1
            } else {
                lappend lines {*}$result
            }
            if {[catch {records::frame $vvp $params $corner} result]} {
                lappend frames "| $corner | no value | | | | | | $result |"
                set status 1
            } else {
                lappend frames {*}$result
            }
        }
        lappend lines "" "| Corner | Transfer jitter, estimate (ps rms) | Reset jitter, estimate (ps rms) |" "|---|---|---|"
        foreach corner $corners {
            if {[catch {modelbench::read_params [file join $folder $corner model.params]} parameters]} {
                lappend lines "| $corner | no value | $parameters |"
                continue
            }
            lappend lines [format "| %s | %.0f | %.0f |" $corner [expr {1e12 * [dict get $parameters jitter_transfer]}] [expr {1e12 * [dict get $parameters jitter_reset]}]]
        }
        foreach {title text} [list "Count spread" [join $lines \n] "Frame rate" [join $frames \n]] {
            dict set sections $title "\n$text\n"
            if {$title ni $order} {
                lappend order $title
            }
        }
    }

    records::write_document $document [records::header {} $commit] $order $sections
    records::progress "wrote $document"
    exit $status
}
