# Structural Verilog of the clock entry, traced from spice/phases.spice onto the kit's cell models

namespace eval clock_entry {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable subckt phases
    variable module clock_entry

    # nets where the entry hands over to the phase generator, the sequencer and the analog blocks
    variable outputs {gclk seq_rst pd_sync pd_b}
    variable supplies {vdd vss}
}

proc clock_entry::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE lines with continuations joined and comments dropped
proc clock_entry::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation before any line: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# pins of every .subckt, in order, keyed by lower-case name
proc clock_entry::subckt_pins {lines} {
    set pins [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set names {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend names $word
                }
            }
            dict set pins [string tolower [lindex $words 1]] $names
        }
    }
    return $pins
}

# instance lines of one .subckt, as {instance cell nets}
proc clock_entry::instances {lines name} {
    set found {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $name}]
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match -nocase x* $keyword]} {
            continue
        }
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                lappend nodes $word
            }
        }
        lappend found [list [lindex $words 0] [string tolower [lindex $nodes end]] [lrange $nodes 0 end-1]]
    }
    return $found
}

# ports and outputs of every module in the kit's Verilog, keyed by lower-case name
proc clock_entry::verilog_ports {text} {
    set ports [dict create]
    foreach chunk [split [regsub -all {\mendmodule\M} $text \x01] \x01] {
        if {![regexp {\mmodule\s+(\w+)\s*\(([^)]*)\)\s*;} $chunk -> name list]} {
            continue
        }
        set outputs {}
        foreach {match names} [regexp -all -inline {\moutput\s+([^;]+);} $chunk] {
            foreach port [split [regsub {^(reg|wire)\s+} $names {}] ,] {
                lappend outputs [string trim $port]
            }
        }
        set names {}
        foreach port [split $list ,] {
            lappend names [string trim $port]
        }
        dict set ports [string tolower $name] [dict create ports $names outputs $outputs]
    }
    return $ports
}

# connections of one kit instance as {pin net direction}, supplies left out
proc clock_entry::connections {instance cell nets spice_pins verilog_ports} {
    variable supplies
    if {![dict exists $spice_pins $cell]} {
        error "$instance: no .subckt $cell in the kit's SPICE"
    }
    if {![dict exists $verilog_ports $cell]} {
        error "$instance: no module $cell in the kit's Verilog"
    }
    set pins [dict get $spice_pins $cell]
    if {[llength $pins] != [llength $nets]} {
        error "$instance: $cell has [llength $pins] pins and the line [llength $nets] nets"
    }
    set ports [dict get $verilog_ports $cell ports]
    set outputs [dict get $verilog_ports $cell outputs]
    set found {}
    foreach pin $pins net $nets {
        set index [lsearch -exact -nocase $ports $pin]
        if {$index < 0} {
            if {[lsearch -exact -nocase $supplies $net] >= 0} {
                continue
            }
            error "$instance: pin $pin of $cell, on net $net, has no Verilog port"
        }
        set port [lindex $ports $index]
        set direction [expr {[lsearch -exact $outputs $port] >= 0 ? "output" : "input"}]
        lappend found [list $port $net $direction]
    }
    foreach port $ports {
        if {[lsearch -index 0 -exact $found $port] < 0} {
            error "$instance: Verilog port $port of $cell is not on the SPICE line"
        }
    }
    return $found
}

# kit instances in the fan-in of the outputs, back to the subcircuit's ports
proc clock_entry::trace {instances ports spice_pins verilog_ports} {
    variable outputs

    set drivers [dict create]
    set wiring [dict create]
    foreach entry $instances {
        lassign $entry instance cell nets
        if {![string match sg13g2_* $cell]} {
            continue
        }
        set pins [connections $instance $cell $nets $spice_pins $verilog_ports]
        dict set wiring $instance [list $cell $pins]
        foreach pin $pins {
            lassign $pin port net direction
            if {$direction ne "output"} {
                continue
            }
            if {[dict exists $drivers $net]} {
                error "net $net has two drivers, [dict get $drivers $net] and $instance"
            }
            dict set drivers $net $instance
        }
    }

    set used {}
    set inputs {}
    set pending $outputs
    set seen {}
    while {[llength $pending] > 0} {
        set pending [lassign $pending net]
        if {[lsearch -exact $seen $net] >= 0} {
            continue
        }
        lappend seen $net
        if {[lsearch -exact $ports $net] >= 0 && [lsearch -exact $outputs $net] < 0} {
            lappend inputs $net
            continue
        }
        if {![dict exists $drivers $net]} {
            error "no kit cell drives net $net, and it is no port of the subcircuit"
        }
        set instance [dict get $drivers $net]
        if {[lsearch -exact $used $instance] < 0} {
            lappend used $instance
        }
        foreach pin [lindex [dict get $wiring $instance] 1] {
            lassign $pin port pin_net direction
            if {$direction eq "input"} {
                lappend pending $pin_net
            }
        }
    }

    # instances in the order of the deck, inputs in the order of the ports
    set ordered {}
    foreach entry $instances {
        set instance [lindex $entry 0]
        if {[lsearch -exact $used $instance] >= 0} {
            lappend ordered [list $instance {*}[dict get $wiring $instance]]
        }
    }
    set port_inputs {}
    foreach port $ports {
        if {[lsearch -exact $inputs $port] >= 0} {
            lappend port_inputs $port
        }
    }
    return [list $port_inputs $ordered]
}

proc clock_entry::identifier {name} {
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name]} {
        return $name
    }
    return "\\$name "
}

proc clock_entry::verilog {inputs instances} {
    variable module
    variable outputs
    variable subckt

    set lines [list \
        "// Generated by scripts/clock_entry_verilog.tcl from subcircuit $subckt of spice/phases.spice" \
        "`timescale 1ns/1ps" "" "module $module ("]
    set declarations {}
    foreach net $inputs {
        lappend declarations "  input  wire [identifier $net]"
    }
    foreach net $outputs {
        lappend declarations "  output wire [identifier $net]"
    }
    lappend lines [join $declarations ",\n"] ");" ""

    set wires {}
    foreach entry $instances {
        foreach pin [lindex $entry 2] {
            set net [lindex $pin 1]
            if {[lsearch -exact $inputs $net] < 0 && [lsearch -exact $outputs $net] < 0
                    && [lsearch -exact $wires $net] < 0} {
                lappend wires $net
            }
        }
    }
    foreach net $wires {
        lappend lines "  wire [identifier $net];"
    }
    lappend lines ""

    foreach entry $instances {
        lassign $entry instance cell pins
        set connections {}
        foreach pin $pins {
            lappend connections ".[lindex $pin 0]([identifier [lindex $pin 1]])"
        }
        lappend lines "  $cell [identifier $instance] ([join $connections {, }]);"
    }
    lappend lines "" "endmodule"
    return "[join $lines \n]\n"
}

# Verilog of the clock entry in a deck's text
proc clock_entry::netlist {text} {
    variable subckt
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    set spice_pins [subckt_pins [spice_lines [slurp [file join $kit spice sg13g2_stdcell.spice]]]]
    set verilog_ports [verilog_ports [slurp [file join $kit verilog sg13g2_stdcell.v]]]

    set deck [spice_lines $text]
    set pins [subckt_pins $deck]
    if {![dict exists $pins $subckt]} {
        error "no .subckt $subckt in the deck"
    }
    lassign [trace [instances $deck $subckt] [dict get $pins $subckt] $spice_pins $verilog_ports] inputs used
    return [verilog $inputs $used]
}

proc clock_entry::main {output} {
    variable root
    set text [netlist [slurp [file join $root spice phases.spice]]]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "$output: [regexp -all -line {^  sg13g2_} $text] kit cells"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 1} {
        puts stderr "usage: tclsh scripts/clock_entry_verilog.tcl ?output.v?"
        exit 2
    }
    set output [expr {[llength $::argv] ? [lindex $::argv 0] : "build/logic/clock_entry.v"}]
    if {[catch {clock_entry::main $output} message]} {
        puts stderr "clock_entry_verilog: $message"
        exit 1
    }
}
