# Datasheet tables from sign-off's spec/values.csv and the rows of the configurations
# usage: tclsh scripts/datasheet.tcl OUTPUT.rst RUN_NAME CONFIG.toml VALUES.csv ?CONFIG.toml VALUES.csv ...?
#        tclsh scripts/datasheet.tcl -markdown OUTPUT.md CONFIG.toml VALUES.csv

namespace eval datasheet {}

# [[spec]] entries of a configuration and the files it includes, as a list of dicts
proc datasheet::rows {path} {
    set rows {}
    set folder [file dirname [file dirname [file normalize $path]]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set current {}
    set section {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> name]} {
            if {$section eq "spec"} {lappend rows $current}
            set section $name
            set current {}
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} continue
        if {$section eq "" && $key eq "include"} {
            set included [file join $folder [string trim $value \"]]
            lappend rows {*}[rows $included]
            continue
        }
        if {$section eq "spec"} {
            dict set current $key [string trim $value \"]
        }
    }
    if {$section eq "spec"} {lappend rows $current}
    return $rows
}

# value lines of a values.csv: row, where, value, unit, netlist
proc datasheet::values {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: not a sign-off values.csv"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([a-z_0-9]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([a-z]+)$} $line -> row where value unit netlist]} {
            error "$path: unread line: $line"
        }
        if {![string is double -strict $value]} {
            error "$path: not a number in: $line"
        }
        lappend values [list $row [string trim $where \"] $value $unit $netlist]
    }
    return $values
}

proc datasheet::number {value} {
    if {$value eq ""} {return ""}
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {return [format %.1f $value]}
    if {$magnitude >= 10} {return [format %.2f $value]}
    return [format %.3g $value]
}

proc datasheet::limit {row} {
    set parts {}
    if {[dict exists $row min]} {lappend parts "min [dict get $row min]"}
    if {[dict exists $row max]} {lappend parts "max [dict get $row max]"}
    return [join $parts ", "]
}

proc datasheet::source {row netlist} {
    set figure [dict get $row figure]
    if {[string match model.* $figure] || $figure eq "codes.model_diff_lsb"} {
        return "model"
    }
    if {[string match logic.* $figure]} {return "RTL"}
    if {[string match flow.* $figure]} {return "routed layout"}
    if {$netlist eq "layout"} {return "extracted"}
    return "schematic"
}

# one table row: name, limit, least, typical, greatest, unit, where, source
proc datasheet::line {row values} {
    set name [dict get $row name]
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set found {}
    foreach value $values {
        if {[lindex $value 0] eq $name} {lappend found $value}
    }
    set limit [limit $row]
    if {[dict exists $row stretch]} {append limit " (stretch)"}
    if {[llength $found] == 0} {
        return [list $name $limit "" "" "" $unit "not measured" ""]
    }
    set numbers {}
    set typical ""
    set places {}
    foreach value $found {
        lassign $value - where number - netlist
        lappend numbers $number
        if {$where eq "tt"} {set typical $number}
        if {$where ni $places} {lappend places $where}
    }
    set numbers [lsort -real $numbers]
    set where [join $places ", "]
    if {[llength $places] > 3} {
        set where "[llength $places] samples at [lindex [split [lindex $places 0]] 0]"
    }
    return [list $name $limit [number [lindex $numbers 0]] [number $typical] \
        [number [lindex $numbers end]] $unit $where [source $row $netlist]]
}

proc datasheet::table {rows values} {
    set out {}
    lappend out ".. list-table::" "   :header-rows: 1" ""
    lappend out "   * - row" "     - limit" "     - least" "     - typical" "     - greatest" \
        "     - unit" "     - where" "     - from"
    foreach row $rows {
        lappend out "   * - [lindex [line $row $values] 0]"
        foreach cell [lrange [line $row $values] 1 end] {
            lappend out "     - $cell"
        }
    }
    return $out
}

# compact results table in Markdown for the README, one column a corner
proc datasheet::markdown {rows values corners} {
    set out [list "| row | limit | [join $corners { | }] | from |" "|---|---|[string repeat ---| [llength $corners]]---|"]
    foreach row $rows {
        set name [dict get $row name]
        set cells {}
        set netlist schematic
        foreach corner $corners {
            set numbers {}
            foreach value $values {
                lassign $value row_name where number - netlist_of
                if {$row_name ne $name} continue
                set netlist $netlist_of
                if {$where eq $corner || [string match "$corner sample *" $where]
                        || [string match "$corner, *" $where]} {
                    lappend numbers $number
                }
            }
            set numbers [lsort -real $numbers]
            if {[llength $numbers] == 0} {
                lappend cells ""
            } elseif {[llength $numbers] == 1} {
                lappend cells [number [lindex $numbers 0]]
            } else {
                lappend cells "[number [lindex $numbers 0]] to [number [lindex $numbers end]]"
            }
        }
        set limit [limit $row]
        if {[dict exists $row unit]} {append limit " [dict get $row unit]"}
        if {[dict exists $row stretch]} {append limit " (stretch)"}
        set from [expr {[join $cells ""] eq "" ? "not measured" : [source $row $netlist]}]
        lappend out "| $name | $limit | [join $cells { | }] | $from |"
    }
    return $out
}

proc datasheet::main {arguments} {
    if {[lindex $arguments 0] eq "-markdown"} {
        lassign $arguments - output config csv
        set channel [open $output w]
        puts $channel [join [markdown [rows $config] [values $csv] {tt ss_cold ff_hot}] \n]
        close $channel
        return
    }
    if {[llength $arguments] < 4 || [llength $arguments] % 2 != 0} {
        error "usage: tclsh scripts/datasheet.tcl OUTPUT.rst RUN_NAME CONFIG.toml VALUES.csv ..."
    }
    set arguments [lassign $arguments output run]
    set out [list ".. Generated by scripts/datasheet.tcl from sign-off's spec/values.csv of $run; do not edit." ""]
    foreach {config csv} $arguments {
        set name [file rootname [file tail $config]]
        lappend out $name [string repeat ~ [string length $name]] ""
        lappend out {*}[table [rows $config] [values $csv]] ""
    }
    set channel [open $output w]
    puts -nonewline $channel [join $out \n]
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
