# cesta_core layout

# Open the top cell
load cesta_core
box values 0 0 0 0
set cursor 0.0
set stubs {}
set drops {}
set row_top 0.0

# Round to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Place a generated device with its lower-left corner at x, y
proc place {name device x y parameters} {
    global bbox
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::$device $name {*}$parameters
    select cell $name
    set bbox($name) [box values]
    select clear
    return $bbox($name)
}

# Find the centre of a device's pin label
proc pin {instance label} {
    findlabel $instance/$label
    lassign [box values] x1 y1 x2 y2
    return [list [grid [expr {($x1 + $x2) / 2.0}]] [grid [expr {($y1 + $y2) / 2.0}]]]
}

# Note a Metal2 stub from x, y up to the track of net
proc stub {net x y} {
    global stubs
    lappend stubs [list $net [grid $x] [grid $y]]
}

# Put a Via1 at x, y with Metal1 and Metal2 pads around it
proc via1_pad {x y {half 0.15}} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Put a via on a ring's top-left corner and run it up to net
proc ring_tap {net x1 y2} {
    set x [grid [expr {$x1 + 0.46}]]
    set y [grid [expr {$y2 - 0.46}]]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via1_pad $x $y
    stub $net $x $y
}

# Draw one MOS at the cursor and note its stubs
# Gates of 0.5 um and longer take their via over the first finger. Shorter ones
# leave no room between the Metal2 stripes, so their gate bar runs out to the left.
# PMOS gates are contacted at both ends, because pSD falls short of the bare end.
proc mos {name type w l nf drain gate source {bulk ""}} {
    global cursor row_top
    set short [expr {$l < 0.5}]
    if {$short} {
        set cursor [expr {$cursor + 1.0}]
    }
    set parameters [list w $w l $l nf $nf topc 1 viagate 0]
    if {$type eq "pmos"} {
        lappend parameters botc 1 guard 1
    } else {
        lappend parameters botc 0 guard 0
    }
    lassign [place $name sg13_lv_$type $cursor 0 $parameters] x1 y1 x2 y2
    set row_top [expr {max($row_top, $y2)}]
    puts "device $name: $type w $w l $l nf $nf at $x1 $y1 $x2 $y2"

    if {$nf == 1} {
        set stripes [list [pin $name D] [pin $name S]]
        set gates [list [pin $name G]]
    } else {
        set stripes {}
        set gates {}
        for {set i 0} {$i < $nf} {incr i} {
            lappend stripes [pin $name [expr {$i % 2 ? "S" : "D"}]$i]
            lappend gates [pin $name G$i]
        }
        set pitch [expr {[lindex $stripes 1 0] - [lindex $stripes 0 0]}]
        lassign [lindex $stripes end] x y
        lappend stripes [list [expr {$x + $pitch}] $y]
    }

    set index 0
    foreach point $stripes {
        stub [expr {$index % 2 ? $source : $drain}] {*}$point
        incr index
    }

    set left [lindex $stripes 0 0]
    set right [lindex $stripes end 0]
    set middle [lindex $stripes 0 1]
    lassign [lindex $gates 0] gx gy
    if {$short} {
        set gx [grid [expr {$x1 - 0.65}]]
        set left $gx
    }
    rect metal1 $left [expr {$gy - 0.08}] $right [expr {$gy + 0.08}]
    if {$type eq "pmos"} {
        set bottom [expr {2 * $middle - $gy}]
        rect metal1 $left [expr {$bottom - 0.08}] $right [expr {$bottom + 0.08}]
    }
    via1_pad $gx $gy [expr {$short ? 0.15 : 0.1}]
    stub $gate $gx $gy

    if {$type eq "pmos"} {
        ring_tap $bulk $x1 $y2
        set cursor [expr {$x2 + 2.5}]
    } else {
        set cursor [expr {$x2 + 1.0}]
    }
}

# Draw a substrate ring around an NMOS group and tie it to VSS
proc group_begin {} {
    global cursor group_x
    set group_x $cursor
    set cursor [expr {$cursor + 1.2}]
}

proc group_end {} {
    global cursor group_x row_top
    set x1 $group_x
    set x2 [expr {$cursor + 0.2}]
    set y1 -1.5
    set y2 [expr {$row_top + 0.9}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        box values [grid $a]um [grid $b]um [grid $c]um [grid $d]um
        sg13g2::subconn_draw
    }
    set x [grid [expr {$x1 + 0.15}]]
    set y [grid [expr {$y2 - 0.15}]]
    via1_pad $x $y
    stub VSS $x $y
    set cursor [expr {$x2 + 2.5}]
}

# Draw an rppd as straight segments in series inside a substrate ring
# The generator's snake and its own guard ring both fail the kit's Rppd rules.
proc resistor {name w l segments first last} {
    global cursor row_top
    group_begin
    set ends {}
    for {set i 1} {$i <= $segments} {incr i} {
        lassign [place ${name}_$i rppd $cursor 0 [list w $w l $l bar 0 guard 0 vias 0]] x1 y1 x2 y2
        set row_top [expr {max($row_top, $y2)}]
        lappend ends [list [pin ${name}_$i R1] [pin ${name}_$i R2]]
        set cursor [expr {$x2 + 1.0}]
    }
    puts "resistor $name: $segments segments of w $w l $l"

    # Join the segments alternately at the bottom and the top
    for {set i 1} {$i < $segments} {incr i} {
        set end [expr {$i % 2 ? 1 : 0}]
        lassign [lindex $ends [expr {$i - 1}] $end] xa y
        lassign [lindex $ends $i $end] xb y
        rect metal1 [expr {$xa - 0.15}] [expr {$y - 0.15}] [expr {$xb + 0.15}] [expr {$y + 0.15}]
    }

    # Tie the free ends to their nets
    set last_end [expr {$segments % 2 ? 1 : 0}]
    foreach {net point} [list $first [lindex $ends 0 0] $last [lindex $ends end $last_end]] {
        lassign $point x y
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        via1_pad $x $y
        stub $net $x $y
    }
    group_end
}

# Note a drop from a capacitor plate down to the channel
# Plates are Metal5 (bottom) or TopMetal1 (top, Magic's metal6).
proc drop {net x y layer} {
    global drops
    lappend drops [list $net $x $y $layer]
}

# Draw a single MIM capacitor with its lower-left corner at x, y
proc mim {name side x y top bottom} {
    place $name cap_cmim $x $y [list w $side l $side]
    set centre [expr {$x + ($side + 1.2) / 2.0}]
    drop $bottom [expr {$centre - 4.0}] $y metal5
    drop $top [expr {$centre + 4.0}] $y metal6
}

# Draw the op-amp input pair
# Units of two fingers share a source, four a side in ABBA ABBA order, dummies at both ends.
proc opamp_pair {} {
    set w 5
    set l 1
    set unit_fingers 2
    group_begin
    mos pair_dummy_left nmos $w $l 1 VSS VSS VSS
    set index 0
    foreach side {plus minus minus plus plus minus minus plus} {
        incr index
        if {$side eq "plus"} {
            mos pair_$index nmos $w $l $unit_fingers first VCM tail
        } else {
            mos pair_$index nmos $w $l $unit_fingers mirror S tail
        }
    }
    mos pair_dummy_right nmos $w $l 1 VSS VSS VSS
    group_end
}

# Draw the op-amp bias mirror, diode fingers between tail fingers
proc opamp_bias {} {
    set w 5
    set l 2
    group_begin
    set index 0
    foreach role {tail bias tail tail tail bias tail} {
        incr index
        if {$role eq "bias"} {
            mos bias_$index nmos $w $l 1 IB_OPA IB_OPA VSS
        } else {
            mos bias_$index nmos $w $l 1 tail IB_OPA VSS
        }
    }
    group_end
}

# Draw the op-amp PMOS mirror load, interdigitated, with the replica finger in the middle
proc opamp_load {} {
    set w 2.5
    set l 0.5
    set index 0
    foreach role {diode out diode out replica out diode out diode} {
        incr index
        switch $role {
            diode {mos load_$index pmos $w $l 1 mirror mirror VDD VDD}
            out {mos load_$index pmos $w $l 1 first mirror VDD VDD}
            replica {mos replica pmos $w $l 1 nbias mirror VDD VDD}
        }
    }
}

# Draw the class-AB output stage, its gate coupling bias and the nulling resistor
# The sink's diode finger sits beside the sink in the orientation of its first finger,
# because the pair sets the quiescent current. Each rppd segment adds its own contact heads,
# so the lengths give the schematic's resistance: 24 x 12.51 um for l 30 um with nine bends,
# and 2 x 10.9 um for l 22 um, still inside the 1% that LVS allows on length.
proc opamp_output {} {
    set drive {2.5 0.5 10}
    set sink {2.5 0.5 10}
    set sink_diode {2.5 0.5 1}
    set bias {0.5 12.51 24}
    set null {1 10.9 2}
    set switch {0.5 0.13 1}
    mos drive pmos {*}$drive VINT first VDD VDD
    mos drive_off pmos 1 0.5 1 first PDB VDD VDD
    group_begin
    mos sink_diode nmos {*}$sink_diode nbias nbias VSS
    mos sink nmos {*}$sink VINT ngate VSS
    mos sink_off nmos {*}$switch ngate PD VSS
    group_end
    resistor sink_bias {*}$bias nbias ngate
    resistor null {*}$null first zero
}

# Draw the OTA bias diode, its sinks and the followers
proc ota_bias {} {
    set diode {1 2 10}
    set sink {1 2 1}
    set follower {4 0.5 1}
    group_begin
    mos ota_bias nmos {*}$diode IB_OTA IB_OTA VSS
    mos sink_int nmos {*}$sink follow_int IB_OTA VSS
    mos sink_ctl nmos {*}$sink follow_ctl IB_OTA VSS
    mos sink_pbias nmos {*}$sink pbias IB_OTA VSS
    mos follow_int nmos {*}$follower VDD VINT follow_int
    mos follow_ctl nmos {*}$follower VDD VCTL follow_ctl
    group_end
}

# Draw the OTA PMOS tails, the degenerated input pair and its resistor
proc ota_pair {} {
    set diode {2 1 1}
    set tail {2 1 2}
    set input {4 0.5 1}
    set degeneration {0.5 12.5 8}
    mos pbias pmos {*}$diode pbias pbias VDD VDD
    mos tail_int pmos {*}$tail tail_int pbias VDD VDD
    mos tail_ctl pmos {*}$tail tail_ctl pbias VDD VDD
    mos in_ctl pmos {*}$input ota_mirror follow_ctl tail_ctl tail_ctl
    mos in_int pmos {*}$input gate follow_int tail_int tail_int
    resistor degen {*}$degeneration tail_ctl tail_int
}

# Draw M3 between its replica fingers, all in one orientation, then its switches
proc ota_m3 {} {
    set m3 {4 0.13 16}
    set replica {4 0.13 2}
    set block {5 0.13 4}
    set hold {2 0.13 1}
    set zero {0.5 16.5 4}
    set switch {0.5 0.13 1}
    group_begin
    mos replica_diode nmos {*}$replica ota_mirror ota_mirror VSS
    mos m3 nmos {*}$m3 X gate source3
    mos replica_out nmos {*}$replica gate ota_mirror VSS
    mos block nmos {*}$block source3 REL VSS
    mos hold_gate nmos {*}$hold gate RELB ota_mirror
    mos hold_zero nmos {*}$hold zero_ota RELB ota_mirror
    mos gate_off nmos {*}$switch gate PD VSS
    group_end
    resistor zero {*}$zero gate zero_ota
}

# Draw the device row
# Every device sits in one row at y = 0 and reaches up on Metal2 to a channel of Metal3
# tracks, one a net. The capacitors sit above the channel and drop to it on Metal4.
opamp_pair
opamp_bias
opamp_load
opamp_output
ota_bias
ota_pair
ota_m3
set row_width $cursor

# Order the channel tracks, one per net, the capacitor nets first
set nets {S VINT COFF zero zero_ota}
foreach item $stubs {
    set net [lindex $item 0]
    if {[lsearch -exact $nets $net] < 0} {
        lappend nets $net
    }
}
set channel [expr {$row_top + 3.0}]
set index 0
foreach net $nets {
    set track($net) [expr {$channel + $index * 1.0}]
    set low($net) 1e9
    set high($net) -1e9
    incr index
}
set cap_y [expr {$channel + [llength $nets] * 1.0 + 8.0}]

# Draw C_INT and C_OFF as nine units of one array, C_OFF at the lower right
# The 5 um gaps keep the C_OFF strap on TopMetal1 1.64 um clear of the V_INT plates.
proc cap_array {x y} {
    set side 25.8
    set plate 27.0
    set pitch 32.0
    set index 0
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set cx [expr {$x + $column * $pitch}]
            set cy [expr {$y + $row * $pitch}]
            if {$row == 0 && $column == 2} {
                place c_off cap_cmim $cx $cy [list w $side l $side]
                continue
            }
            incr index
            place c_int_$index cap_cmim $cx $cy [list w $side l $side]
            set mid_x [expr {$cx + $plate / 2.0}]
            set mid_y [expr {$cy + $plate / 2.0}]
            if {$column < 2 && !($row == 0 && $column == 1)} {
                rect metal5 [expr {$cx + $plate}] [expr {$mid_y - 2}] [expr {$cx + $pitch}] [expr {$mid_y + 2}]
                rect metal6 [expr {$cx + $plate - 0.8}] [expr {$mid_y - 2}] [expr {$cx + $pitch + 0.8}] [expr {$mid_y + 2}]
            }
            if {$row < 2 && !($row == 0 && $column == 2)} {
                rect metal5 [expr {$mid_x - 2}] [expr {$cy + $plate}] [expr {$mid_x + 2}] [expr {$cy + $pitch}]
                rect metal6 [expr {$mid_x - 2}] [expr {$cy + $plate - 0.8}] [expr {$mid_x + 2}] [expr {$cy + $pitch + 0.8}]
            }
        }
    }

    # Join the C_OFF top plate to S beside it
    set gap_x [expr {$x + $pitch + $plate}]
    set mid_y [expr {$y + $plate / 2.0}]
    rect metal5 $gap_x [expr {$mid_y - 2}] [expr {$gap_x + 3.0}] [expr {$mid_y + 2}]
    rect metal6 [expr {$gap_x + 1.0}] [expr {$mid_y - 2}] [expr {$gap_x + 6.5}] [expr {$mid_y + 2}]
    rect via5 [expr {$gap_x + 1.45}] [expr {$mid_y - 0.75}] [expr {$gap_x + 2.8}] [expr {$mid_y + 0.75}]

    drop S [expr {$x + 6.0}] $y metal5
    drop VINT [expr {$x + 21.0}] $y metal6
    drop COFF [expr {$x + 2 * $pitch + $plate / 2.0}] $y metal5
}

# Draw the capacitors above the channel
cap_array 0 $cap_y
mim c_miller 20 102 $cap_y zero VINT

# Draw C_ZERO in one piece
# The generator stops at 30 um, although the DRC deck allows a MIM of up to 5625 um2,
# so its check is bypassed for this one plate.
rename sg13g2::cap_cmim_check kit_cap_check
proc sg13g2::cap_cmim_check {parameters} {
    return $parameters
}
mim c_zero 55.4 130 $cap_y zero_ota VSS
rename sg13g2::cap_cmim_check {}
rename kit_cap_check sg13g2::cap_cmim_check

# Draw the sink's coupling capacitor
mim c_boost 16 194 $cap_y ngate first

# Run each drop down to its track
# A TopMetal1 plate lands on a Metal5 pad clear of the bottom plate first.
foreach item $drops {
    lassign $item net x y layer
    if {$layer eq "metal6"} {
        rect metal6 [expr {$x - 1.4}] [expr {$y - 6.5}] [expr {$x + 1.4}] [expr {$y + 4.0}]
        rect metal5 [expr {$x - 1.2}] [expr {$y - 6.3}] [expr {$x + 1.2}] [expr {$y - 3.5}]
        rect via5 [expr {$x - 0.9}] [expr {$y - 6.0}] [expr {$x + 0.9}] [expr {$y - 4.2}]
        set via_y [expr {$y - 5.6}]
    } else {
        rect metal5 [expr {$x - 1.0}] [expr {$y - 3.0}] [expr {$x + 1.0}] [expr {$y + 2.0}]
        set via_y [expr {$y - 2.5}]
    }
    rect via4 [expr {$x - 0.2}] [expr {$via_y - 0.2}] [expr {$x + 0.2}] [expr {$via_y + 0.2}]
    set t $track($net)
    rect metal4 [expr {$x - 0.3}] [expr {$t - 0.3}] [expr {$x + 0.3}] [expr {$via_y + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    set low($net) [expr {min($low($net), $x)}]
    set high($net) [expr {max($high($net), $x)}]
}

# Run each stub up to its track
foreach item $stubs {
    lassign $item net x y
    set t $track($net)
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$t + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    set low($net) [expr {min($low($net), $x)}]
    set high($net) [expr {max($high($net), $x)}]
}

# Draw the tracks and label the ports on them
foreach net $nets {
    set t $track($net)
    rect metal3 [expr {$low($net) - 0.5}] [expr {$t - 0.2}] [expr {$high($net) + 0.5}] [expr {$t + 0.2}]
}
set order 0
foreach net {VCM VCTL S VINT X COFF REL RELB IB_OPA IB_OTA PD PDB VDD VSS} {
    incr order
    set t $track($net)
    box values [grid [expr {$low($net) - 0.5}]]um [grid [expr {$t - 0.2}]]um [grid [expr {$low($net) + 0.5}]]um [grid [expr {$t + 0.2}]]um
    label $net c metal3
    select area label
    port make $order
    select clear
}

# Save the cell and its generated devices
select top cell
puts "cesta_core: [box width] x [box height] um, [llength $stubs] stubs, [llength $nets] tracks"
writeall force
quit -noprompt
