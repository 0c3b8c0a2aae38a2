# Conversion decks and code arithmetic shared by the codes bench and `make`

namespace eval conversion {
    variable bits 10
    variable full_scale 1.0
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# ideal code of a differential input, offset binary
proc conversion::ideal_code {vin_diff} {
    variable bits
    variable full_scale
    set levels [expr {1 << $bits}]
    set code [expr {int(floor($vin_diff / $full_scale * $levels + $levels / 2))}]
    return [expr {min(max($code, 0), $levels - 1)}]
}

proc conversion::read_inputs {path} {
    set inputs {}
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![string is double -strict $line]} {
            close $channel
            error "$path: not a number: $line"
        }
        lappend inputs $line
    }
    close $channel
    if {[llength $inputs] == 0} {error "$path: no inputs"}
    return $inputs
}

# the "code K = N" lines of a run log, K from 1 to count
proc conversion::parse_codes {log count} {
    variable bits
    set codes {}
    for {set number 1} {$number <= $count} {incr number} {
        set found [regexp -all -inline -line "^code $number = (\\S+)\\s*\$" $log]
        if {[llength $found] != 2} {
            error "expected one 'code $number = N' line, found [expr {[llength $found] / 2}]"
        }
        set code [lindex $found 1]
        if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
            error "code $number out of range: $code"
        }
        lappend codes $code
    }
    set all [llength [regexp -all -inline -line {^code [0-9]+ = } $log]]
    if {$all != $count} {
        error "found $all 'code K = N' lines for $count conversions"
    }
    return $codes
}

# the decks' inputs: from both ends of the list in turn, so that every second conversion of a
# deck follows a larger input of the other sign
proc conversion::deck_groups {inputs size} {
    set ordered {}
    set low 0
    set high [expr {[llength $inputs] - 1}]
    while {$low <= $high} {
        lappend ordered [lindex $inputs $high]
        if {$low < $high} {lappend ordered [lindex $inputs $low]}
        incr low
        incr high -1
    }
    set groups {}
    for {set index 0} {$index < [llength $ordered]} {incr index $size} {
        lappend groups [lrange $ordered $index [expr {$index + $size - 1}]]
    }
    return $groups
}

proc conversion::worst_error {codes ideals} {
    if {[llength $codes] != [llength $ideals] || [llength $codes] == 0} {
        error "codes and ideal codes differ in number"
    }
    set worst 0
    foreach code $codes ideal $ideals {
        set worst [expr {max($worst, abs($code - $ideal))}]
    }
    return $worst
}

# ngspice start-up file for a run folder: OSDI models, one thread
proc conversion::write_spiceinit {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $osdi $model.osdi]"
    }
    close $channel
}

# a run folder for benches/conversion.sp: corner header, leaf cells, inputs and probes
proc conversion::prepare {folder header netlist vins {probes {}}} {
    variable root
    file mkdir $folder
    write_spiceinit $folder
    if {[llength $vins] < 1 || [llength $vins] > 4} {error "a deck converts one to four inputs"}
    foreach {link target} [list header.inc $header cells.inc $netlist \
                               sequencer.vvp [file join $root build rtl sequencer.vvp]] {
        if {![file readable $target]} {error "missing $target"}
        file delete [file join $folder $link]
        file link -symbolic [file join $folder $link] [file normalize $target]
    }

    set deck [open [file join $root benches conversion.sp]]
    set text [string map [list \$ROOT $root] [read $deck]]
    close $deck
    set channel [open [file join $folder conversion.sp] w]
    puts -nonewline $channel $text
    close $channel

    set channel [open [file join $folder inputs.inc] w]
    puts $channel "* inputs of this run"
    set padded [lrange [concat $vins [lrepeat 4 [lindex $vins end]]] 0 3]
    puts $channel ".param vin1=[lindex $padded 0] vin2=[lindex $padded 1] vin3=[lindex $padded 2] vin4=[lindex $padded 3]"
    puts $channel ".csparam conversions=[llength $vins]"
    close $channel

    set channel [open [file join $folder probes.inc] w]
    puts $channel "* probes of this run"
    if {[llength $probes]} {
        puts $channel ".control\nsave [join $probes]\nset write_raw\n.endc"
    }
    close $channel
}

# runs every deck at once and returns the codes in the order of the inputs
proc conversion::run_all {folder inputs header netlist {size 4}} {
    set ::env(ROOT) $conversion::root
    set runs {}
    set index 0
    foreach group [deck_groups $inputs $size] {
        set run [file join $folder deck$index]
        prepare $run $header $netlist $group
        lappend runs [list $run $group [open "|sh -c {cd $run && exec ngspice -b conversion.sp > run.log 2>&1}" r]]
        incr index
    }

    array set found {}
    set failed {}
    foreach item $runs {
        lassign $item run group pipe
        if {[catch {close $pipe} message]} {
            lappend failed "[file tail $run]: ngspice failed ($message)"
            continue
        }
        set channel [open [file join $run run.log]]
        set log [read $channel]
        close $channel
        if {[catch {check_log $log} message] || [catch {parse_codes $log [llength $group]} message]} {
            lappend failed "[file tail $run]: $message"
            continue
        }
        foreach vin_diff $group code $message {
            set found($vin_diff) $code
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
    return [lmap vin_diff $inputs {set found($vin_diff)}]
}

# a run whose operating point fell back to a transient one starts with its latches undefined
proc conversion::check_log {log} {
    if {[regexp -line {^.*(Transient op started|Warning: mismatched XSPICE/co-simulator).*$} $log line]} {
        error "log says: [string trim $line]"
    }
}
