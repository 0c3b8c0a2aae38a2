# Helpers for the Magic layout scripts; every length is in microns

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a rectangle given by its centre and size
proc crect {layer x y width height} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Magic contact types paint both metals, so a stack is one via per level.
# Vias 1 to 4 get 0.4 um pads to meet the minimum metal area.
proc via_stack {x y from to {size 0.4}} {
    for {set level $from} {$level < $to} {incr level} {
        crect via$level $x $y $size $size
    }
}

# port label on a shape drawn in this cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Generate a device cell once and return its name, so that every copy is placed
# by its own origin with getcell.
proc device_cell {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    return $cell
}

proc place {cell name x y {orient ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
    select clear
}

# Ring of dummy units around the array, whose active units fill columns 1 to right - 1
# and rows 1 to top - 1 (column_x and row_y come from the calling script)
proc dummy_ring {unit right top} {
    set dummies {}
    for {set column 0} {$column <= $right} {incr column} {
        lappend dummies [list $column 0] [list $column $top]
    }
    for {set row 1} {$row < $top} {incr row} {
        lappend dummies [list 0 $row] [list $right $row]
    }
    set index 0
    foreach spot $dummies {
        lassign $spot column row
        place $unit CD$index [column_x $column] [row_y $row]
        incr index
    }
    foreach row [list 0 $top] {
        for {set column 0} {$column < $right} {incr column} {
            bridge [expr {([column_x $column] + [column_x [expr {$column + 1}]]) / 2.0}] [row_y $row] 1
        }
    }
    foreach column [list 0 $right] {
        for {set row 0} {$row < $top} {incr row} {
            bridge [column_x $column] [expr {([row_y $row] + [row_y [expr {$row + 1}]]) / 2.0}] 0
        }
    }
}

# Each bridge joins two neighbouring dummies on Metal5 and TopMetal1 and shorts
# the plates with a TopVia1 in the gap, so every dummy sits at vcm.
proc bridge {x y horizontal} {
    if {$horizontal} {
        crect metal5 $x $y 5.0 4.0
        crect metal6 $x $y 5.5 4.0
    } else {
        crect metal5 $x $y 4.0 5.0
        crect metal6 $x $y 4.0 5.5
    }
    crect via5 $x [expr {$y + 0.8}] 1.0 1.0
}
