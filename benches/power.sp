* areto active power at 1 MS/s, supply and references
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/phases.spice
.include $ROOT/spice/areto.spice
.model sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1p
.param vin_diff=0.179199
.include $ROOT/benches/fixture.inc

Vreset reset_source 0 pwl(0 0 100n 0 100.2n {vdd})
Rreset reset_source rst_n 50
Vpd pd_source 0 0
Rpd pd_source pd 50
Vrun clk_run 0 1

.options method=gear reltol=1e-3
.control
set num_threads=1
set xtrtol=7
save v(valid) i(vsupply) i(vrefp) i(vrefn) i(vcm) v(vdd_source) v(vrefp_source) v(vrefn_source) v(vcm_source)
tran 0.5n 3.1u
* one whole conversion, from one VALID to the next
let start = -1
let stop = -1
meas tran start when v(valid)=0.6 rise=1 td=200n
meas tran stop when v(valid)=0.6 rise=2 td=200n
if stop < 0
  echo "fewer than two conversions"
  quit 1
end
let delivered = -(v(vdd_source)*i(vsupply) + v(vrefp_source)*i(vrefp) + v(vrefn_source)*i(vrefn) + v(vcm_source)*i(vcm))
meas tran energy integ delivered from=$&start to=$&stop
let active = energy / (stop - start) * 1e3
echo "active_mw = $&active"
.endc
.end
