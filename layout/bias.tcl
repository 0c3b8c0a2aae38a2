# Beta-multiplier bias: interdigitated mirror rows over the rppd resistor, MIM start-up capacitor beside
source [file join [file dirname [info script]] common.tcl]

load bias -silent
snap internal
box 0 0 0 0

# Device cells

# Every mirror device is drawn as units of one finger, so M2 (8/2, four fingers) is four
# units and M5 and M6 are two each, all of them the 2/2 of M1.
set cells [dict create \
    n_unit   [device_cell sg13_lv_nmos w 2 l 2 nf 1 topc 1 botc 0] \
    n_switch [device_cell sg13_lv_nmos w 1 l 0.13 nf 1 topc 1 botc 0] \
    p_unit   [device_cell sg13_lv_pmos w 4 l 2 nf 1 topc 0 botc 1] \
    p_inject [device_cell sg13_lv_pmos w 0.5 l 2 nf 1 topc 0 botc 1] \
    p_switch [device_cell sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 botc 1] \
    resistor [device_cell rppd w 0.5 l 40 bar 0 guard 0] \
    capacitor [device_cell cap_cmim w 10 l 10]]

# Geometry of each cell as the generator draws it: the origin shift that lines the
# gate-side diffusion edges up along the row, the drain and source stripe offsets, the
# far end of the stripes and the near edge of the gate pad (both from the row line)
set shape {
    n_unit   {0.0   -1.19  1.19  -1.065 0.98}
    n_switch {0.5   -0.255 0.255  0.04  0.98}
    p_unit   {0.0   -1.19  1.19   2.065 -1.98}
    p_inject {-1.75 -1.19  1.19  -1.435 -1.98}
    p_switch {-1.5  -0.255 0.255 -1.04  -1.98}
}

# Rows and channels

set row_y {n 0.0 p 7.84}

# Metal3 tracks by channel. The mid channel takes the gates of both rows, the others
# the drains and sources below the NMOS row and above the PMOS row.
set track_y {
    bottom {vp -1.6 vn -2.4 st -3.2 ib1 -4.0 ib2 -4.8 vr -5.6 vss -6.4}
    mid    {vp 5.02 st 4.22 pd_b 3.42 pd 2.62 vn 1.82}
    top    {vn 10.44 vp 11.24 st 12.04 sup 12.84 vdd 13.64}
}

# Metal4 risers join the channels of a net.
set riser_x {vn -22.6 vp -23.4 st 23.4}

# Devices from the left: name, cell, x, drain, gate, source. The mirror units sit on a
# 3.6 um pitch, symmetric about M1 and M4, with a dummy at each end of both runs.
set rows {
    n {
        M11  n_switch -20.6 vn pd vss
        DN1  n_unit   -18.0 vss vss vss
        M2a  n_unit   -14.4 vp vn vr
        M5a  n_unit   -10.8 ib1 vn vss
        M2b  n_unit    -7.2 vp vn vr
        M6a  n_unit    -3.6 ib2 vn vss
        M1   n_unit     0.0 vn vn vss
        M6b  n_unit     3.6 ib2 vn vss
        M2c  n_unit     7.2 vp vn vr
        M5b  n_unit    10.8 ib1 vn vss
        M2d  n_unit    14.4 vp vn vr
        DN2  n_unit    18.0 vss vss vss
        M10  n_switch  20.6 st pd vss
    }
    p {
        M12  p_switch -15.8 vp pd_b vdd
        M8   p_switch -13.8 sup pd vdd
        M7   p_inject -10.8 vn st sup
        DP1  p_unit    -7.2 vdd vdd vdd
        M3   p_unit    -3.6 vn vp vdd
        M4   p_unit     0.0 vp vp vdd
        M9   p_unit     3.6 st vp vdd
        DP2  p_unit     7.2 vdd vdd vdd
    }
}

proc track {channel net} {
    return [dict get $::track_y $channel $net]
}

# landings on each track, so that every track can be drawn from end to end
proc land {channel net x} {
    dict lappend ::landings $channel,$net $x
}

# Metal2 from a stripe or pad end to its track, with the via at the track
proc stub {x from channel net} {
    set y [track $channel $net]
    if {$y < $from} {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $from
    } else {
        rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    crect via2 $x $y 0.3 0.3
    land $channel $net $x
}

# Transistors

set landings [dict create]
foreach {row devices} $rows {
    set y0 [dict get $row_y $row]
    if {$row eq "n"} {
        set sd_channel bottom
        set toward -1
    } else {
        set sd_channel top
        set toward 1
    }
    foreach {name kind x drain gate source} $devices {
        lassign [dict get $shape $kind] shift drain_dx source_dx stripe_end pad_edge
        place [dict get $cells $kind] $name $x [expr {$y0 + $shift}]
        set stripe_end [expr {$y0 + $stripe_end - $toward * 0.1}]
        set pad_edge [expr {$y0 + $pad_edge}]

        stub [expr {$x + $drain_dx}] $stripe_end $sd_channel $drain
        stub [expr {$x + $source_dx}] $stripe_end $sd_channel $source

        # A dummy ties its gate pad to its source stripe.
        if {$gate eq $source} {
            set pad_far [expr {$pad_edge - $toward * 0.29}]
            set inside [expr {$pad_edge + $toward * 0.3}]
            rect metal2 [expr {$x + 0.6}] [expr {min($pad_far, $inside)}] \
                [expr {$x + $source_dx + 0.1}] [expr {max($pad_far, $inside)}]
        } else {
            stub $x $pad_edge mid $gate
        }
    }
}

# Substrate and well ties

# The ties sit under the supply tracks, joined to them by via stacks between the stripes.
set vss_y [track bottom vss]
rect psd -21.5 [expr {$vss_y - 0.35}] 21.5 [expr {$vss_y + 0.35}]
rect psc -21.3 [expr {$vss_y - 0.2}] 21.3 [expr {$vss_y + 0.2}]
rect metal1 -21.4 [expr {$vss_y - 0.3}] 21.4 [expr {$vss_y + 0.3}]
foreach x {-16.2 -12.6 -9.0 -5.4 -1.8 1.8 5.4 9.0 12.6 16.2} {
    via_stack $x $vss_y 1 3
}

set vdd_y [track top vdd]
rect nwell -17.0 5.5 9.2 [expr {$vdd_y + 0.8}]
rect nsd -16.4 [expr {$vdd_y - 0.35}] 8.6 [expr {$vdd_y + 0.35}]
rect nsc -16.2 [expr {$vdd_y - 0.2}] 8.4 [expr {$vdd_y + 0.2}]
rect metal1 -16.3 [expr {$vdd_y - 0.3}] 8.5 [expr {$vdd_y + 0.3}]
foreach x {-12.6 -5.4 -1.8 1.8 5.4} {
    via_stack $x $vdd_y 1 3
}

# Resistor

# R1 runs under the NMOS row between two dummy strips of the same size. The strips and
# the right end of R1 go to vss on Metal2, and the left end rises on Metal4 to vr.
set resistor_x 20.24
set strips {DR1 -8.4 R1 -9.6 DR2 -10.8}
foreach {name y} $strips {
    place [dict get $cells resistor] $name 0 $y 90
}
set top_y [dict get $strips DR1]
set r1_y [dict get $strips R1]
set bottom_y [dict get $strips DR2]

rect metal2 [expr {$resistor_x - 0.18}] [expr {$bottom_y - 0.18}] [expr {$resistor_x + 0.18}] $vss_y
crect via2 $resistor_x $vss_y 0.3 0.3
land bottom vss $resistor_x

rect metal2 [expr {-$resistor_x - 0.18}] [expr {$top_y - 0.18}] [expr {-$resistor_x + 0.18}] $vss_y
crect via2 -$resistor_x $vss_y 0.3 0.3
land bottom vss -$resistor_x

set jog_x -21.6
rect metal2 [expr {$jog_x - 0.1}] [expr {$bottom_y - 0.18}] -$resistor_x [expr {$bottom_y + 0.18}]
rect metal2 [expr {$jog_x - 0.1}] [expr {$bottom_y - 0.18}] [expr {$jog_x + 0.1}] $vss_y
crect via2 $jog_x $vss_y 0.3 0.3
land bottom vss $jog_x

via_stack -$resistor_x $r1_y 2 4
set vr_y [track bottom vr]
rect metal4 [expr {-$resistor_x - 0.2}] [expr {$r1_y - 0.2}] [expr {-$resistor_x + 0.2}] [expr {$vr_y + 0.2}]
crect via3 -$resistor_x $vr_y 0.3 0.3
land bottom vr -$resistor_x

# Start-up capacitor

# The bottom plate takes a Metal5 tab down to vss, with Via4 kept 0.81 um clear of the
# MIM. The top plate leaves on TopMetal1 to a Metal5 island on the st riser.
set cap_x 16.0
set cap_y 8.0
place [dict get $cells capacitor] C1 $cap_x $cap_y

set tab_y [expr {$cap_y - 5.6 - 1.2}]
rect metal5 [expr {$cap_x - 0.5}] [expr {$tab_y - 0.4}] [expr {$cap_x + 0.5}] [expr {$cap_y - 5.0}]
crect via4 $cap_x $tab_y 0.4 0.4
rect metal4 [expr {$cap_x - 0.2}] [expr {$vss_y - 0.2}] [expr {$cap_x + 0.2}] [expr {$tab_y + 0.2}]
crect via3 $cap_x $vss_y 0.3 0.3
land bottom vss $cap_x

set st_x [dict get $riser_x st]
rect metal6 [expr {$cap_x + 3.0}] [expr {$cap_y - 0.9}] [expr {$st_x + 0.9}] [expr {$cap_y + 0.9}]
crect via5 $st_x $cap_y 0.7 0.7
rect metal5 [expr {$st_x - 0.5}] [expr {$cap_y - 1.8}] [expr {$st_x + 0.5}] [expr {$cap_y + 0.5}]
crect via4 $st_x [expr {$cap_y - 1.3}] 0.4 0.4

# Risers and tracks

dict for {net x} $riser_x {
    set ys {}
    dict for {channel nets} $track_y {
        if {[dict exists $nets $net]} {
            set y [dict get $nets $net]
            lappend ys $y
            crect via3 $x $y 0.3 0.3
            land $channel $net $x
        }
    }
    rect metal4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# Ports sit at the left edge, so their tracks are drawn out to it.
set edge -24.2
foreach {channel net} {bottom ib1 bottom ib2 bottom vss mid pd mid pd_b top vdd} {
    land $channel $net $edge
}

dict for {key xs} $landings {
    lassign [split $key ,] channel net
    set y [track $channel $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
}

# Ports

foreach {channel net} {bottom ib1 bottom ib2 bottom vss mid pd mid pd_b top vdd} {
    set y [track $channel $net]
    pin $net metal3 [expr {$edge - 0.2}] [expr {$y - 0.15}] [expr {$edge + 0.8}] [expr {$y + 0.15}]
}

# Output

file mkdir build/layout
gds write build/layout/bias.gds

# Magic writes no EXTBlock over rppd, and without it the kit's decks see no resistor.
puts [exec klayout -b -r layout/ota_extblock.py -rd gds=build/layout/bias.gds]
quit -noprompt
