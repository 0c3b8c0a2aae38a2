# reading of the logic bench's run log, and the clock entry's netlist
source [file join [file dirname [info script]] .. benches logic.tcl]
source [file join [file dirname [info script]] .. scripts clock_entry_verilog.tcl]

source [file join [file dirname [info script]] check.tcl]
set cases [file join [file dirname [info script]] cases]

# run of the planted redundant-sign fault, every conversion off
set fault [logic::slurp [file join $cases logic_fault.log]]
expect_equal "failures of the fault run" [logic::figure $fault failures] 177
expect_equal "reset unknowns of the fault run" [logic::figure $fault reset_unknowns] 0
expect_equal "both figures" [logic::figures $fault] {failures 177 reset_unknowns 0}

# short logs
expect_equal "one figure" [logic::figure "conversion 1\nfailures = 0\n" failures] 0
expect_equal "leading zero is decimal" [logic::figure "failures = 010\n" failures] 10
expect_equal "trailing space" [logic::figure "reset_unknowns = 3  \n" reset_unknowns] 3
expect_equal "longer name left alone" [logic::figure "failures_shown = 4\nfailures = 2\n" failures] 2

# missing and garbled lines
expect_error "run cut short" {logic::figures [logic::slurp [file join $cases logic_cut_short.log]]}
expect_error "two lines run together" {
    logic::figure [logic::slurp [file join $cases logic_garbled.log]] failures
}
expect_error "figure lost with them" {
    logic::figure [logic::slurp [file join $cases logic_garbled.log]] reset_unknowns
}
expect_error "empty log" {logic::figure "" failures}
expect_error "figure twice" {logic::figure "failures = 0\nfailures = 0\n" failures}
expect_error "garbled copy beside a good line" {logic::figure "failures = 0\nfailures: 3\n" failures}
expect_error "negative" {logic::figure "failures = -1\n" failures}
expect_error "not a count" {logic::figure "reset_unknowns = x\n" reset_unknowns}
expect_error "no value" {logic::figure "failures = \n" failures}

# a tool that fails
expect_error "failing command" {logic::run "test" [list [info nameofexecutable] << "exit 3"] /dev/null}

# clock entry traced from the outputs back to the ports, across continuation lines
set entry [clock_entry::netlist [logic::slurp [file join $cases logic_entry_continued.spice]]]
expect_equal "cells in the entry" [regexp -all -line {^  sg13g2_} $entry] 7
expect_equal "ports" [regexp -all -inline -line {^  (?:input|output) +wire \w+} $entry] [list \
    "  input  wire clk_in" "  input  wire pd" "  input  wire rst_n" "  output wire gclk" \
    "  output wire seq_rst" "  output wire pd_sync" "  output wire pd_b"]
foreach line {
    "  sg13g2_dfrbpq_1 xsync1 (.Q(sync1), .CLK(clk_raw), .D(one), .RESET_B(pd_b));"
    "  sg13g2_dfrbp_1 xsync2 (.Q(run), .Q_N(pd_sync), .CLK(clk_raw), .D(sync1), .RESET_B(pd_b));"
    "  sg13g2_lgcp_1 xgate (.GCLK(gclk), .CLK(clk_raw), .GATE(run));"
    "  sg13g2_nand2_2 xrst (.Y(seq_rst), .A(run), .B(rst_n));"
} {
    expect_equal "line [lindex $line 1]" [expr {[string first "$line\n" $entry] >= 0}] 1
}
expect_equal "inverter outside the entry" [string first xclkb $entry] -1
expect_equal "entry of the project's deck" [regexp -all -line {^module clock_entry \($} \
    [clock_entry::netlist [logic::slurp [file join $cases .. .. spice phases.spice]]]] 1

# decks the entry cannot be traced in
expect_error "flop left out" {
    clock_entry::netlist [logic::slurp [file join $cases logic_entry_undriven.spice]]
}
expect_error "net missing from a line" {
    clock_entry::netlist [logic::slurp [file join $cases logic_entry_short_line.spice]]
}
expect_error "driver that is no kit cell" {
    clock_entry::netlist [logic::slurp [file join $cases logic_entry_not_kit.spice]]
}
expect_error "no phases subcircuit" {clock_entry::netlist "* empty deck\n.end\n"}

puts "failures = $failures"
exit [expr {$failures > 0}]
