# The sequencer must load from a clone whose path has capitals, and a missing one must stop the run.
set root [file normalize [file join [file dirname [info script]] ..]]
set base [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] "AretoCapitals[pid]"]
set clone [file join $base Project]
file delete -force $base
file mkdir $base

set failures 0
proc check {name condition detail} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "ok   $name"
    } else {
        puts "FAIL $name: $detail"
        incr ::failures
    }
}

# runs the load deck in a folder of the clone; a hang is stopped after two minutes and fails
proc run_deck {clone} {
    set folder [file join $clone build LoadTest]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $clone tests cases sequencer_load.sp] $folder
    set ::env(ROOT) $clone
    set status [catch {exec sh -c "cd '$folder' && timeout 120 ngspice -b sequencer_load.sp > run.log 2>&1"} message]
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    return [list $status $log]
}

exec rsync -a --exclude /build --exclude /.git $root/ $clone/
exec make -C $clone rtl >@ stdout 2>@ stderr

lassign [run_deck $clone] status log
check "deck runs from a path with capitals" {$status == 0} "ngspice failed: [string range $log end-300 end]"
check "sequencer loaded" {![string match "*mismatched XSPICE/co-simulator*" $log]} "d_cosim ran without its ports"
check "wait enables from the sequencer" \
    {[regexp -line {^rst1_level = ([0-9.e+-]+)} $log -> level] && $level > 0.6} "no rst1 after reset"

file delete [file join $clone build rtl sequencer.vvp]
lassign [run_deck $clone] status log
check "missing sequencer stops the run" {$status != 0 && [string match "*sequencer.vvp does not resolve*" $log] && ![string match "*rst1_level = *" $log]} \
    "the run went on without the sequencer"

file delete -force $base
puts "failures = $failures"
exit [expr {$failures > 0}]
