# Reading error plot of the model sweep

# Draw the error of each corner against C_X with ImageMagick
# Usage: tclsh plot.tcl POINTS PNG, with POINTS lines of corner, C_X in pF and error in percent.
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh plot.tcl POINTS PNG"
    exit 2
}
lassign $argv source target

# Read the points per corner
set handle [open $source r]
set series [dict create]
set largest 0.0
while {[gets $handle line] >= 0} {
    if {[string trim $line] eq ""} {
        continue
    }
    if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
        puts stderr "plot: garbled line: $line"
        exit 1
    }
    lassign $line corner capacitance error
    dict lappend series $corner [list $capacitance $error]
    set largest [expr {max($largest, abs($error))}]
}
close $handle
if {[dict size $series] == 0} {
    puts stderr "plot: no points in $source"
    exit 1
}

# Scale the axes, the error to the next step of 0.1 %
set width 640
set height 400
set left 70
set right 150
set top 30
set bottom 50
set limit [expr {max(0.1, ceil($largest * 10.0) / 10.0)}]
proc x_of {capacitance} {
    global left width right
    return [expr {$left + ($capacitance / 16.0) * ($width - $left - $right)}]
}
proc y_of {error} {
    global top height bottom limit
    return [expr {$top + (1.0 - ($error + $limit) / (2.0 * $limit)) * ($height - $top - $bottom)}]
}

# Draw axes, ticks and labels
set draw [list -font DejaVu-Sans -pointsize 12 -fill none -stroke black -strokewidth 1]
lappend draw -draw [format "rectangle %.1f,%.1f %.1f,%.1f" [x_of 0] [y_of $limit] [x_of 16] [y_of -$limit]]
lappend draw -stroke gray70 -draw [format "line %.1f,%.1f %.1f,%.1f" [x_of 0] [y_of 0] [x_of 16] [y_of 0]]
foreach capacitance {0 4 8 12 16} {
    lappend draw -stroke none -fill black -draw [format "text %.1f,%.1f '%d'" [expr {[x_of $capacitance] - 6}] [expr {[y_of -$limit] + 16}] $capacitance]
}
foreach error [list -$limit 0 $limit] {
    lappend draw -stroke none -fill black -draw [format "text %.1f,%.1f '%+.1f'" [expr {$left - 42}] [expr {[y_of $error] + 4}] $error]
}
lappend draw -draw [format "text %.1f,%.1f 'C_X (pF)'" [expr {[x_of 8] - 25}] [expr {$height - 12}]]
lappend draw -draw "text 8,20 'Reading error (%%), three-signal, 128 periods'"

# Draw one line a corner with its legend entry
set colours {tt "#1f5fbf" ss_cold "#2a9d3a" ff_hot "#c0392b"}
set row 0
dict for {corner points} $series {
    set colour [expr {[dict exists $colours $corner] ? [dict get $colours $corner] : "black"}]
    set path {}
    foreach point [lsort -real -index 0 $points] {
        lappend path [format "%.1f,%.1f" [x_of [lindex $point 0]] [y_of [lindex $point 1]]]
    }
    lappend draw -fill none -stroke $colour -strokewidth 2 -draw "polyline [join $path { }]"
    set y [expr {$top + 20 + 20 * $row}]
    lappend draw -draw [format "line %d,%d %d,%d" [expr {$width - $right + 15}] $y [expr {$width - $right + 40}] $y]
    lappend draw -stroke none -fill black -draw [format "text %d,%d '%s'" [expr {$width - $right + 48}] [expr {$y + 4}] $corner]
    incr row
}

exec magick -size ${width}x${height} xc:white {*}$draw $target
puts "plot: wrote $target"
