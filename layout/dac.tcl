# Two-capacitor DAC of both sides: common-centroid MIM array over the switch rows
source [file join [file dirname [info script]] common.tcl]

load dac -silent
snap internal
box 0 0 0 0

# Capacitor array

set pitch 27.0
set row0 60.5

proc column_x {column} { expr {($column - 2.5) * $::pitch} }
proc row_y {row} { expr {$::row0 + $row * $::pitch} }

# Rows from the bottom, columns from the left. Every group has its centroid at
# the array centre, and the right half is the left half mirrored with P and N
# swapped.
set pattern {
    {C1p C2p C2n C1n}
    {C2n C1n C1p C2p}
    {C2p C1p C1n C2n}
    {C1n C2n C2p C1p}
}
set top_net    {C1p b1p C2p b2p C1n b1n C2n b2n}
set bottom_net {C1p vcm C2p t2p C1n vcm C2n t2n}

# Track offsets from a left column's centre; a right column takes the mirror
# of the other side's net.
set top_offset    {b1p -9.9 b2p -3.3 b1n 3.3 b2n 9.9}
set bottom_offset {vcm -6.0 t2p 0.0 t2n 6.0}
set other_side    {b1p b1n b2p b2n b1n b1p b2n b2p t2p t2n t2n t2p vcm vcm}

proc track_x {offsets column net} {
    set x [column_x $column]
    if {$x < 0} {
        return [expr {$x + [dict get $offsets $net]}]
    }
    return [expr {$x - [dict get $offsets [dict get $::other_side $net]]}]
}

set unit [device_cell cap_cmim w 22.3 l 22.3]

# buses under the array: TopMetal1 for the MIM top plates, Metal3 for the bottom plates
set top_bus    {b1p 46.5 b2p 42.3 b2n 38.1 b1n 33.9}
set bottom_bus {vcm 45.0 t2p 41.0 t2n 37.0}
set bus_left  -52.0
set bus_right  52.0

dict for {net y} $top_bus {
    rect metal6 $bus_left [expr {$y - 1.0}] $bus_right [expr {$y + 1.0}]
}
dict for {net y} $bottom_bus {
    rect metal3 $bus_left [expr {$y - 0.6}] $bus_right [expr {$y + 0.6}]
}

# active units, with a Metal5 tab into the row gap for the bottom-plate via,
# because Via4 must stay 0.81 um clear of the MIM
set count {C1p 0 C2p 0 C1n 0 C2n 0}
for {set row 1} {$row <= 4} {incr row} {
    for {set column 1} {$column <= 4} {incr column} {
        set group [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        set x [column_x $column]
        set y [row_y $row]
        place $unit $group[dict get $count $group] $x $y
        dict incr count $group

        set xt [track_x $top_offset $column [dict get $top_net $group]]
        crect via6 $xt $y 1.9 1.9

        set xb [track_x $bottom_offset $column [dict get $bottom_net $group]]
        rect metal5 [expr {$xb - 0.5}] [expr {$y - 13.0}] [expr {$xb + 0.5}] [expr {$y - 11.6}]
        crect via4 $xb [expr {$y - 12.55}] 0.6 0.6
    }
}

# Column tracks: TopMetal2 for the top plates, Metal4 for the bottom plates.
# A top-plate track stops at its own unit. Every net has one unit in each row,
# so the four tracks of a net add up to the same length for every net.
set bottom_track_end [expr {[row_y 4] - 11.9}]
for {set column 1} {$column <= 4} {incr column} {
    for {set row 1} {$row <= 4} {incr row} {
        set group [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        set end([dict get $top_net $group]) [expr {[row_y $row] + 1.5}]
    }
    dict for {net y} $top_bus {
        set x [track_x $top_offset $column $net]
        rect metal7 [expr {$x - 1.0}] 32.9 [expr {$x + 1.0}] $end($net)
        crect via6 $x $y 1.9 1.9
    }
    dict for {net y} $bottom_bus {
        set x [track_x $bottom_offset $column $net]
        rect metal4 [expr {$x - 0.5}] 36.4 [expr {$x + 0.5}] $bottom_track_end
        crect via3 $x $y 0.6 0.6
    }
}

# Dummy ring

dummy_ring $unit 5 5

# Switch rows

set nmos_y 0.0
set pmos_y 17.3

# Magic's generator takes w per finger, so w 10 nf 2 is the schematic's w=20u ng=2.
set tg_n  [device_cell sg13_lv_nmos w 10 l 0.3 nf 2 topc 0 botc 1]
set tg_p  [device_cell sg13_lv_pmos w 10 l 0.3 nf 2 topc 1 botc 0]
set sh_n  [device_cell sg13_lv_nmos w 10 l 0.2 nf 1 topc 0 botc 1]
set sh_p  [device_cell sg13_lv_pmos w 10 l 0.2 nf 1 topc 1 botc 0]
set pre_n [device_cell sg13_lv_nmos w 10 l 0.13 nf 1 topc 0 botc 1]
set pre_p [device_cell sg13_lv_pmos w 10 l 0.13 nf 1 topc 1 botc 0]

set stripes  [dict create $tg_n {-0.68 0 0.68} $tg_p {-0.68 0 0.68} \
    $sh_n {-0.29 0.29} $sh_p {-0.29 0.29} $pre_n {-0.255 0.255} $pre_p {-0.255 0.255}]
set gates    [dict create $tg_n {-0.34 0.34} $tg_p {-0.34 0.34} \
    $sh_n {0} $sh_p {0} $pre_n {0} $pre_p {0}]

# middle channel: drain and source nets, Metal3
set channel_y {gn 5.7 gp 6.6 t2 7.5 vcm 8.4 b2 9.3 b1 10.2 vref 11.1}
# gate channels: NMOS gates below the NMOS row, PMOS gates above the PMOS row
set nmos_gate_y {d_in -7.9 d_x -8.8 d_t2v -9.7 d_sh -10.6 d_b2v -11.5 d_b1v -12.4 d_pre -13.3}
set pmos_gate_y {d_in_b 25.2 d_x_b 26.1 d_t2v_b 27.0 d_sh_b 27.9 d_b2v_b 28.8 d_b1v_b 29.7 d_pre_b 30.6}
set row_left  -34.0
set row_right  34.0

dict for {net y} $channel_y {
    if {$net in {gn gp vcm}} {
        rect metal3 -33.0 [expr {$y - 0.2}] 33.0 [expr {$y + 0.2}]
    } else {
        rect metal3 -33.0 [expr {$y - 0.2}] -1.0 [expr {$y + 0.2}]
        rect metal3 1.0 [expr {$y - 0.2}] 33.0 [expr {$y + 0.2}]
    }
}
dict for {net y} [dict merge $nmos_gate_y $pmos_gate_y] {
    pin $net metal3 -35.0 [expr {$y - 0.2}] 33.0 [expr {$y + 0.2}]
}

# substrate and well ties
rect psd $row_left -7.0 $row_right -6.3
rect psc [expr {$row_left + 0.2}] -6.85 [expr {$row_right - 0.2}] -6.45
pin vss metal1 $row_left -7.0 $row_right -6.3
rect nwell [expr {$row_left - 0.3}] 11.7 [expr {$row_right + 0.3}] 24.6
rect nsd $row_left 23.5 $row_right 24.2
rect nsc [expr {$row_left + 0.2}] 23.65 [expr {$row_right - 0.2}] 24.05
pin vdd metal1 $row_left 23.5 $row_right 24.2

# Drain and source stripes run straight from the NMOS to the PMOS of a gate pair
# across the middle channel; a lone device reaches only its own track.
proc stripes {x cell y nets} {
    set top [expr {$y > 10}]
    foreach offset [dict get $::stripes $cell] net $nets {
        set xs [expr {$x + $offset}]
        set yt [dict get $::channel_y $net]
        if {$top} {
            rect metal2 [expr {$xs - 0.1}] [expr {$yt - 0.2}] [expr {$xs + 0.1}] [expr {$y - 4.8}]
        } else {
            rect metal2 [expr {$xs - 0.1}] [expr {$y + 4.8}] [expr {$xs + 0.1}] [expr {$yt + 0.2}]
        }
        crect via2 $xs $yt 0.3 0.3
    }
}

# A gate strap ends on its control track, or on the tie strip for a device held off.
proc gate {x cell y net} {
    set top [expr {$y > 10}]
    foreach offset [dict get $::gates $cell] {
        set xg [expr {$x + $offset}]
        if {$net eq "vdd"} {
            rect metal2 [expr {$xg - 0.1}] [expr {$y + 5.0}] [expr {$xg + 0.1}] 24.0
            crect via1 $xg 23.85 0.3 0.3
        } elseif {$net eq "vss"} {
            rect metal2 [expr {$xg - 0.1}] -6.5 [expr {$xg + 0.1}] [expr {$y - 5.0}]
            crect via1 $xg -6.65 0.3 0.3
        } elseif {$top} {
            set yt [dict get $::pmos_gate_y $net]
            rect metal2 [expr {$xg - 0.1}] [expr {$y + 5.0}] [expr {$xg + 0.1}] [expr {$yt + 0.2}]
            crect via2 $xg $yt 0.3 0.3
        } else {
            set yt [dict get $::nmos_gate_y $net]
            rect metal2 [expr {$xg - 0.1}] [expr {$yt - 0.2}] [expr {$xg + 0.1}] [expr {$y - 5.0}]
            crect via2 $xg $yt 0.3 0.3
        }
    }
}

# Switches from the centre outwards: name, cells, nets of the stripes from the
# left on the P side, and the gate nets. The N side is the mirror image, so its
# stripe nets run from the right.
set switches {
    in  tg  {t2 gp t2}   d_in
    x   tg  {t2 gn t2}   d_x
    t2v tg  {t2 vcm t2}  d_t2v
    sh  sh  {b1 b2}      d_sh
    b2v tg  {b2 vcm b2}  d_b2v
    b1v tg  {b1 vcm b1}  d_b1v
}
set position 0
foreach {name kind nets control} $switches {
    incr position
    foreach side {p n} sign {-1 1} {
        set x [expr {$sign * (4.0 * $position - 1.0)}]
        set side_nets $nets
        if {$side eq "n"} {
            set side_nets [lreverse $nets]
            set side_nets [lmap net $side_nets {expr {$net eq "gp" ? "gn" : $net eq "gn" ? "gp" : $net}}]
        }
        set ncell [set ${kind}_n]
        set pcell [set ${kind}_p]
        place $ncell MN$name$side $x $nmos_y
        place $pcell MP$name$side $x $pmos_y
        stripes $x $ncell $nmos_y $side_nets
        stripes $x $pcell $pmos_y $side_nets
        gate $x $ncell $nmos_y $control
        gate $x $pcell $pmos_y ${control}_b
    }
}

# precharge and its dummy: PMOS to vrefp on the P side, NMOS to vrefn on the N side
foreach {name nets gate_p gate_n} {pre {vref b2} d_pre_b d_pre dum {vref b1} vdd vss} {
    incr position
    set x [expr {-(4.0 * $position - 1.0)}]
    place $pre_p MP${name}p $x $pmos_y
    stripes $x $pre_p $pmos_y $nets
    gate $x $pre_p $pmos_y $gate_p
    place $pre_n MN${name}n [expr {-$x}] $nmos_y
    stripes [expr {-$x}] $pre_n $nmos_y [lreverse $nets]
    gate [expr {-$x}] $pre_n $nmos_y $gate_n
}
pin vrefp metal3 -35.0 10.9 -33.0 11.3
pin vrefn metal3 33.0 10.9 35.0 11.3

# Risers

# Metal4 from a channel track up to its bus under the array
proc riser {x net bus} {
    set y0 [dict get $::channel_y $net]
    crect via3 $x $y0 0.6 0.6
    if {[dict exists $::top_bus $bus]} {
        set y1 [dict get $::top_bus $bus]
        rect metal4 [expr {$x - 0.5}] [expr {$y0 - 0.3}] [expr {$x + 0.5}] [expr {$y1 - 0.5}]
        crect via4 $x [expr {$y1 - 0.9}] 0.8 0.8
        rect metal5 [expr {$x - 0.8}] [expr {$y1 - 1.5}] [expr {$x + 0.8}] [expr {$y1 + 0.8}]
        crect via5 $x [expr {$y1 + 0.1}] 1.0 1.0
    } else {
        set y1 [dict get $::bottom_bus $bus]
        rect metal4 [expr {$x - 0.5}] [expr {$y0 - 0.3}] [expr {$x + 0.5}] [expr {$y1 + 0.3}]
        crect via3 $x $y1 0.6 0.6
    }
}
foreach {x net} {4.5 b2 10.5 b1 16.5 t2} {
    riser -$x $net ${net}p
    riser $x $net ${net}n
}

# vcm rises at the centre through its bus to the dummy ring
set bridge_y [row_y 0]
crect via3 0 [dict get $channel_y vcm] 0.6 0.6
rect metal4 -0.5 [expr {[dict get $channel_y vcm] - 0.3}] 0.5 [expr {$bridge_y - 0.8}]
crect via3 0 [dict get $bottom_bus vcm] 0.6 0.6
crect via4 0 [expr {$bridge_y - 1.1}] 0.6 0.6
pin vcm metal3 $bus_left 44.4 [expr {$bus_left + 1.0}] 45.6

# VG outputs: gp taps its track at x = 2 and gn at x = -2, midway between the
# in-line and cross switches that reach it, so both routes to a VG port have the
# same length.
foreach {net x} {gp 2.0 gn -2.0} {
    set y [dict get $channel_y $net]
    crect via3 $x $y 0.6 0.6
    rect metal4 [expr {$x - 0.5}] -14.5 [expr {$x + 0.5}] [expr {$y + 0.3}]
    pin $net metal4 [expr {$x - 0.5}] -14.5 [expr {$x + 0.5}] -13.5
}

# Output

file mkdir build/layout
gds write build/layout/dac.gds
quit -noprompt
