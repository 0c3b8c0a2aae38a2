* areto power-down current with the clock running
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/phases.spice
.include $ROOT/spice/areto.spice
.model sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1p
.param vin_diff=0.179199
.include $ROOT/benches/fixture.inc

* running first, then powered down at 300 ns
Vreset reset_source 0 pwl(0 0 100n 0 100.2n {vdd})
Rreset reset_source rst_n 50
Vpd pd_source 0 pwl(0 0 300n 0 300.2n {vdd})
Rpd pd_source pd 50
Vrun clk_run 0 1

.options method=gear reltol=1e-3
.control
set num_threads=1
set xtrtol=7
save i(vsupply)
tran 0.5n 2.3u
meas tran supply avg i(vsupply) from=1.3u to=2.3u
let current = -supply * 1e6
echo "current_ua = $&current"
.endc
.end
