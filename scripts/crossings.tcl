# each block's shortest bench once at the crossings of the supply and temperature ranges, outside CI
#
#   tclsh scripts/crossings.tcl [BENCH ...]
#
# The locked corners cannot be overridden, so the configuration is written afresh under
# build/crossings from the project's own cells, benches and rows, without the locked file.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set folder build/crossings
set config $folder/crossings.toml

set benches {sampler comparator phases startup loop dac ota_block dac_block feedback_block
    sampler_block comparator_block bias_block cmfb_block}
if {[llength $argv]} {set benches $argv}

# name process vdd temp passives
set crossings {
    {ss_cold_bcs ss 1.08 -40 bcs "slow transistors against fast passives"}
    {ff_hot_low  ff 1.08  85 bcs "fast and hot at the low supply"}
    {ss_hot      ss 1.08  85 wcs "slow and hot"}
    {ss_hot_bcs  ss 1.08  85 bcs "slow and hot against fast passives"}
    {ff_cold_wcs ff 1.32 -40 wcs "fast transistors against slow passives"}
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A TOML file as a list of {header lines} blocks. Comments and blank lines just above a header
# go with the entry below them.
proc blocks {path} {
    set result {}
    set header ""
    set lines {}
    set waiting {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*\[\[?\s*([A-Za-z_.]+)\s*\]\]?\s*$} $line -> name]} {
            lappend result [list $header $lines]
            set header $name
            set lines [concat $waiting [list $line]]
            set waiting {}
        } elseif {[regexp {^\s*(#.*)?$} $line]} {
            lappend waiting $line
        } else {
            lappend lines {*}$waiting $line
            set waiting {}
        }
    }
    lappend result [list $header $lines]
    return $result
}

proc key {lines name} {
    foreach line $lines {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*$" $line -> value]} {return $value}
    }
    return ""
}

proc bench_of {lines} {
    if {![regexp {^"([A-Za-z_0-9]+)\.} [key $lines figure] -> bench]} {return ""}
    return $bench
}

# A row held to fewer corners or to mismatch samples is run here once, nominal, at every
# crossing. It is renamed so that its figures are never taken for the row itself.
proc nominal {lines} {
    if {[key $lines corners] eq "" && [key $lines samples] eq ""} {return $lines}
    set result {}
    foreach line $lines {
        if {[regexp {^\s*(corners|samples|statistic|reason)\s*=} $line]} continue
        if {[regexp {^(\s*name\s*=\s*")([^"]+)(".*)$} $line -> head name tail]} {
            set line "$head${name}_nominal$tail"
        }
        lappend result $line
    }
    return $result
}

# locked corners, for their bench parameters
set params ""
foreach block [blocks signoff/areto.limits.toml] {
    lassign $block header lines
    if {$header eq "corner" && [key $lines name] eq {"tt"}} {set params [key $lines params]}
    if {$header eq "models"} {set models $lines}
}
if {$params eq ""} {error "signoff/areto.limits.toml has no tt corner with params"}

set out [list \
    "# written by scripts/crossings.tcl from signoff/areto.toml and the drawn blocks' configurations" \
    {kind = "models"} {kit = "ihp-sg13g2"} "" {*}$models ""]

foreach crossing $crossings {
    lassign $crossing name process vdd temp passives about
    lappend out "# $about" {[[corner]]} "name = \"$name\"" "process = \"$process\"" \
        "vdd = $vdd" "temp = $temp" "res = \"$passives\"" "cap = \"$passives\"" \
        "hbt = \"$passives\"" "params = $params" ""
}

# cells, benches and spice settings as the project has them, then the rows on the chosen benches
set rows {}
foreach block [blocks signoff/areto.toml] {
    lassign $block header lines
    if {$header in {spice cell bench}} {lappend out {*}$lines}
}
foreach path {signoff/areto.limits.toml signoff/areto.toml} {
    foreach block [blocks $path] {
        lassign $block header lines
        if {$header eq "spec" && [bench_of $lines] in $benches} {lappend rows {*}[nominal $lines]}
    }
}

# the drawn blocks' own benches and rows; their cells are already listed with their layouts
set drawn [lmap path [lsort [glob signoff/*.toml]] {
    if {![regexp -line {^kind\s*=\s*"analog"} [slurp $path]]} continue
    set path
}]
foreach path $drawn {
    foreach block [blocks $path] {
        lassign $block header lines
        if {$header eq "bench" && [string trim [key $lines name] \"] in $benches} {
            lappend out {*}$lines
        }
        if {$header eq "spec" && [bench_of $lines] in $benches} {lappend rows {*}[nominal $lines]}
    }
}

file mkdir $folder/logs
set channel [open $config w]
puts $channel [join [concat $out $rows] \n]
close $channel

exec signoff validate $config >@ stdout 2>@ stderr

# One bench at a time over the four crossings, two simulations at once. A bench that fails
# does not stop the others.
# CPU time of every finished child, from cutime and cstime of /proc/self/stat in ticks of
# 10 ms. signoff waits for its simulations, so they are counted too.
proc child_ticks {} {
    set stat [slurp /proc/self/stat]
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end] " "]
    return [expr {[lindex $fields 13] + [lindex $fields 14]}]
}

set corners [join [lmap crossing $crossings {lindex $crossing 0}] ,]
set failed {}
set start [child_ticks]
foreach bench $benches {
    puts "== $bench at $corners"
    set log $folder/logs/$bench.log
    set before [child_ticks]
    if {[catch {exec signoff sim $config $bench --corner $corners -j 2 --out $folder/$bench >& $log}]} {
        lappend failed $bench
    }
    set seconds [expr {([child_ticks] - $before) / 100.0}]
    puts [format "%s: %.0f CPU-seconds, log %s" $bench $seconds $log]
    if {[file exists $folder/$bench/spec/table.md]} {puts [slurp $folder/$bench/spec/table.md]}
}

# every figure that the rows took, one file for the table
set channel [open $folder/values.csv w]
puts $channel "bench,row,where,value,unit,netlist"
foreach bench $benches {
    set path $folder/$bench/spec/values.csv
    if {![file exists $path]} continue
    foreach line [lrange [split [string trim [slurp $path]] \n] 1 end] {puts $channel "$bench,$line"}
}
close $channel

puts [format "total %.1f CPU-minutes" [expr {([child_ticks] - $start) / 6000.0}]]
if {[llength $failed]} {
    puts "signoff sim failed on: $failed"
    exit 1
}
