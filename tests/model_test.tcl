# Tests of the model bench measurements and the model

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
source [file join $root benches model measure.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests model]
source [file join $root benches model records.tcl]
file delete -force $work
file mkdir $work

# Run the model on a parameter file and return its rising edges
proc model_edges {params select periods {extra {}}} {
    set vvp [file join $::work model.vvp]
    if {![file exists $vvp]} {
        exec iverilog -g2012 -s cesta_model_period_tb -o $vvp \
            [file join $::root cells cesta_model.sv] [file join $::root benches model period_tb.sv]
    }
    set output [exec vvp -n $vvp +cesta_params=$params +c_sensor_pf=8 +select=$select +periods=$periods {*}$extra]
    set edges {}
    foreach line [split $output \n] {
        if {[regexp {^osc_rise_s = (\S+)$} $line -> value]} {
            lappend edges $value
        }
    }
    return $edges
}

puts "model: deck figures"
check figures_known {
    set figures [modelbench::figures [file join $cases model_log.txt] {i_ref i_snk v_cm}]
    expect_near [dict get $figures i_ref] 1.94489e-5 1e-11
    expect_near [dict get $figures v_cm] 0.499398 1e-9
}
check figures_missing_fail {
    expect_error {modelbench::figures [file join $cases model_log.txt] {i_ref c_int}} "*no figure c_int"
}
check figures_garbled_fail {
    expect_error {modelbench::figures [file join $cases model_log_garbled.txt] {i_ref i_snk}} "*i_snk is no number*"
}
check figures_no_log_fail {
    expect_error {modelbench::figures [file join $work absent.log] {i_ref}} "no log*"
}

puts "model: charge and steering"
check split_charge_known {
    # +2 from 0 to 1, a ramp through zero at 1.5, -1 from 2 to 3
    lassign [modelbench::split_charge {0 1 2 3} {2 2 -2 -2} 0 3] positive negative
    expect_near $positive 2.5 1e-12
    expect_near $negative -2.5 1e-12
    lassign [modelbench::split_charge {0 1 2 3} {2 2 -2 -2} 0.5 2.5] positive negative
    expect_near $positive 1.5 1e-12
    expect_near $negative -1.5 1e-12
}
check split_charge_outside_fails {
    expect_error {modelbench::split_charge {0 1 2} {1 1 1} 0 3} "*outside the waveform"
    expect_error {modelbench::split_charge {0 1 2} {1 1 1} 1 1} "empty interval*"
}

# Sink of 10 until edge + off, nothing, source of 20 from edge + on (times in ns, step 0.01)
proc steering_wave {edge off on first second} {
    set times {}
    set values {}
    for {set index 0} {$index <= 10000} {incr index} {
        set time [expr {$index * 0.01}]
        if {$time <= $edge + $off} {
            set value $first
        } elseif {$time >= $edge + $on} {
            set value $second
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}
check steering_rise_known {
    lassign [steering_wave 50.0 1.2 2.5 -10.0 20.0] times values
    lassign [modelbench::steering $times $values 50.0 rise 20.0 40.0 20.0 10.0] off on
    expect_near $off 1.2 0.02
    expect_near $on 2.5 0.02
}
check steering_fall_known {
    lassign [steering_wave 50.0 0.6 3.5 20.0 -10.0] times values
    lassign [modelbench::steering $times $values 50.0 fall 20.0 40.0 20.0 10.0] off on
    expect_near $off 0.6 0.02
    expect_near $on 3.5 0.02
}
check steering_swapped_edge_differs {
    # reading a rising edge as a falling one must not give the same delays
    lassign [steering_wave 50.0 1.2 2.5 -10.0 20.0] times values
    lassign [modelbench::steering $times $values 50.0 fall 20.0 40.0 20.0 10.0] off on
    if {abs($off - 1.2) < 0.5 && abs($on - 2.5) < 0.5} {
        error "swapped edge gave $off and $on"
    }
}
check steering_bad_currents_fail {
    expect_error {modelbench::steering {0 1} {0 0} 0.5 rise 0.1 0.1 0 10} "*positive source and sink*"
    expect_error {modelbench::steering {0 1} {0 0} 0.5 sideways 0.1 0.1 20 10} "unknown edge direction*"
}

puts "model: periods"
check settled_period_known {
    # two slow start-up periods, then 100, 100 settling and 10, 10, 10, 10 measured
    set edges {0 300 600 700 800 810 820 830 840}
    lassign [modelbench::settled_period $edges 550 2 4] period complete drift
    expect_near $period 10.0 1e-9
    expect_near $drift 90.0 1e-9
    if {$complete != 6} {
        error "complete $complete"
    }
}
check settled_period_ignores_startup {
    set edges {0 10 20 30 40 500 510 520 530}
    expect_error {modelbench::settled_period $edges 100 2 4} "*fewer than 6"
}

puts "model: noise"
# Log grid from 1 Hz to a top frequency, 200 points a decade, with a flat density
proc flat_spectrum {top density} {
    set frequencies {}
    set densities {}
    for {set index 0} {$index <= int(200 * log10($top))} {incr index} {
        lappend frequencies [expr {10.0 ** ($index / 200.0)}]
        lappend densities $density
    }
    return [list $frequencies $densities]
}
check charge_noise_white_known {
    # white current noise integrated over T has a variance of S T / 2
    lassign [flat_spectrum 1e11 1e-12] frequencies densities
    expect_near [modelbench::interval_noise $frequencies $densities 1e-6 charge] 7.071e-16 1.5e-17
    expect_near [modelbench::interval_noise $frequencies $densities 4e-6 charge] 1.414e-15 3e-17
}
check difference_noise_band_known {
    # a flat band B changes across a long interval with a variance of 2 S B
    lassign [flat_spectrum 1e9 1e-9] frequencies densities
    expect_near [modelbench::interval_noise $frequencies $densities 1e-6 difference] 4.472e-5 1e-6
    expect_error {modelbench::interval_noise $frequencies $densities 1e-6 sideways} "unknown noise kind*"
}
check input_noise_divides_by_gain {
    lassign [flat_spectrum 1e9 1e-8] frequencies densities
    set gains [lmap frequency $frequencies {expr {$frequency < 1e6 ? 10.0 : 1.0}}]
    lassign [modelbench::input_noise $frequencies $densities $frequencies $gains 1e-3] noise corner
    expect_near $corner 1e6 2e4
    expect_near $noise [expr {sqrt(2e-18 * 1e6 * 3.141592653589793 / 2)}] 5e-8
    expect_error {modelbench::input_noise $frequencies $densities $frequencies [lmap f $frequencies {expr 10.0}] 1e-3} "*never falls*"
}
check spectrum_garbled_fails {
    expect_error {modelbench::read_spectrum [file join $cases model_spectrum_garbled.txt]} "*garbled line*"
    expect_error {modelbench::read_spectrum [file join $cases model_log.txt]} "*not a noise spectrum*"
}

puts "model: parameter files"
check params_round_trip {
    set path [file join $work round.params]
    modelbench::write_params $path {"written by the test"} [dict create i_ref 1.9449e-5 lag_reset -4.27e-3]
    set back [modelbench::read_params $path]
    expect_near [dict get $back i_ref] 1.9449e-5 1e-10
    expect_near [dict get $back lag_reset] -4.27e-3 1e-9
}
check params_garbled_fail {
    expect_error {modelbench::read_params [file join $cases model_garbled.params]} "*not a name and a number*"
}
check params_missing_file_fails {
    expect_error {modelbench::read_params [file join $work absent.params]} "no parameter file*"
}

puts "model: model in Icarus"
check model_period_known {
    # 200 ns of sensor charge plus 252 ns of offset
    set edges [model_edges [file join $cases model_known.params] 100 4]
    lassign [modelbench::settled_period $edges 0 1 3] period
    expect_near $period 452e-9 1e-13
}
check model_offset_and_test_known {
    lassign [modelbench::settled_period [model_edges [file join $cases model_known.params] 000 4] 0 1 3] offset
    expect_near $offset 252e-9 1e-13
    lassign [modelbench::settled_period [model_edges [file join $cases model_known.params] 001 4] 0 1 3] test
    expect_near $test 352e-9 1e-13
}
check model_transfer_is_high_time {
    # OSC is high for the 284 ns transfer and low for the 168 ns reset
    set vvp [file join $work model.vvp]
    set tb [file join $work high_tb.sv]
    set handle [open $tb w]
    puts $handle {`timescale 1ps/1fs
module high_tb;
  wire osc;
  real rise;
  cesta_model dut (.en(1'b1), .sel_sns(1'b1), .sel_sns2(1'b0), .sel_ref(1'b0), .sel_tst(1'b0), .osc(osc));
  always @(posedge osc) rise = $realtime;
  always @(negedge osc) if (rise > 0) begin $display("high_s = %.12e", ($realtime - rise) * 1e-12); $finish; end
endmodule}
    close $handle
    exec iverilog -g2012 -s high_tb -o [file join $work high.vvp] [file join $::root cells cesta_model.sv] $tb
    set output [exec vvp -n [file join $work high.vvp] +cesta_params=[file join $cases model_known.params] +c_sensor_pf=8]
    if {![regexp {high_s = (\S+)} $output -> high]} {
        error "no high time in: $output"
    }
    expect_near $high 284e-9 1e-13
}
check model_jitter_spread_known {
    # 1 ns rms on every transfer and none on the reset spreads the periods by 1 ns
    set edges [model_edges [file join $cases model_jitter.params] 100 400]
    set periods {}
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        lappend periods [expr {$second - $first}]
    }
    lassign [records::statistics $periods] mean deviation
    expect_near $mean 452e-9 0.2e-9
    expect_near $deviation 1e-9 0.15e-9
    lassign [modelbench::settled_period [model_edges [file join $cases model_jitter.params] 100 4 +cesta_jitter=0] 0 1 3] period
    expect_near $period 452e-9 1e-13
}
check model_missing_parameter_fails {
    expect_error {model_edges [file join $cases model_missing.params] 100 2} "*lacks parameters*"
}
check model_garbled_parameter_fails {
    expect_error {model_edges [file join $cases model_garbled.params] 100 2} "*not a name and a number*"
}

puts "model: wake-up and single-shot frames"
# Run single-shot frames of the records testbench and return their rows
proc noise_frames {params periods frames extra} {
    set vvp [file join $::work records.vvp]
    if {![file exists $vvp]} {
        exec iverilog -g2012 -s cesta_model_records_tb -o $vvp \
            [file join $::root cells cesta_model.sv] [file join $::root benches model records_tb.sv]
    }
    return [records::parse [split [exec vvp -n $vvp +cesta_params=$params +mode=noise +counted=$periods \
        +frames=$frames {*}$extra] \n] noise]
}
check wake_default_is_one_reset {
    # without t_wake the first edge comes one 168 ns reset after en
    foreach row [noise_frames [file join $cases model_known.params] 32 2 {+c_sensor_pf=8 +cesta_jitter=0}] {
        expect_near [dict get $row wake_s] 168e-9 1e-15
    }
}
check wake_from_file_known {
    # t_wake of 3 us puts the first edge 3 us after en, in every frame
    foreach row [noise_frames [file join $cases model_wake.params] 32 2 {+c_sensor_pf=8 +cesta_jitter=0}] {
        expect_near [dict get $row wake_s] 3e-6 1e-15
    }
}
check frame_counts_quantized_known {
    # 32 periods of 252, 452, 352 and 452 ns are 806.4, 1446.4, 1126.4 and 1446.4 clock cycles
    set rows [noise_frames [file join $cases model_known.params] 32 20 {+c_sensor_pf=8 +cesta_jitter=0 +frame_seed=3}]
    expect_equal [llength $rows] 20
    set seen {}
    foreach row $rows {
        foreach {name low} {offset 806 reference 1446 test 1126 sensor 1446} {
            set count [dict get $row $name]
            if {$count != $low && $count != $low + 1} {
                error "$name count $count, expected $low or [expr {$low + 1}]"
            }
            dict set seen $name $count 1
        }
    }
    # the random start phase must give both counts of the offset phase
    if {[dict size [dict get $seen offset]] != 2} {
        error "offset counts [dict keys [dict get $seen offset]] only"
    }
}
check frame_run_time_known {
    # 41 offset, 35 reference, 35 test and 34 sensor periods, then 20 to 30 ns to the synchronised edge
    set rows [noise_frames [file join $cases model_known.params] 32 4 {+c_sensor_pf=8 +cesta_jitter=0}]
    foreach row $rows {
        set run [dict get $row run_s]
        if {$run < 53860e-9 - 1e-15 || $run > 53870e-9 + 1e-15} {
            error "run time $run, expected 53.86 to 53.87 us"
        }
    }
}
check frame_noise_needs_sensor {
    expect_error {noise_frames [file join $cases model_known.params] 32 1 {}} "*needs +c_sensor_pf*"
}
check noise_record_bad_params_fail {
    set vvp [file join $::work records.vvp]
    expect_error {records::noise $vvp [file join $cases model_garbled.params] {32} {8} 2} "*not a name and a number*"
    expect_error {records::noise $vvp [file join $cases model_missing.params] {32} {8} 2} "*lacks parameters*"
}

puts "model: records"
check reading_known {
    # counts of 1000, 3000 and 2000 read half the reference
    lassign [records::reading 1000 3000 2000 8.0 4.0] ratio value error
    expect_near $ratio 0.5 1e-12
    expect_near $value 4.0 1e-12
    expect_near $error 0.0 1e-9
    lassign [records::reading 1000 3000 2010 8.0 4.0] ratio value error
    expect_near $error 1.0 1e-9
}
check reading_swapped_phases_differ {
    # reference and sensor swapped must not read the same
    lassign [records::reading 1000 2000 3000 8.0 4.0] ratio value error
    expect_near $ratio 2.0 1e-12
}
check reading_flat_reference_fails {
    expect_error {records::reading 1000 1000 2000 8.0 4.0} "*equals the offset*"
}
check statistics_known {
    lassign [records::statistics {2 4 4 4 5 5 7 9}] mean deviation least largest
    expect_near $mean 5.0 1e-12
    expect_near $deviation [expr {sqrt(32.0 / 7.0)}] 1e-12
    if {$least != 2 || $largest != 9} {
        error "range $least to $largest"
    }
    lassign [records::statistics {9 7 5 5 4 4 4 2}] mean deviation least largest
    if {$least != 2 || $largest != 9} {
        error "reversed range $least to $largest"
    }
    expect_error {records::statistics {3}} "*two values or more"
}
check parse_known_and_garbled {
    set rows [records::parse {"sweep c_pf = 1.50 phase = offset count = 3891" "other line"} sweep]
    if {[llength $rows] != 1 || [dict get [lindex $rows 0] count] != 3891 || [dict get [lindex $rows 0] phase] ne "offset"} {
        error "parsed $rows"
    }
    expect_error {records::parse {"sweep c_pf = 1.50 phase offset"} sweep} "garbled sweep line*"
    expect_error {records::parse {"nothing here"} sweep} "no sweep lines*"
}
check agreement_reads_run_and_failure {
    set folder [file join $work agreement]
    file mkdir $folder
    set handle [open [file join $folder tt.log] w]
    puts $handle "model tt: vdd=1.2, transistor_period_ns=512.45, model_period_ns=512.22, period_error_pct=-0.0446"
    close $handle
    set handle [open [file join $folder ss_cold.log] w]
    puts $handle "model ss_cold: the command of bench model exited with 1: model: period: 5 periods after 1.5e-06 s, fewer than 6; see x"
    close $handle
    set lines [records::agreement {tt ss_cold ff_hot} $folder]
    if {[lindex $lines 0] ne "| tt | 512.45 | 512.22 | -0.045 | met |"} {
        error "tt row [lindex $lines 0]"
    }
    if {![string match "| ss_cold | no value | no value | no value | model: period: 5 periods*" [lindex $lines 1]]} {
        error "ss_cold row [lindex $lines 1]"
    }
    if {[lindex $lines 2] ne "| ff_hot | no value | no value | no value | no run |"} {
        error "ff_hot row [lindex $lines 2]"
    }
}

puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
