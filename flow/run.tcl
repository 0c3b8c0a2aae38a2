# Sequencer through the stock OpenROAD flow, then its corner reports

namespace eval run {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable work [file join $root build flow]
    variable results [file join $work results ihp-sg13g2 sequencer base]
    variable reports [file join $work signoff]
    variable cores 2
}

proc run::say {text} {
    puts stderr "flow: $text"
}

# CPU seconds of finished child processes
proc run::children_cpu {} {
    set channel [open /proc/self/stat]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

proc run::flow {} {
    variable root
    variable work
    variable results
    variable cores
    foreach folder {logs objects reports results signoff} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work

    # Yosys's abc can hang where TERM is unset and TMPDIR is long, and the flow's Python must
    # not leave caches in $FLOW_HOME.
    set ::env(TMPDIR) /tmp
    set ::env(PYTHONDONTWRITEBYTECODE) 1

    set log [file join $work flow.log]
    say "stock flow on $cores cores, log in $log"
    set start [clock milliseconds]
    set cpu [children_cpu]
    set failed [catch {
        exec make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
            FLOW_VARIANT=base NUM_CORES=$cores finish >& $log
    }]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu [expr {[children_cpu] - $cpu}]

    set channel [open [file join $work time.txt] w]
    puts $channel [format "flow wall %.0f s, CPU %.0f s (user and system, all processes), on %d cores" \
        $wall $cpu $cores]
    close $channel
    say [format "flow took %.0f s wall, %.0f CPU-s" $wall $cpu]
    if {$failed} {
        error "the flow failed, see the end of $log"
    }
    foreach file {6_final.odb 6_final.v 1_2_yosys.v} {
        if {![file exists [file join $results $file]]} {
            error "the flow left no $file in $results"
        }
    }
}

# one openroad session for each corner
# The routing is extracted again in each, at 1.11 times the nominal RC at slow and 0.89 times
# at fast. The slow session also runs the router's DRC check on the final layout.
proc run::reports {} {
    variable root
    variable results
    variable reports
    variable cores
    set odb [file join $results 6_final.odb]
    if {![file exists $odb]} {
        error "no final odb in $results, run the flow first"
    }
    file delete -force $reports
    file mkdir $reports

    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    set ::env(ODB) $odb
    set ::env(SDC) [file join $root flow sequencer.sdc]
    set ::env(RCX_RULES) [file join $platform rcx_patterns.rules]
    foreach {corner liberty rc drc} {
        slow sg13g2_stdcell_slow_1p08V_125C.lib 1.11 1
        fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.89 0
    } {
        set ::env(CORNER) $corner
        set ::env(LIBERTY) [file join $platform lib $liberty]
        set ::env(RC_FACTOR) $rc
        set ::env(REPORT) [file join $reports $corner.rpt]
        set ::env(DRC_REPORT) [expr {$drc ? [file join $reports drc.rpt] : ""}]
        set log [file join $reports $corner.log]
        say "timing at $corner, log in $log"
        if {[catch {
            exec openroad -no_init -no_splash -exit -threads $cores \
                [file join $root flow sta.tcl] >& $log
        }]} {
            error "the $corner session failed, see $log"
        }
    }
}

proc run::main {arguments} {
    variable root
    variable reports
    if {![info exists ::env(FLOW_HOME)] && [file isdirectory /opt/orfs/flow]} {
        set ::env(FLOW_HOME) /opt/orfs/flow
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set to the OpenROAD flow"
    }
    if {$arguments ni {{} -reports}} {
        error "usage: tclsh flow/run.tcl ?-reports?"
    }

    if {$arguments eq {}} {
        flow
    }
    reports

    source [file join $root benches flow.tcl]
    foreach {name value} [flow::figures $reports] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {run::main $::argv} message]} {
        run::say $message
        exit 1
    }
}
