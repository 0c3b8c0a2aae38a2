# Routed sequencer at one corner, run by flow/run.tcl

proc section {title} {
    set channel [open $::env(REPORT) a]
    puts $channel "== $title"
    close $channel
}

set report $::env(REPORT)
set channel [open $report w]
puts $channel "# flow/sta.tcl, routed sequencer at $::env(CORNER), RC x $::env(RC_FACTOR)"
puts $channel "# $::env(LIBERTY)"
close $channel

read_liberty $::env(LIBERTY)
read_db $::env(ODB)

# route check
# check_drc writes no file when the layout is clean, so an empty one is made.
if {$::env(DRC_REPORT) ne ""} {
    drt::check_drc -output_file $::env(DRC_REPORT)
    if {![file exists $::env(DRC_REPORT)]} {
        close [open $::env(DRC_REPORT) w]
    }
}

# parasitics at this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_FACTOR) -cc_factor $::env(RC_FACTOR) -gndc_factor $::env(RC_FACTOR)
set spef [file rootname $report].spef
write_spef $spef

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
read_spef $spef

section "check_setup"
check_setup -verbose >> $report

section "worst slack"
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

section "paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $report

section "limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

section "end"
