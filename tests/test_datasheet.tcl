# datasheet tables from a values.csv with a known answer, and a garbled one that must fail

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases]
source [file join $root tests check.tcl]


set rows [datasheet::rows [file join $cases datasheet_rows.toml]]
set values [datasheet::values [file join $cases datasheet_values.csv]]
expect_equal "three rows read" [llength $rows] 3

# least, typical and greatest, whatever the order of the corners
lassign $rows loop alpha sndr
expect_equal "loop gain" [datasheet::line $loop $values] \
    {loop_gain {min 60} 65.90 68.65 71.30 dB {tt, ss_cold, ff_hot} schematic}
expect_equal "loop gain, corners reversed" [datasheet::line $loop [lreverse $values]] \
    {loop_gain {min 60} 65.90 68.65 71.30 dB {ff_hot, ss_cold, tt} schematic}
expect_equal "samples" [lrange [datasheet::line $alpha $values] 2 4] {-0.09 {} -0.05}
expect_equal "model row without a value" [lindex [datasheet::line $sndr $values] 6] "not measured"
expect_equal "model row source" [datasheet::source $sndr schematic] model
expect_equal "extracted row source" [datasheet::source $loop layout] extracted

set markdown [datasheet::markdown $rows $values {tt ss_cold ff_hot}]
expect_equal "markdown loop gain" [lindex $markdown 2] "| loop_gain | min 60 dB | 68.65 | 71.30 | 65.90 | schematic |"
expect_equal "markdown samples" [lindex $markdown 3] "| dac_alpha | min -1, max 1 % | -0.09 to -0.05 |  |  | schematic |"

# input that must fail
foreach {name body} {
    "garbled line" {datasheet::values [file join $cases datasheet_garbled.csv]}
    "missing file" {datasheet::values [file join $cases datasheet_none.csv]}
} {
    if {[catch $body]} {
        puts "ok   $name fails"
    } else {
        puts "FAIL $name was read"
        incr failures
    }
}

puts "failures = $failures"
exit [expr {$failures != 0}]
