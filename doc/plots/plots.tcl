# Datasheet plots from a sign-off run

set here [file dirname [file normalize [info script]]]
source [file join $here chart.tcl]

# corner, temperature and legend name
set corners {
    tt      27  "tt, 1.2 V, 27 C"
    ss_cold -20 "ss, 1.08 V, -20 C"
    ff_hot  85  "ff, 1.32 V, 85 C"
}

# Read the figures that one run's post-processing printed
proc figures {spec bench corner} {
    set path [file join $spec $bench $corner post.log]
    if {![file exists $path]} {
        error "no $path"
    }
    set channel [open $path]
    set result {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^([a-z0-9_]+) = (-?[0-9.eE+-]+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    close $channel
    return $result
}

proc figure {values name where} {
    if {![dict exists $values $name]} {
        error "$where has no $name"
    }
    return [dict get $values $name]
}

if {$argc != 3} {
    puts stderr "usage: tclsh plots.tcl SPEC_FOLDER OUT_FOLDER RUN_LABEL"
    exit 2
}
lassign $argv spec out run

set period_series {}
set error_series {}
set lambda_points {}
foreach {corner temp name} $corners {
    puts "plots: reading $corner"
    set ratio [figures $spec ratio $corner]
    set lambda [figures $spec lambda $corner]
    set convert [figures $spec convert $corner]
    set full [figures $spec fullscale $corner]

    # Periods against C_X, offset at zero
    set points [list 0 [figure $ratio period_offset_ns ratio/$corner]]
    lappend points 2 [figure $ratio period_sensor_ns ratio/$corner]
    lappend points 8 [figure $lambda period_sensor_ns lambda/$corner]
    lappend points 12 [figure $convert period_sensor_ns convert/$corner]
    lappend points 16 [figure $full period_sensor_ns fullscale/$corner]
    lappend period_series [list $name $points]

    # Ratio error against C_X
    set points [list 2 [figure $ratio error_2p_pct ratio/$corner]]
    lappend points 8 [figure $lambda error_8p_pct lambda/$corner]
    lappend points 12 [figure $convert error_pct convert/$corner]
    lappend points 16 [figure $full error_16p_pct fullscale/$corner]
    lappend error_series [list $name $points]

    lappend lambda_points $temp [figure $lambda lambda_pct lambda/$corner]
}

# Order lambda by temperature so the line runs left to right
set pairs {}
foreach {temp value} $lambda_points {
    lappend pairs [list $temp $value]
}
set lambda_points [concat {*}[lsort -real -index 0 $pairs]]

# Draw the charts
file mkdir $out
chart::draw [file join $out period_vs_cx.png] "Period against C_X ($run)" "sensor capacitance C_X (pF)" "period (ns)" \
    {0 16} {0 900} $period_series
chart::draw [file join $out ratio_error.png] "Ratio error of reading ($run)" "sensor capacitance C_X (pF)" "error of reading (%)" \
    {0 16} {-1.2 1.2} $error_series {{1.0 "+1 % limit"} {-1.0 "-1 % limit"}}
chart::draw [file join $out lambda.png] "Four-measurement nonlinearity ($run)" "corner temperature (C)" "lambda (%)" \
    {-40 100} {-0.6 0.6} [list [list "tt, ss_cold, ff_hot" $lambda_points]] \
    {{0.5 "+0.5 % limit"} {-0.5 "-0.5 % limit"} {0.15 "+0.15 % stretch"} {-0.15 "-0.15 % stretch"}}
foreach name {period_vs_cx ratio_error lambda} {
    puts "plots: wrote [file join $out $name.png]"
}
