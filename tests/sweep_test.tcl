# Tests of the sensor sweep scripts

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
source [file join $root benches post sweep.tcl]
source [file join $root benches post sweep_record.tcl]
source [file join $root tests cases make_waves.tcl]

# Run the post script on a wave and a value file, return its exit status and figures
proc run_post {bench wave caps} {
    set folder [file join $::work post $bench[incr ::runs]]
    file mkdir $folder
    file copy -force $wave [file join $folder wave.txt]
    set handle [open [file join $folder caps.txt] w]
    puts $handle $caps
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::root benches post sweep.tcl] $bench 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

# Lay out a run folder from case files
proc run_folder {name files} {
    set folder [file join $::work runs spec sweep_convert $name]
    file mkdir $folder
    foreach {case target} $files {
        file copy -force [file join $::root tests cases $case] [file join $folder $target]
    }
    return $folder
}

set work [file join $root build tests sweep]
file delete -force $work
file mkdir $work
set runs 0
set env(SIGNOFF_VDD) 1.2

# Write the waves: offset 100 ns, reference 300 ns, sensor 400 ns or a stopped sensor phase
write_wave [file join $work convert.txt] 1.2 {
    {000 100e-9 8 30e-9 2e-9}
    {010 300e-9 8 50e-9 3e-9}
    {100 400e-9 8 60e-9 4e-9}
}
write_wave [file join $work lambda.txt] 1.2 {
    {000 100e-9 8 30e-9 0}
    {010 300e-9 8 30e-9 0}
    {100 200e-9 8 30e-9 0}
    {110 390e-9 8 30e-9 0}
}
write_wave [file join $work stopped.txt] 1.2 {
    {000 100e-9 8 30e-9 0}
    {010 300e-9 8 30e-9 0}
    {100 400e-9 2 0 0}
    {100 3000e-9 1 0 0}
}

puts "sweep: known answers"
check convert_reading_and_error {
    lassign [run_post convert [file join $work convert.txt] "reference_pf = 8.0\nsensor_nominal_pf = 10.0"] status figures output
    expect_equal $status 0
    expect_near [dict get $figures sensor_pf] 12.0 0.001
    expect_near [dict get $figures error_pct] 20.0 0.01
    expect_near [dict get $figures error_pf] 2.0 0.001
    expect_near [dict get $figures period_offset_ns] 100.0 0.01
    expect_near [dict get $figures period_reference_ns] 300.0 0.01
    expect_near [dict get $figures period_sensor_ns] 400.0 0.01
    expect_equal [dict get $figures osc_stopped_phases] 0
}
check reading_below_nominal {
    lassign [run_post convert [file join $work convert.txt] "reference_pf = 8.0\nsensor_nominal_pf = 15.0"] status figures output
    expect_near [dict get $figures error_pct] -20.0 0.01
    expect_near [dict get $figures error_pf] -3.0 0.001
}
check lambda_sign {
    # (300 + 200 - 2 x 100) / (390 - 100) - 1 = +3.448%
    lassign [run_post lambda [file join $work lambda.txt] "reference_pf = 8.0\nsensor_nominal_pf = 4.0"] status figures output
    expect_equal $status 0
    expect_near [dict get $figures lambda_pct] 3.44828 0.001
    expect_near [dict get $figures sensor_pf] 4.0 0.001
    expect_near [dict get $figures period_joined_ns] 390.0 0.01
}
check open_sensor_has_no_percentage {
    lassign [run_post open [file join $work convert.txt] "reference_pf = 8.0\nsensor_nominal_pf = 0"] status figures output
    expect_equal $status 0
    expect_near [dict get $figures error_pf] 12.0 0.001
    if {[dict exists $figures error_pct]} {
        error "an error in percent of zero: $output"
    }
}
check stopped_sensor_phase {
    # the sensor phase starts at 3.38 us; its last edge falls 20 ns into the long period at 4.18 us
    lassign [run_post short [file join $work stopped.txt] "reference_pf = 8.0\nsensor_nominal_pf = 0"] status figures output
    expect_equal $status 0
    expect_equal [dict get $figures osc_stopped_phases] 1
    expect_near [dict get $figures last_osc_edge_us_sensor] 4.20 0.002
    if {[dict exists $figures last_osc_edge_us_reference]} {
        error "a running phase counted as stopped: $output"
    }
}
check stop_limit_from_longest_period_both_orders {
    set short [dict create period 1e-7]
    set long [dict create period 4e-7]
    set none [dict create period {}]
    expect_near [sweep::longest_period [dict create offset $short sensor $long reference $none]] 4e-7 1e-15
    expect_near [sweep::longest_period [dict create offset $long sensor $short reference $none]] 4e-7 1e-15
    expect_error {sweep::longest_period [dict create offset $none]} "no phase has a measured period"
}

puts "sweep: stop records"
check spice_numbers {
    expect_near [sweep_record::number 4.7u] 4.7e-6 1e-15
    expect_near [sweep_record::number 200p] 2e-10 1e-20
    expect_near [sweep_record::number 1meg] 1e6 1e-6
    expect_near [sweep_record::number 5.6pF] 5.6e-12 1e-21
    expect_near [sweep_record::number 7.4829e-07] 7.4829e-7 1e-16
    expect_error {sweep_record::number abc} "not a number*"
}
check schedule_phases {
    set schedule [sweep_record::schedule [file join $root tests cases sweep_deck.sp]]
    expect_equal [sweep_record::phase_at $schedule 1e-6] offset
    expect_equal [sweep_record::phase_at $schedule 9.3e-6] reference
    expect_equal [sweep_record::phase_at $schedule 9.5e-6] sensor
    # the last c_sensor (5.6 pF) puts the joined phase at 13.499 us; the first would give 14.52 us
    expect_equal [sweep_record::phase_at $schedule 13.4e-6] sensor
    expect_equal [sweep_record::phase_at $schedule 13.6e-6] joined
}
check stop_time_and_node {
    set handle [open [file join $root tests cases sweep_stop.log]]
    set text [read $handle]
    close $handle
    lassign [sweep_record::stop $text] time node
    expect_near $time 1.25e-5 1e-15
    expect_equal $node xdut.xph.pb
    expect_equal [sweep_record::stop "No. of Data Rows : 6919"] ""
}
check record_tables {
    set stopped [run_folder tt_stopped {sweep_stop.log run.log sweep_deck.sp run.sp}]
    set osc [run_folder tt_osc {sweep_osc_stopped.log post.log}]
    set reading [run_folder tt_reading {sweep_reading.log post.log}]
    set empty [run_folder tt_empty {}]
    set tables [sweep_record::tables [list $stopped $osc $reading $empty]]
    foreach pattern {
        "*| convert tt_stopped | 12.5000 | xdut.xph.pb | sensor |*"
        "*| convert tt_osc | sensor | 9.8125 |*"
        "*| convert tt_reading | 2.98000 | -0.6667 | -0.02000 | 330.1000 |  | 420.3000 |  |  | completed |*"
        "*| convert tt_empty |*| failed: no figures |*"
        "*simulator stop at 12.5000 us in the sensor phase*"
    } {
        if {![string match $pattern $tables]} {
            error "no line matches $pattern in\n$tables"
        }
    }
}
check record_counts_runs {
    expect_equal [llength [sweep_record::runs $work]] 4
}

puts "sweep: bad inputs"
check shorted_pins_need_a_stop {
    lassign [run_post short [file join $work convert.txt] "reference_pf = 8.0\nsensor_nominal_pf = 0"] status figures output
    expect_equal $status 1
    if {![string match "*kept running*" $output]} {
        error "output: $output"
    }
}
check missing_nominal_fails {
    lassign [run_post convert [file join $work convert.txt] "reference_pf = 8.0"] status figures output
    expect_equal $status 1
}
check missing_wave_fails {
    set folder [file join $work post none]
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
    expect_error {exec tclsh [file join $root benches post sweep.tcl] convert} "*no waveform file*"
}
check missing_select_fails {
    expect_error {sweep_record::schedule [file join $root tests cases sweep_deck_no_select.sp]} "*no source on sel_ref_src*"
}
check unknown_parameter_fails {
    expect_error {sweep_record::schedule [file join $root tests cases sweep_deck_garbled.sp]} "*unknown parameter t_late*"
}
check stopped_run_without_deck_fails {
    set folder [run_folder tt_nodeck {sweep_stop.log run.log}]
    expect_error {sweep_record::tables [list $folder]} "no deck*"
}

puts "$passed passed, $failed failed"
foreach miss $misses {
    puts "miss: $miss"
}
