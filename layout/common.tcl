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
