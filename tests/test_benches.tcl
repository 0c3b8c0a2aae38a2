# block benches on decks whose measures cannot succeed must stop with no figure

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(PDK_ROOT)]} {
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
} else {
    set kit /opt/pdk/ihp-sg13g2
}
set models [file join $kit libs.tech ngspice models]

# case, bench, cells
set cases {
    comparator_clock_low  comparator.sp {comparator}
    sampler_track_off     sampler.sp    {sampler}
    startup_short_run     startup.sp    {bias}
    phases_clock_stopped  logic_sim.sp  {}
    loop_copy_unbiased    loop.sp       {bias ota cmfb feedback}
}

# known misses
# A case listed here is still run. Its failure is reported but does not fail the test, and a
# listed case that passes is reported so that it can come off the list.
set listed {}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# tt header, as signoff writes it
proc header {cells} {
    global models kit root
    set lines [list "* run at tt, 1.2 V, 27 C"]
    foreach {file section} {
        cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
        cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt
    } {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]"
    lappend lines ".option seed=1 method=gear reltol=1e-4"
    lappend lines ".temp 27"
    lappend lines ".param vdd=1.2" ".param vcm=0.55" ".param vrefp=1.05" ".param vrefn=0.05"
    lappend lines ".include \"[file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\""
    foreach cell $cells {
        set netlist [file join $root build netlist $cell.spice]
        if {![file readable $netlist]} {
            error "no netlist $netlist, run make netlist first"
        }
        lappend lines ".include $netlist"
    }
    return [join $lines \n]
}

proc spiceinit {} {
    global kit root
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue"}
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi [file join $kit libs.tech ngspice osdi $model.osdi]"
    }
    lappend lines "setcs sourcepath = ( \$sourcepath $root [file join $kit libs.ref sg13g2_stdcell spice] )"
    return "[join $lines \n]\n"
}

# figures that a bench echoes as NAME = value
proc figures {deck} {
    set names {}
    foreach {match name} [regexp -all -inline -line {^\s*echo\s+"(\w+) = } $deck] {
        lappend names $name
    }
    return $names
}

# one case: patched copy, header, run, verdict
proc run_case {name bench cells} {
    global root
    set folder [file join $root build tests benches $name]
    file delete -force $folder
    file mkdir $folder

    set original [file join $root benches $bench]
    set patched [file join $folder bench.sp]
    if {[catch {exec patch -s -o $patched $original [file join $root tests cases $name.patch]} message]} {
        return "patch does not apply: $message"
    }
    set names [figures [slurp $original]]
    if {[llength $names] == 0} {
        return "the bench echoes no figure"
    }

    set body [join [lrange [split [slurp $patched] \n] 1 end] \n]
    set body [string map [list "\${ROOT}" $root "\$ROOT" $root] $body]
    spit [file join $folder run.sp] "\n[header $cells]\n$body"
    spit [file join $folder .spiceinit] [spiceinit]

    set status 0
    set here [pwd]
    cd $folder
    if {[catch {exec ngspice -b run.sp 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status -1
        }
    }
    cd $here
    spit [file join $folder run.log] $output

    set printed {}
    foreach figure $names {
        if {[regexp -line "^\\s*$figure = \\S" $output]} {
            lappend printed $figure
        }
    }
    if {$status == 0} {
        return "ngspice exited 0, printing [expr {[llength $printed] ? [join $printed {, }] : {no figure}}]"
    }
    if {[llength $printed]} {
        return "exited $status but printed [join $printed {, }]"
    }

    # A crash or a missing sequencer also exits non-zero, so the bench's own stop must be seen.
    if {![regexp -line {^\w+: .*, no figures$} $output]} {
        return "exited $status without the bench's own stop"
    }
    return ""
}

set failures 0
foreach {name bench cells} $cases {
    if {[catch {run_case $name $bench $cells} problem]} {
        set problem "could not run: $problem"
    }
    if {[dict exists $listed $name]} {
        if {$problem eq ""} {
            puts "ok   $name (listed as a miss, now passes: take it off the list)"
        } else {
            puts "MISS $name: $problem; listed: [dict get $listed $name]"
        }
    } elseif {$problem eq ""} {
        puts "ok   $name"
    } else {
        puts "FAIL $name: $problem"
        incr failures
    }
}

if {$failures} {
    puts "$failures case(s) failed"
    exit 1
}
