# Tests of the reading noise and power calculation

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
source [file join $root benches model power.tcl]

set cases [file join $root tests cases]

# 1 V, 100 uA active, 1 uA idle, 50 us wake-up and a 20 uA reference
set plain [dict create vdd 1.0 active_a 100e-6 idle_a 1e-6 wake_s 50e-6 reference_a 20e-6 placeholders {}]

# Cell of a power table row at a frame rate, empty when left out
proc table_cell {lines periods reference rate} {
    set column [expr {[lsearch -exact $power::table_rates $rate] + 3}]
    foreach line $lines {
        set fields [lmap field [split $line |] {string trim $field}]
        if {[lindex $fields 1] eq $periods && [lindex $fields 2] eq $reference} {
            return [lindex $fields $column]
        }
    }
    error "no row for N = $periods, reference $reference"
}

puts "power: noise statistics"
check reading_noise_known {
    # readings of 4.00, 4.04 and 3.96 pF spread by 40 fF
    set rows {}
    foreach sensor {2000 2010 1990} run {1e-4 2e-4 3e-4} {
        lappend rows [dict create offset 1000 reference 3000 sensor $sensor wake_s 1e-7 run_s $run]
    }
    lassign [records::reading_noise $rows 8.0] count mean deviation wake run
    expect_equal $count 3
    expect_near $mean 4.0 1e-9
    expect_near $deviation 40.0 1e-6
    expect_near $wake 1e-7 1e-15
    expect_near $run 2e-4 1e-12
}
check reading_noise_swapped_reference_differs {
    # offset and reference swapped read 3.98 pF, not 4.02 pF
    set rows {}
    foreach sensor {2000 2010} {
        lappend rows [dict create offset 3000 reference 1000 sensor $sensor wake_s 1e-7 run_s 1e-4]
    }
    lassign [records::reading_noise $rows 8.0] count mean
    expect_near $mean 3.98 1e-9
}
check reading_noise_missing_count_fails {
    set rows [list [dict create offset 1000 reference 3000 wake_s 1e-7 run_s 1e-4] \
        [dict create offset 1000 reference 3000 sensor 2000 wake_s 1e-7 run_s 1e-4]]
    expect_error {records::reading_noise $rows 8.0} "noise frame without sensor*"
}
check effective_bits_known {
    # an ideal 10-bit quantizer over 16 pF has 16000 / (1024 sqrt 12) fF rms
    expect_near [records::effective_bits 16000.0 [expr {16000.0 / (1024 * sqrt(12.0))}]] 10.0 1e-9
    expect_near [records::effective_bits 16000.0 [expr {2 * 16000.0 / (1024 * sqrt(12.0))}]] 9.0 1e-9
    expect_error {records::effective_bits 16000.0 0.0} "*positive*"
}

puts "power: energy and average power"
check frame_energy_known {
    lassign [power::frame_energy $plain 100e-6] converter total
    expect_near $converter 10e-9 1e-15
    expect_near $total 12e-9 1e-15
}
check step_energy_known {
    expect_near [power::step_energy 1024e-9 10.0] 1e-9 1e-15
    expect_error {power::step_energy 1e-9 0} "*positive*"
}
check average_known {
    # 1 ms active at 100 frames a second: 12 uW of frames and 0.9 uW idle, or 10 uW of frames and 20 uW of reference
    expect_near [power::average $plain 1e-3 100 switched] 12.9e-6 1e-12
    expect_near [power::average $plain 1e-3 100 on] 30.9e-6 1e-12
    expect_error {power::average $plain 1e-3 100 sideways} "unknown reference case*"
    expect_error {power::average $plain 1e-3 0 on} "*positive*"
}
check average_left_out {
    # a 1 ms frame fits 1000 frames a second but not 2000
    if {[power::average $plain 1e-3 1000 switched] eq ""} {
        error "1000 frames a second left out"
    }
    expect_equal [power::average $plain 1e-3 2000 switched] ""
    expect_equal [power::average $plain 1e-3 2000 on] ""
}
check longest_both_orders {
    expect_near [power::longest {1e-4 2e-4}] 2e-4 1e-15
    expect_near [power::longest {2e-4 1e-4}] 2e-4 1e-15
    expect_error {power::longest {}} "no frame times"
}
check active_time_known {
    expect_near [power::active_time 2.5e-6 2.5e-4] 2.525e-4 1e-15
    expect_error {power::active_time -1e-6 2.5e-4} "*negative*"
}

puts "power: inputs"
check settings_known {
    set settings [power::settings {-active_ua 262.5 -idle_ua 0.05 -wake_us 2.5 -vdd 1.2 -reference_ua 20 -placeholders idle,wake}]
    expect_near [dict get $settings active_a] 262.5e-6 1e-12
    expect_near [dict get $settings idle_a] 0.05e-6 1e-15
    expect_near [dict get $settings wake_s] 2.5e-6 1e-15
    expect_equal [dict get $settings placeholders] {idle wake}
    expect_equal [power::label $settings wake "wake-up 2.5 us"] "wake-up 2.5 us (placeholder)"
    expect_equal [power::label $settings active "active"] "active"
}
check settings_missing_and_garbled_fail {
    expect_error {power::settings {-active_ua 262.5 -wake_us 2.5 -vdd 1.2 -reference_ua 20}} "missing -idle_ua"
    expect_error {power::settings {-active_ua 262.5 -idle_ua O.05 -wake_us 2.5 -vdd 1.2 -reference_ua 20}} "-idle_ua must be a number*"
    expect_error {power::settings {-active_ua 262.5 -idle_ua 0.05 -wake_us -2.5 -vdd 1.2 -reference_ua 20}} "-wake_us must be a number*"
    expect_error {power::settings {-active_ua 262.5 -idle_ua 0.05 -wake_us 2.5 -vdd 1.2 -reference_ua 20 -placeholders idle,sleep}} "unknown placeholder sleep*"
}
check read_noise_known {
    set results [power::read_noise [file join $cases noise_known.txt]]
    expect_near [dict get [power::result $results 128 16] run_s] 2.5e-4 1e-15
    expect_near [dict get [power::result $results 1024 16] enob] 11.0 1e-12
}
check read_noise_garbled_and_missing_fail {
    expect_error {power::read_noise [file join $cases noise_garbled.txt]} "*run_s is no number*"
    expect_error {power::read_noise [file join $cases absent.txt]} "no noise results*"
    set results [power::read_noise [file join $cases noise_missing.txt]]
    expect_error {power::report $results $plain {8 16}} "no noise result at N = 128 and 16 pF"
}

puts "power: record"
check report_known {
    lassign [power::report [power::read_noise [file join $cases noise_known.txt]] $plain {8 16}] energy_lines power_lines points
    # N = 128 at 16 pF: 300 us active, 30 nJ alone, 36 nJ with the reference, 36 nJ / 1024 a step
    set row [lsearch -inline -glob $energy_lines "| 128 | 16 |*"]
    expect_equal $row "| 128 | 16 | 300.0 | 30.00 | 36.00 | 10.00 | 35.2 |"
    # at 1000 frames a second
    expect_near [table_cell $power_lines 128 switched 1000] 36.7 0.05
    expect_near [table_cell $power_lines 128 on 1000] 50.7 0.05
    expect_equal [table_cell $power_lines 128 switched 4000] ""
}
check report_takes_longer_frame_both_orders {
    # the 8 pF frame is the longer at N = 32 (130 us) and the 16 pF frame at N = 128 (300 us)
    lassign [power::report [power::read_noise [file join $cases noise_known.txt]] $plain {8 16}] energy_lines power_lines points
    expect_near [table_cell $power_lines 32 switched 1000] 16.5 0.05
    expect_near [table_cell $power_lines 32 on 1000] 33.9 0.05
    expect_near [table_cell $power_lines 128 switched 100] 4.57 0.01
}
check report_plot_points_stop_at_frame {
    # N = 1024 is active 2.05 ms, so its lines end below 488 frames a second
    lassign [power::report [power::read_noise [file join $cases noise_known.txt]] $plain {8 16}] energy_lines power_lines points
    set names [lmap entry $points {lindex $entry 0}]
    expect_equal [llength $names] 6
    set line [lindex [lsearch -inline -index 0 $points "N = 1024, left on"] 1]
    set rates [lmap {rate value} $line {set rate}]
    if {[tcl::mathfunc::max {*}$rates] > 488.0 || [tcl::mathfunc::max {*}$rates] < 390.0} {
        error "N = 1024 ends at [tcl::mathfunc::max {*}$rates] frames a second"
    }
}

check plot_garbled_and_empty_fail {
    set work [file join $root build tests power]
    file mkdir $work
    set script [file join $root benches model power_plot.tcl]
    expect_error {exec tclsh $script [file join $cases power_points_garbled.txt] [file join $work garbled.png] "title"} "*garbled line*"
    set empty [file join $work empty.txt]
    close [open $empty w]
    expect_error {exec tclsh $script $empty [file join $work empty.png] "title"} "*no points*"
}

puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
