# Logic bench: clock entry in kit cells, sequencer and core model in Icarus

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable figures {failures reset_unknowns}
    variable sources {benches/logic_tb.sv rtl/sequencer.sv model/areto_core.sv}
    variable shown 20
}

# the one "name = N" line of a bench log, N a count
# Every line that starts with the name is counted, so a garbled copy next to a good one fails too.
proc logic::figure {log name} {
    set lines [regexp -all -inline -line "^\\s*$name\\M.*\$" $log]
    if {[llength $lines] != 1} {
        error "expected one '$name = N' line, found [llength $lines]"
    }
    set line [string trimright [lindex $lines 0]]
    if {![regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
        error "garbled line: $line"
    }
    return [scan $value %d]
}

proc logic::figures {log} {
    variable figures
    set found [dict create]
    foreach name $figures {
        dict set found $name [figure $log $name]
    }
    return $found
}

proc logic::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# runs one tool into a log, or fails with the log's last lines that do not match noise
proc logic::run {step command log {noise {}}} {
    if {[catch {exec {*}$command >& $log} message]} {
        set lines {}
        catch {
            foreach line [split [slurp $log] \n] {
                if {$noise eq "" || ![regexp $noise $line]} {
                    lappend lines $line
                }
            }
        }
        error "$step failed: $message\n[join [lrange $lines end-15 end] \n]"
    }
}

proc logic::main {} {
    variable root
    variable sources
    variable shown

    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

    set entry [file join $folder clock_entry.v]
    run "clock entry" [list [info nameofexecutable] [file join $root scripts clock_entry_verilog.tcl] $entry] \
        [file join $folder clock_entry.log]

    set files {}
    foreach path $sources {
        lappend files [file join $root $path]
    }
    lappend files $entry [file join $kit sg13g2_stdcell.v] [file join $kit sg13g2_udp.v]
    foreach path $files {
        if {![file exists $path]} {
            error "missing $path"
        }
    }

    # Icarus prints a "sorry" for every ifnone path in the kit's specify blocks, which it leaves
    # out, so those lines are kept out of the failure message.
    set binary [file join $folder logic.vvp]
    file delete $binary
    run "compile" [list iverilog -g2012 -s logic_tb -o $binary {*}$files] [file join $folder compile.log] \
        {sorry: ifnone with an edge-sensitive path}
    set log [file join $folder run.log]
    run "simulation" [list vvp -n $binary] $log

    set text [slurp $log]
    set found [figures $text]
    set errors [regexp -all -inline -line {^error.*$} $text]
    foreach line [lrange $errors 0 [expr {$shown - 1}]] {
        puts $line
    }
    if {[llength $errors] > $shown} {
        puts "... [expr {[llength $errors] - $shown}] more error lines in $log"
    }
    if {[regexp -line {^([0-9]+) conversions checked$} $text -> count]} {
        puts "$count conversions checked, log in $log"
    }
    dict for {name value} $found {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
