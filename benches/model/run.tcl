# Model bench at one corner

set root [pwd]
set here [file join $root benches model]
source [file join $here measure.tcl]

proc progress {text} {
    puts "model: $text"
    flush stdout
}

proc fail {text} {
    puts stderr "model: $text"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)

# Sensor of the comparison, pin load and run lengths
set sensor 8e-12
set pad 3e-12
set startup 1.2e-6
set tstop 5.4e-6
set skip 2
set count 4

# Load the kit's device models in every ngspice run
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
set env(PDK) ihp-sg13g2

# Write a deck from its body with the corner's header and netlist
proc write_deck {name title parameters {includes {}}} {
    global folder here env
    set handle [open [file join $here $name.sp] r]
    set body [read $handle]
    close $handle
    set deck [open [file join $folder $name.sp] w]
    puts $deck "model: $title"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    foreach include $includes {
        puts $deck ".include $include"
    }
    if {[dict size $parameters] > 0} {
        set line ".param"
        dict for {key value} $parameters {
            append line " $key=$value"
        }
        puts $deck $line
    }
    set tokens {}
    dict for {key value} $parameters {
        lappend tokens @$key@ $value
    }
    puts -nonewline $deck [string map $tokens $body]
    close $deck
}

# Run one deck in batch mode and fail on any simulator error
proc simulate {name} {
    global folder
    set log [file join $folder $name.log]
    set started [clock milliseconds]
    if {[catch {exec sh -c "cd [list $folder] && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        fail "$name: ngspice failed: $message (see $log)"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach pattern {"*Simulation interrupted*" "*imestep too small*" "*no simulations run*" "*Error on line*" "*doAnalyses*"} {
        if {[string match $pattern $text]} {
            fail "$name: ngspice reported [string trim $pattern *] (see $log)"
        }
    }
    progress [format "%s done in %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $log
}

# Find the only crossing of a level inside a window
proc crossing {times values level direction start end} {
    set found [wave::edges_between [wave::crossings $times $values $level $direction] $start $end]
    if {[llength $found] != 1} {
        fail "expected one $direction crossing of [format %.4f $level] between $start and $end, found [llength $found]"
    }
    return [lindex $found 0]
}

set parameters [dict create vdd $vdd]

# Measure the bias taps, the switched currents and the on-chip capacitors
progress "sources at $corner"
write_deck sources "bias taps, switched currents and on-chip capacitors" {}
set log [simulate sources]
if {[catch {modelbench::figures $log {i_ref i_snk v_cm v_ctl v_cmc v_rst c_ref c_test}} figures]} {
    fail $figures
}
set parameters [dict merge $parameters $figures]

# Measure C_INT, C_OFF and the summing-node lag on the extracted core
# The test currents are the block's own, so the lag follows the slopes of the converter.
progress "core at $corner"
set sink_test [dict get $parameters i_snk]
set source_test [dict get $parameters i_ref]
set t_sink_end [expr {451e-9 + 0.28 * 8e-12 / $sink_test}]
set t_coff [expr {$t_sink_end + 40e-9}]
set t_source [expr {$t_coff + 100e-9}]
set t_source_end [expr {$t_source + 0.36 * 8e-12 / $source_test}]
write_deck core "integrator core with the switched currents" [dict create sink_test $sink_test source_test $source_test \
    t_sink_end $t_sink_end t_coff $t_coff t_source $t_source t_source_end $t_source_end tstop [expr {$t_source_end + 70e-9}]]
simulate core
if {[catch {
    set table [wave::read_table [file join $folder core.txt]]
    set times [wave::column $table time]
    set vint [wave::column $table vint]
    set lag [wave::column $table lag]
    set vcm [dict get $parameters v_cm]
    set sink_window [list 450e-9 [expr {$t_sink_end + 1e-9}]]
    set source_window [list $t_source [expr {$t_source_end + 1e-9}]]

    # ramp slopes, sink up and source down
    set up_low [crossing $times $vint [expr {$vcm - 0.05}] rise {*}$sink_window]
    set up_high [crossing $times $vint [expr {$vcm + 0.05}] rise {*}$sink_window]
    set down_high [crossing $times $vint [expr {$vcm + 0.10}] fall {*}$source_window]
    set down_low [crossing $times $vint [expr {$vcm - 0.02}] fall {*}$source_window]
    set c_int_reset [expr {$sink_test * ($up_high - $up_low) / 0.10}]
    set c_int_transfer [expr {$source_test * ($down_low - $down_high) / 0.12}]
    set c_int [expr {0.5 * ($c_int_reset + $c_int_transfer)}]

    # lag near the trips
    set lag_reset [expr {0.5 * ([wave::value_at $times $lag $up_high] + [wave::value_at $times $lag [crossing $times $vint $vcm rise {*}$sink_window]])}]
    set lag_transfer [expr {0.5 * ([wave::value_at $times $lag $down_low] + [wave::value_at $times $lag [crossing $times $vint [expr {$vcm - 0.04}] fall {*}$source_window]])}]

    # C_OFF steps, up at 300 ns and down at t_coff
    set step_up [expr {[wave::value_at $times $vint 440e-9] - [wave::value_at $times $vint 290e-9]}]
    set lag_up [expr {[wave::value_at $times $lag 440e-9] - [wave::value_at $times $lag 290e-9]}]
    set before [expr {$t_coff - 10e-9}]
    set after [expr {$t_coff + 90e-9}]
    set step_down [expr {[wave::value_at $times $vint $after] - [wave::value_at $times $vint $before]}]
    set lag_down [expr {[wave::value_at $times $lag $after] - [wave::value_at $times $lag $before]}]
    set c_off [expr {0.5 * $c_int * (($lag_up - $step_up) + ($step_down - $lag_down)) / $vdd}]
} message]} {
    fail "core: $message"
}
dict set parameters c_int $c_int
dict set parameters c_off $c_off
dict set parameters lag_transfer $lag_transfer
dict set parameters lag_reset $lag_reset
progress [format "C_INT %.4f pF from the sink ramp, %.4f pF from the source ramp" [expr {1e12 * $c_int_reset}] [expr {1e12 * $c_int_transfer}]]

# Measure the trips and the switching of the currents on V_INT ramps at the converter's slopes
progress "timing at $corner"
set rise_slope [expr {[dict get $parameters i_snk] / $c_int}]
set fall_slope [expr {[dict get $parameters i_ref] / $c_int}]
set center [dict get $parameters v_cmc]
set t1 [expr {500e-9 + 0.30 / $rise_slope}]
set t2 [expr {$t1 + 80e-9}]
set t3 [expr {$t2 + 0.30 / $fall_slope}]
set t4 [expr {$t3 + 80e-9}]
set t5 [expr {$t4 + 0.30 / $rise_slope}]
set t6 [expr {$t5 + 80e-9}]
set t7 [expr {$t6 + 0.30 / $fall_slope}]
set timing [dict create tstop [format %.4e [expr {$t7 + 100e-9}]] vlow [expr {$center - 0.20}] vtop [expr {$center + 0.10}] vhigh [expr {$center + 0.20}] \
    vbottom [expr {$center - 0.10}] t1 $t1 t2 $t2 t3 $t3 t4 $t4 t5 $t5 t6 $t6 t7 $t7]
write_deck timing "comparator, phase logic and switched currents" $timing
simulate timing
if {[catch {
    set table [wave::read_table [file join $folder timing.txt]]
    set times [wave::column $table time]
    set vint [wave::column $table vint]
    set cmp [wave::column $table cmp]
    set current [wave::column $table source]
    set rise [crossing $times $cmp [expr {$vdd / 2.0}] rise $t4 $t6]
    set fall [crossing $times $cmp [expr {$vdd / 2.0}] fall $t6 [expr {$t7 + 20e-9}]]
    set v_trip_high [wave::value_at $times $vint $rise]
    set v_trip_low [wave::value_at $times $vint $fall]
    set source [expr {[tcl::mathop::+ {*}[modelbench::split_charge $times $current [expr {$fall - 60e-9}] [expr {$fall - 20e-9}]]] / 40e-9}]
    set sink [expr {-[tcl::mathop::+ {*}[modelbench::split_charge $times $current [expr {$rise - 60e-9}] [expr {$rise - 20e-9}]]] / 40e-9}]
    lassign [modelbench::steering $times $current $rise rise 20e-9 40e-9 $source $sink] t_sink_off t_source_on
    lassign [modelbench::steering $times $current $fall fall 20e-9 40e-9 $source $sink] t_source_off t_sink_on
} message]} {
    fail "timing: $message"
}
foreach name {v_trip_high v_trip_low t_sink_off t_source_on t_source_off t_sink_on} {
    dict set parameters $name [set $name]
}
dict set parameters c_pad $pad

# Estimate the period jitter from the noise of the switched currents, the integrator and the comparator
# A trip that comes late by dt leaves dt of its own current to undo at the other current, so each trip's
# timing noise counts (1 + I / I_other) times, as the comparator delay does in the period.
progress "noise at $corner"
write_deck noise "noise of the currents, the integrator and the comparator" {}
simulate noise
if {[catch {
    set swing [expr {$c_int * ($v_trip_high - $v_trip_low) + $vdd * $c_off}]
    set i_ref [dict get $parameters i_ref]
    set i_snk [dict get $parameters i_snk]
    set transfer_time [expr {($swing + $sensor * [dict get $parameters v_cm]) / $i_ref}]
    set reset_time [expr {$swing / $i_snk}]
    lassign [modelbench::read_spectrum [file join $folder noise_source.txt]] frequencies source_density
    lassign [modelbench::read_spectrum [file join $folder noise_sink.txt]] - sink_density
    lassign [modelbench::read_spectrum [file join $folder noise_integrator.txt]] - integrator_density
    lassign [modelbench::read_spectrum [file join $folder noise_comparator.txt]] - comparator_density
    set handle [open [file join $folder comparator_gain.txt] r]
    gets $handle
    set gain_frequencies {}
    set gains {}
    while {[gets $handle line] >= 0} {
        if {[llength $line] != 2 || ![modelbench::number [lindex $line 1]]} {
            error "comparator_gain.txt: garbled line: $line"
        }
        lappend gain_frequencies [lindex $line 0]
        lappend gains [lindex $line 1]
    }
    close $handle
    set jitter {}
    foreach {time current other density} [list $transfer_time $i_ref $i_snk $source_density $reset_time $i_snk $i_ref $sink_density] {
        set charge [modelbench::interval_noise $frequencies $density $time charge]
        set integrator [modelbench::interval_noise $frequencies $integrator_density $time difference]
        lassign [modelbench::input_noise $frequencies $comparator_density $gain_frequencies $gains $time] comparator bandwidth
        set slope [expr {$current / $c_int}]
        set trip [expr {sqrt($integrator ** 2 + $comparator ** 2) / $slope * (1.0 + $current / $other)}]
        lappend jitter [expr {sqrt(($charge / $current) ** 2 + $trip ** 2)}]
        progress [format "noise over %.1f ns: current %.3f fC, integrator %.1f uV, comparator %.1f uV to %.0f MHz" \
            [expr {1e9 * $time}] [expr {1e15 * $charge}] [expr {1e6 * $integrator}] [expr {1e6 * $comparator}] [expr {1e-6 * $bandwidth}]]
    }
    lassign $jitter jitter_transfer jitter_reset
} message]} {
    fail "noise: $message"
}
dict set parameters jitter_transfer $jitter_transfer
dict set parameters jitter_reset $jitter_reset
progress [format "switched currents %.4f and %.4f uA in the timing run" [expr {1e6 * $source}] [expr {1e6 * $sink}]]

# Write the parameter file
set commit unknown
catch {set commit [exec git -C $root rev-parse --short HEAD]}
set params [file join $folder model.params]
modelbench::write_params $params [list \
    "benches/model/run.tcl, signoff sim signoff/cesta_cap.toml model --corner $corner, commit $commit" \
    "block runs at $corner on the extracted core, SI units" \
    "jitter_transfer and jitter_reset are estimates from ngspice .noise at 8 pF, rms seconds a half-period"] $parameters
progress "parameters in $params"

# Run the whole converter at 8 pF with the sensor selected from the start
progress [format "whole circuit at 8 pF to %.1f us" [expr {1e6 * $tstop}]]
write_deck period "whole converter at 8 pF" [dict create c_sensor $sensor tstop $tstop] \
    [list [file join $root cells cesta_top.spice] [file join $root benches include harness.sp] \
        [file join $root benches include enabled.sp]]
simulate period
if {[catch {
    set table [wave::read_table [file join $folder period.txt]]
    set rises [wave::crossings [wave::column $table time] [wave::column $table osc] [expr {$vdd / 2.0}] rise]
    lassign [modelbench::settled_period $rises $startup $skip $count] transistor complete transistor_drift
} message]} {
    fail "period: $message"
}

# Run the model in Icarus with the same sensor and no jitter, as ngspice's devices are silent in a transient
progress "model in Icarus"
set vvp [file join $folder model.vvp]
if {[catch {exec iverilog -g2012 -s cesta_model_period_tb -o $vvp [file join $root cells cesta_model.sv] [file join $here period_tb.sv]} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $vvp +cesta_params=$params +c_sensor_pf=[expr {1e12 * $sensor}] +periods=[expr {$skip + $count + 2}] +cesta_jitter=0 > [file join $folder model.log]} message]} {
    fail "vvp: $message"
}
if {[catch {
    set edges {}
    set handle [open [file join $folder model.log] r]
    while {[gets $handle line] >= 0} {
        if {[regexp {^osc_rise_s = (\S+)$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "garbled edge time $value"
            }
            lappend edges $value
        }
    }
    close $handle
    lassign [modelbench::settled_period $edges 0.0 $skip $count] model
} message]} {
    fail "model: $message"
}

# Print the parameters and the comparison
dict for {name value} $parameters {
    switch -glob -- $name {
        jitter_* {puts [format "%s_estimate_ps = %.2f" $name [expr {1e12 * $value}]]}
        i_* {puts [format "%s_ua = %.5f" $name [expr {1e6 * $value}]]}
        c_* {puts [format "%s_pf = %.5f" $name [expr {1e12 * $value}]]}
        t_* {puts [format "%s_ns = %.4f" $name [expr {1e9 * $value}]]}
        lag_* {puts [format "%s_mv = %.4f" $name [expr {1e3 * $value}]]}
        default {puts [format "%s = %.6f" $name $value]}
    }
}
puts [format "periods_after_startup = %d" $complete]
puts [format "transistor_settling_drift_ns = %.4f" [expr {1e9 * $transistor_drift}]]
puts [format "transistor_period_ns = %.4f" [expr {1e9 * $transistor}]]
puts [format "model_period_ns = %.4f" [expr {1e9 * $model}]]
puts [format "period_error_pct = %.4f" [expr {100.0 * ($model - $transistor) / $transistor}]]
