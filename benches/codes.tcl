# eight DC inputs through the whole converter, four back to back in each deck, the two decks side by side
source [file join [file dirname [info script]] .. scripts conversion.tcl]
source [file join [file dirname [info script]] model.tcl]

set inputs_file [file join $conversion::root tests cases eight_inputs.txt]
set inputs [conversion::read_inputs $inputs_file]
set codes [conversion::run_all $env(SIGNOFF_DIR) $inputs $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]

set ideals {}
puts [format "%-10s %8s %6s %6s" "vin (V)" "ideal" "code" "error"]
foreach vin_diff $inputs code $codes {
    set ideal [conversion::ideal_code $vin_diff]
    lappend ideals $ideal
    puts [format "%-10s %8d %6d %+6d" $vin_diff $ideal $code [expr {$code - $ideal}]]
}
puts "code_error_lsb = [conversion::worst_error $codes $ideals]"

# CPU time of the conversions, from the decks' own analysis time
set seconds 0.0
set logs [glob -nocomplain [file join $env(SIGNOFF_DIR) deck* run.log]]
set timed 0
foreach log $logs {
    set channel [open $log]
    if {[regexp -line {^Total analysis time \(seconds\) = (\S+)} [read $channel] -> time]} {
        set seconds [expr {$seconds + $time}]
        incr timed
    }
    close $channel
}
if {$timed == [llength $logs] && $timed > 0} {
    puts [format "the decks' transient analyses took %.0f CPU-seconds, %.2f CPU-minutes a conversion" \
        $seconds [expr {$seconds / 60.0 / [llength $inputs]}]]
} else {
    puts "no CPU time: [expr {[llength $logs] - $timed}] of [llength $logs] deck logs give no analysis time"
}

# the same inputs on the model, noise off, with this corner's block figures
# A failure here leaves model_diff_lsb unprinted, which fails its row, and keeps the
# transistor codes above.
proc model_codes {inputs_file} {
    set folder [file join $::env(SIGNOFF_DIR) model]
    file mkdir $folder
    set figures [model_bench::block_figures $folder {frontend threshold loop}]
    lassign [model_bench::compiled $folder [model_bench::parameters $figures 0]] vvp params_file options
    return [model::dc_codes $vvp $params_file $inputs_file $options]
}

if {[catch {model_codes $inputs_file} model_codes]} {
    puts "model codes failed, so no model_diff_lsb: $model_codes"
    exit 0
}
set worst 0
puts [format "%-10s %6s %6s" "input (V)" "code" "model"]
foreach vin_diff $inputs code $codes model_code $model_codes {
    set worst [expr {max($worst, abs($model_code - $code))}]
    puts [format "%-10s %6d %6d" $vin_diff $code $model_code]
}
puts "model codes from the model with this run's block figures, noise off"
puts "model_diff_lsb = $worst"
