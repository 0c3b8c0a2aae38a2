# code arithmetic of the conversion bench
source [file join [file dirname [info script]] .. scripts conversion.tcl]

source [file join [file dirname [info script]] check.tcl]
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
set cases [file join [file dirname [info script]] cases]

# ideal codes with known answers
expect_equal "mid-scale" [conversion::ideal_code 0.0] 512
expect_equal "one LSB up" [conversion::ideal_code 0.0009766] 513
expect_equal "quarter scale up" [conversion::ideal_code 0.25] 768
expect_equal "quarter scale down" [conversion::ideal_code -0.25] 256
expect_equal "bottom clips" [conversion::ideal_code -0.6] 0
expect_equal "top clips" [conversion::ideal_code 0.6] 1023

# worst error, unequal values in both orders
expect_equal "worst, larger last" [conversion::worst_error {10 20} {12 15}] 5
expect_equal "worst, larger first" [conversion::worst_error {20 10} {15 12}] 5
expect_equal "worst, below ideal" [conversion::worst_error {100 7} {103 7}] 3
expect_error "worst, lengths differ" {conversion::worst_error {1 2} {1}}

# run logs
expect_equal "codes from a log" [conversion::parse_codes [slurp [file join $cases run_log_good.txt]] 2] {975 470}
expect_error "log without the second code" {conversion::parse_codes [slurp [file join $cases run_log_no_code.txt]] 2}
expect_error "more codes than conversions" {conversion::parse_codes "code 1 = 3\ncode 2 = 4\n" 1}
expect_error "one code twice" {conversion::parse_codes "code 1 = 3\ncode 1 = 4\n" 1}
expect_error "code not a number" {conversion::parse_codes "code 1 = 1e3x\n" 1}
expect_error "code above range" {conversion::parse_codes "code 1 = 1024\n" 1}
expect_error "code below range" {conversion::parse_codes "code 1 = -1\n" 1}
expect_equal "clean log" [conversion::check_log [slurp [file join $cases run_log_good.txt]]] {}
expect_error "transient operating point" {conversion::check_log [slurp [file join $cases run_log_transient_op.txt]]}
expect_error "sequencer not loaded" {conversion::check_log "Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n"}

# decks take inputs from both ends, so a second conversion follows a larger one of the other sign
expect_equal "deck groups of two" [conversion::deck_groups {-0.4 -0.2 0.1 0.3} 2] {{0.3 -0.4} {0.1 -0.2}}
expect_equal "deck groups of four" [conversion::deck_groups {-0.4 -0.2 0.1 0.3 0.45} 4] {{0.45 -0.4 0.3 -0.2} 0.1}
expect_equal "odd count" [conversion::deck_groups {1 2 3} 2] {{3 1} 2}

# input lists
expect_equal "eight inputs" [llength [conversion::read_inputs [file join $cases eight_inputs.txt]]] 8
expect_error "garbled inputs" {conversion::read_inputs [file join $cases garbled_inputs.txt]}
expect_error "missing inputs" {conversion::read_inputs [file join $cases no_such_file.txt]}

puts "failures = $failures"
exit [expr {$failures > 0}]
