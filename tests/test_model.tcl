# SNDR arithmetic, codes files and the real-number model against known answers
source [file join [file dirname [info script]] .. scripts model.tcl]

source [file join [file dirname [info script]] check.tcl]
proc expect_near {name got want tolerance} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        puts "FAIL $name: got $got, want $want within $tolerance"
        incr ::failures
    } else {
        puts "ok   $name ([format %.3f $got])"
    }
}
proc check {name script} {
    if {[catch {uplevel 1 $script} message]} {
        puts "FAIL $name: $message"
        incr ::failures
    }
}
set cases [file join [file dirname [info script]] cases]
set pi [expr {acos(-1.0)}]

# quantised sine, 6.02 N + 1.76 dB less the amplitude's backoff
set samples {}
for {set n 0} {$n < 4096} {incr n} {
    lappend samples [expr {floor(511.5 * sin(2.0 * $pi * 409 * $n / 4096) + 512)}]
}
expect_near "ideal 10-bit quantiser" [model::sndr_db $samples 409] \
    [expr {6.02 * 10 + 1.76 + 20.0 * log10(511.5 / 512)}] 0.1

# a third harmonic of known size, with a phase and an offset the fit must absorb
foreach {harmonic want} {4.0 40.0 40.0 20.0} {
    set samples {}
    for {set n 0} {$n < 1024} {incr n} {
        set phase [expr {2.0 * $pi * 101 * $n / 1024}]
        lappend samples [expr {400.0 * sin($phase + 0.4) + $harmonic * sin(3.0 * $phase + 1.0) + 37.0}]
    }
    expect_near "harmonic at -$want dBc" [model::sndr_db $samples 101] $want 0.001
}

expect_error "too few samples" {model::sndr_db {1 2 3 4} 1}
expect_error "frequency at Nyquist" {model::sndr_db [lrepeat 64 1.0] 32}
expect_error "no signal" {model::sndr_db [lrepeat 64 1.0] 5}

# gain is sequence minus reference, in both orders
expect_near "cancellation gain" [model::cancel_gain_db 61.8 44.3] 17.5 1e-9
expect_near "cancellation loss" [model::cancel_gain_db 44.3 61.8] -17.5 1e-9

# ideal codes
expect_equal "code at zero" [model::ideal_code 0.0] 512
expect_equal "code half an LSB below zero" [model::ideal_code [expr {-0.5 / 1024}]] 511
expect_equal "code at the bottom" [model::ideal_code -0.5] 0
expect_equal "code clipped below" [model::ideal_code -0.7] 0
expect_equal "code clipped above" [model::ideal_code 0.6] 1023

# codes files
expect_equal "codes file" [model::read_codes [file join $cases model_codes_good.txt] 8] \
    {51 190 330 470 555 695 835 972}
expect_error "garbled codes" {model::read_codes [file join $cases model_codes_garbled.txt] 8}
expect_error "short codes" {model::read_codes [file join $cases model_codes_short.txt] 8}
expect_error "code out of range" {model::read_codes [file join $cases model_codes_range.txt] 8}
expect_error "missing codes" {model::read_codes [file join $cases model_codes_missing.txt] 8}
expect_error "garbled parameters" {model::read_params [file join $cases model_garbled.params]}

# the model
set folder [file join $model::root build model test]
set vvp [model::compile $folder]
set ideal [file join $cases model_ideal.params]
set budget [file join $cases model_budget_noise.params]
set eight [file join $cases eight_inputs.txt]
set options [model::options {}]

proc ideal_codes {path} {
    set codes {}
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[string is double -strict [string trim $line]]} {
            lappend codes [model::ideal_code $line]
        }
    }
    close $channel
    return $codes
}
proc worst_difference {codes wanted} {
    set worst 0
    foreach code $codes want $wanted {
        set worst [expr {max($worst, abs($code - $want))}]
    }
    return $worst
}
set wanted [ideal_codes $eight]

check "eight inputs" {
    expect_equal "eight inputs, ideal" [model::dc_codes $vvp $ideal $eight $options] $wanted
    expect_equal "eight inputs, reference" \
        [model::dc_codes $vvp $ideal $eight [dict replace $options reference 1]] $wanted
    expect_equal "eight inputs, noise switched off" \
        [model::dc_codes $vvp [model::write_params [file join $folder silent.params] \
            [dict merge [model::read_params $budget] {noise 0 storage_noise_v 1e-3}]] $eight $options] $wanted
}

# a comparator offset is added to the residue, so codes read high
check "comparator offset" {
    set codes [model::dc_codes $vvp [model::write_params [file join $folder offset.params] \
        {comparator_offset_v 1e-3}] $eight $options]
    set shifted {}
    foreach code $wanted {
        lappend shifted [expr {$code + 1}]
    }
    expect_equal "1 mV comparator offset" $codes $shifted
}

# An input offset moves every code alike, while the same offset at the VG rides on every
# transfer with the sign of its connection.
check "input offset" {
    set codes [model::dc_codes $vvp [model::write_params [file join $folder input.params] \
        {input_offset_v 1e-3 noise 0}] $eight $options]
    set shifted {}
    foreach code $wanted {
        lappend shifted [expr {$code + 1}]
    }
    expect_equal "1 mV input offset" $codes $shifted
    set input [model::sine_sndr_db $vvp [file join $folder input.params] $options]
    expect_near "SNDR with a 1 mV input offset" $input 61.46 0.2
    set vg [model::sine_sndr_db $vvp [model::write_params [file join $folder vg.params] \
        {ota_offset_v 1e-3 noise 0}] $options]
    if {$vg > $input - 3.0} {
        puts "FAIL a 1 mV VG offset gives $vg dB, within 3 dB of the input offset's $input dB"
        incr failures
    } else {
        puts "ok   a 1 mV VG offset gives $vg dB"
    }
}

# seeds
check "seeds" {
    set noisy [model::write_params [file join $folder noisy.params] {storage_noise_v 1e-3}]
    set first [model::dc_codes $vvp $noisy $eight $options]
    expect_equal "same seed, same codes" [model::dc_codes $vvp $noisy $eight $options] $first
    if {[model::dc_codes $vvp $noisy $eight [dict replace $options seed 2]] eq $first} {
        puts "FAIL another seed gives the same codes"
        incr failures
    } else {
        puts "ok   another seed, other codes"
    }
}

# SNDR at ideal parameters and at the architecture's 1 % mismatch without noise
check "ideal sine" {
    expect_near "ideal SNDR at -0.5 dBFS" [model::sine_sndr_db $vvp $ideal $options] 61.46 0.2
}
check "cancellation" {
    set silent [model::write_params [file join $folder cancel_silent.params] {noise 0}]
    lassign [model::cancel $vvp $silent $options] sequence reference gain
    expect_near "sequence at alpha 1 %" $sequence 61.8 0.5
    expect_near "reference at alpha 1 %" $reference 44.3 1.0
    if {$gain < 15.0} {
        puts "FAIL cancellation gain $gain dB below 15 dB"
        incr failures
    }
}

# Each noise source alone at 0.3 mV input-referred adds to the quantisation noise of a
# full-scale LSB / sqrt(12).
set quantisation [expr {1.0 / 1024 / sqrt(12.0)}]
proc noisy_sndr {rms} {
    return [expr {61.46 - 10.0 * log10(1.0 + ($rms / $::quantisation) ** 2)}]
}
set kelvin [expr {(0.3e-3) ** 2 * 6e-12 / 2.0 / 1.380649e-23}]
set factor [expr {(0.3e-3 * 6e-12) ** 2 / (2.0 * 1.380649e-23 * 358.15 * 3e-12)}]
foreach {name params} [list \
        "kT/Cs" [list temp_k $kelvin switch_noise_factor 0 reset_noise 0] \
        "DAC switch events" [list temp_k 358.15 switch_noise_factor $factor reset_noise 0] \
        "comparator" {comparator_noise_v 0.3e-3}] {
    check $name {
        set path [model::write_params [file join $folder source.params] $params]
        expect_near "$name at 0.3 mV" [model::sine_sndr_db $vvp $path $options] [noisy_sndr 0.3e-3] 0.5
    }
}
# Noise frozen on the storage capacitors moves the VG for a conversion. The input transfer
# carries it once and each of the ten DAC transfers by half, with the sign of its connection,
# so it reaches the input three to five times over.
check "offset storage" {
    set path [model::write_params [file join $folder source.params] {storage_noise_v 0.1e-3}]
    set sndr [model::sine_sndr_db $vvp $path $options]
    if {$sndr > [noisy_sndr 0.3e-3] || $sndr < [noisy_sndr 0.5e-3]} {
        puts "FAIL storage noise of 0.1 mV gives $sndr dB, outside [noisy_sndr 0.5e-3] to [noisy_sndr 0.3e-3] dB"
        incr failures
    } else {
        puts "ok   storage noise of 0.1 mV gives $sndr dB"
    }
}
check "budget" {
    expect_near "noise budget, 0.18 mV" [model::sine_sndr_db $vvp $budget $options] [noisy_sndr 0.18e-3] 0.4
}

# runs that must stop
expect_error "unknown parameter" {model::dc_codes $vvp [file join $cases model_unknown.params] $eight $options}
expect_error "garbled parameter" {model::dc_codes $vvp [file join $cases model_garbled.params] $eight $options}
expect_error "missing parameter file" {model::dc_codes $vvp [file join $cases model_none.params] $eight $options}
expect_error "garbled inputs" {
    model::run $vvp [dict create mode dc inputs [file join $cases model_inputs_garbled.txt]] 2
}
expect_error "even cycles" {
    model::run $vvp [dict create mode sine samples 256 cycles 26] 256
}

puts "failures = $failures"
exit [expr {$failures != 0}]
