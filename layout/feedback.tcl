# Integrator feedback network of both sides: Cf and Cos in one common-centroid MIM array over the switch rows
source [file join [file dirname [info script]] common.tcl]

load feedback -silent
snap internal
box 0 0 0 0

# Capacitor array

set pitch 27.0
set row0 60.5

proc column_x {column} { expr {($column - 3.5) * $::pitch} }
proc row_y {row} { expr {$::row0 + $row * $::pitch} }

# Rows from the bottom, columns from the left. The right half is the left half
# mirrored with P and N swapped, and the top two rows are the bottom two turned
# by 180 degrees, so every group has its centroid at the array centre.
set pattern {
    {Fp Fn Op On Fp Fn}
    {Op Fp Fn Fp Fn On}
    {On Fn Fp Fn Fp Op}
    {Fn Fp On Op Fn Fp}
}
set top_net    {Fp gp Fn gn Op sp On sn}
set bottom_net {Fp outp Fn outn Op gp On gn}

# Track offsets from a left column's centre; a right column takes the mirror
# of the other side's net.
set top_offset    {sp -9.9 gp -3.3 gn 3.3 sn 9.9}
set bottom_offset {outp -7.5 gp -2.5 gn 2.5 outn 7.5}
set other_side    {sp sn sn sp gp gn gn gp outp outn outn outp}

proc track_x {offsets column net} {
    set x [column_x $column]
    if {$x < 0} {
        return [expr {$x + [dict get $offsets $net]}]
    }
    return [expr {$x - [dict get $offsets [dict get $::other_side $net]]}]
}

set unit [device_cell cap_cmim w 22.3 l 22.3]

# buses under the array: TopMetal1 for the MIM top plates, Metal3 for the bottom plates
set top_bus    {sp 46.5 gp 42.3 gn 38.1 sn 33.9}
set bottom_bus {outp 45.0 gp 41.0 gn 37.0 outn 33.0}
set bus_left  -77.0
set bus_right  77.0

dict for {net y} $top_bus {
    rect metal6 $bus_left [expr {$y - 1.0}] $bus_right [expr {$y + 1.0}]
}
dict for {net y} $bottom_bus {
    rect metal3 $bus_left [expr {$y - 0.6}] $bus_right [expr {$y + 0.6}]
}

# active units, with a Metal5 tab into the row gap for the bottom-plate via,
# because Via4 must stay 0.81 um clear of the MIM
set count {Fp 0 Fn 0 Op 0 On 0}
set names {Fp Cfp Fn Cfn Op Cosp On Cosn}
for {set row 1} {$row <= 4} {incr row} {
    for {set column 1} {$column <= 6} {incr column} {
        set group [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        set x [column_x $column]
        set y [row_y $row]
        place $unit [dict get $names $group][dict get $count $group] $x $y
        dict incr count $group

        set xt [track_x $top_offset $column [dict get $top_net $group]]
        crect via6 $xt $y 1.9 1.9

        set xb [track_x $bottom_offset $column [dict get $bottom_net $group]]
        rect metal5 [expr {$xb - 0.5}] [expr {$y - 13.0}] [expr {$xb + 0.5}] [expr {$y - 11.6}]
        crect via4 $xb [expr {$y - 12.55}] 0.6 0.6
    }
}

# Column tracks: TopMetal2 for the top plates, Metal4 for the bottom plates.
# Each track stops at the last unit of its net in that column, and a column
# draws only the nets that it holds.
for {set column 1} {$column <= 6} {incr column} {
    array unset top_end
    array unset bottom_end
    for {set row 1} {$row <= 4} {incr row} {
        set group [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        set top_end([dict get $top_net $group]) [expr {[row_y $row] + 1.5}]
        set bottom_end([dict get $bottom_net $group]) [expr {[row_y $row] - 11.9}]
    }
    foreach net [array names top_end] {
        set x [track_x $top_offset $column $net]
        set y [dict get $top_bus $net]
        rect metal7 [expr {$x - 1.0}] 32.9 [expr {$x + 1.0}] $top_end($net)
        crect via6 $x $y 1.9 1.9
    }
    foreach net [array names bottom_end] {
        set x [track_x $bottom_offset $column $net]
        set y [dict get $bottom_bus $net]
        rect metal4 [expr {$x - 0.5}] 32.4 [expr {$x + 0.5}] $bottom_end($net)
        crect via3 $x $y 0.6 0.6
    }
}

# Dummy ring

dummy_ring $unit 7 5

# Switch rows

set nmos_y 0.0
set pmos_y 18.5

# Magic's generator takes w per finger, so w 12 nf 2 is the schematic's w=24u ng=2.
# Every device has its own column, so NMOS and PMOS stripes never meet.
set storage_n [device_cell sg13_lv_nmos w 12 l 0.3 nf 1 topc 0 botc 1]
set storage_p [device_cell sg13_lv_pmos w 12 l 0.3 nf 2 topc 1 botc 0]
set reset_n   [device_cell sg13_lv_nmos w 8 l 0.5 nf 1 topc 0 botc 1]
set reset_p   [device_cell sg13_lv_pmos w 8 l 0.5 nf 2 topc 1 botc 0]

# stripe offsets, stripe end and gate offsets of each device, from its centre
set stripes [dict create $storage_n {-0.34 0.34} $storage_p {-0.68 0 0.68} \
    $reset_n {-0.44 0.44} $reset_p {-0.88 0 0.88}]
set stripe_end [dict create $storage_n 5.9 $storage_p -5.9 $reset_n 4.0 $reset_p -4.0]
set gates [dict create $storage_n {0} $storage_p {-0.34 0.34} $reset_n {0} $reset_p {-0.44 0.44}]
set gate_end [dict create $storage_n -6.0 $storage_p 6.0 $reset_n -4.0 $reset_p 4.0]

# middle channel: drain and source nets, Metal3, split at the centre except vcm
set channel_y {s 7.5 out 8.4 g 9.3 vcm 10.2}
# gate channels: NMOS gates below the NMOS row, PMOS gates above the PMOS row
set gate_y {i_os -8.9 i_rst -9.8 i_os_b 27.2 i_rst_b 28.1}
set row_left  -27.0
set row_right  27.0

dict for {net y} $channel_y {
    if {$net eq "vcm"} {
        rect metal3 -24.0 [expr {$y - 0.2}] 24.0 [expr {$y + 0.2}]
    } else {
        rect metal3 -24.0 [expr {$y - 0.2}] -1.0 [expr {$y + 0.2}]
        rect metal3 1.0 [expr {$y - 0.2}] 24.0 [expr {$y + 0.2}]
    }
}
dict for {net y} $gate_y {
    pin $net metal3 $row_left [expr {$y - 0.2}] $row_right [expr {$y + 0.2}]
}

# substrate and well ties
rect psd -22.0 -8.0 22.0 -7.3
rect psc -21.8 -7.85 21.8 -7.45
pin vss metal1 -22.0 -8.0 22.0 -7.3
rect nwell -22.3 11.9 22.3 26.6
rect nsd -22.0 25.6 22.0 26.3
rect nsc -21.8 25.75 21.8 26.15
pin vdd metal1 -22.0 25.6 22.0 26.3

# Metal2 from every drain and source stripe to its channel track
proc stripes {x cell y nets} {
    set edge [expr {$y + [dict get $::stripe_end $cell]}]
    foreach offset [dict get $::stripes $cell] net $nets {
        set xs [expr {$x + $offset}]
        set yt [dict get $::channel_y $net]
        if {$edge > $yt} {
            rect metal2 [expr {$xs - 0.1}] [expr {$yt - 0.2}] [expr {$xs + 0.1}] $edge
        } else {
            rect metal2 [expr {$xs - 0.1}] $edge [expr {$xs + 0.1}] [expr {$yt + 0.2}]
        }
        crect via2 $xs $yt 0.3 0.3
    }
}

# Metal2 from every gate pad to its control track
proc gate {x cell y net} {
    set edge [expr {$y + [dict get $::gate_end $cell]}]
    set yt [dict get $::gate_y $net]
    foreach offset [dict get $::gates $cell] {
        set xg [expr {$x + $offset}]
        if {$edge > $yt} {
            rect metal2 [expr {$xg - 0.1}] [expr {$yt - 0.2}] [expr {$xg + 0.1}] $edge
        } else {
            rect metal2 [expr {$xg - 0.1}] $edge [expr {$xg + 0.1}] [expr {$yt + 0.2}]
        }
        crect via2 $xg $yt 0.3 0.3
    }
}

# Devices of the P side from the centre outwards: name, cell, x, row, stripe
# nets from the left and the gate. The N side is the mirror image, so its
# stripe nets run from the right.
set devices {
    MNrst reset_n   4.0  n {g vcm}   i_rst
    MPrst reset_p   8.0  p {vcm g vcm} i_rst_b
    MNos  storage_n 14.0 n {s out}   i_os
    MPos  storage_p 18.0 p {out s out} i_os_b
}
foreach {name kind position row nets control} $devices {
    set cell [set $kind]
    set y [expr {$row eq "n" ? $nmos_y : $pmos_y}]
    foreach side {p n} sign {-1 1} {
        set x [expr {$sign * $position}]
        set side_nets [expr {$side eq "p" ? $nets : [lreverse $nets]}]
        place $cell $name$side $x $y
        stripes $x $cell $y $side_nets
        gate $x $cell $y $control
    }
}

# Risers

# Metal4 from a channel track up to a Metal3 bus, a TopMetal1 bus, or both
proc riser {x track nets} {
    set y0 [dict get $::channel_y $track]
    crect via3 $x $y0 0.6 0.6
    set top $y0
    foreach net $nets {
        if {[dict exists $::bottom_bus $net]} {
            set y1 [dict get $::bottom_bus $net]
            crect via3 $x $y1 0.6 0.6
            set top [expr {max($top, $y1 + 0.3)}]
        }
    }
    foreach net $nets {
        if {[dict exists $::top_bus $net]} {
            set y1 [dict get $::top_bus $net]
            crect via4 $x [expr {$y1 - 0.9}] 0.8 0.8
            rect metal5 [expr {$x - 0.8}] [expr {$y1 - 1.5}] [expr {$x + 0.8}] [expr {$y1 + 0.8}]
            crect via5 $x [expr {$y1 + 0.1}] 1.0 1.0
            set top [expr {max($top, $y1 - 0.5)}]
        }
    }
    rect metal4 [expr {$x - 0.5}] [expr {$y0 - 0.3}] [expr {$x + 0.5}] $top
}
foreach {x track} {8.5 g 18.5 out 23.5 s} {
    riser -$x $track ${track}p
    riser $x $track ${track}n
}

# vcm rises at the centre to the dummy ring
set bridge_y [row_y 0]
crect via3 0 [dict get $channel_y vcm] 0.6 0.6
rect metal4 -0.5 [expr {[dict get $channel_y vcm] - 0.3}] 0.5 [expr {$bridge_y - 0.8}]
crect via4 0 [expr {$bridge_y - 1.1}] 0.6 0.6

# Ports

foreach {net track x} {sp s -24.0 outp out -24.0 gp g -24.0 sn s 23.0 outn out 23.0 gn g 23.0} {
    set y [dict get $channel_y $track]
    pin $net metal3 $x [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$y + 0.2}]
}
pin vcm metal3 -0.5 10.0 0.5 10.4

# Output

file mkdir build/layout
gds write build/layout/feedback.gds
quit -noprompt
