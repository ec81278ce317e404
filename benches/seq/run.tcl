# Sequencer bench in Icarus

source [file join [file dirname [info script]] results.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set model [file join $root cells cesta_model.sv]
set params [file join $root benches model typical.params]
set sensor_pf 16

# Take other model files while the model is being built
foreach {option value} $argv {
    switch -- $option {
        -model { set model [file normalize $value] }
        -params { set params [file normalize $value] }
        -sensor_pf { set sensor_pf $value }
        default {
            puts stderr "usage: tclsh run.tcl ?-model FILE? ?-params FILE? ?-sensor_pf N?"
            exit 2
        }
    }
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build seq]
}
file mkdir $work

foreach file [list $model $params] {
    if {![file readable $file]} {
        puts stderr "seq: missing $file"
        exit 1
    }
}

# Compile the bench, the sequencer and the model
puts "seq: compiling"
set sources [list [file join $root benches seq seq_tb.sv] [file join $root cells cesta_seq.sv] $model]
if {[catch {exec iverilog -g2012 -s seq_tb -o [file join $work seq_tb.vvp] {*}$sources 2>@1} message]} {
    puts stderr "seq: iverilog failed: $message"
    exit 1
}

# Run it
puts "seq: running with $params and a $sensor_pf pF sensor"
set status [catch {
    exec vvp -n [file join $work seq_tb.vvp] +cesta_params=$params +c_sensor_pf=$sensor_pf +cesta_seed=1 2>@1
} output]
set log [open [file join $work seq_tb.log] w]
puts $log $output
close $log
foreach line [split $output \n] {
    if {![string match RESULT* $line]} {
        puts "  $line"
    }
}
if {$status} {
    puts stderr "seq: vvp failed"
    exit 1
}

# Print the figures
if {[catch {seqresults::parse $output} results]} {
    puts stderr "seq: $results"
    exit 1
}
dict for {name value} $results {
    puts "$name = $value"
}
