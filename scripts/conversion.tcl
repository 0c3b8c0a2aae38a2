# Conversion decks and code arithmetic shared by the codes bench and `make`

namespace eval conversion {
    variable bits 10
    variable full_scale 1.0
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# ideal code of a differential input, offset binary
proc conversion::ideal_code {vin_diff} {
    variable bits
    variable full_scale
    set levels [expr {1 << $bits}]
    set code [expr {int(floor($vin_diff / $full_scale * $levels + $levels / 2))}]
    return [expr {min(max($code, 0), $levels - 1)}]
}

proc conversion::read_inputs {path} {
    set inputs {}
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![string is double -strict $line]} {
            close $channel
            error "$path: not a number: $line"
        }
        lappend inputs $line
    }
    close $channel
    if {[llength $inputs] == 0} {error "$path: no inputs"}
    return $inputs
}

# the one "code = N" line of a run log
proc conversion::parse_code {log} {
    variable bits
    set found [regexp -all -inline -line {^code = (\S+)\s*$} $log]
    if {[llength $found] != 2} {
        error "expected one 'code = N' line, found [expr {[llength $found] / 2}]"
    }
    set code [lindex $found 1]
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "code out of range: $code"
    }
    return $code
}

proc conversion::worst_error {codes ideals} {
    if {[llength $codes] != [llength $ideals] || [llength $codes] == 0} {
        error "codes and ideal codes differ in number"
    }
    set worst 0
    foreach code $codes ideal $ideals {
        set worst [expr {max($worst, abs($code - $ideal))}]
    }
    return $worst
}

# ngspice start-up file for a run folder: OSDI models, one thread
proc conversion::write_spiceinit {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $osdi $model.osdi]"
    }
    close $channel
}

# one conversion deck; header holds the corner, netlist the leaf cells, probes are saved to conversion.raw
proc conversion::write_deck {path header netlist vin_diff {probes {}}} {
    variable root
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set channel [open $path w]
    puts $channel "* areto conversion of one DC input"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include $stdcells"
    foreach level {integrator core phases areto} {
        puts $channel ".include [file join $root spice $level.spice]"
    }
    puts $channel ".model sequencer_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"[file join $root build rtl sequencer.vvp]\"\] delay=1p"
    puts $channel ".param vin_diff=$vin_diff"
    puts $channel ".include [file join $root benches fixture.inc]"
    set saved [join [concat {v(valid)} [lmap bit {9 8 7 6 5 4 3 2 1 0} {format v(data%d) $bit}] $probes]]
    set write [expr {[llength $probes] ? "write conversion.raw" : ""}]
    puts $channel [string map [list @SAVED@ $saved @WRITE@ $write] {
* reset released after the supply ramp, powered up throughout
Vreset reset_source 0 pwl(0 0 100n 0 100.2n {vdd})
Rreset reset_source rst_n 50
Vpd pd_source 0 0
Rpd pd_source pd 50
Vrun clk_run 0 1

.options method=gear reltol=1e-3
.control
set num_threads=1
set xtrtol=7
save @SAVED@
tran 0.5n 2.1u
@WRITE@
let valid_at = -1
meas tran valid_at when v(valid)=0.6 rise=1 td=200n
if valid_at < 0
  echo "no VALID pulse"
  quit 1
end
let sample_at = valid_at + 25n
let code = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  let level = -1
  meas tran level find v(data$bit) at=$&sample_at
  if level < -0.1
    echo "no level on data$bit"
    quit 1
  end
  if level > 0.6
    let code = code + weight
  end
  let weight = weight / 2
end
echo "code = $&code"
.endc
.end}]
    close $channel
}

# runs every deck at once and returns their codes in order
proc conversion::run_all {folder inputs header netlist} {
    set pipes {}
    set index 0
    foreach vin_diff $inputs {
        set run [file join $folder input$index]
        file mkdir $run
        write_spiceinit $run
        write_deck [file join $run conversion.sp] $header $netlist $vin_diff
        lappend pipes [list $run [open "|sh -c {cd $run && exec ngspice -b conversion.sp > run.log 2>&1}" r]]
        incr index
    }

    set codes {}
    set failed {}
    foreach item $pipes {
        lassign $item run pipe
        if {[catch {close $pipe} message]} {
            lappend failed "[file tail $run]: ngspice failed ($message)"
            lappend codes {}
            continue
        }
        set channel [open [file join $run run.log]]
        set log [read $channel]
        close $channel
        if {[catch {parse_code $log} code]} {
            lappend failed "[file tail $run]: $code"
            lappend codes {}
        } else {
            lappend codes $code
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
    return $codes
}
