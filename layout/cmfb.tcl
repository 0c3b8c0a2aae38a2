# Switched-capacitor CMFB of both sides: transmission-gate rows over a mirrored MIM row
source [file join [file dirname [info script]] common.tcl]

load cmfb -silent
snap internal
box 0 0 0 0

# Device cells

set nmos [device_cell sg13_lv_nmos w 0.5 l 0.5 nf 1 topc 1 botc 0]
set pmos [device_cell sg13_lv_pmos w 1 l 0.5 nf 1 topc 0 botc 1]
set refresh_cap [device_cell cap_cmim w 8.165 l 8.165]
set sense_cap [device_cell cap_cmim w 11.55 l 11.55]

# Rows and channels

set nmos_y 0.0
set pmos_y 4.79

# stripe offset from a device centre, and stripe and gate pad ends from its origin
set stripe 0.44
set nmos_stripe_end -0.315
set nmos_pad_edge 0.23
set pmos_stripe_end 0.565
set pmos_pad_edge -0.48

# Mid channel: NMOS gates on the lower tracks, PMOS gates on the upper ones
set gate_y {cm1 1.07 cm2 1.87 cm2_b 2.67 cm1_b 3.47}

# Bottom channel. The tracks of the refresh nodes and the outputs are split at the centre,
# with the P side on the left, and vcm and vcmfb run across.
set track_y {u1 -2.6 l1 -3.4 u2 -4.2 l2 -5.0 out -5.8 vcm -6.6 vcmfb -7.4}

# via stacks that join each NMOS stripe to the PMOS stripe above it on Metal4
set nmos_link_y -0.9
set pmos_link_y [expr {$pmos_y + 1.1}]

set tap_vss_y -1.6
set tap_vdd_y [expr {$pmos_y + 2.1}]

proc track {net} {
    if {$net in {vcm vcmfb}} {
        return [dict get $::track_y $net]
    }
    return [dict get $::track_y [string range $net 0 end-1]]
}

proc land {net x} {
    dict lappend ::landings $net $x
}

# Transmission gates

# Gates of one side from the centre outwards: name, NMOS gate, PMOS gate, and the nets of
# the outer and the inner stripe. The N side is the mirror image of the P side.
set gates {
    A1 cm2 cm2_b u1 vcmfb
    B1 cm2 cm2_b l1 out
    U1 cm1 cm1_b u1 vcm
    L1 cm1 cm1_b l1 vcm
    A2 cm1 cm1_b u2 vcmfb
    B2 cm1 cm1_b l2 out
    U2 cm2 cm2_b u2 vcm
    L2 cm2 cm2_b l2 vcm
}
set pitch 3.0

set landings [dict create]
foreach side {p n} sign {-1 1} {
    set index 0
    foreach {name ngate pgate outer inner} $gates {
        set x [expr {$sign * (2.4 + $pitch * $index)}]
        incr index
        place $nmos MN$name[string toupper $side] $x $nmos_y
        place $pmos MP$name[string toupper $side] $x $pmos_y

        foreach net [list $outer $inner] offset [list $sign [expr {-$sign}]] {
            if {$net ni {vcm vcmfb}} {set net $net$side}
            set xs [expr {$x + $offset * $stripe}]

            set y [track $net]
            rect metal2 [expr {$xs - 0.1}] [expr {$y - 0.15}] [expr {$xs + 0.1}] \
                [expr {$nmos_y + $nmos_stripe_end + 0.1}]
            crect via2 $xs $y 0.3 0.3
            land $net $xs

            rect metal2 [expr {$xs - 0.1}] [expr {$pmos_y + $pmos_stripe_end - 0.1}] \
                [expr {$xs + 0.1}] $pmos_link_y
            via_stack $xs $nmos_link_y 2 4
            via_stack $xs $pmos_link_y 2 4
            rect metal4 [expr {$xs - 0.15}] [expr {$nmos_link_y - 0.2}] [expr {$xs + 0.15}] \
                [expr {$pmos_link_y + 0.2}]
        }

        set y [dict get $gate_y $ngate]
        rect metal2 [expr {$x - 0.1}] [expr {$nmos_y + $nmos_pad_edge}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        crect via2 $x $y 0.3 0.3
        land $ngate $x
        set y [dict get $gate_y $pgate]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$pmos_y + $pmos_pad_edge}]
        crect via2 $x $y 0.3 0.3
        land $pgate $x
    }
}
set row_edge [expr {2.4 + $pitch * 7 + 0.6}]

# Substrate and well ties

rect psd -$row_edge [expr {$tap_vss_y - 0.35}] $row_edge [expr {$tap_vss_y + 0.35}]
rect psc [expr {0.2 - $row_edge}] [expr {$tap_vss_y - 0.2}] [expr {$row_edge - 0.2}] [expr {$tap_vss_y + 0.2}]
pin vss metal1 [expr {0.1 - $row_edge}] [expr {$tap_vss_y - 0.3}] [expr {$row_edge - 0.1}] [expr {$tap_vss_y + 0.3}]

rect nwell [expr {-$row_edge - 0.6}] [expr {$pmos_y - 0.9}] [expr {$row_edge + 0.6}] [expr {$tap_vdd_y + 0.75}]
rect nsd -$row_edge [expr {$tap_vdd_y - 0.35}] $row_edge [expr {$tap_vdd_y + 0.35}]
rect nsc [expr {0.2 - $row_edge}] [expr {$tap_vdd_y - 0.2}] [expr {$row_edge - 0.2}] [expr {$tap_vdd_y + 0.2}]
pin vdd metal1 [expr {0.1 - $row_edge}] [expr {$tap_vdd_y - 0.3}] [expr {$row_edge - 0.1}] [expr {$tap_vdd_y + 0.3}]

# Capacitor row

# Sense capacitors in the middle, then refresh sets 1 and 2, mirrored about the centre
# with their tops in line. Each capacitor rises on Metal4 from two tabs above it: the
# bottom plate on Metal5 with Via4 kept 0.81 um clear of the MIM, the top plate on
# TopMetal1 through TopVia1 onto a Metal5 island.
set cap_top -10.8
set capacitors {
    CS sense_cap   7.875 5.775 vcmfb out
    CR1 refresh_cap 21.935 4.085 u1 l1
    CR2 refresh_cap 34.305 4.085 u2 l2
}
foreach side {p n} sign {-1 1} {
    foreach {name cell offset half top bottom} $capacitors {
        set x [expr {$sign * $offset}]
        place [set $cell] $name[string toupper $side] $x [expr {$cap_top - $half - 0.6}]
        if {$top ne "vcmfb"} {set top $top$side}
        set bottom $bottom$side

        set xb [expr {$x + $sign * 2.0}]
        rect metal5 [expr {$xb - 0.5}] [expr {$cap_top - 0.5}] [expr {$xb + 0.5}] [expr {$cap_top + 1.6}]
        crect via4 $xb [expr {$cap_top + 1.2}] 0.4 0.4
        set y [track $bottom]
        rect metal4 [expr {$xb - 0.2}] [expr {$cap_top + 1.0}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
        crect via3 $xb $y 0.3 0.3
        land $bottom $xb

        set xt [expr {$x - $sign * 2.0}]
        rect metal6 [expr {$xt - 0.9}] [expr {$cap_top - 2.0}] [expr {$xt + 0.9}] [expr {$cap_top + 2.3}]
        crect via5 $xt [expr {$cap_top + 1.6}] 0.7 0.7
        rect metal5 [expr {$xt - 0.5}] [expr {$cap_top + 1.0}] [expr {$xt + 0.5}] [expr {$cap_top + 3.0}]
        crect via4 $xt [expr {$cap_top + 2.6}] 0.4 0.4
        set y [track $top]
        rect metal4 [expr {$xt - 0.2}] [expr {$cap_top + 2.4}] [expr {$xt + 0.2}] [expr {$y + 0.2}]
        crect via3 $xt $y 0.3 0.3
        land $top $xt
    }
}

# Tracks

# Ports sit at the block edges, so their tracks are drawn out to them.
set edge 40.0
foreach net {vcm vcmfb outp cm1 cm2 cm1_b cm2_b} {
    land $net -$edge
}
land outn $edge

dict for {net xs} $landings {
    if {[dict exists $gate_y $net]} {
        set y [dict get $gate_y $net]
    } else {
        set y [track $net]
    }
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
}

# Ports

foreach net {vcm vcmfb outp} {
    set y [track $net]
    pin $net metal3 [expr {-$edge - 0.2}] [expr {$y - 0.15}] [expr {-$edge + 0.8}] [expr {$y + 0.15}]
}
set y [track outn]
pin outn metal3 [expr {$edge - 0.8}] [expr {$y - 0.15}] [expr {$edge + 0.2}] [expr {$y + 0.15}]
dict for {net y} $gate_y {
    pin $net metal3 [expr {-$edge - 0.2}] [expr {$y - 0.15}] [expr {-$edge + 0.8}] [expr {$y + 0.15}]
}

# Output

file mkdir build/layout
gds write build/layout/cmfb.gds
quit -noprompt
