# Average power plot

source [file join [file dirname [file normalize [info script]]] .. .. doc plots chart.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh power_plot.tcl POINTS PNG TITLE"
    exit 2
}
lassign $argv source target title

# Read the points per line
set handle [open $source r]
set series [dict create]
set order {}
while {[gets $handle line] >= 0} {
    if {[string trim $line] eq ""} {
        continue
    }
    if {[catch {llength $line} count] || $count != 3
        || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]
        || [lindex $line 1] <= 0 || [lindex $line 2] <= 0} {
        puts stderr "power_plot: garbled line: $line"
        exit 1
    }
    lassign $line name rate value
    if {$name ni $order} {
        lappend order $name
    }
    dict lappend series $name $rate $value
}
close $handle
if {[llength $order] == 0} {
    puts stderr "power_plot: no points in $source"
    exit 1
}

# Decades that hold every point
set values {}
dict for {name points} $series {
    foreach {rate value} $points {
        lappend values $value
    }
}
set x0 0
set x1 4
set y0 [expr {int(floor(log10([tcl::mathfunc::min {*}$values])))}]
set y1 [expr {int(ceil(log10([tcl::mathfunc::max {*}$values])))}]
if {$y1 == $y0} {
    incr y1
}

set width 640
set height 420
set left 70
set right 190
set top 50
set bottom 50
set plot_w [expr {$width - $left - $right}]
set plot_h [expr {$height - $top - $bottom}]
proc x_of {rate} {
    global left plot_w x0 x1
    return [expr {$left + (log10($rate) - $x0) / double($x1 - $x0) * $plot_w}]
}
proc y_of {value} {
    global top plot_h y0 y1
    return [expr {$top + $plot_h - (log10($value) - $y0) / double($y1 - $y0) * $plot_h}]
}

# Background, title and decade grid
set out [list "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"]
lappend out "font [chart::quote [chart::font]]" "stroke none" "fill black" "font-size 14"
lappend out "text $left,22 [chart::quote [lindex [split $title \n] 0]]"
lappend out "font-size 10" "text $left,38 [chart::quote [lindex [split $title \n] 1]]"
lappend out "font-size 11"
for {set decade $x0} {$decade <= $x1} {incr decade} {
    set x [x_of [expr {10.0 ** $decade}]]
    lappend out "stroke #dddddd" "stroke-width 1" [format "line %.1f,%d %.1f,%d" $x $top $x [expr {$top + $plot_h}]]
    lappend out "stroke none" "text-anchor middle" [format "text %.1f,%d %s" $x [expr {$top + $plot_h + 16}] [chart::quote [format %g [expr {10.0 ** $decade}]]]]
}
for {set decade $y0} {$decade <= $y1} {incr decade} {
    set y [y_of [expr {10.0 ** $decade}]]
    lappend out "stroke #dddddd" "stroke-width 1" [format "line %d,%.1f %d,%.1f" $left $y [expr {$left + $plot_w}] $y]
    lappend out "stroke none" "text-anchor end" [format "text %d,%.1f %s" [expr {$left - 6}] [expr {$y + 4}] [chart::quote [format %g [expr {10.0 ** $decade}]]]]
}
lappend out "fill none" "stroke black" "stroke-width 1" "rectangle $left,$top [expr {$left + $plot_w}],[expr {$top + $plot_h}]"

# Axis names
lappend out "stroke none" "fill black" "font-size 12" "text-anchor middle"
lappend out [format "text %.1f,%d %s" [expr {$left + $plot_w / 2.0}] [expr {$height - 14}] [chart::quote "Frame rate (1/s)"]]
lappend out "push graphic-context" [format "translate 20,%.1f" [expr {$top + $plot_h / 2.0}]] "rotate -90" "text 0,0 [chart::quote {Average power (uW)}]" "pop graphic-context"

# One colour an N, the reference left on dashed
set colours {}
set index 0
foreach name $order {
    set key [lindex [split $name ,] 0]
    if {![dict exists $colours $key]} {
        dict set colours $key [lindex $chart::colours [expr {[dict size $colours] % [llength $chart::colours]}]]
    }
    set colour [dict get $colours $key]
    set dash [expr {[string match "*on" $name] ? "stroke-dasharray 6 4" : "stroke-dasharray none"}]
    set coords {}
    foreach {rate value} [dict get $series $name] {
        lappend coords [format "%.1f,%.1f" [x_of $rate] [y_of $value]]
    }
    lappend out "fill none" "stroke $colour" "stroke-width 2" $dash
    if {[llength $coords] > 1} {
        lappend out "polyline [join $coords { }]"
    }
    set ly [expr {$top + 12 + 20 * $index}]
    set lx [expr {$left + $plot_w + 10}]
    lappend out [format "line %d,%d %d,%d" $lx [expr {$ly - 4}] [expr {$lx + 24}] [expr {$ly - 4}]]
    lappend out "stroke-dasharray none" "stroke none" "fill black" "font-size 11" "text-anchor start" [format "text %d,%d %s" [expr {$lx + 30}] $ly [chart::quote $name]]
    incr index
}

# Render
set mvg [file rootname $target].mvg
set channel [open $mvg w]
puts $channel [join $out \n]
close $channel
if {[catch {exec magick -size ${width}x$height mvg:$mvg $target} message]} {
    puts stderr "power_plot: magick could not draw $target: $message"
    exit 1
}
file delete $mvg
puts "power_plot: wrote $target"
