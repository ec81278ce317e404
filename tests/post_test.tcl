# Tests of the bench measurement scripts

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
source [file join $root benches post periods.tcl]
source [file join $root benches post powerdown.tcl]
source [file join $root benches post single.tcl]
source [file join $root tests cases make_waves.tcl]

# Run the report and return its figures as a dict
proc report_figures {bench folder} {
    set handle [open |[list tclsh [file join $::root benches post periods.tcl] $bench] r]
    set output [read $handle]
    if {[catch {close $handle} message]} {
        error "post script failed: $message"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Lay out a run folder from a wave table and a value file, then report it
proc run_case {bench wave caps} {
    set folder [file join $::work $bench]
    file mkdir $folder
    file copy -force $wave [file join $folder wave.txt]
    file copy -force $caps [file join $folder caps.txt]
    set ::env(SIGNOFF_DIR) $folder
    return [report_figures $bench $folder]
}

# Lay out a supply run folder, with supply.txt left out when supply is empty
proc run_supply_case {wave supply caps} {
    set folder [file join $::work supply]
    file delete -force $folder
    file mkdir $folder
    file copy $wave [file join $folder wave.txt]
    file copy $caps [file join $folder caps.txt]
    if {$supply ne ""} {
        file copy $supply [file join $folder supply.txt]
    }
    set ::env(SIGNOFF_DIR) $folder
    return [report_figures fullscale $folder]
}

set work [file join $root build tests post]
file delete -force $work
write_cases $work
set env(SIGNOFF_VDD) 1.2

puts "post: known answers"
check convert_reading {
    set figures [run_case convert [file join $work convert.txt] [file join $root tests cases caps_8p.txt]]
    expect_near [dict get $figures sensor_pf] 12.0 0.001
    expect_near [dict get $figures ratio] 1.5 1e-5
    expect_near [dict get $figures period_offset_ns] 100.0 0.01
    expect_near [dict get $figures period_reference_ns] 300.0 0.01
    expect_near [dict get $figures error_pct] 0.0 0.01
}
check startup_fifth_edge {
    set figures [run_case startup [file join $work convert.txt] [file join $root tests cases caps_8p.txt]]
    # the table starts high, so the edges are at 129.5, 259.5, 389.5, 489.5 and 589.5 ns
    expect_near [dict get $figures start_us] 0.5895 1e-4
}
check supply_sensitivity {
    set figures [run_supply_case [file join $work supply_wave.txt] [file join $work supply.txt] [file join $root tests cases caps_8p.txt]]
    expect_near [dict get $figures sensor_pf] 12.0 0.001
    expect_near [dict get $figures stepped_pf] 12.16 0.001
    expect_near [dict get $figures supply_step_pct] 2.0 0.001
    expect_near [dict get $figures sensitivity] 0.66667 0.001
    expect_near [dict get $figures stability_pct] 0.15 0.001
    expect_near [dict get $figures stability_mv] 1.8 0.01
    expect_near [dict get $figures drift_ns_stepped] 0.0 0.01
}
check ratio_phase_order {
    set table [wave::read_table [file join $work convert.txt]]
    set phases [periods::measure $table 1.2]
    expect_near [periods::ratio $phases sensor] 1.5 1e-5
    expect_near [expr {[periods::ratio $phases reference]}] 1.0 1e-9
}
check rising_edges_only {
    set times {0 1 2 3 4 5 6}
    set values {0 1 1 0 0 1 0}
    set rises [wave::crossings $times $values 0.5 rise]
    set falls [wave::crossings $times $values 0.5 fall]
    expect_near [lindex $rises 0] 0.5 1e-9
    expect_near [lindex $rises 1] 4.5 1e-9
    expect_near [lindex $falls 0] 2.5 1e-9
    if {[llength $rises] != 2 || [llength $falls] != 2} {
        error "edge counts $rises / $falls"
    }
}
check mean_period_takes_last_four {
    lassign [wave::mean_period {0 30 60 70 80 90 100 110} 2 4] period complete
    expect_near $period 10.0 1e-9
    if {$complete != 5} {
        error "complete $complete"
    }
    lassign [wave::mean_period {0 40 60 80 100 120 150} 2 4] period complete
    expect_near $period 22.5 1e-9
}
check mean_period_needs_settling {
    lassign [wave::mean_period {0 10 20 30 40 50 60} 2 4] period complete
    expect_near $period 10.0 1e-9
    lassign [wave::mean_period {0 10 20 30 40 50} 2 4] period complete
    if {$period ne "" || $complete != 3} {
        error "five periods gave '$period' with $complete after settling"
    }
}
check largest_distance_both_orders {
    expect_near [wave::max_distance {0 1 2} {0.9 0.5 0.6} {0.5 0.5 0.5} 0 2] 0.4 1e-9
    expect_near [wave::max_distance {0 1 2} {0.6 0.5 0.1} {0.5 0.5 0.5} 0 2] 0.4 1e-9
}
check edge_count_range_both_orders {
    lassign [wave::count_range {1 2 11 12 13 14 21 22} {0 10 20 30}] fewest most
    if {$fewest != 2 || $most != 4} {
        error "chatter last: $fewest $most"
    }
    lassign [wave::count_range {1 2 3 4 11 12 21 22} {0 10 20 30}] fewest most
    if {$fewest != 2 || $most != 4} {
        error "chatter first: $fewest $most"
    }
}
check slope_known_and_signed {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    expect_near [wave::slope_before $times {0.5 0.49 0.47 0.44 0.40} 4e-9 2e-9] -3.5e7 1
    expect_near [wave::slope_before $times {0.40 0.44 0.47 0.49 0.5} 4e-9 2e-9] 1.5e7 1
    expect_error {wave::slope_before $times {0 0 0 0 0} 1e-9 2e-9} "*outside the waveform*"
}
check time_above_known {
    # high from 2.5 to 6.5, of which 4 to 6.5 lies in the second window
    set times {0 1 2 3 4 5 6 7 8}
    set values {0 0 0 1 1 1 1 0 0}
    expect_near [wave::time_above $times $values 0.5 0 8] 4.0 1e-9
    expect_near [wave::time_above $times $values 0.5 4 8] 2.5 1e-9
    expect_near [wave::time_above $times [lmap v $values {expr {1 - $v}}] 0.5 0 8] 4.0 1e-9
    expect_error {wave::time_above $times $values 0.5 3 3} "empty interval*"
}
check average_known {
    expect_near [wave::average {0 1 2 3 4} {0 2 2 2 0} 0 4] 1.5 1e-9
}

puts "post: run records"
source [file join $root benches post record.tcl]
check record_reads_figures_and_stops {
    set good [file join $work record good]
    set stopped [file join $work record stopped]
    file mkdir $good $stopped
    set handle [open [file join $good post.log] w]
    puts $handle "error_16p_pct = -0.25\nperiod_us = 0.7"
    close $handle
    set handle [open [file join $stopped run.log] w]
    puts $handle "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 6e-22: trouble with node \"x\""
    close $handle
    set table [record::table {error_16p_pct period_us} [list $good $stopped [file join $work record absent]]]
    if {![string match "*| good | -0.25 | 0.7 |  |*" $table]} {
        error "figures not recorded: $table"
    }
    if {![string match "*| stopped | no value | no value | Timestep too small; time = 1e-06*" $table]} {
        error "stopped run not recorded: $table"
    }
    if {![string match "*| absent | no value | no value | no run folder |*" $table]} {
        error "missing run not recorded: $table"
    }
}

puts "post: bad inputs"
check too_few_periods_fail {
    set table [wave::read_table [file join $work shorter.txt]]
    set phases [periods::measure $table 1.2]
    expect_error {periods::period $phases sensor} "*had 1 complete periods after settling, fewer than 4"
}
check every_phase_needs_four_periods {
    # two complete periods fail the sensor phase, four serve the reference phase beside it
    set table [wave::read_table [file join $work short.txt]]
    set phases [periods::measure $table 1.2]
    expect_error {periods::period $phases sensor} "*had 2 complete periods after settling, fewer than 4"
    expect_near [periods::period $phases reference] 300e-9 1e-12
    set table [wave::read_table [file join $work convert.txt]]
    set phases [periods::measure $table 1.2]
    if {[dict get $phases sensor complete] != 4} {
        error "the known case should hold exactly four complete periods, not [dict get $phases sensor complete]"
    }
    expect_near [periods::period $phases sensor] 400e-9 1e-12
}
check garbled_value_fails {
    expect_error {wave::read_table [file join $root tests cases garbled_wave.txt]} "*no number*"
}
check missing_time_fails {
    expect_error {wave::read_table [file join $root tests cases no_time_wave.txt]} "*not a time table*"
}
check missing_file_fails {
    expect_error {wave::read_table [file join $work absent.txt]} "no waveform file*"
}
check garbled_caps_fail {
    expect_error {wave::read_values [file join $root tests cases caps_garbled.txt]} "*unreadable line*"
}
check missing_column_fails {
    set table [wave::read_table [file join $root tests cases no_osc_wave.txt]]
    expect_error {periods::measure $table 1.2} "*no column osc*"
}
check missing_phase_fails {
    set table [wave::read_table [file join $work convert.txt]]
    set phases [periods::measure $table 1.2]
    expect_error {periods::period $phases joined} "*no joined phase*"
}
check supply_without_step_fails {
    expect_error {run_supply_case [file join $work flat_wave.txt] [file join $work flat_supply.txt] [file join $root tests cases caps_8p.txt]} "*supply moved by 0.0000%*"
}
check supply_missing_file_fails {
    expect_error {run_supply_case [file join $work supply_wave.txt] "" [file join $root tests cases caps_8p.txt]} "*no waveform file*supply.txt*"
}
check supply_garbled_fails {
    expect_error {run_supply_case [file join $work supply_wave.txt] [file join $root tests cases supply_garbled.txt] [file join $root tests cases caps_8p.txt]} "*no number*"
}
check supply_step_column_missing_fails {
    expect_error {run_supply_case [file join $work supply_wave.txt] [file join $root tests cases supply_no_step.txt] [file join $root tests cases caps_8p.txt]} "*no column step*"
}
check supply_from_another_run_fails {
    expect_error {run_supply_case [file join $work supply_wave.txt] [file join $work flat_supply.txt] [file join $root tests cases caps_8p.txt]} "*samples, the waveform*"
}
check post_exits_nonzero {
    set folder [file join $work empty]
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
    expect_error {report_figures convert $folder} "*failed*"
}

puts "post: power-down"
proc powerdown_run {wave} {
    set folder [file join $::work powerdown_run]
    file delete -force $folder
    file mkdir $folder
    file copy -force $wave [file join $folder wave.txt]
    set ::env(SIGNOFF_DIR) $folder
    set handle [open |[list tclsh [file join $::root benches post powerdown.tcl]] r]
    set output [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
check powerdown_known {
    set figures [powerdown_run [file join $work powerdown.txt]]
    expect_near [dict get $figures idle_ua_transfer] 0.05 1e-4
    expect_near [dict get $figures idle_ua_reset] 0.08 1e-4
    expect_near [dict get $figures idle_ua] 0.08 1e-4
    expect_near [dict get $figures iref_ua_transfer] 19.99 1e-3
    expect_near [dict get $figures iref_ua_reset] 0.0 1e-3
    expect_near [dict get $figures pin_mv_transfer] 10.0 1e-3
    expect_near [dict get $figures osc_low_ns_transfer] 38.0 1.0
    expect_near [dict get $figures osc_low_ns_reset] 0.0 1e-9
    expect_near [dict get $figures wake_us_transfer] 0.9 0.002
    expect_near [dict get $figures wake_us_reset] 0.635 0.002
    expect_near [dict get $figures wake_us] 0.9 0.002
    expect_near [dict get $figures held_mv_vint_reset] 1.0 1e-6
    expect_near [dict get $figures held_mv_gate_transfer] 4.0 1e-6
    expect_equal [dict get $figures short_pulses] 0
    expect_equal [dict get $figures osc_edges_idle_transfer] 0
}
check powerdown_worst_both_orders {
    set figures [powerdown_run [file join $work powerdown_swapped.txt]]
    expect_near [dict get $figures idle_ua] 0.08 1e-4
    expect_near [dict get $figures idle_ua_transfer] 0.08 1e-4
    expect_near [dict get $figures wake_us] 0.835 0.002
    expect_near [dict get $figures wake_us_reset] 0.835 0.002
}
check powerdown_short_pulse_counted {
    set figures [powerdown_run [file join $work powerdown_swapped.txt]]
    expect_equal [dict get $figures short_pulses] 1
    expect_near [dict get $figures shortest_pulse_ns] 10.0 1.0
    expect_equal [dict get $figures osc_edges_idle_transfer] 2
}
check powerdown_wrong_phase_fails {
    set table [wave::read_table [file join $work powerdown_wrong_phase.txt]]
    set folder [file join $work powerdown_wrong]
    file mkdir $folder
    file copy -force [file join $work powerdown_wrong_phase.txt] [file join $folder wave.txt]
    expect_error {powerdown::report $folder 1.2} "*not in a transfer*"
}
check powerdown_missing_column_fails {
    set folder [file join $work powerdown_columns]
    file mkdir $folder
    file copy -force [file join $work convert.txt] [file join $folder wave.txt]
    expect_error {powerdown::report $folder 1.2} "*no column en*"
}
check powerdown_one_window_fails {
    set folder [file join $work powerdown_one]
    file mkdir $folder
    write_powerdown_wave [file join $folder wave.txt] 1.2 {{1.002e-6 4.0e-6 50e-9 0 4.5e-6}} 0
    expect_error {powerdown::report $folder 1.2} "*falls 1 times*"
}
check powerdown_missing_file_fails {
    set folder [file join $work powerdown_none]
    file mkdir $folder
    expect_error {powerdown::report $folder 1.2} "*no waveform file*"
}
check powerdown_post_exits_nonzero {
    set folder [file join $work powerdown_none]
    set env(SIGNOFF_DIR) $folder
    expect_error {exec tclsh [file join $root benches post powerdown.tcl]} "*powerdown:*"
}

puts "post: single frame"
set frame_known "status 20484\noffset 120\nreference 320\ntest 220\nsensor 420\n"
proc single_figures {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set handle [open |[list tclsh [file join $::root benches post single.tcl]] r]
    set output [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
check single_known {
    set folder [file join $work single_known]
    write_single_case $folder 60e-9 {{1e-6 9e-6}} $frame_known
    set figures [single_figures $folder]
    expect_equal [dict get $figures mode] 1
    expect_equal [dict get $figures nsel] 2
    expect_equal [dict get $figures timeouts] 4
    expect_near [dict get $figures m_test] 0.5 1e-6
    expect_near [dict get $figures sensor_pf] 12.0 1e-4
    expect_near [dict get $figures frame_us] 8.0 0.02
    expect_near [dict get $figures idle_ua] 0.06 1e-4
}
check single_missing_frame_fails {
    set folder [file join $work single_missing]
    write_single_case $folder 60e-9 {{1e-6 9e-6}} $frame_known
    file delete [file join $folder frame.txt]
    expect_error {single::report $folder 1.2} "*no received frame*"
}
check single_garbled_frame_fails {
    set folder [file join $work single_garbled]
    write_single_case $folder 60e-9 {{1e-6 9e-6}} "status 20484\noffset -12\n"
    expect_error {single::report $folder 1.2} "*not a field and a count*"
}
check single_missing_field_fails {
    set folder [file join $work single_field]
    write_single_case $folder 60e-9 {{1e-6 9e-6}} "status 0\noffset 1\nreference 3\ntest 2\n"
    expect_error {single::report $folder 1.2} "*no sensor*"
}
check single_two_frames_fail {
    set folder [file join $work single_two]
    write_single_case $folder 60e-9 {{1e-6 4e-6} {5e-6 9e-6}} $frame_known
    expect_error {single::report $folder 1.2} "*needs one frame*"
}
check single_post_exits_nonzero {
    set folder [file join $work single_missing]
    set env(SIGNOFF_DIR) $folder
    expect_error {exec tclsh [file join $root benches post single.tcl]} "*single:*"
}

puts "$passed passed, $failed failed"
foreach miss $misses {
    puts "miss: $miss"
}
