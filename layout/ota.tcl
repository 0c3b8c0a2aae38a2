# Areto OTA layout for Magic, written to build/layout/ota.gds

# device sizes from the ota schematic (type, total w in um, l in um, fingers)
array set size {
    MB1 {pmos 4 0.5 1}      MB2 {pmos 4 0.5 1}      MB4 {pmos 4 0.5 1}
    MB7 {pmos 1.2 1 1}      MB3 {nmos 8 2 1}        MB5 {nmos 2 2 1}
    MB6 {nmos 8 2 1}
    M1A {nmos 40 0.5 4}     M1B {nmos 40 0.5 4}     M0  {nmos 160 2 20}
    MYA {nmos 8 0.13 1}     MYB {nmos 8 0.13 1}
    M3A {pmos 32 0.5 8}     M3B {pmos 32 0.5 8}
    M4A {pmos 36 0.3 6}     M4B {pmos 36 0.3 6}
    M7A {nmos 48 1 4}       M7B {nmos 48 1 4}
    M8A {nmos 48 2 6}       M8B {nmos 48 2 6}
    M9A {nmos 8 2 2}        M9B {nmos 8 2 2}        M9C {nmos 8 2 2}
    M9D {nmos 8 2 2}        M10 {nmos 64 2 8}
    MCD {pmos 8 0.3 2}      MCA {pmos 20 0.3 5}     MCB {pmos 20 0.3 5}
    M5A {nmos 28 0.13 4}    M5B {nmos 28 0.13 4}
    M6A {pmos 72 0.5 18}    M6B {pmos 72 0.5 18}
    MP1 {pmos 1 0.13 1}     MP2 {pmos 1 0.13 1}     MP3 {pmos 1 0.13 1}
    MN1 {nmos 1 0.13 1}     MN2 {nmos 1 0.13 1}     MN3 {nmos 1 0.13 1}
    MN4 {nmos 1 0.13 1}
}
set miller {36.5 36.5}
set nulling {1 5.4}

# drain, gate, source
array set pins {
    MB1 {ib ib vdd}         MB2 {vbn ib vdd}        MB4 {vcn ib vdd}
    MB7 {vcp vcp vdd}       MB3 {vbn vbn vss}       MB5 {vcn vcn vss}
    MB6 {vcp vbn vss}
    M1A {fa inp tail}       M1B {fb inn tail}       M0  {tail vbn vss}
    MYA {fa vcm tail}       MYB {fb vcm tail}
    M3A {fa ib vdd}         M3B {fb ib vdd}
    M4A {o1a vcp fa}        M4B {o1b vcp fb}
    M7A {o1a vcn na}        M7B {o1b vcn nb}
    M8A {na vbn vss}        M8B {nb vbn vss}
    M9A {cmd vcmfb tcm}     M9C {cmd vcmfb tcm}
    M9B {fa vcm tcm}        M9D {fb vcm tcm}        M10 {tcm vbn vss}
    MCD {cmd cmd vdd}       MCA {fa cmd vdd}        MCB {fb cmd vdd}
    M5A {outp o1a vss}      M5B {outn o1b vss}
    M6A {outp ib vdd}       M6B {outn ib vdd}
    MP1 {ib pd_b vdd}       MP2 {cmd pd_b vdd}      MP3 {vcp pd_b vdd}
    MN1 {vbn pd vss}        MN2 {vcn pd vss}        MN3 {o1a pd vss}
    MN4 {o1b pd vss}
}

# devices drawn as several equal units (fingers are shared out)
array set units {M1A 2 M1B 2 M10 2}

# Rows from top to bottom. Each has an orientation (+1 puts gates and drains above the
# diffusion), a group centred on the middle line, and the groups that run out to the left and
# to the right of it. Left and right groups mirror each other.
set rows {
    P  -1 {MCD}
          {MCA M4A M3A M6A MB1 MB2 MP1}
          {MCB M4B M3B M6B MB4 MB7 MP3 MP2}
    N1  1 {M1A.1 M1B.1 M1B.2 M1A.2}
          {MYA M7A M5A MN3 MN1}
          {MYB M7B M5B MN4 MN2}
    N2  1 {M0}
          {M8A}
          {M8B}
    N3  1 {M9A M9B M9D M9C}
          {M10.1 MB3 MB5}
          {M10.2 MB6}
}

# Routing channels from top to bottom, tracks listed from the bottom up. Nets on one track
# must not overlap along it.
set channels {
    C0 {{fa fb}}
    C1 {pd vcm inn inp vcn vbn {o1a o1b} fb fa {outp outn} pd_b vcp cmd ib}
    C2 {vbn {na nb} tail}
    C3 {vcmfb vcm cmd {fa fb} tcm vbn vcn vcp}
    C4 {{za zb} {o1a o1b} {outp outn} tcm}
}

# nets that change channel, on metal3 risers from the inside out
set risers_left  {fa o1a outp vbn vcn vss}
set risers_right {fb o1b outn vcp cmd vcm tcm vss}

array set supply_diff {vdd nsd vss psd}
array set supply_cont {vdd nsc vss psc}

set pitch 0.8
set gap 0.6

# geometry helpers, all in um

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

proc via {layer x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    set low [expr {min($y1, $y2) - 0.2}]
    set high [expr {max($y1, $y2) + 0.2}]
    rect $layer [expr {$x - $half}] $low [expr {$x + $half}] $high
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    set low [expr {min($x1, $x2) - 0.2}]
    set high [expr {max($x1, $x2) + 0.2}]
    rect $layer $low [expr {$y - $half}] $high [expr {$y + $half}]
}

# Place a generated device with its origin at x, y. gencell puts the bounding box at the
# cursor, so the instance is placed again by its origin.
proc place {generator name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    set x [grid $x]
    set y [grid $y]
    box values $x $y $x $y
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# metal3 pieces per channel, kept to choose stub columns that stay clear of each other
proc clear_of {channel x y1 y2 net} {
    global stubs
    if {![info exists stubs($channel)]} {return 1}
    foreach piece $stubs($channel) {
        lassign $piece px py1 py2 pnet
        if {$pnet eq $net} {continue}
        if {abs($px - $x) < 0.61 && min($y1, $y2) < max($py1, $py2) + 0.5 \
                && max($y1, $y2) > min($py1, $py2) - 0.5} {
            return 0
        }
    }
    return 1
}

proc stub {channel net x y} {
    global stubs track_y landings
    set target $track_y($channel,$net)
    vwire metal3 $x $y $target
    via via2 $x $y
    via via3 $x $target
    lappend stubs($channel) [list $x $y $target $net]
    lappend landings($channel,$net) $x
}

proc spots {first last middle} {
    set order {}
    for {set x $first} {$x <= $last + 0.001} {set x [expr {$x + 0.05}]} {
        lappend order [list [expr {abs($x - $middle)}] [grid $x]]
    }
    return [lmap pair [lsort -real -index 0 $order] {lindex $pair 1}]
}

proc stub_any {channel net xs y} {
    global track_y
    set target $track_y($channel,$net)
    foreach x $xs {
        if {[clear_of $channel $x $y $target $net]} {
            stub $channel $net $x $y
            return
        }
    }
    error "no clear place for the $net stub in $channel near x = [lindex $xs 0]"
}

# start from an empty top cell
load ota
units microns noprint
box values 0 0 0 0

# row contents and device widths

proc unit_size {item} {
    global size units
    set device [lindex [split $item .] 0]
    lassign $size($device) type w l ng
    set count 1
    if {[info exists units($device)]} {set count $units($device)}
    if {$ng % $count} {error "$device: $ng fingers do not split into $count units"}
    set nf [expr {$ng / $count}]
    set wf [expr {round(100.0 * $w / $ng) / 100.0}]
    return [list $device $type $wf $l $nf]
}

proc footprint {item} {
    lassign [unit_size $item] device type wf l nf
    set p [expr {$l + 0.38}]
    return [expr {$nf * $p + 1.2}]
}

# x of every unit: the centre group is centred, the side groups run outwards
set half_width 0
foreach {row orient centre left right} $rows {
    set total 0
    foreach item $centre {set total [expr {$total + [footprint $item] + $gap}]}
    set total [expr {$total - $gap}]
    set x [expr {-$total / 2.0}]
    foreach item $centre {
        set w [footprint $item]
        set xc [expr {$x + $w / 2.0}]
        set placed($item) [list $row $orient $xc [expr {$xc < 0 ? -1 : 1}]]
        set x [expr {$x + $w + $gap}]
    }
    set edge [expr {$total / 2.0}]
    set x [expr {-$edge - $gap}]
    foreach item $left {
        set w [footprint $item]
        set placed($item) [list $row $orient [expr {$x - $w / 2.0}] -1]
        set x [expr {$x - $w - $gap}]
    }
    set low $x
    set x [expr {$edge + $gap}]
    foreach item $right {
        set w [footprint $item]
        set placed($item) [list $row $orient [expr {$x + $w / 2.0}] 1]
        set x [expr {$x + $w + $gap}]
    }
    set extent($row) [list $low $x]
    set half_width [expr {max($half_width, -$low, $x)}]
    set members($row) [concat $centre $left $right]
}

# Device centres sit on their footprint centre, except that the gate via takes 1.05 um on
# its own side, so the diffusion is shifted away from it.
foreach item [array names placed] {
    lassign $placed($item) row orient xc side
    set shift [expr {-$side * (1.05 - 0.15) / 2.0}]
    lset placed($item) 2 [grid [expr {$xc + $shift}]]
}

# vertical plan: channel heights from their tracks, row heights from their widest device
proc row_reach {row} {
    global members
    set reach 0
    foreach item $members($row) {
        lassign [unit_size $item] device type wf l nf
        set reach [expr {max($reach, $wf)}]
    }
    return $reach
}

array set channel_tracks $channels
proc channel_height {name} {
    global channel_tracks pitch
    return [expr {1.2 + $pitch * ([llength $channel_tracks($name)] - 1)}]
}

proc set_tracks {name bottom} {
    global channel_tracks track_y pitch
    set y [expr {$bottom + 0.6}]
    foreach slot $channel_tracks($name) {
        foreach net $slot {set track_y($name,$net) $y}
        set y [expr {$y + $pitch}]
    }
}

# far side: source bar, tap and supply track take 1.9 um; gate side: widest finger plus 1.2 um
set y 0.0
set_tracks C0 [expr {$y - [channel_height C0]}]
set y [expr {$y - [channel_height C0] - 1.9}]
set base(P) $y
set y [expr {$y - [row_reach P] - 1.2}]
set_tracks C1 [expr {$y - [channel_height C1]}]
set y [expr {$y - [channel_height C1] - [row_reach N1] - 1.2}]
set base(N1) $y
set y [expr {$y - 1.9}]
set_tracks C2 [expr {$y - [channel_height C2]}]
set y [expr {$y - [channel_height C2] - [row_reach N2] - 1.2}]
set base(N2) $y
set y [expr {$y - 1.9}]
set_tracks C3 [expr {$y - [channel_height C3]}]
set y [expr {$y - [channel_height C3] - [row_reach N3] - 1.2}]
set base(N3) $y
set y [expr {$y - 1.9}]
set_tracks C4 [expr {$y - [channel_height C4]}]
set y [expr {$y - [channel_height C4]}]
set cap_top $y

array set gate_channel {P C1 N1 C1 N2 C2 N3 C3}
array set far_channel {P C0 N1 C2 N2 C3 N3 C4}
array set row_supply {P vdd N1 vss N2 vss N3 vss}

# transistors

foreach item [lsort [array names placed]] {
    lassign $placed($item) row o x0 side
    lassign [unit_size $item] device type wf l nf
    lassign $pins($device) drain gate source
    set yb $base($row)
    set y0 [expr {$yb + $o * ($wf / 2.0 + 0.095)}]
    set p [expr {$l + 0.38}]
    if {$o > 0} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    set name x[string tolower [string map {. _} $item]]
    place sg13_lv_$type $name $x0 $y0 w $wf l $l nf $nf viagate 0 conn_gates 1 {*}$contacts

    # Even columns are sources. An odd finger count on a mirrored unit swaps that, so
    # the two halves stay mirror images.
    set drains {}
    set sources {}
    for {set j 0} {$j <= $nf} {incr j} {
        set xj [expr {$x0 + ($j - $nf / 2.0) * $p}]
        set even [expr {$j % 2 == 0}]
        if {$side > 0 && $nf % 2} {set even [expr {!$even}]}
        if {$even} {lappend sources $xj} else {lappend drains $xj}
    }

    # drain bar on the gate side, source bar on the far side
    set first [expr {$x0 - $nf / 2.0 * $p}]
    set last [expr {$x0 + $nf / 2.0 * $p}]
    set inner [expr {$y0 + $o * ($wf / 2.0 - 0.2)}]
    set drain_y [expr {$y0 + $o * ($wf / 2.0 + 0.55)}]
    foreach xj $drains {rect metal2 [expr {$xj - 0.1}] $inner [expr {$xj + 0.1}] $drain_y}
    hwire metal2 $drain_y [expr {$first - 0.05}] [expr {$last + 0.05}]
    set inner [expr {$y0 - $o * ($wf / 2.0 - 0.1)}]
    set source_y [expr {$y0 - $o * ($wf / 2.0 + 0.6)}]
    foreach xj $sources {rect metal2 [expr {$xj - 0.1}] $inner [expr {$xj + 0.1}] $source_y}
    hwire metal2 $source_y [expr {$first - 0.05}] [expr {$last + 0.05}]

    # gate strap out to a via pair beside the diffusion
    if {$side < 0} {
        set gate_x [expr {$first - 0.9}]
        set gate_end [expr {$first + $p / 2.0}]
    } else {
        set gate_x [expr {$last + 0.9}]
        set gate_end [expr {$last - $p / 2.0}]
    }
    set strap_y [expr {$y0 + $o * ($wf / 2.0 + 0.145)}]
    rect metal1 [expr {$gate_x + $side * 0.35}] [expr {$strap_y - 0.1}] $gate_end [expr {$strap_y + 0.1}]
    rect metal1 [expr {$gate_x - 0.2}] [expr {$strap_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$strap_y + 0.2}]
    via via1 $gate_x $strap_y
    set gate_via [expr {$strap_y + $o * 0.6}]
    vwire metal2 $gate_x $strap_y $gate_via
    set gate_stub($item) [list $gate_x $gate_via $gate]

    # a stub may land anywhere along its bar, nearest the middle first
    set spots [spots $first $last $x0]
    set drain_stub($item) [list $spots $drain_y $drain]

    set supply $row_supply($row)
    set tap_y [expr {$yb - $o * 1.25}]
    if {$source eq $supply} {
        foreach xj $sources {
            via via2 $xj $source_y
            vwire metal3 $xj $source_y $tap_y
            via via3 $xj $tap_y
        }
    } else {
        set source_stub($item) [list [spots $first $last $x0] $source_y $source]
    }
    set far($item) [list [expr {$first - 0.25}] [expr {$last + 0.25}]]
}

# Gate stubs first, as they have no choice of column, then drains and far-side nets.
foreach item [lsort [array names gate_stub]] {
    lassign $placed($item) row
    lassign $gate_stub($item) x y net
    if {![clear_of $gate_channel($row) $x $y $track_y($gate_channel($row),$net) $net]} {
        error "gate stub of $item runs into another stub"
    }
    stub $gate_channel($row) $net $x $y
}
foreach item [lsort [array names drain_stub]] {
    lassign $placed($item) row
    lassign $drain_stub($item) xs y net
    stub_any $gate_channel($row) $net $xs $y
}
foreach item [lsort [array names source_stub]] {
    lassign $placed($item) row
    lassign $source_stub($item) xs y net
    stub_any $far_channel($row) $net $xs $y
}

# Taps and supply tracks on the far side of every row. The tap is tied to its track by via
# stacks in the gaps between devices.
set gutter_left [expr {-$half_width - 1.5}]
set gutter_right [expr {$half_width + 1.5}]
set riser_x(left,vss) [expr {$gutter_left - $pitch * ([llength $risers_left] - 1)}]
set riser_x(right,vss) [expr {$gutter_right + $pitch * ([llength $risers_right] - 1)}]
foreach {row o centre left right} $rows {
    set supply $row_supply($row)
    lassign $extent($row) low high
    set yb $base($row)
    set inner [expr {$yb - $o * 1.0}]
    set outer [expr {$yb - $o * 1.5}]
    rect $supply_diff($supply) $low $inner $high $outer
    rect $supply_cont($supply) [expr {$low + 0.2}] [expr {$yb - $o * 1.12}] [expr {$high - 0.2}] [expr {$yb - $o * 1.38}]
    rect metal1 [expr {$low + 0.1}] [expr {$yb - $o * 1.07}] [expr {$high - 0.1}] [expr {$yb - $o * 1.43}]
    set tap_y [expr {$yb - $o * 1.25}]
    if {$supply eq "vss"} {
        hwire metal4 $tap_y $riser_x(left,vss) $riser_x(right,vss) 0.6
    } else {
        hwire metal4 $tap_y $low $high 0.6
        set nwell_top [expr {$yb + 1.75}]
        set nwell_bottom [expr {$yb - [row_reach $row] - 0.6}]
        rect nwell [expr {$low - 0.5}] $nwell_top [expr {$high + 0.5}] $nwell_bottom
    }

    # stacks at both ends and in every gap between source bars wide enough
    set edges [list [expr {$low + 0.6}] [expr {$high - 0.6}]]
    set bars [lsort -real -index 0 [lmap item $members($row) {set far($item)}]]
    for {set i 1} {$i < [llength $bars]} {incr i} {
        set right_end [lindex $bars [expr {$i - 1}] 1]
        set left_end [lindex $bars $i 0]
        if {$left_end - $right_end >= 1.2} {lappend edges [expr {($left_end + $right_end) / 2.0}]}
    }
    foreach xs $edges {
        rect metal2 [expr {$xs - 0.15}] [expr {$tap_y - 0.35}] [expr {$xs + 0.15}] [expr {$tap_y + 0.35}]
        rect metal3 [expr {$xs - 0.15}] [expr {$tap_y - 0.35}] [expr {$xs + 0.15}] [expr {$tap_y + 0.35}]
        via via1 $xs $tap_y
        via via2 $xs $tap_y
        via via3 $xs $tap_y
    }
    set supply_track($row) $tap_y
}

# Miller capacitors, nulling resistors and their links

set cap_side [expr {[lindex $miller 0] / 2.0 + 0.6}]
set cap_gap 2.5
set cap_y [expr {$cap_top - 1.0 - [lindex $miller 1] / 2.0 - 0.6}]
lassign $nulling rw rl
foreach {half cap res za o1 out} {-1 xcca xrza za o1a outp 1 xccb xrzb zb o1b outn} {
    set cx [expr {$half * ($cap_gap + $cap_side)}]
    place cap_cmim $cap $cx $cap_y w [lindex $miller 0] l [lindex $miller 1] wmax 75 lmax 75
    set plate_top [expr {$cap_y + [lindex $miller 1] / 2.0 + 0.6}]

    # bottom plate tab to the output track, away from the middle
    set tab_x [expr {$cx + $half * ($cap_side - 2.0)}]
    rect metal5 [expr {$tab_x - 0.5}] [expr {$plate_top - 1.0}] [expr {$tab_x + 0.5}] [expr {$track_y(C4,$out) + 0.3}]
    via via4 $tab_x $track_y(C4,$out)
    lappend landings(C4,$out) $tab_x

    # top plate tab, through TopVia1 onto a Metal5 island and down to the za track
    set top_x [expr {$cx - $half * ($cap_side - 3.0)}]
    set island_y $track_y(C4,$za)
    rect metal5 [expr {$top_x - 0.5}] [expr {$island_y - 0.4}] [expr {$top_x + 0.5}] [expr {$island_y + 1.8}]
    via via4 $top_x $island_y
    via via5 $top_x [expr {$island_y + 1.1}] 0.7
    rect metal6 [expr {$top_x - 0.9}] [expr {$plate_top - 2.0}] [expr {$top_x + 0.9}] [expr {$island_y + 1.9}]
    lappend landings(C4,$za) $top_x

    # resistor between the capacitors, ends up to the o1 and za tracks
    set rx [expr {$half * ($cap_gap / 2.0)}]
    set ry [expr {$cap_top - 1.0 - $rl / 2.0 - 0.5}]
    place rppd $res $rx $ry w $rw l $rl bar 0 guard 0
    set pad_top [expr {$ry + $rl / 2.0 + 0.24}]
    set pad_bottom [expr {$ry - $rl / 2.0 - 0.24}]
    via via2 $rx $pad_top
    vwire metal3 $rx $pad_top $track_y(C4,$o1)
    via via3 $rx $track_y(C4,$o1)
    lappend landings(C4,$o1) $rx
    set side_x [expr {$rx - $half * 0.75}]
    rect metal2 $rx [expr {$pad_bottom - 0.15}] [expr {$side_x - $half * 0.35}] [expr {$pad_bottom + 0.15}]
    via via2 $side_x $pad_bottom
    vwire metal3 $side_x $pad_bottom $track_y(C4,$za)
    via via3 $side_x $track_y(C4,$za)
    lappend landings(C4,$za) $side_x
}

# tracks, each drawn over its landings and out to its riser

set index 0
foreach net $risers_left {
    set riser_x(left,$net) [expr {$gutter_left - $pitch * $index}]
    incr index
}
set index 0
foreach net $risers_right {
    set riser_x(right,$net) [expr {$gutter_right + $pitch * $index}]
    incr index
}

foreach key [array names landings] {
    lassign [split $key ,] channel net
    lappend used($net) $channel
}
foreach key [lsort [array names landings]] {
    lassign [split $key ,] channel net
    set xs $landings($key)
    set y $track_y($channel,$net)
    if {[llength [lsort -unique $used($net)]] > 1} {
        if {[info exists riser_x(left,$net)]} {
            lappend xs $riser_x(left,$net)
        } elseif {[info exists riser_x(right,$net)]} {
            lappend xs $riser_x(right,$net)
        } else {
            error "$net changes channel but has no riser"
        }
        via via3 [lindex $xs end] $y
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high - $low < 1.0} {set high [expr {$low + 1.0}]}
    hwire metal4 $y $low $high
}

foreach key [array names riser_x] {
    lassign [split $key ,] where net
    set x $riser_x($key)
    set ys {}
    if {$net eq "vss"} {
        foreach row {N1 N2 N3} {
            lappend ys $supply_track($row)
            via via3 $x $supply_track($row)
        }
    } else {
        if {[llength [lsort -unique $used($net)]] < 2} {continue}
        foreach channel [lsort -unique $used($net)] {lappend ys $track_y($channel,$net)}
    }
    vwire metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Ports go on the top cell's own tracks, between two vias, as signoff reads a label
# over a subcell's metal alone as lying on space.
proc port_label {net x y layer} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $net c $layer
    port make
}
foreach {net channel} {inp C1 inn C1 vcm C1 ib C1 pd C1 pd_b C1 outp C1 outn C1 vcmfb C3} {
    lassign [lsort -real $landings($channel,$net)] first second
    port_label $net [expr {($first + $second) / 2.0}] $track_y($channel,$net) metal4
}
port_label vdd [expr {[lindex $extent(P) 0] + 0.3}] $supply_track(P) metal4
port_label vss [expr {[lindex $extent(N3) 0] + 0.3}] $supply_track(N3) metal4

select top cell
set bounds [box values]
file mkdir build/layout
gds write build/layout/ota.gds

# Magic writes no EXTBlock over rppd, and without it the kit's decks see no resistor.
# KLayout copies each resistor's pSD onto it, as the kit's own rppd PCell draws it.
puts [exec klayout -b -r layout/ota_extblock.py -rd gds=build/layout/ota.gds]
puts "ota: [llength [array names placed]] transistor units, box $bounds"
quit -noprompt
