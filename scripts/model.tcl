# Runs of the real-number model: parameter files, Icarus, codes, SNDR and the long records

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {rtl/sequencer.sv model/areto_core.sv model/model_top.sv}
    variable bits 10
    variable full_scale 1.0
    variable mismatch 0.01
    variable nominal_c 3e-12
    variable default_folder [file join $root build model]
}

proc model::lsb {} {
    variable bits
    variable full_scale
    return [expr {$full_scale / (1 << $bits)}]
}

proc model::top_code {} {
    variable bits
    return [expr {(1 << $bits) - 1}]
}

# offset-binary code of an ideal converter, clipped at both ends
proc model::ideal_code {volts} {
    variable bits
    set code [expr {int(floor($volts / [lsb] + (1 << ($bits - 1))))}]
    return [expr {min(max($code, 0), [top_code])}]
}

# about 100 kHz at 1 MS/s, odd so that it shares no factor with a power of two
proc model::default_cycles {samples} {
    set cycles [expr {($samples + 5) / 10}]
    if {$cycles % 2 == 0} {
        set cycles [expr {10 * $cycles > $samples ? $cycles - 1 : $cycles + 1}]
    }
    return [expr {max($cycles, 1)}]
}

# parameter files

proc model::read_params {path} {
    if {![file readable $path]} {
        error "cannot read model parameters $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [lindex [split $line #] 0]]
        if {$text eq ""} {
            continue
        }
        if {[llength $text] != 2 || ![string is double -strict [lindex $text 1]]} {
            error "$path:$number: expected 'name value', read '$text'"
        }
        dict set params {*}$text
    }
    return $params
}

proc model::write_params {path params} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# model parameters"
    dict for {name value} $params {
        puts $channel "$name $value"
    }
    close $channel
    return $path
}

# Icarus

# runs a program and returns its output; a non-zero exit or a message from vvp is an error
proc model::execute {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[lindex $args 0] could not run: $output"
        }
        error "[lindex $args 0] exited with [lindex $code 2]:\n$output"
    }
    if {[regexp -line {^(VVP ERROR|.*FATAL|.*ERROR:).*$} $output line]} {
        error "[lindex $args 0] reported: $line"
    }
    return $output
}

proc model::compile {folder} {
    variable root
    variable sources
    file mkdir $folder
    set vvp [file join $folder model.vvp]
    file delete $vvp
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }
    execute iverilog -g2012 -o $vvp {*}$files
    if {![file exists $vvp]} {
        error "iverilog wrote no $vvp"
    }
    return $vvp
}

# runs the model and returns its codes
# plusargs is a dict of plusarg names and values, without the leading +.
proc model::run {vvp plusargs count} {
    set codes [file join [file dirname $vvp] codes.txt]
    file delete $codes
    set arguments {}
    dict for {name value} [dict merge $plusargs [dict create codes $codes]] {
        lappend arguments "+$name=$value"
    }
    set output [execute vvp -n $vvp {*}$arguments]
    set channel [open [file join [file dirname $vvp] run.log] w]
    puts $channel "vvp -n $vvp $arguments"
    puts -nonewline $channel $output
    close $channel
    return [read_codes $codes $count]
}

# codes, one integer a line, exactly count of them
proc model::read_codes {path count} {
    if {![file readable $path]} {
        error "no codes file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set codes {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set line [string trim $line]
        if {![regexp {^[0-9]+$} $line] || $line > [top_code]} {
            error "$path:$number: '$line' is not a code from 0 to [top_code]"
        }
        lappend codes [scan $line %d]
    }
    if {[llength $codes] != $count} {
        error "$path holds [llength $codes] codes, expected $count"
    }
    return $codes
}

# SNDR

# solves a small linear system by Gauss-Jordan elimination with partial pivoting
proc model::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "singular fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $result
}

# least-squares fit of a cos + b sin + c at the known frequency, cycles per record
proc model::sine_fit {samples cycles} {
    set count [llength $samples]
    if {$count < 16} {
        error "$count samples are too few for a sine fit"
    }
    if {$cycles <= 0 || 2 * $cycles >= $count} {
        error "$cycles cycles in $count samples is not a frequency below Nyquist"
    }
    set pi [expr {acos(-1.0)}]
    set normal {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set right {0.0 0.0 0.0}
    set n 0
    foreach sample $samples {
        set phase [expr {2.0 * $pi * $cycles * $n / $count}]
        set basis [list [expr {cos($phase)}] [expr {sin($phase)}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * $sample}]
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
        incr n
    }
    return [solve $normal $right]
}

# signal power over the power of whatever the fitted sine leaves, in dB
proc model::sndr_db {samples cycles} {
    lassign [sine_fit $samples $cycles] a b c
    set count [llength $samples]
    set pi [expr {acos(-1.0)}]
    set residual 0.0
    set n 0
    foreach sample $samples {
        set phase [expr {2.0 * $pi * $cycles * $n / $count}]
        set error [expr {$sample - $a * cos($phase) - $b * sin($phase) - $c}]
        set residual [expr {$residual + $error * $error}]
        incr n
    }
    set residual [expr {$residual / $count}]
    set signal [expr {($a * $a + $b * $b) / 2.0}]
    if {$residual <= 0.0 || $signal <= 0.0} {
        error "no residual or no signal: SNDR is undefined"
    }
    return [expr {10.0 * log10($signal / $residual)}]
}

proc model::cancel_gain_db {sequence reference} {
    return [expr {$sequence - $reference}]
}

# runs

# The cancellation figures are taken at 0.99 of full scale, as the architecture defines them.
# The reference's SNDR rises as the amplitude falls, so the gain depends on this choice.
proc model::options {arguments} {
    set options [dict create samples 4096 cycles {} amplitude -0.5 cancel_amplitude -0.0873 \
        seed 1 reference 0 folder {} points 64]
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![dict exists $options $key] || $value eq ""} {
            error "unknown option or missing value: $name"
        }
        dict set options $key $value
    }
    foreach key {samples seed reference points} {
        if {![string is integer -strict [dict get $options $key]]} {
            error "-$key must be an integer"
        }
    }
    foreach key {amplitude cancel_amplitude} {
        if {![string is double -strict [dict get $options $key]]} {
            error "-$key must be a number in dBFS"
        }
    }
    if {[dict get $options cycles] eq ""} {
        dict set options cycles [default_cycles [dict get $options samples]]
    } elseif {![string is integer -strict [dict get $options cycles]]} {
        error "-cycles must be an integer"
    }
    if {[dict get $options folder] eq ""} {
        variable default_folder
        dict set options folder $default_folder
    }
    return $options
}

proc model::sine_codes {vvp params_file options} {
    set plusargs [dict create mode sine model_params [file normalize $params_file] \
        model_seed [dict get $options seed] reference [dict get $options reference] \
        samples [dict get $options samples] cycles [dict get $options cycles] \
        amplitude_dbfs [dict get $options amplitude]]
    return [run $vvp $plusargs [dict get $options samples]]
}

proc model::sine_sndr_db {vvp params_file options} {
    return [sndr_db [sine_codes $vvp $params_file $options] [dict get $options cycles]]
}

# DC inputs as the model reads them, comments and blank lines left out
proc model::read_inputs {path} {
    if {![file readable $path]} {
        error "cannot read inputs $path"
    }
    set channel [open $path]
    set inputs {}
    foreach line [split [read $channel] \n] {
        set text [string trim $line]
        if {$text ne "" && ![string match #* $text]} {
            lappend inputs $text
        }
    }
    close $channel
    return $inputs
}

proc model::dc_codes {vvp params_file inputs_file options} {
    set plusargs [dict create mode dc model_params [file normalize $params_file] \
        model_seed [dict get $options seed] reference [dict get $options reference] \
        inputs [file normalize $inputs_file]]
    return [run $vvp $plusargs [llength [read_inputs $inputs_file]]]
}

# the parameters with alpha imposed on the mean of C1 and C2
proc model::with_alpha {params alpha} {
    variable nominal_c
    set c1 [expr {[dict exists $params c1] ? [dict get $params c1] : $nominal_c}]
    set c2 [expr {[dict exists $params c2] ? [dict get $params c2] : $nominal_c}]
    set mean [expr {($c1 + $c2) / 2.0}]
    dict set params c1 [expr {$mean * (1.0 - $alpha)}]
    dict set params c2 [expr {$mean * (1.0 + $alpha)}]
    return $params
}

# sequence and reference at the imposed mismatch
proc model::cancel {vvp params_file options} {
    variable mismatch
    set folder [file dirname $vvp]
    set imposed [write_params [file join $folder cancel.params] \
        [with_alpha [read_params $params_file] $mismatch]]
    set options [dict replace $options amplitude [dict get $options cancel_amplitude]]
    set sequence [sine_sndr_db $vvp $imposed [dict replace $options reference 0]]
    set reference [sine_sndr_db $vvp $imposed [dict replace $options reference 1]]
    return [list $sequence $reference [cancel_gain_db $sequence $reference]]
}

# records outside CI

# radix-2 FFT of a list of reals; returns interleaved real and imaginary parts
proc model::fft {samples} {
    set count [llength $samples]
    if {$count & ($count - 1)} {
        error "the FFT needs a power of two, got $count samples"
    }
    set levels [expr {int(round(log($count) / log(2)))}]
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set n 0} {$n < $count} {incr n} {
        set reversed 0
        for {set bit 0} {$bit < $levels} {incr bit} {
            set reversed [expr {($reversed << 1) | (($n >> $bit) & 1)}]
        }
        lset re $reversed [expr {double([lindex $samples $n])}]
    }
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos(-2.0 * $pi * $k / $size)}]
            set wi [expr {sin(-2.0 * $pi * $k / $size)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $re $other]
                set xi [lindex $im $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $start]
                set ui [lindex $im $start]
                lset re $start [expr {$ur + $tr}]
                lset im $start [expr {$ui + $ti}]
                lset re $other [expr {$ur - $tr}]
                lset im $other [expr {$ui - $ti}]
            }
        }
    }
    set result {}
    foreach r $re i $im {
        lappend result $r $i
    }
    return $result
}

# one-sided spectrum in dB against a full-scale sine, bins 0 to N/2
proc model::spectrum_dbfs {codes} {
    variable bits
    set count [llength $codes]
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set centred {}
    foreach code $codes {
        lappend centred [expr {$code - $mean}]
    }
    set full [expr {double(1 << ($bits - 1)) * $count / 2.0}]
    set spectrum {}
    set bin 0
    foreach {re im} [fft $centred] {
        if {$bin > $count / 2} {
            break
        }
        set magnitude [expr {max(hypot($re, $im), 1e-12 * $full)}]
        lappend spectrum [expr {20.0 * log10($magnitude / $full)}]
        incr bin
    }
    return $spectrum
}

# transition levels from the histogram of a slow ramp, then DNL and endpoint INL in LSB
proc model::linearity {codes start step} {
    set top [top_code]
    set histogram [lrepeat [expr {$top + 1}] 0]
    foreach code $codes {
        lset histogram $code [expr {[lindex $histogram $code] + 1}]
    }
    set transitions {}
    set below 0
    for {set code 1} {$code <= $top} {incr code} {
        incr below [lindex $histogram [expr {$code - 1}]]
        lappend transitions [expr {$start + $below * $step}]
    }
    set width [expr {([lindex $transitions end] - [lindex $transitions 0]) / ($top - 1)}]
    set rows {}
    for {set code 1} {$code < $top} {incr code} {
        set low [lindex $transitions [expr {$code - 1}]]
        set high [lindex $transitions $code]
        set dnl [expr {($high - $low) / $width - 1.0}]
        set inl [expr {($low - [lindex $transitions 0]) / $width - ($code - 1)}]
        lappend rows [list $code $dnl $inl [lindex $histogram $code]]
    }
    return $rows
}

proc model::write_table {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc model::records {vvp params_file options} {
    variable mismatch
    set folder [file dirname $vvp]
    set params [read_params $params_file]
    set summary {}

    # linearity from a slow ramp
    set points [dict get $options points]
    set step [expr {[lsb] / $points}]
    set start [expr {-(0.5 + 4.0 / (1 << 10)) + $step / 2.0}]
    set count [expr {(1024 + 8) * $points}]
    set ramp [file join $folder ramp.txt]
    set channel [open $ramp w]
    for {set n 0} {$n < $count} {incr n} {
        puts $channel [format %.9f [expr {$start + $n * $step}]]
    }
    close $channel
    set rows [linearity [dc_codes $vvp $params_file $ramp $options] [expr {$start - $step / 2.0}] $step]
    write_table [file join $folder linearity.txt] "# code dnl_lsb inl_lsb hits" $rows
    set dnl 0.0
    set inl 0.0
    set missing 0
    foreach row $rows {
        lassign $row code d i hits
        set dnl [expr {max($dnl, abs($d))}]
        set inl [expr {max($inl, abs($i))}]
        if {$hits == 0} {
            incr missing
        }
    }
    lappend summary "ramp, $points points a code: worst DNL [format %.3f $dnl] LSB,\
        worst INL [format %.3f $inl] LSB, $missing missing codes"

    # spectrum
    set codes [sine_codes $vvp $params_file $options]
    set spectrum [spectrum_dbfs $codes]
    set rows {}
    set bin 0
    foreach level $spectrum {
        lappend rows [list $bin [format %.6f [expr {double($bin) / [dict get $options samples]}]] \
            [format %.2f $level]]
        incr bin
    }
    write_table [file join $folder spectrum.txt] "# bin frequency_per_sample level_dbfs" $rows
    set sndr [sndr_db $codes [dict get $options cycles]]
    set spur -400.0
    set bin 0
    foreach level $spectrum {
        if {$bin != 0 && $bin != [dict get $options cycles]} {
            set spur [expr {max($spur, $level)}]
        }
        incr bin
    }
    set sfdr [expr {[lindex $spectrum [dict get $options cycles]] - $spur}]
    lappend summary "sine, [dict get $options samples] samples at [dict get $options amplitude] dBFS:\
        SNDR [format %.2f $sndr] dB, SFDR [format %.2f $sfdr] dB"

    # SNDR against alpha, at the amplitude of the cancellation figures
    set rows {}
    set alpha_params [file join $folder alpha.params]
    set options [dict replace $options amplitude [dict get $options cancel_amplitude]]
    foreach alpha {0.0 0.0025 0.005 0.0075 0.01 0.0125 0.015 0.0175 0.02} {
        write_params $alpha_params [with_alpha $params $alpha]
        set sequence [sine_sndr_db $vvp $alpha_params [dict replace $options reference 0]]
        set reference [sine_sndr_db $vvp $alpha_params [dict replace $options reference 1]]
        lappend rows [list [format %.2f [expr {100.0 * $alpha}]] [format %.2f $sequence] [format %.2f $reference]]
    }
    write_table [file join $folder alpha_sweep.txt] "# alpha_percent sequence_sndr_db reference_sndr_db" $rows
    foreach row $rows {
        lappend summary "alpha [lindex $row 0] %: sequence [lindex $row 1] dB, reference [lindex $row 2] dB"
    }

    set channel [open [file join $folder records.txt] w]
    puts $channel "# tclsh scripts/model.tcl records [file normalize $params_file]"
    puts $channel [join $summary \n]
    close $channel
    return $summary
}

# command line

proc model::usage {} {
    return "usage: tclsh scripts/model.tcl sndr|cancel|codes|records PARAMS_FILE ?INPUTS_FILE? ?options?
options: -samples N -cycles M -amplitude DBFS -cancel_amplitude DBFS -seed N -reference 0|1
         -folder DIR -points N"
}

proc model::main {arguments} {
    lassign $arguments command params_file
    if {$command ni {sndr cancel codes records} || $params_file eq ""} {
        error [usage]
    }
    read_params $params_file
    set rest [lrange $arguments 2 end]
    if {$command eq "codes"} {
        set inputs_file [lindex $rest 0]
        set rest [lrange $rest 1 end]
    }
    set options [options $rest]
    set vvp [compile [dict get $options folder]]

    switch -- $command {
        sndr {
            puts [format "sndr_db = %.3f" [sine_sndr_db $vvp $params_file $options]]
        }
        cancel {
            lassign [cancel $vvp $params_file $options] sequence reference gain
            puts [format "sequence_sndr_db = %.3f" $sequence]
            puts [format "reference_sndr_db = %.3f" $reference]
            puts [format "cancel_gain_db = %.3f" $gain]
        }
        codes {
            set codes [dc_codes $vvp $params_file $inputs_file $options]
            foreach vin [read_inputs $inputs_file] code $codes {
                puts "$vin $code [ideal_code $vin]"
            }
        }
        records {
            puts [join [records $vvp $params_file $options] \n]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $::argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
    exit 0
}
