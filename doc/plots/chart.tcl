# Line charts drawn by ImageMagick

namespace eval chart {
    variable colours {#1f5fa8 #c0392b #2e8b3a #8e44ad #d68910}
    variable width 600
    variable height 360
    variable left 70
    variable right 170
    variable top 40
    variable bottom 55
}

# Pick round tick values that cover low to high
proc chart::ticks {low high} {
    set span [expr {double($high - $low)}]
    if {$span <= 0} {
        error "empty axis range $low to $high"
    }
    set raw [expr {$span / 5.0}]
    set power [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} {
            break
        }
    }
    set first [expr {ceil($low / $step - 1e-9) * $step}]
    set values {}
    for {set value $first} {$value <= $high + 1e-9 * $span} {set value [expr {$value + $step}]} {
        lappend values [expr {abs($value) < 1e-9 * $span ? 0.0 : $value}]
    }
    return $values
}

# Quote text for MVG
proc chart::quote {text} {
    return "'[string map {' \\'} $text]'"
}

# Find the font once
proc chart::font {} {
    if {[catch {exec fc-match -f %{file} {DejaVu Sans}} path] || ![file exists $path]} {
        error "no DejaVu Sans font found by fc-match"
    }
    return $path
}

# Draw one chart to a PNG: series is a list of {name {x y x y ...}}, guides a list of {y text}
proc chart::draw {png title xname yname xrange yrange series {guides {}}} {
    variable colours
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    lassign $xrange x0 x1
    lassign $yrange y0 y1
    set plot_w [expr {$width - $left - $right}]
    set plot_h [expr {$height - $top - $bottom}]
    set sx [expr {$plot_w / double($x1 - $x0)}]
    set sy [expr {$plot_h / double($y1 - $y0)}]
    set out {}

    # Background, font and title
    lappend out "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"
    lappend out "font [quote [font]]" "stroke none" "fill black" "font-size 15"
    lappend out "text $left,26 [quote $title]"

    # Grid and tick labels
    lappend out "font-size 11"
    foreach value [ticks $x0 $x1] {
        set x [expr {$left + ($value - $x0) * $sx}]
        lappend out "stroke #dddddd" "stroke-width 1" [format "line %.1f,%d %.1f,%d" $x $top $x [expr {$top + $plot_h}]]
        lappend out "stroke none" "text-anchor middle" [format "text %.1f,%d %s" $x [expr {$top + $plot_h + 16}] [quote [format %g $value]]]
    }
    foreach value [ticks $y0 $y1] {
        set y [expr {$top + $plot_h - ($value - $y0) * $sy}]
        lappend out "stroke #dddddd" "stroke-width 1" [format "line %d,%.1f %d,%.1f" $left $y [expr {$left + $plot_w}] $y]
        lappend out "stroke none" "text-anchor end" [format "text %d,%.1f %s" [expr {$left - 6}] [expr {$y + 4}] [quote [format %g $value]]]
    }
    lappend out "fill none" "stroke black" "stroke-width 1" "rectangle $left,$top [expr {$left + $plot_w}],[expr {$top + $plot_h}]"

    # Axis names
    lappend out "stroke none" "fill black" "font-size 12" "text-anchor middle"
    lappend out [format "text %.1f,%d %s" [expr {$left + $plot_w / 2.0}] [expr {$height - 14}] [quote $xname]]
    lappend out "push graphic-context" [format "translate 20,%.1f" [expr {$top + $plot_h / 2.0}]] "rotate -90" "text 0,0 [quote $yname]" "pop graphic-context"

    # Limit lines, dashed, named at the right edge
    lappend out "text-anchor start" "font-size 10"
    foreach guide $guides {
        lassign $guide value text
        set y [expr {$top + $plot_h - ($value - $y0) * $sy}]
        lappend out "stroke #666666" "stroke-width 1" "stroke-dasharray 5 4" [format "line %d,%.1f %d,%.1f" $left $y [expr {$left + $plot_w}] $y]
        lappend out "stroke-dasharray none" "stroke none" "fill #444444" [format "text %d,%.1f %s" [expr {$left + $plot_w + 6}] [expr {$y + 4}] [quote $text]]
    }

    # Series as lines and markers, legend at the upper right
    set index 0
    foreach entry $series {
        lassign $entry name points
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set coords {}
        foreach {xv yv} $points {
            lappend coords [format "%.1f,%.1f" [expr {$left + ($xv - $x0) * $sx}] [expr {$top + $plot_h - ($yv - $y0) * $sy}]]
        }
        if {[llength $coords] > 1} {
            lappend out "fill none" "stroke $colour" "stroke-width 2" "polyline [join $coords { }]"
        }
        lappend out "stroke none" "fill $colour"
        foreach point $coords {
            lassign [split $point ,] x y
            lappend out [format "circle %.1f,%.1f %.1f,%.1f" $x $y [expr {$x + 3.5}] $y]
        }
        set ly [expr {$top + 12 + 20 * $index + ([llength $guides] > 0 ? int(0.3 * $plot_h) : 0)}]
        set lx [expr {$left + $plot_w + 10}]
        lappend out "fill none" "stroke $colour" "stroke-width 2" [format "line %d,%d %d,%d" $lx [expr {$ly - 4}] [expr {$lx + 20}] [expr {$ly - 4}]]
        lappend out "stroke none" "fill black" "font-size 11" "text-anchor start" [format "text %d,%d %s" [expr {$lx + 26}] $ly [quote $name]]
        incr index
    }

    # Render
    set mvg [file rootname $png].mvg
    set channel [open $mvg w]
    puts $channel [join $out \n]
    close $channel
    if {[catch {exec magick -size ${width}x$height mvg:$mvg $png} message]} {
        error "magick could not draw $png: $message"
    }
    file delete $mvg
    if {![file exists $png] || [file size $png] == 0} {
        error "magick wrote no $png"
    }
}
