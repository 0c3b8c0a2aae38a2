# arithmetic of the offset bench
source [file join [file dirname [info script]] .. benches offset.tcl]

source [file join [file dirname [info script]] check.tcl]
proc expect_near {name got want {tolerance 1e-9}} {
    if {abs($got - $want) > $tolerance * max(1.0, abs($want))} {
        puts "FAIL $name: got $got, want $want"
        incr ::failures
    } else {
        puts "ok   $name"
    }
}
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
set cases [file join [file dirname [info script]] cases]

# LSB of the 1.0 V full scale
expect_near "lsb" [offset::lsb_mv 1.05 0.05] 0.9765625

# cancellation offset, 337 LSB per unit alpha, reading low for C2 above C1
expect_near "cancellation at +1 %" [offset::cancellation_mv 1.0 0.9765625] -3.291015625
expect_near "cancellation at -0.5 %" [offset::cancellation_mv -0.5 0.9765625] 1.6455078125
expect_near "cancellation at 0" [offset::cancellation_mv 0.0 0.9765625] 0.0

# signs of the parts: the residue adds, the comparator threshold subtracts
set parts [offset::parts 2.5 1.0 0.1 0.9765625]
expect_near "residue part" [dict get $parts residue] 2.5
expect_near "comparator part" [dict get $parts comparator] -1.0
expect_near "total" [offset::total $parts] 1.1708984375
expect_near "total, threshold below zero" [offset::total [offset::parts 2.5 -1.0 0.1 0.9765625]] 3.1708984375
expect_near "total, residue below zero" [offset::total [offset::parts -2.5 1.0 0.1 0.9765625]] -3.8291015625

# figures from run logs
set frontend [slurp [file join $cases offset_frontend.log]]
set comparator [slurp [file join $cases offset_comparator.log]]
expect_near "residue from a log" [offset::figure $frontend residue_offset_mv] 2.55843
expect_near "alpha from a log" [offset::figure $frontend alpha_step_pct] -0.0306229
expect_near "threshold from a log" [offset::figure $comparator comparator_threshold_mv] 0.765991

# the sum of one sample as the bench printed it, 1.89322 mV
set parts [offset::parts [offset::figure $frontend residue_offset_mv] \
    [offset::figure $comparator comparator_threshold_mv] \
    [offset::figure $frontend alpha_step_pct] [offset::lsb_mv 1.05 0.05]]
expect_near "sample total" [offset::total $parts] 1.89322 1e-5

# logs that ngspice finished with an error in its control section
expect_error "error line" {
    offset::check_log frontend.sp [slurp [file join $cases offset_frontend_failed_measure.log]]
}
expect_error "vector not available" {
    offset::check_log comparator.sp "Warning from checkvalid: vector qb_low is not available or has zero length.\n"
}
if {[catch {offset::check_log frontend.sp $frontend} message]} {
    puts "FAIL clean log: $message"
    incr failures
} else {
    puts "ok   clean log"
}

# missing and garbled figures
expect_error "failed measure" {
    offset::figure [slurp [file join $cases offset_frontend_failed_measure.log]] alpha_step_pct
}
expect_error "no bracket, no threshold" {
    offset::figure [slurp [file join $cases offset_comparator_no_bracket.log]] comparator_threshold_mv
}
expect_error "garbled threshold" {
    offset::figure [slurp [file join $cases offset_comparator_garbled.log]] comparator_threshold_mv
}
expect_error "figure twice" {offset::figure "offset_mv = 1.0\noffset_mv = 2.0\n" offset_mv}
expect_error "not a number" {offset::figure "residue_offset_mv = nan\n" residue_offset_mv}
expect_error "infinite" {offset::figure "residue_offset_mv = inf\n" residue_offset_mv}
expect_error "name as a prefix only" {offset::figure "alpha_step_pct_p = 1.0\n" alpha_step_pct}

puts "failures = $failures"
exit [expr {$failures > 0}]
