# Report reading of the flow bench and the netlist conversion

source [file join [file dirname [info script]] .. benches flow.tcl]

set failures 0
set passes 0
proc pass {name} {
    incr ::passes
    puts "ok   $name"
}
proc fail {name message} {
    incr ::failures
    puts "FAIL $name: $message"
}
proc expect_equal {name got want} {
    if {$got eq $want} {
        pass $name
    } else {
        fail $name "got $got, want $want"
    }
}
proc expect_error {name pattern script} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string match -nocase $pattern $message]} {
            pass $name
        } else {
            fail $name "error '$message' does not match '$pattern'"
        }
    } else {
        fail $name "no error, got '$message'"
    }
}
proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set cases [file join [file dirname [info script]] cases]
proc case {name} {
    return [flow::slurp [file join $::cases $name]]
}

# known reports
expect_equal "slow corner" [flow::corner_slack [case flow_slow.rpt]] {setup 18.4157 hold 0.368}
expect_equal "fast corner" [flow::corner_slack [case flow_fast.rpt]] {setup 19.2292 hold 0.1251}
expect_equal "routed DRC report" [flow::violations [case flow_drc_routed.rpt]] 7
expect_equal "clean DRC report (empty)" [flow::violations ""] 0
expect_equal "clean DRC report (blank line)" [flow::violations "\n"] 0

# broken reports
expect_error "missing worst slack section" "*misses the section(s) worst slack*" {
    flow::corner_slack [case flow_no_worst.rpt]
}
expect_error "report cut short" "*misses the section(s) limits, end*" {
    flow::corner_slack [case flow_cut_short.rpt]
}
expect_error "garbled hold line" "*unparsed line under worst slack*" {
    flow::corner_slack [case flow_garbled.rpt]
}
expect_error "unconstrained endpoint" "*check_setup: Warning*" {
    flow::corner_slack [case flow_unconstrained.rpt]
}
expect_error "garbled DRC line" "*unparsed DRC line 7*" {
    flow::violations [case flow_drc_garbled.rpt]
}
expect_error "DRC report ends inside a violation" "*ends inside a violation*" {
    flow::violations "violation type: Short\n\tsrcs: net:a net:b\n"
}
expect_error "DRC report of another tool" "*unparsed DRC line 1*" {
    flow::violations "\[INFO DRT-0199\]   Number of violations = 0.\n"
}
set slow [case flow_slow.rpt]
expect_error "no paths (INF)" "*not a number*" {
    flow::corner_slack [string map {"max 18.4157" "max INF"} $slow]
}
expect_error "hold line twice" "*two worst min slack lines*" {
    flow::corner_slack [string map {"min 0.3680\n" "min 0.3680\nworst slack min 0.2\n"} $slow]
}
expect_error "no hold line" "*no worst min slack line*" {
    flow::corner_slack [string map {"worst slack min 0.3680\n" ""} $slow]
}
expect_error "section twice" "*appears twice*" {
    flow::corner_slack "$slow== end\n"
}
expect_error "text before the first section" "*before the first section*" {
    flow::corner_slack "Error: read_db failed\n$slow"
}
expect_error "missing report" "*missing report*" {
    flow::slurp [file join $cases no_such.rpt]
}

# folder of reports
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    test_flow.[pid]]
file delete -force $folder
file mkdir $folder
spit [file join $folder slow.rpt] [case flow_slow.rpt]
spit [file join $folder fast.rpt] [case flow_fast.rpt]
spit [file join $folder drc.rpt] ""
expect_equal "figures of a folder" [flow::figures $folder] \
    {route_violations 0 setup_slack_ns 18.4157 hold_slack_ns 0.1251}
spit [file join $folder slow.rpt] [case flow_fast.rpt]
spit [file join $folder fast.rpt] [case flow_slow.rpt]
expect_equal "figures with the corners swapped" [flow::figures $folder] \
    {route_violations 0 setup_slack_ns 18.4157 hold_slack_ns 0.1251}
spit [file join $folder drc.rpt] [case flow_drc_routed.rpt]
expect_equal "figures with violations" [lindex [flow::figures $folder] 1] 7
file delete [file join $folder drc.rpt]
expect_error "folder without drc.rpt" "*drc.rpt: missing report*" {flow::figures $folder}
spit [file join $folder drc.rpt] ""
spit [file join $folder fast.rpt] [case flow_garbled.rpt]
expect_error "folder with a garbled report" "*fast.rpt: unparsed line*" {flow::figures $folder}
file delete [file join $folder fast.rpt]
expect_error "folder without fast.rpt" "*fast.rpt: missing report*" {flow::figures $folder}
file delete -force $folder

# bench as a process
# A copy of the tree gets a flow/run.tcl that fails or writes a broken report, and the bench
# must then exit non-zero with no figure.
proc bench_copy {folder run_script} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    file delete -force $folder
    foreach sub {benches flow rtl} {
        file mkdir [file join $folder $sub]
    }
    file copy [file join $root benches flow.tcl] [file join $folder benches flow.tcl]
    spit [file join $folder rtl sequencer.sv] "// stand-in\n"
    spit [file join $folder flow run.tcl] $run_script
}
proc run_bench {folder} {
    set failed [catch {exec tclsh [file join $folder benches flow.tcl] 2>@1} output]
    return [list $failed $output]
}
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    test_flow_bench.[pid]]
bench_copy $folder "puts stderr {flow: the flow failed}\nexit 1\n"
lassign [run_bench $folder] failed output
if {$failed && ![string match "*_ns = *" $output] && ![string match "*violations = *" $output]
        && [string match "*flow/run.tcl failed*" $output]} {
    pass "bench stops with no figure when the flow fails"
} else {
    fail "bench stops with no figure when the flow fails" "exit failed=$failed, output '$output'"
}
# garbled fast report
set writer {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set results [file join $root build flow results ihp-sg13g2 sequencer base]
    set reports [file join $root build flow signoff]
    file mkdir $results $reports
    close [open [file join $results 6_final.odb] w]
    foreach {name case} {slow flow_slow.rpt fast flow_garbled.rpt} {
        file copy -force [file join CASES $case] [file join $reports $name.rpt]
    }
    close [open [file join $reports drc.rpt] w]
}
bench_copy $folder [string map [list CASES [file normalize $cases]] $writer]
lassign [run_bench $folder] failed output
if {$failed && ![string match "*_ns = *" $output] && ![string match "*violations = *" $output]
        && [string match "*unparsed line*" $output]} {
    pass "bench stops with no figure on a garbled report"
} else {
    fail "bench stops with no figure on a garbled report" "exit failed=$failed, output '$output'"
}
# good reports
bench_copy $folder [string map [list CASES [file normalize $cases] flow_garbled.rpt flow_fast.rpt] \
    $writer]
lassign [run_bench $folder] failed output
expect_equal "bench prints three lines" [list $failed $output] \
    [list 0 "route_violations = 0\nsetup_slack_ns = 18.4157\nhold_slack_ns = 0.1251"]
file delete -force $folder

# netlist as a subcircuit
source [file join [file dirname [info script]] .. scripts netlist_spice.tcl]
set library {
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.SUBCKT sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
}
set cells [netlist_spice::cell_pins $library]
expect_equal "cell pins" [dict get $cells sg13g2_inv_1] {Y A VDD VSS}
expect_equal "cell pins over a + line" [dict get $cells sg13g2_dfrbpq_1] {Q CLK D RESET_B VDD VSS}
proc small_netlist {extra} {
    set outputs {c1r1 dmp2 dmx2 rst1 rst2 sha1 shb2 shr2 stb1 trk1 trk2 valid xf1 xf2}
    set text "/* a flat netlist */\n(* top = 1 *)\nmodule sequencer_top (clk, q, rst, [join $outputs {, }], data);\n"
    append text " input clk;\n input q;\n input rst;\n"
    foreach name $outputs {
        append text " output $name;\n"
    }
    append text " output \[9:0\] data;\n wire \\core.flop\[0\] ; // a comment\n"
    append text " sg13g2_inv_1 _1_ (.Y(\\core.flop\[0\] ), .A(q));\n"
    append text " (* keep *) sg13g2_dfrbpq_1 \\core.flop\[0\]\$_DFF_PP0_  (.CLK(clk),\n"
    append text "    .D(\\core.flop\[0\] ), .Q(data\[3\]), .RESET_B(rst));\n"
    append text $extra
    append text "endmodule\n"
    return $text
}
set spice [netlist_spice::subckt [netlist_spice::parse [small_netlist ""]] $cells sequencer]
set lines [split [string trim $spice] \n]
expect_equal "subckt pins in the d_cosim order" [lindex $lines 1] [join {.subckt sequencer clk rst q
    rst1 trk1 xf1 stb1 c1r1 sha1 rst2 trk2 xf2 dmp2 dmx2 shb2 shr2
    data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd vss}]
expect_equal "cell with kit pin order" [lindex $lines 2] "X_1_ core_flop_0_ q vdd vss sg13g2_inv_1"
expect_equal "escaped names and a bus port" [lindex $lines 3] \
    "Xcore_flop_0___DFF_PP0_ data3 clk core_flop_0_ rst vdd vss sg13g2_dfrbpq_1"
expect_equal "end" [lindex $lines end] ".ends sequencer"
set spice [netlist_spice::subckt [netlist_spice::parse [small_netlist \
    " sg13g2_inv_1 _2_ (.A(rst));\n assign data\[4\] = \\core.flop\[0\] ;\n"]] $cells sequencer]
set lines [split [string trim $spice] \n]
expect_equal "assign joins a net to its port" [lindex $lines 2] "X_1_ data4 q vdd vss sg13g2_inv_1"
expect_equal "open output" [lindex $lines 4] "X_2_ nc_1 rst vdd vss sg13g2_inv_1"
expect_error "cell not in the library" "*sg13g2_buf_1*not in the kit*" {
    netlist_spice::subckt [netlist_spice::parse [small_netlist " sg13g2_buf_1 _3_ (.A(q));\n"]] \
        $cells sequencer
}
expect_error "pin not in the library" "*pin B is not a pin of sg13g2_inv_1*" {
    netlist_spice::subckt [netlist_spice::parse [small_netlist " sg13g2_inv_1 _3_ (.A(q), .B(q));\n"]] \
        $cells sequencer
}
expect_error "ports not the d_cosim ones" "*not the d_cosim ones*" {
    netlist_spice::subckt [netlist_spice::parse [string map {"input q;" "input q;\n input scan_en;"} \
        [small_netlist ""]]] $cells sequencer
}
expect_error "statement not understood" "*not understood*" {
    netlist_spice::parse [small_netlist " always @(posedge clk) x <= y;\n"]
}

puts "$passes passed, $failures failed"
exit [expr {$failures > 0}]
