# Synthetic bench waveforms with known answers

# Write one table: phases is a list of {code period count settle_extra high_growth}
# The first three periods of each phase are longer by settle_extra (the first edge of a
# phase lands just before its select change), and the high time of
# each period grows by high_growth, so a wrong skip or a falling-edge measure is caught.
# A fourth code bit is the supply step, written with the supply to supply_path.
proc write_wave {path vdd phases {supply_path ""} {step_pct 0}} {
    set handle [open $path w]
    puts $handle "time osc sel_sns sel_ref sel_tst cmp s3 x vint vcmc vrst vcm s coff bus sns_a ref_a tst_a isupply"
    set supply_handle ""
    if {$supply_path ne ""} {
        set supply_handle [open $supply_path w]
        puts $supply_handle "time step supply"
    }
    set time 0.0
    set low 0.0
    set high $vdd
    set step 1e-9
    foreach phase $phases {
        lassign $phase code period count settle_extra high_growth
        set bits [split [string range $code 0 2] ""]
        set raised [expr {[string length $code] > 3 && [string index $code 3]}]
        set levels {}
        foreach bit $bits {
            lappend levels [expr {$bit ? $vdd : 0.0}]
        }
        for {set index 0} {$index < $count} {incr index} {
            set length [expr {$period + ($index < 3 ? $settle_extra : 0.0)}]
            set high_time [expr {20e-9 + $index * $high_growth}]
            set start $time
            while {$time < $start + $length - 1e-15} {
                set offset [expr {$time - $start}]
                set osc [expr {$offset < $high_time ? $high : $low}]
                set vint [expr {0.5 + 0.2 * sin(6.283 * $offset / $length)}]
                puts $handle [format "%.6e %.4f %.4f %.4f %.4f %.4f %.4f 0.0 %.5f 0.5 0.5 0.5 0.5 0.0 0.5 0.5 0.5 0.5 %.6e" \
                    $time $osc {*}$levels $osc $osc $vint 1e-4]
                if {$supply_handle ne ""} {
                    puts $supply_handle [format "%.6e %.4f %.6f" $time [expr {$raised ? $vdd : 0.0}] [expr {$vdd * (1.0 + $raised * $step_pct / 100.0)}]]
                }
                set time [expr {$time + $step}]
            }
        }
    }
    close $handle
    if {$supply_handle ne ""} {
        close $supply_handle
    }
}

# Write a power-down table: two EN-low windows, each a list of
# {fall rise idle_current host_off osc_resume}. OSC runs at 100 ns with 60 ns high outside the
# windows and from osc_resume on; in the first window OSC is cut 38 ns after EN falls.
# extra_pulse puts one OSC pulse of that width at 2 us when it is not zero.
proc write_powerdown_wave {path vdd windows extra_pulse} {
    set handle [open $path w]
    puts $handle "time osc en isupply pin host_off down vint s x bus plate vrst vcm gate"
    set end 12e-6
    for {set step 0} {$step <= 12000} {incr step} {
        set time [expr {$step * 1e-9}]
        set en $vdd
        set supply 250e-6
        set off 0.0
        set pin 0.48
        set running 1
        set cut {}
        foreach window $windows {
            lassign $window fall rise idle host_off resume
            if {$time >= $fall && $time < $rise} {
                set en 0.0
                set supply [expr {$time > $rise - 1.5e-6 ? $idle : 1e-6}]
                set off [expr {$host_off ? $vdd : 0.0}]
                set pin [expr {$host_off ? 0.0 : 0.01}]
                set cut [expr {$fall + 38e-9}]
                set running 0
            }
            if {$time >= $rise && $time < $resume} {
                set running 0
            }
        }
        set phase [expr {fmod($time + 1e-15, 100e-9)}]
        set osc 0.0
        if {$running && $phase < 60e-9} {
            set osc $vdd
        }
        # let a transfer under way finish 38 ns after EN falls
        if {!$running && $cut ne "" && $time < $cut} {
            set start [expr {$time - $phase}]
            if {$start < $cut - 38e-9 + 1e-15 && $phase < 60e-9} {
                set osc $vdd
            }
        }
        if {$extra_pulse > 0 && $time >= 2e-6 - 60e-9 && $time < 2e-6 - 60e-9 + $extra_pulse} {
            set osc $vdd
        }
        puts $handle [format "%.6e %.4f %.4f %.6e %.5f %.4f 0 0.001 0.001 0.001 0.001 0.001 0.002 0.003 0.004" \
            $time $osc $en $supply $pin $off]
    }
    close $handle
}

# Write a single-frame folder: EN high from 1 to 9 us, the deck's stop mark at 12.5 us, 250 uA
# while EN is high, 1 uA to 11 us and idle after that
proc write_single_case {folder idle en_pulses frame_lines} {
    file mkdir $folder
    set handle [open [file join $folder wave.txt] w]
    puts $handle "time osc en busy done isupply"
    for {set step 0} {$step <= 1300} {incr step} {
        set time [expr {$step * 10e-9}]
        set en 0.0
        foreach pulse $en_pulses {
            lassign $pulse rise fall
            if {$time >= $rise && $time < $fall} {
                set en 1.2
            }
        }
        set supply [expr {$en > 0 ? 250e-6 : ($time < 11e-6 ? 1e-6 : $idle)}]
        set done [expr {$time >= 12.5e-6 ? 1.2 : 0.0}]
        puts $handle [format "%.6e 0 %.3f 0 %.3f %.6e" $time $en $done $supply]
    }
    close $handle
    set handle [open [file join $folder caps.txt] w]
    puts $handle "reference_pf = 8.0"
    close $handle
    set handle [open [file join $folder frame.txt] w]
    puts -nonewline $handle $frame_lines
    close $handle
}

# Write the known-answer cases into a folder
proc write_cases {folder} {
    file mkdir $folder
    # offset 100 ns, reference 300 ns, sensor 400 ns: M = 1.5
    write_wave [file join $folder convert.txt] 1.2 {
        {000 100e-9 8 30e-9 2e-9}
        {010 300e-9 8 50e-9 3e-9}
        {100 400e-9 8 60e-9 4e-9}
    }
    # two complete periods after settling in the sensor phase (its first edge is the select change's)
    write_wave [file join $folder short.txt] 1.2 {
        {000 100e-9 8 30e-9 0}
        {010 300e-9 8 30e-9 0}
        {100 400e-9 6 30e-9 0}
    }
    # only one complete period after settling in the sensor phase
    write_wave [file join $folder shorter.txt] 1.2 {
        {000 100e-9 8 30e-9 0}
        {010 300e-9 8 30e-9 0}
        {100 400e-9 5 30e-9 0}
    }
    # EN falls 2 ns into a transfer and 5 ns into a reset, 3 us each; wake-up 0.9 and 0.6 us
    write_powerdown_wave [file join $folder powerdown.txt] 1.2 {
        {1.002e-6 4.0e-6 50e-9 0 4.5e-6}
        {6.065e-6 9.065e-6 80e-9 1 9.3e-6}
    } 0
    # the same with the idle currents and wake-up times the other way round, and a 10 ns pulse
    write_powerdown_wave [file join $folder powerdown_swapped.txt] 1.2 {
        {1.002e-6 4.0e-6 80e-9 0 4.3e-6}
        {6.065e-6 9.065e-6 50e-9 1 9.5e-6}
    } 10e-9
    # EN falls in a reset where the bench needs a transfer
    write_powerdown_wave [file join $folder powerdown_wrong_phase.txt] 1.2 {
        {1.065e-6 4.0e-6 50e-9 0 4.5e-6}
        {6.065e-6 9.065e-6 80e-9 1 9.3e-6}
    } 0
    # sensor 400 ns, then 404 ns with the supply 2% higher: +1.3333% of reading, 0.6667 per %
    write_wave [file join $folder supply_wave.txt] 1.2 {
        {0000 100e-9 8 30e-9 2e-9}
        {0100 300e-9 8 50e-9 3e-9}
        {1000 400e-9 8 60e-9 4e-9}
        {1001 404e-9 8 80e-9 4e-9}
    } [file join $folder supply.txt] 2.0
    # the supply bit rises but the supply stays put
    write_wave [file join $folder flat_wave.txt] 1.2 {
        {0000 100e-9 8 30e-9 0}
        {0100 300e-9 8 30e-9 0}
        {1000 400e-9 8 30e-9 0}
        {1001 404e-9 8 30e-9 0}
    } [file join $folder flat_supply.txt] 0.0
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    write_cases [lindex $argv 0]
}
