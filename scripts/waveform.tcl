# one conversion at typical with the waveforms of the main nodes, for doc/conversion.png
# Reuses the header and cell netlists that `make` left from the codes bench at tt.
source [file join [file dirname [info script]] conversion.tcl]

set vin_diff [lindex $argv 0]
set made [file join $conversion::root build signoff areto.sim.codes spec codes tt]
foreach file {header.spice cells.spice} {
    if {![file exists [file join $made $file]]} {error "run make first: [file join $made $file] is missing"}
}

# comparator inputs outp/outn with c_clk for the strobes, the VG, the drives and the DAC bottom nodes
set probes {
    v(xdut.outp) v(xdut.outn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.q) v(xdut.c_clk)
    v(xdut.d_in) v(xdut.d_x) v(xdut.d_sh) v(xdut.d_b2v) v(xdut.s_xf) v(xdut.i_rst) v(xdut.cm1) v(clk)
    v(xdut.xcore.xdac.b2p) v(xdut.xcore.xdac.b2n) v(xdut.xcore.xdac.b1p) v(xdut.xcore.xdac.b1n)
}
set folder [file join $conversion::root build waveform]
set ::env(ROOT) $conversion::root
conversion::prepare $folder [file join $made header.spice] [file join $made cells.spice] [list $vin_diff] $probes
exec sh -c "cd $folder && ngspice -b conversion.sp > run.log 2>&1"
set channel [open [file join $folder run.log]]
set log [read $channel]
close $channel
conversion::check_log $log
puts "vin $vin_diff V, code [conversion::parse_codes $log 1]"
