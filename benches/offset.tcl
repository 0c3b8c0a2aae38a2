# Input-referred offset before trim, summed from block decks of one corner and mismatch sample

namespace eval offset {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Pairs 1, 2, 3 and 5 each leave -alpha*Q/2 on the residue, 256, 64, 16 and 1 LSB at
    # alpha = 1. Pair 4 dumps hi in either polarity after the redundant step, so it adds none.
    variable cancel_lsb 337
    variable bits 10
}

# the one "name = number" line of a log
proc offset::figure {log name} {
    set pattern "^[string map {. \\.} $name] = (\\S+)\\s*$"
    set found [regexp -all -inline -line $pattern $log]
    if {[llength $found] != 2} {
        error "expected one '$name = ...' line, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$name is not a number: $value"
    }
    return [expr {double($value)}]
}

proc offset::lsb_mv {vrefp vrefn} {
    variable bits
    return [expr {($vrefp - $vrefn) / (1 << $bits) * 1e3}]
}

# offset of the cancellation sequence from the mismatch alpha seen in the first pair
proc offset::cancellation_mv {alpha_pct lsb_mv} {
    variable cancel_lsb
    return [expr {-$cancel_lsb * $alpha_pct / 100.0 * $lsb_mv}]
}

# signed parts of the offset, positive where the converter reads high
# The residue reaches the comparator with the sign of the input, and the comparator's threshold
# is subtracted from it.
proc offset::parts {residue_mv threshold_mv alpha_pct lsb_mv} {
    return [list \
        residue $residue_mv \
        comparator [expr {-$threshold_mv}] \
        cancellation [cancellation_mv $alpha_pct $lsb_mv]]
}

proc offset::total {parts} {
    set sum 0.0
    dict for {name value} $parts {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# deck of one block, with the corner's header and the cells signoff hands over
proc offset::write_deck {path title body_file {options {}} {params {}}} {
    variable root
    set channel [open $body_file]
    set body [read $channel]
    close $channel

    # a deck's own '.param NAME=VALUE' line takes the value given here
    dict for {name value} $params {
        if {![regsub -line "^\\.param $name=\\S+\$" $body ".param $name=$value" body]} {
            error "[file tail $body_file] has no '.param $name=' line"
        }
    }

    # the block deck's own title line gives way to this deck's
    set body [join [lrange [split $body \n] 1 end] \n]
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    foreach line $options {
        puts $channel $line
    }
    puts $channel [string map [list {$ROOT} $root] $body]
    close $channel
}

proc offset::write_spiceinit {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $osdi $model.osdi]"
    }
    close $channel
}

# runs one deck and returns its log, or fails with the log's last lines
proc offset::simulate {folder deck} {
    set log [file join $folder [file rootname $deck].log]
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck' > '$log' 2>&1"} message]} {
        set text ""
        catch {
            set channel [open $log]
            set text [join [lrange [split [read $channel] \n] end-15 end] \n]
            close $channel
        }
        error "$deck failed: $message\n$text"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    check_log $deck $text
    return $text
}

# ngspice goes on after an error in its control section, so the log is read for one
proc offset::check_log {deck text} {
    foreach line [split $text \n] {
        if {[regexp {^Error|is not available} $line]} {
            error "$deck: $line"
        }
    }
}

proc offset::main {} {
    variable root
    set folder $::env(SIGNOFF_DIR)
    write_spiceinit $folder

    # The dac bench's own figures need reltol 1e-4. The two that the offset takes moved by at
    # most 0.04 mV and 0.005 % at 1e-3 over 30 samples at tt, and the run is a third shorter.
    write_deck [file join $folder frontend.sp] "areto offset: sampler, DAC and integrator, first pair" \
        [file join $root benches dac.sp] {".options reltol=1e-3"}
    write_deck [file join $folder comparator.sp] "areto offset: comparator threshold" \
        [file join $root benches offset_comparator.sp]

    set frontend [simulate $folder frontend.sp]
    set comparator [simulate $folder comparator.sp]

    set residue [figure $frontend residue_offset_mv]
    set alpha [figure $frontend alpha_step_pct]
    set threshold [figure $comparator comparator_threshold_mv]
    set lsb [lsb_mv $::env(SIGNOFF_VREFP) $::env(SIGNOFF_VREFN)]

    set parts [parts $residue $threshold $alpha $lsb]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : "none"}]
    puts "offset at $::env(SIGNOFF_CORNER), seed $seed, as the sum of block decks\
        (front end with the first DAC pair, comparator), not a whole-converter run"
    puts "alpha of the first pair $alpha %, LSB $lsb mV"
    dict for {name value} $parts {
        puts [format "offset_%s_mv = %.5f" $name $value]
    }
    puts [format "offset_mv = %.5f" [total $parts]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch offset::main message]} {
        puts stderr "offset: $message"
        exit 1
    }
}
