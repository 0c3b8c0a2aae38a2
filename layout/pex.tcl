# Magic extraction of one drawn cell (CELL in the environment) with parallel fingers merged

set cell $env(CELL)
set root [pwd]
set work [file join $root build pex $cell]
file mkdir $work
file delete {*}[glob -nocomplain -directory $work *.spice *.ext]

# ports in the schematic's order
source [file join $root scripts clock_entry_verilog.tcl]
set pins [clock_entry::subckt_pins [clock_entry::spice_lines [clock_entry::slurp build/netlist/$cell.spice]]]
if {![dict exists $pins $cell]} {
    error "build/netlist/$cell.spice has no .subckt $cell"
}
set ports [dict get $pins $cell]

# flat copy of the GDS
crashbackups stop
drc off
gds read build/layout/$cell.gds
load $cell
select top cell
expand
flatten -dotoplabels ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell

# Every label becomes a port, and the schematic's come first in its order, so that
# ext2spice writes the .subckt line as the schematic has it.
port makeall
set labels {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend labels [port $index name]
    if {$index == [port last]} {break}
}
set index 1
foreach name [concat $ports [lmap label $labels {if {$label in $ports} continue; set label}]] {
    if {$name ni $labels} {
        error "$cell has no label for its port $name"
    }
    port $name index $index
    incr index
}

# capacitance to substrate and coupling, no resistance
cd $work
extract do local
extract no resistance
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o fingers.spice
ext2spice merge conservative
ext2spice -o merged.spice
cd $root

proc spice_number {word} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+0-9.e]+?)(meg|[fpnumk])?$} $word -> value unit]} {
        error "cannot read the value $word"
    }
    if {$unit eq ""} {return $value}
    if {[string tolower $unit] eq "meg"} {return [expr {$value * 1e6}]}
    return [expr {$value * [dict get $scale [string tolower $unit]]}]
}

proc spice_lines {path} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    return [split $text "\n"]
}

# name, nets and parameters of a transistor line, or nothing for any other line
proc transistor {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase X* [lindex $words 0]] || ![string match sg13_*mos [lindex $words 5]]} {
        return {}
    }
    set values {}
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        dict set values [string tolower $key] $value
    }
    return [list [lindex $words 0] [lrange $words 1 4] [lindex $words 5] $values]
}

proc group {nets model values} {
    lassign $nets drain gate source body
    set ends [lsort [list $drain $source]]
    return [list $model $gate $body [dict get $values w] [dict get $values l] {*}$ends]
}

# junction area and perimeter of each finger group, per net
set count {}
set junction {}
foreach line [spice_lines $work/fingers.spice] {
    set found [transistor $line]
    if {$found eq ""} {continue}
    lassign $found name nets model values
    lassign $nets drain gate source
    set key [group $nets $model $values]
    dict incr count $key
    foreach {net area perimeter} [list $drain ad pd $source as ps] {
        foreach {part word} [list area $area perimeter $perimeter] {
            set old 0.0
            if {[dict exists $junction $key $net $part]} {set old [dict get $junction $key $net $part]}
            dict set junction $key $net $part [expr {$old + [spice_number [dict get $values $word]]}]
        }
    }
}

set lines [spice_lines $work/merged.spice]
set merged {}
foreach line $lines {
    set found [transistor $line]
    if {$found eq ""} {continue}
    lassign $found name nets model values
    set key [group $nets $model $values]
    set multiple 1
    if {[dict exists $values m]} {set multiple [dict get $values m]}
    dict incr merged $key $multiple
}
if {[lsort -stride 2 $merged] ne [lsort -stride 2 $count]} {
    error "merging changed the transistors of $cell"
}

# Magic gives a merged device the junctions of one finger, and the end fingers of a
# row have more. Each merged device gets the group's mean instead, so that m times it
# is the drawn total.
set output {}
set device_nets {}
set cap_nets {}
set capacitors {}
foreach line $lines {
    set words [regexp -all -inline {\S+} [regsub {\s\$.*} $line ""]]
    set found [transistor $line]
    if {$found ne ""} {
        lassign $found name nets model values
        lassign $nets drain gate source
        set key [group $nets $model $values]
        set total [dict get $merged $key]
        set share [expr {$drain eq $source ? 2.0 * $total : double($total)}]
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            dict set values $area [format %.6gp [expr {[dict get $junction $key $net area] / $share * 1e12}]]
            dict set values $perimeter [format %.6gu [expr {[dict get $junction $key $net perimeter] / $share * 1e6}]]
        }
        if {![dict exists $values m]} {dict set values m 1}
        dict set values pre_layout 0
        set parameters [lmap {key value} $values {string cat $key = $value}]
        lappend output [join [list $name {*}$nets $model {*}$parameters]]
        lappend device_nets {*}$nets
    } elseif {[string match -nocase C* [lindex $words 0]]} {
        if {[spice_number [lindex $words 3]] == 0} {continue}
        lappend capacitors [list {*}[lsort [lrange $words 1 2]] [lindex $words 3]]
        lappend cap_nets {*}[lrange $words 1 2]
    } elseif {[string match -nocase X* [lindex $words 0]]} {
        lappend output [join $words]
        set nets [lmap word [lrange $words 1 end] {if {[string match *=* $word]} break; set word}]
        lappend device_nets {*}[lrange $nets 0 end-1]
    } else {
        lappend output $line
    }
}

# Magic writes the coupling capacitors in an order that changes from run to run, and
# the order of the elements changes ngspice's sums and so its time steps. They are
# written sorted by their nets and numbered in that order, so every extraction of
# the same drawing gives the same netlist.
set ends [lsearch -exact $output .ends]
set index 0
set sorted [lsort -index 0 [lsort -index 1 [lsort -index 2 $capacitors]]]
set sorted [lmap capacitor $sorted {
    lassign $capacitor first second value
    set line "C$index $first $second $value"
    incr index
    set line
}]
set output [linsert $output $ends {*}$sorted]

# A net with capacitors alone, such as a resistor body, needs a DC path for ngspice.
set floating {}
foreach net [lsort -unique $cap_nets] {
    if {$net ni $device_nets && $net ni $ports} {lappend floating $net}
}
set ends [lsearch -exact $output .ends]
set ties [lmap net $floating {string cat "Rfloat[lsearch $floating $net] $net 0 1e15"}]
set output [linsert $output $ends {*}$ties]

set file [open $work/$cell.spice w]
puts $file [join $output "\n"]
close $file
puts "$cell: [dict size $count] transistor groups from [tcl::mathop::+ {*}[dict values $count]] fingers, [llength $floating] floating nets"
quit -noprompt
