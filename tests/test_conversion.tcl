# code arithmetic of the conversion bench
source [file join [file dirname [info script]] .. scripts conversion.tcl]

set failures 0
proc expect {name got want} {
    if {$got ne $want} {
        puts "FAIL $name: got $got, want $want"
        incr ::failures
    } else {
        puts "ok   $name"
    }
}
proc expect_error {name script} {
    if {[catch {uplevel 1 $script}]} {
        puts "ok   $name"
    } else {
        puts "FAIL $name: no error"
        incr ::failures
    }
}
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
set cases [file join [file dirname [info script]] cases]

# ideal codes with known answers
expect "mid-scale" [conversion::ideal_code 0.0] 512
expect "one LSB up" [conversion::ideal_code 0.0009766] 513
expect "quarter scale up" [conversion::ideal_code 0.25] 768
expect "quarter scale down" [conversion::ideal_code -0.25] 256
expect "bottom clips" [conversion::ideal_code -0.6] 0
expect "top clips" [conversion::ideal_code 0.6] 1023

# worst error, unequal values in both orders
expect "worst, larger last" [conversion::worst_error {10 20} {12 15}] 5
expect "worst, larger first" [conversion::worst_error {20 10} {15 12}] 5
expect "worst, below ideal" [conversion::worst_error {100 7} {103 7}] 3
expect_error "worst, lengths differ" {conversion::worst_error {1 2} {1}}

# run logs
expect "code from a log" [conversion::parse_code [slurp [file join $cases run_log_good.txt]]] 695
expect_error "log without a code" {conversion::parse_code [slurp [file join $cases run_log_no_code.txt]]}
expect_error "two codes" {conversion::parse_code "code = 3\ncode = 4\n"}
expect_error "code not a number" {conversion::parse_code "code = 1e3x\n"}
expect_error "code above range" {conversion::parse_code "code = 1024\n"}
expect_error "code below range" {conversion::parse_code "code = -1\n"}

# input lists
expect "eight inputs" [llength [conversion::read_inputs [file join $cases eight_inputs.txt]]] 8
expect_error "garbled inputs" {conversion::read_inputs [file join $cases garbled_inputs.txt]}
expect_error "missing inputs" {conversion::read_inputs [file join $cases no_such_file.txt]}

puts "failures = $failures"
exit [expr {$failures > 0}]
