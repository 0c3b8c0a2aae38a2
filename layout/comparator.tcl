# StrongARM comparator with its SR latch and integration capacitors, mirrored about x = 0
source [file join [file dirname [info script]] common.tcl]

load comparator -silent
snap internal
box 0 0 0 0

# Mirror of every net that has a partner on the other side
set mirror {xp xn xn xp outn outp outp outn an ap ap an sn sp sp sn
    q q_b q_b q sq sr sr sq inp inn inn inp}

proc other {net} {
    if {[dict exists $::mirror $net]} {return [dict get $::mirror $net]}
    return $net
}

proc net_of {track} {
    return [lindex [split $track /] 0]
}

# Devices: name, row, type, w per finger, l, fingers, x, stripe nets from the
# left and the gate net. Magic's generator takes w per finger, so the input
# pair's w=32u ng=8 is two units of w 4 nf 4.
# M1 sits on the left and M2 on the right like every other pair, so xp and
# xn get mirrored wiring. Interleaved units put one side's drains next to the
# clk riser and the middle of the tail, which moves the extracted threshold
# by more than 1 mV.
set centre {
    M0   R0 nmos 2   0.13 8 0.0    {vss tail vss tail vss tail vss tail vss} clk
    MDl  R1 nmos 4   0.5  2 -11.17 {vss vss vss}                  vss
    M1a  R1 nmos 4   0.5  4 -7.23  {tail xp tail xp tail}         inp
    M1b  R1 nmos 4   0.5  4 -2.41  {tail xp tail xp tail}         inp
    M2b  R1 nmos 4   0.5  4 2.41   {tail xn tail xn tail}         inn
    M2a  R1 nmos 4   0.5  4 7.23   {tail xn tail xn tail}         inn
    MDr  R1 nmos 4   0.5  2 11.17  {vss vss vss}                  vss
}

# left half; the right half is its mirror image with the partner nets
set left {
    M3  M4  R2 nmos 4   0.13 1 -1.6  {outn xp}       outp
    M5  M6  R3 pmos 2   0.13 2 -1.855 {vdd outn vdd} outp
    M7  M8  R3 pmos 1   0.13 1 -3.6  {outn vdd}      clk
    M9  M10 R3 pmos 2   0.13 1 -5.6  {xp vdd}        clk
    M19 M21 R2 nmos 0.5 0.13 1 -7.6  {an vss}        outn
    M20 M22 R3 pmos 1   0.13 1 -7.6  {an vdd}        outn
    M23 M25 R2 nmos 1   0.13 1 -9.6  {sn vss}        an
    M24 M26 R3 pmos 2   0.13 1 -9.6  {sn vdd}        an
    M13 M17 R2 nmos 1.5 0.13 1 -11.6 {q sq}          sn
    M11 M15 R3 pmos 1.5 0.13 1 -11.6 {q vdd}         sn
    M14 M18 R2 nmos 1.5 0.13 1 -13.6 {sq vss}        q_b
    M12 M16 R3 pmos 1.5 0.13 1 -13.6 {q vdd}         q_b
}

set devices $centre
foreach {name partner row type w l nf x stripes gate} $left {
    lappend devices $name $row $type $w $l $nf $x $stripes $gate
    set flipped [lmap net [lreverse $stripes] {other $net}]
    lappend devices $partner $row $type $w $l $nf [expr {-$x}] $flipped [other $gate]
}

# Rows and channels from the bottom. A row's gates face one channel and its
# drains and sources the other. Where two rows share a channel, the nets of
# the lower row sit below those of the upper row, so their Metal2 drops never
# cross; only nets that both rows reach are in between. Partners that stay on
# their own side share a track split at the middle. Partners that cross the
# middle lie next to each other between two shields (vss/2 and so on are
# further vss tracks), because a track at another distance from either of
# them couples more to one than to the other.
# q and q_b get shields of their own, away from outn and outp. Next to them
# the held latch state couples back into the decision (about 0.5 mV of
# threshold).
set channels {
    CH0 {clk}
    CH1 {vss tail {xp xn} vss/2}
    CH2 {vss {inp inn} vss/2 {an ap} {sn sp} vss/3 q q_b vss/4 outn outp vss/5}
    CH3 {vss {sq sr} {q q_b} {sn sp} {an ap} {xp xn} {outn outp} vdd}
    CH4 {clk {an ap} {sn sp} vss/3 outn outp vss/4 q q_b vss/5}
}
# gate channel, drain channel and which way the drains face (+1 up)
array set row_side {
    R0 {CH0 CH1 1}
    R1 {CH2 CH1 -1}
    R2 {CH2 CH3 1}
    R3 {CH4 CH3 -1}
}

set pitch 0.8
proc lay_tracks {channel bottom} {
    global channels track_y pitch
    set y $bottom
    foreach entry [dict get $channels $channel] {
        foreach net $entry {set track_y($channel,$net) $y}
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

proc row_width {row} {
    set widest 0
    foreach {name r type w l nf x stripes gate} $::devices {
        if {$r eq $row} {set widest [expr {max($widest, $w)}]}
    }
    return $widest
}

# vertical plan: gate edges of the rows, taps, tracks
set tap_y(CH0) 0.35
set top [lay_tracks CH0 1.5]
set gate_edge(R0) [expr {$top + 1.3}]
set far [expr {$gate_edge(R0) + [row_width R0]}]
set top [lay_tracks CH1 [expr {$far + 1.0}]]
set gate_edge(R1) [expr {$top + 1.0 + [row_width R1]}]
set tap_y(CH2) [expr {$gate_edge(R1) + 1.7}]
set top [lay_tracks CH2 [expr {$tap_y(CH2) + 1.25}]]
set gate_edge(R2) [expr {$top + 1.3}]
set far [expr {$gate_edge(R2) + [row_width R2]}]
set top [lay_tracks CH3 [expr {$far + 1.0}]]
set gate_edge(R3) [expr {$top + 1.0 + [row_width R3]}]
set ntap_y [expr {$gate_edge(R3) + 1.7}]
set ch4_top [lay_tracks CH4 [expr {$ntap_y + 1.25}]]
# The Metal5 islands stop above q and q_b, which they would otherwise overlap
# on the upper track only.
set island_y [expr {$ch4_top + 1.8}]

# Transistors

# landings(channel,net) collects the x of every via onto a track
proc land {channel net x} {
    lappend ::landings($channel,$net) $x
}

# Metal2 drops from a device to its track are kept for a spacing check, with
# the via pads at their ends
proc drop {x from track net {pad 0}} {
    set low [expr {min($from, $track)}]
    set high [expr {max($from, $track)}]
    rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    set low [expr {$low - ($track < $from ? 0.15 : $pad)}]
    set high [expr {$high + ($track < $from ? $pad : 0.15)}]
    lappend ::drops [list $x $low $high $net]
}

# Partners that cross the middle sit on two tracks, and the drops to the
# nearer one would be shorter than their mirror images. Every such drop runs
# on to the partner's track, so both nets carry the same Metal2.
proc drop_end {channel net from} {
    set y $::track_y($channel,$net)
    set partner [other $net]
    if {$partner eq $net || ![info exists ::track_y($channel,$partner)]} {return $y}
    set far $::track_y($channel,$partner)
    if {abs($far - $from) > abs($y - $from)} {return $far}
    return $y
}

foreach {name row type w l nf x stripes gate} $devices {
    lassign $row_side($row) gate_channel drain_channel side
    set edge $gate_edge($row)
    if {$side > 0} {set contacts {topc 0 botc 1}} else {set contacts {topc 1 botc 0}}
    set key [list sg13_lv_$type w $w l $l nf $nf viagate 0 {*}$contacts]
    if {![info exists generated($key)]} {set generated($key) [device_cell {*}$key]}
    set cell $generated($key)
    set orient [expr {$x > 0 ? "h" : ""}]
    place $cell x[string tolower $name] $x [expr {$edge + $side * ($w / 2.0 - 0.095)}] $orient

    set finger [expr {$l + 0.38}]
    set middle [expr {$edge + $side * $w / 2.0}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$x + ($j - $nf / 2.0) * $finger}]
        set net [lindex $stripes $j]
        set yt $track_y($drain_channel,$net)
        drop $xs $middle [drop_end $drain_channel $net $middle] $net
        crect via2 $xs $yt 0.3 0.3
        land $drain_channel $net $xs
    }
    # The generator's own gate vias crowd each other at 0.13 um, so every
    # gate contact gets a Metal1 tail out to a Via1 of its own.
    set pad [expr {$edge - $side * 0.22}]
    set lift [expr {$pad - $side * 0.55}]
    for {set j 0} {$j < $nf} {incr j} {
        set xg [expr {$x + ($j + 0.5 - $nf / 2.0) * $finger}]
        set yt $track_y($gate_channel,$gate)
        rect metal1 [expr {$xg - 0.1}] [expr {min($pad, $lift)}] [expr {$xg + 0.1}] [expr {max($pad, $lift)}]
        crect via1 $xg $lift 0.3 0.3
        drop $xg $lift [drop_end $gate_channel $gate $lift] $gate 0.15
        crect via2 $xg $yt 0.3 0.3
        land $gate_channel $gate $xg
    }
}

foreach a $drops {
    foreach b $drops {
        lassign $a xa la ha na
        lassign $b xb lb hb nb
        if {$na eq $nb || abs($xa - $xb) >= 0.5} continue
        if {$la < $hb + 0.21 && $lb < $ha + 0.21} {
            error "Metal2 drops of $na and $nb meet near x = $xa"
        }
    }
}

# Supply and edge columns

set vss_x 25.6
set vdd_x 26.4
set port_x 27.4

# Risers: Metal4 from track to track, mirrored on the right
set risers {
    outn -2.6  {CH2 CH3 CH4}
    xp   -4.6  {CH1 CH3}
    an   -8.6  {CH2 CH3 CH4}
    sn   -10.6 {CH2 CH3 CH4}
    q    -12.6 {CH2 CH3 CH4}
}
set columns {}
foreach {net x reach} $risers {
    lappend columns $net $x $reach [other $net] [expr {-$x}] $reach
}
lappend columns clk 0.0 {CH0 CH4}

foreach {net x reach} $columns {
    set riser_x($net) $x
    set ys [lmap channel $reach {set track_y($channel,$net)}]
    foreach channel $reach {
        crect via3 $x $track_y($channel,$net) 0.4 0.4
        land $channel $net $x
    }
    # risers also span the partner's tracks
    foreach channel $reach {
        if {[info exists track_y($channel,[other $net])]} {
            lappend ys $track_y($channel,[other $net])
        }
    }
    if {$net in {xp xn}} {lappend ys $island_y}
    # The clk riser runs on over every CH4 track, because an end at the clk
    # track fringes onto outn more than onto outp.
    if {$net eq "clk"} {lappend ys $ch4_top}
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}

# supply tracks run out to the edge columns, port tracks to the cell edge
foreach {channel entries} $channels {
    foreach track [concat {*}$entries] {
        set net [net_of $track]
        if {$net ni {vss vdd}} continue
        set x [set ${net}_x]
        foreach edge [list -$x $x] {
            land $channel $track $edge
            crect via3 $edge $track_y($channel,$track) 0.4 0.4
        }
    }
}
foreach {channel net} {CH0 clk CH2 inp CH3 q} {
    land $channel $net -$port_x
    land $channel [other $net] $port_x
}

# Tracks. Every track spans the mirror image of its partner's, so both
# sides of the comparator carry the same length of wire.
foreach key [array names landings] {
    set span($key) [list [tcl::mathfunc::min {*}$landings($key)] [tcl::mathfunc::max {*}$landings($key)]]
}
foreach key [array names span] {
    lassign [split $key ,] channel track
    lassign $span($key) low high
    lassign $span($channel,[other $track]) plow phigh
    set low [expr {min($low, -$phigh) - 0.3}]
    set high [expr {max($high, -$plow) + 0.3}]
    rect metal3 $low [expr {$track_y($key) - 0.2}] $high [expr {$track_y($key) + 0.2}]
    if {$track ne [other $track] && $track_y($key) == $track_y($channel,[other $track]) && $low < 0 && $high > -0.2} {
        error "$track and [other $track] meet on their shared track in $channel"
    }
}

# Substrate and well ties, tied to the edge columns by via stacks
set tap_left [expr {-$vss_x - 0.5}]
set tap_right [expr {$vss_x + 0.5}]
foreach channel {CH0 CH2} {
    set y $tap_y($channel)
    rect psd $tap_left [expr {$y - 0.35}] $tap_right [expr {$y + 0.35}]
    rect psc [expr {$tap_left + 0.2}] [expr {$y - 0.2}] [expr {$tap_right - 0.2}] [expr {$y + 0.2}]
    rect metal1 $tap_left [expr {$y - 0.35}] $tap_right [expr {$y + 0.35}]
    via_stack -$vss_x $y 1 4
    via_stack $vss_x $y 1 4
}
set ntap_left [expr {-$vdd_x - 0.5}]
set ntap_right [expr {$vdd_x + 0.5}]
rect nsd $ntap_left [expr {$ntap_y - 0.35}] $ntap_right [expr {$ntap_y + 0.35}]
rect nsc [expr {$ntap_left + 0.2}] [expr {$ntap_y - 0.2}] [expr {$ntap_right - 0.2}] [expr {$ntap_y + 0.2}]
rect metal1 $ntap_left [expr {$ntap_y - 0.35}] $ntap_right [expr {$ntap_y + 0.35}]
via_stack -$vdd_x $ntap_y 1 4
via_stack $vdd_x $ntap_y 1 4
rect nwell [expr {$ntap_left - 0.4}] [expr {$gate_edge(R3) - [row_width R3] - 0.6}] \
    [expr {$ntap_right + 0.4}] [expr {$ntap_y + 0.75}]
foreach x [list -$vdd_x $vdd_x] {
    rect metal4 [expr {$x - 0.2}] [expr {$track_y(CH3,vdd) - 0.2}] [expr {$x + 0.2}] [expr {$ntap_y + 0.2}]
}

# Integration capacitors

# C1 and C2 side by side, mirrored. Each top plate leaves through TopMetal1
# and TopVia1 onto a Metal5 island over its riser, and Via4 must stay 0.81 um
# clear of the MIM, so the island sits below the plate.
set cap_side 22.0
set cap_x 12.6
set cap_y [expr {$island_y + 1.2 + $cap_side / 2.0 + 0.6}]
set unit [device_cell cap_cmim w $cap_side l $cap_side]
foreach {name half net} {C1 -1 xp C2 1 xn} {
    set cx [expr {$half * $cap_x}]
    place $unit x[string tolower $name] $cx $cap_y

    set tx $riser_x($net)
    rect metal5 [expr {$tx - 0.5}] [expr {$island_y - 1.8}] [expr {$tx + 0.5}] [expr {$island_y + 0.4}]
    crect via4 $tx $island_y 0.3 0.3
    crect via5 $tx [expr {$island_y - 1.1}] 0.7 0.7
    set plate_bottom [expr {$cap_y - $cap_side / 2.0 - 0.6}]
    rect metal6 [expr {$tx - 0.9}] [expr {$island_y - 1.9}] [expr {$tx + 0.9}] [expr {$plate_bottom + 2.0}]

    # bottom plate out to the vss column
    set edge [expr {$cx + $half * ($cap_side / 2.0 + 0.6)}]
    set column [expr {$half * $vss_x}]
    rect metal5 [expr {$edge - $half * 0.5}] [expr {$cap_y - 1.0}] [expr {$column + $half * 0.5}] [expr {$cap_y + 1.0}]
    crect via4 $column $cap_y 0.4 0.4
}
foreach x [list -$vss_x $vss_x] {
    rect metal4 [expr {$x - 0.2}] [expr {$tap_y(CH0) - 0.2}] [expr {$x + 0.2}] [expr {$cap_y + 0.2}]
}

# Ports on the top cell's own tracks
proc port_on {net channel x} {
    set y $::track_y($channel,$net)
    pin $net metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
}
port_on clk CH0 -$port_x
port_on inp CH2 -$port_x
port_on inn CH2 $port_x
port_on q CH3 -$port_x
port_on q_b CH3 $port_x
port_on vdd CH3 -$vdd_x
port_on vss CH1 -$vss_x

file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
