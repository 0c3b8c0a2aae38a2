# Route violations and worst slack of the routed sequencer

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {slow fast}
    # sta.tcl writes 'end' last, so a report without it was cut short
    variable sections {check_setup {worst slack} paths limits end}
}

proc flow::slurp {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::number {text} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "not a number: '$text'"
    }
    return [expr {double($text)}]
}

# report cut at its '== TITLE' lines, title to lines
proc flow::sections {text} {
    set result [dict create]
    set title ""
    foreach line [split $text \n] {
        if {[regexp {^== (.+?)\s*$} $line -> heading]} {
            if {[dict exists $result $heading]} {
                error "section '$heading' appears twice"
            }
            set title $heading
            dict set result $title {}
        } elseif {$title ne ""} {
            dict lappend result $title $line
        } elseif {[string trim $line] ne "" && ![string match "#*" $line]} {
            error "unparsed line before the first section: '$line'"
        }
    }
    return $result
}

# worst setup and hold slack of one corner
proc flow::corner_slack {text} {
    variable sections
    set parts [sections $text]
    set titles [dict keys $parts]
    if {$titles ne $sections} {
        set missing {}
        foreach title $sections {
            if {$title ni $titles} {
                lappend missing $title
            }
        }
        if {$missing ne {}} {
            error "report misses the section(s) [join $missing {, }]"
        }
        error "report sections out of order: [join $titles {, }]"
    }

    # check_setup is silent when every endpoint is constrained and every flop clocked
    set complaints {}
    foreach line [dict get $parts check_setup] {
        if {[string trim $line] ne ""} {
            lappend complaints [string trim $line]
        }
    }
    if {$complaints ne {}} {
        error "check_setup: [join $complaints {; }]"
    }

    set found [dict create]
    foreach line [dict get $parts {worst slack}] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^worst slack (max|min) (\S+)\s*$} $line -> kind value]} {
            error "unparsed line under worst slack: '$line'"
        }
        if {[dict exists $found $kind]} {
            error "two worst $kind slack lines"
        }
        dict set found $kind [number $value]
    }
    foreach kind {max min} {
        if {![dict exists $found $kind]} {
            error "no worst $kind slack line"
        }
    }
    return [dict create setup [dict get $found max] hold [dict get $found min]]
}

# violations in a report of the detailed router's checker
# Each takes three lines (type, sources, box), and a clean layout leaves the file empty.
proc flow::violations {text} {
    set count 0
    set expect type
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        switch -- $expect {
            type {
                if {![regexp {^violation type: \S} $line]} {
                    error "unparsed DRC line $number: '$line'"
                }
                incr count
                set expect srcs
            }
            srcs {
                if {![regexp {^srcs:} $line]} {
                    error "unparsed DRC line $number: '$line'"
                }
                set expect bbox
            }
            bbox {
                if {![regexp {^bbox = \(.*\) - \(.*\) on Layer \S+$} $line]} {
                    error "unparsed DRC line $number: '$line'"
                }
                set expect type
            }
        }
    }
    if {$expect ne "type"} {
        error "DRC report ends inside a violation"
    }
    return $count
}

# figures from a folder of reports, worst over the corners
proc flow::figures {folder} {
    variable corners
    set setup {}
    set hold {}
    foreach corner $corners {
        set path [file join $folder $corner.rpt]
        if {[catch {corner_slack [slurp $path]} slack]} {
            error "$path: $slack"
        }
        lappend setup [dict get $slack setup]
        lappend hold [dict get $slack hold]
    }
    set path [file join $folder drc.rpt]
    if {[catch {violations [slurp $path]} count]} {
        error "$path: $count"
    }
    return [list \
        route_violations $count \
        setup_slack_ns [format %.4f [tcl::mathfunc::min {*}$setup]] \
        hold_slack_ns [format %.4f [tcl::mathfunc::min {*}$hold]]]
}

# what must run again
# The whole flow runs when the final odb is older than the RTL or a flow input, and only the
# corner reports when one of them is older than the odb or the scripts.
proc flow::stale {} {
    variable root
    variable corners
    set odb [file join $root build flow results ihp-sg13g2 sequencer base 6_final.odb]
    set inputs [list [file join $root rtl sequencer.sv]]
    foreach name {sequencer_top.sv config.mk sequencer.sdc make_tracks.tcl fastroute.tcl} {
        lappend inputs [file join $root flow $name]
    }
    if {![file exists $odb] || [file mtime $odb] < [newest $inputs]} {
        return flow
    }
    set scripts [list $odb [file join $root flow run.tcl] [file join $root flow sta.tcl]]
    set after [newest $scripts]
    foreach name [concat $corners drc] {
        set report [file join $root build flow signoff $name.rpt]
        if {![file exists $report] || [file mtime $report] < $after} {
            return reports
        }
    }
    return ""
}

proc flow::newest {paths} {
    set newest 0
    foreach path $paths {
        set newest [expr {max($newest, [file mtime $path])}]
    }
    return $newest
}

proc flow::main {} {
    variable root
    set rerun [stale]
    if {$rerun ne ""} {
        set arguments [expr {$rerun eq "reports" ? "-reports" : ""}]
        set log [file join $root build flow run.log]
        file mkdir [file dirname $log]
        if {[catch {exec [info nameofexecutable] [file join $root flow run.tcl] {*}$arguments >& $log}]} {
            set channel [open $log]
            set lines [split [string trim [read $channel]] \n]
            close $channel
            error "flow/run.tcl failed:\n[join [lrange $lines end-9 end] \n]"
        }
    }
    foreach {name value} [figures [file join $root build flow signoff]] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
