# Flow netlist of the sequencer as a subcircuit of kit cells
source [file join [file dirname [info script]] clock_entry_verilog.tcl]

namespace eval netlist_spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # d_cosim pin order
    variable ports {
        clk rst q
        rst1 trk1 xf1 stb1 c1r1 sha1
        rst2 trk2 xf2 dmp2 dmx2 shb2 shr2
        data[9] data[8] data[7] data[6] data[5] data[4] data[3] data[2] data[1] data[0]
        valid
    }
    variable supplies {VDD vdd VSS vss}
}


# pin order of each cell in a SPICE library, keyed by lower-case name
proc netlist_spice::cell_pins {text} {
    return [clock_entry::subckt_pins [clock_entry::spice_lines $text]]
}

# Verilog statements without comments or attributes
# An escaped name runs to the next white space, so a semicolon inside one is kept.
proc netlist_spice::statements {text} {
    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set result {}
    set current ""
    set escaped 0
    foreach char [split $text ""] {
        if {$escaped} {
            append current $char
            if {[string is space $char]} {
                set escaped 0
            }
        } elseif {$char eq "\\"} {
            append current $char
            set escaped 1
        } elseif {$char eq ";"} {
            lappend result [string trim $current]
            set current ""
        } else {
            append current $char
        }
    }
    set rest [string trim $current]
    if {$rest ne "" && $rest ne "endmodule"} {
        error "text after the last statement: '[string range $rest 0 60]'"
    }
    return $result
}

# one bit of a net expression
proc netlist_spice::bit {expression} {
    set expression [string trim $expression]
    if {[regexp {^\\(\S+)$} $expression -> name]} {
        return $name
    }
    if {[regexp {^1'b([01])$} $expression -> value]} {
        return [expr {$value ? "1'b1" : "1'b0"}]
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $expression]} {
        return $expression
    }
    error "not a single-bit net: '$expression'"
}

# module, ports, instances and assigns of a flat netlist
proc netlist_spice::parse {text} {
    set module ""
    set ports {}
    set instances {}
    set aliases {}
    set widths [dict create]
    foreach statement [statements $text] {
        regsub {^endmodule\s*} $statement "" statement
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> name list]} {
            if {$module ne ""} {
                error "more than one module: $module and $name"
            }
            set module $name
            continue
        }
        if {[regexp {^(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(.+)$} \
                $statement -> direction high low names]} {
            foreach name [split $names ,] {
                set name [bit $name]
                if {$high eq ""} {
                    lappend ports $name
                } else {
                    for {set i $high} {$i >= $low} {incr i -1} {
                        lappend ports "$name\[$i\]"
                    }
                }
            }
            continue
        }
        if {[regexp {^wire\s} $statement]} {
            continue
        }
        if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> left right]} {
            lappend aliases [list [bit $left] [bit $right]]
            continue
        }
        if {[regexp {^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$} $statement -> cell instance body]} {
            set connections {}
            set body [string trim $body]
            while {$body ne ""} {
                if {![regexp {^\.(\w+)\s*\(\s*((?:\\\S+\s)?[^()]*?)\s*\)\s*,?\s*(.*)$} \
                        $body -> pin net body]} {
                    error "instance $instance: connections not understood at '[string range $body 0 60]'"
                }
                if {$net ne ""} {
                    dict set connections $pin [bit $net]
                }
            }
            lappend instances [list $cell [string trimleft $instance \\] $connections]
            continue
        }
        error "statement not understood: '[string range $statement 0 80]'"
    }
    if {$module eq ""} {
        error "no module in the netlist"
    }
    return [dict create name $module ports $ports instances $instances aliases $aliases]
}

# SPICE node name
proc netlist_spice::clean {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# subcircuit text
# Net names keep the netlist's, with every other character than letters, digits and underscores
# made an underscore. Ports lose their bus brackets (data[3] becomes data3).
proc netlist_spice::subckt {design cells subckt_name} {
    variable ports
    variable supplies
    set design_ports [dict get $design ports]
    if {[lsort $design_ports] ne [lsort $ports]} {
        error "the netlist's ports are not the d_cosim ones: [lsort $design_ports]"
    }
    # assigned nets, named after the port where there is one
    set merged [dict create]
    foreach alias [dict get $design aliases] {
        lassign $alias left right
        if {$right in $ports && $left ni $ports} {
            lassign [list $right $left] left right
        }
        dict set merged $right $left
    }
    # node names
    set nodes [dict create 1'b1 vdd 1'b0 vss]
    set used [dict create vdd 1 vss 1 0 1]
    foreach port $ports {
        set node [string map {[ "" ] ""} $port]
        dict set nodes $port $node
        dict set used $node 1
    }
    set lines {}
    set count 0
    set floating 0
    set instance_names [dict create]
    foreach instance [dict get $design instances] {
        lassign $instance cell name connections
        if {![dict exists $cells $cell]} {
            error "cell $cell of $name is not in the kit's SPICE library"
        }
        set words [list]
        set spice_name X[clean $name]
        while {[dict exists $instance_names $spice_name]} {
            append spice_name _
        }
        dict set instance_names $spice_name 1
        lappend words $spice_name
        foreach pin [dict get $cells $cell] {
            if {[dict exists $supplies $pin]} {
                lappend words [dict get $supplies $pin]
                continue
            }
            if {![dict exists $connections $pin]} {
                # write_verilog leaves out open outputs
                lappend words nc_[incr floating]
                continue
            }
            set net [dict get $connections $pin]
            while {[dict exists $merged $net]} {
                set net [dict get $merged $net]
            }
            if {![dict exists $nodes $net]} {
                set node [clean $net]
                while {[dict exists $used $node]} {
                    append node _
                }
                dict set used $node 1
                dict set nodes $net $node
            }
            lappend words [dict get $nodes $net]
        }
        foreach pin [dict keys $connections] {
            if {$pin ni [dict get $cells $cell]} {
                error "$name: pin $pin is not a pin of $cell in the kit's SPICE library"
            }
        }
        lappend words $cell
        lappend lines [join $words]
        incr count
    }
    set pins {}
    foreach port $ports {
        lappend pins [dict get $nodes $port]
    }
    lappend pins vdd vss
    set text [list \
        "* [dict get $design name] as kit cells, $count instances" \
        ".subckt $subckt_name [join $pins]"]
    lappend text {*}$lines ".ends $subckt_name"
    return "[join $text \n]\n"
}

proc netlist_spice::main {argv} {
    variable root
    set options [dict create \
        -netlist [file join $root build flow results ihp-sg13g2 sequencer base 6_final.v] \
        -o [file join $root build flow sequencer.spice] \
        -name sequencer]
    if {[llength $argv] % 2} {
        error "usage: tclsh scripts/netlist_spice.tcl ?-netlist FILE? ?-o FILE? ?-name NAME?\
            (default: the routed netlist, build/flow/sequencer.spice, sequencer)"
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set library [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set cells [cell_pins [clock_entry::slurp $library]]
    set source [dict get $options -netlist]
    set text [subckt [parse [clock_entry::slurp $source]] $cells [dict get $options -name]]
    set text "* written by scripts/netlist_spice.tcl from $source\n$text"
    set out [dict get $options -o]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {netlist_spice::main $::argv} message]} {
        puts stderr "netlist_spice: $message"
        exit 1
    }
}
