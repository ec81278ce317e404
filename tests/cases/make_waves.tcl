# Synthetic bench waveforms with known answers

# Write one table: phases is a list of {code period count settle_extra high_growth}
# The first three periods of each phase are longer by settle_extra (the first edge of a
# phase lands just before its select change), and the high time of
# each period grows by high_growth, so a wrong skip or a falling-edge measure is caught.
proc write_wave {path vdd phases} {
    set handle [open $path w]
    puts $handle "time osc sel_sns sel_ref sel_tst cmp s3 x vint vcmc vrst vcm s coff bus sns_a ref_a tst_a isupply"
    set time 0.0
    set low 0.0
    set high $vdd
    set step 1e-9
    foreach phase $phases {
        lassign $phase code period count settle_extra high_growth
        set bits [split $code ""]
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
                set time [expr {$time + $step}]
            }
        }
    }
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
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    write_cases [lindex $argv 0]
}
