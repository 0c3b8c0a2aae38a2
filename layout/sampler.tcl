# Input sampler of both sides: the two Cs in one common-centroid MIM array over mirrored switch rows
source [file join [file dirname [info script]] common.tcl]

load sampler -silent
snap internal
box 0 0 0 0

# Capacitor array

set pitch 27.0
set row0 60.5

proc column_x {column} { expr {($column - 2.5) * $::pitch} }
proc row_y {row} { expr {$::row0 + $row * $::pitch} }

# Rows from the bottom, columns from the left. The checkerboard puts both
# centroids at the array centre, and the right half is the left half mirrored
# with P and N swapped.
set pattern {
    {P N P N}
    {N P N P}
    {P N P N}
    {N P N P}
}
set top_net    {P bsp N bsn}
set bottom_net {P tsp N tsn}
set names      {P Csp N Csn}

# Track offsets from a left column's centre; a right column takes the mirror
# of the other side's net.
set top_offset    {bsp -3.3 bsn 3.3}
set bottom_offset {tsp -6.0 tsn 6.0}
set other_side    {bsp bsn bsn bsp tsp tsn tsn tsp}

proc track_x {offsets column net} {
    set x [column_x $column]
    if {$x < 0} {
        return [expr {$x + [dict get $offsets $net]}]
    }
    return [expr {$x - [dict get $offsets [dict get $::other_side $net]]}]
}

set unit [device_cell cap_cmim w 22.33 l 22.33]

# Buses under the array: TopMetal1 for the MIM top plates, Metal3 for the bottom
# plates. Each side's two buses overlap each other, so the overlap adds the same
# to both Cs.
set top_bus    {bsn 42.3 bsp 38.1}
set bottom_bus {tsn 41.0 tsp 37.0}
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
set count {P 0 N 0}
for {set row 1} {$row <= 4} {incr row} {
    for {set column 1} {$column <= 4} {incr column} {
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
# Each track stops at the last unit of its net in that column. Every column
# holds two units of each side, so the tracks of both sides add up to the
# same length.
for {set column 1} {$column <= 4} {incr column} {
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
        rect metal4 [expr {$x - 0.5}] 36.4 [expr {$x + 0.5}] $bottom_end($net)
        crect via3 $x $y 0.6 0.6
    }
}

# Dummy ring

dummy_ring $unit 5 5

# Switch rows

set nmos_y 0.0
set pmos_y 17.3

# Magic's generator takes w per finger, so w 10 nf 3 is the schematic's w=30u ng=3.
set track_n [device_cell sg13_lv_nmos w 10 l 0.3 nf 3 topc 0 botc 1]
set track_p [device_cell sg13_lv_pmos w 10 l 0.3 nf 3 topc 1 botc 0]
set tg_n    [device_cell sg13_lv_nmos w 10 l 0.3 nf 2 topc 0 botc 1]
set tg_p    [device_cell sg13_lv_pmos w 10 l 0.3 nf 2 topc 1 botc 0]

set stripes [dict create $track_n {-1.02 -0.34 0.34 1.02} $track_p {-1.02 -0.34 0.34 1.02} \
    $tg_n {-0.68 0 0.68} $tg_p {-0.68 0 0.68}]
set gates   [dict create $track_n {-0.68 0 0.68} $track_p {-0.68 0 0.68} \
    $tg_n {-0.34 0.34} $tg_p {-0.34 0.34}]

# middle channel: drain and source nets, Metal3, split at the centre except vcm
set channel_y {vin 5.7 bs 6.6 bsn 7.5 ts 8.4 g 9.3 vcm 10.2}
# gate channels: NMOS gates below the NMOS row, PMOS gates above the PMOS row
set nmos_gate_y {s_trk -7.9 s_xf -8.8 s_trke -9.7 s_xfe -10.6}
set pmos_gate_y {s_trk_b 25.2 s_xf_b 26.1 s_trke_b 27.0 s_xfe_b 27.9}
set row_left  -17.0
set row_right  17.0

foreach net {vin ts g} {
    set y [dict get $channel_y $net]
    rect metal3 -16.0 [expr {$y - 0.2}] -1.0 [expr {$y + 0.2}]
    rect metal3 1.0 [expr {$y - 0.2}] 16.0 [expr {$y + 0.2}]
}
set y [dict get $channel_y vcm]
rect metal3 -16.0 [expr {$y - 0.2}] 16.0 [expr {$y + 0.2}]

# The bottom short sits on the centre line with bsp on both outer stripes.
# bsp takes the lower track up to the right outer stripe, and bsn comes off
# the middle stripe one track higher and drops to the lower track beyond it.
set y [dict get $channel_y bs]
rect metal3 -16.0 [expr {$y - 0.2}] 0.88 [expr {$y + 0.2}]
rect metal3 1.1 [expr {$y - 0.2}] 16.0 [expr {$y + 0.2}]
set y [dict get $channel_y bsn]
rect metal3 -0.2 [expr {$y - 0.2}] 1.5 [expr {$y + 0.2}]
rect metal3 1.1 [dict get $channel_y bs] 1.5 $y

dict for {net y} [dict merge $nmos_gate_y $pmos_gate_y] {
    pin $net metal3 [expr {$row_left - 1.0}] [expr {$y - 0.2}] $row_right [expr {$y + 0.2}]
}

# substrate and well ties
rect psd $row_left -7.0 $row_right -6.3
rect psc [expr {$row_left + 0.2}] -6.85 [expr {$row_right - 0.2}] -6.45
pin vss metal1 $row_left -7.0 $row_right -6.3
rect nwell [expr {$row_left - 0.3}] 11.7 [expr {$row_right + 0.3}] 24.6
rect nsd $row_left 23.5 $row_right 24.2
rect nsc [expr {$row_left + 0.2}] 23.65 [expr {$row_right - 0.2}] 24.05
pin vdd metal1 $row_left 23.5 $row_right 24.2

# Drain and source stripes run straight from the NMOS to the PMOS of a gate
# pair across the middle channel.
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

proc gate {x cell y net} {
    set top [expr {$y > 10}]
    foreach offset [dict get $::gates $cell] {
        set xg [expr {$x + $offset}]
        if {$top} {
            set yt [dict get $::pmos_gate_y $net]
            rect metal2 [expr {$xg - 0.1}] [expr {$y + 5.0}] [expr {$xg + 0.1}] [expr {$yt + 0.2}]
        } else {
            set yt [dict get $::nmos_gate_y $net]
            rect metal2 [expr {$xg - 0.1}] [expr {$yt - 0.2}] [expr {$xg + 0.1}] [expr {$y - 5.0}]
        }
        crect via2 $xg $yt 0.3 0.3
    }
}

# bottom short on the centre line
place $tg_n MNxfe 0 $nmos_y
place $tg_p MPxfe 0 $pmos_y
foreach cell [list $tg_n $tg_p] y [list $nmos_y $pmos_y] {
    stripes 0 $cell $y {bs bsn bs}
    gate 0 $cell $y [expr {$y > 10 ? "s_xfe_b" : "s_xfe"}]
}

# Switches from the centre outwards: name, cells, nets of the stripes from the
# left on the P side, and the gate. The N side is the mirror image, so its
# stripe nets run from the right.
set switches {
    trk  track {bs vin bs vin} s_trk
    xf   tg    {ts g ts}       s_xf
    trke tg    {ts vcm ts}     s_trke
}
set position 0
foreach {name kind nets control} $switches {
    incr position
    foreach side {p n} sign {-1 1} {
        set x [expr {$sign * 4.5 * $position}]
        set side_nets [expr {$side eq "p" ? $nets : [lreverse $nets]}]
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

# Risers

# Metal4 from a channel track up to its bus under the array
proc riser {x track bus} {
    set y0 [dict get $::channel_y $track]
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
foreach {x track} {2.7 bs 11.25 ts} {
    riser -$x $track ${track}p
    riser $x $track ${track}n
}

# vcm rises at the centre to the dummy ring
set bridge_y [row_y 0]
crect via3 0 [dict get $channel_y vcm] 0.6 0.6
rect metal4 -0.5 [expr {[dict get $channel_y vcm] - 0.3}] 0.5 [expr {$bridge_y - 0.8}]
crect via4 0 [expr {$bridge_y - 1.1}] 0.6 0.6

# Ports

foreach {net track x} {vinp vin -17.0 gp g -17.0 vinn vin 16.0 gn g 16.0} {
    set y [dict get $channel_y $track]
    pin $net metal3 $x [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$y + 0.2}]
}
pin vcm metal3 -17.0 10.0 -16.0 10.4

# Output

file mkdir build/layout
gds write build/layout/sampler.gds
quit -noprompt
