# eight DC inputs through the whole converter, four back to back in each deck, the two decks side by side
source [file join [file dirname [info script]] .. scripts conversion.tcl]

set inputs [conversion::read_inputs [file join $conversion::root tests cases eight_inputs.txt]]
set codes [conversion::run_all $env(SIGNOFF_DIR) $inputs $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]

set ideals {}
puts [format "%-10s %8s %6s %6s" "vin (V)" "ideal" "code" "error"]
foreach vin_diff $inputs code $codes {
    set ideal [conversion::ideal_code $vin_diff]
    lappend ideals $ideal
    puts [format "%-10s %8d %6d %+6d" $vin_diff $ideal $code [expr {$code - $ideal}]]
}
puts "code_error_lsb = [conversion::worst_error $codes $ideals]"
