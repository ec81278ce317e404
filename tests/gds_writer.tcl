# Small GDSII writer for test layouts

namespace eval gds {}

# Pack one record
proc gds::record {type datatype {payload ""}} {
    set length [expr {4 + [string length $payload]}]
    return [binary format Scc $length $type $datatype][set payload]
}

proc gds::int2 {type values} {
    return [record $type 2 [binary format S* $values]]
}

proc gds::int4 {type values} {
    return [record $type 3 [binary format I* $values]]
}

proc gds::text {type value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return [record $type 6 $value]
}

# Encode an excess-64, base-16 GDSII real
proc gds::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign 0
    if {$value < 0} {
        set sign 1
        set value [expr {-$value}]
    }
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * (2 ** 56)))}]
    set word [expr {($sign << 63) | (($exponent + 64) << 56) | $mantissa}]
    return [binary format W $word]
}

proc gds::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

# Write a library from a dict of cell name to items, each item being
# {rect LAYER DATATYPE X1 Y1 X2 Y2} or {ref CELL X Y} in um
proc gds::write {path cells} {
    set stamp {2026 1 1 0 0 0 2026 1 1 0 0 0}
    set data [int2 0x00 600]
    append data [int2 0x01 $stamp]
    append data [text 0x02 testlib]
    append data [record 0x03 5 "[real8 0.001][real8 1e-9]"]

    dict for {name items} $cells {
        append data [int2 0x05 $stamp]
        append data [text 0x06 $name]
        foreach item $items {
            switch -- [lindex $item 0] {
                rect {
                    lassign $item - layer datatype x1 y1 x2 y2
                    lassign [list [nm $x1] [nm $y1] [nm $x2] [nm $y2]] x1 y1 x2 y2
                    append data [record 0x08 0]
                    append data [int2 0x0D $layer]
                    append data [int2 0x0E $datatype]
                    append data [int4 0x10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
                    append data [record 0x11 0]
                }
                ref {
                    lassign $item - child x y
                    append data [record 0x0A 0]
                    append data [text 0x12 $child]
                    append data [int4 0x10 [list [nm $x] [nm $y]]]
                    append data [record 0x11 0]
                }
                default {
                    error "unknown layout item: $item"
                }
            }
        }
        append data [record 0x07 0]
    }
    append data [record 0x04 0]

    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}
