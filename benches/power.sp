* areto active power at 1 MS/s, supply and references
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/phases.spice
.include $ROOT/spice/areto.spice
.include $ROOT/spice/sequencer_rtl.spice
.param vin1=0.179199 vin2=0.179199 vin3=0.179199 vin4=0.179199
.param pd_release=85n pd_stop=1 pd_restart=2 clock_pulses=1e6 clock_restart=1
.include $ROOT/benches/fixture.inc

.control
save v(vdd) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
save i(vsupply) i(vrefp) i(vrefn) i(vcm) v(vdd_source) v(vrefp_source) v(vrefn_source) v(vcm_source)
* At a 1 ns TMAX the tt deck stopped with 'timestep too small' at 2.77 us, in the second
* conversion, with no cause recorded; 0.5 ns runs through it.
tran 0.5n 2.85u uic
.endc
.include $ROOT/benches/read_codes.inc
.control
* one whole conversion, from one VALID to the next
if pulses < 2
  echo "fewer than two conversions"
  quit 1
end
let start = valid_times[0]
let stop = valid_times[1]
let delivered = -(v(vdd_source)*i(vsupply) + v(vrefp_source)*i(vrefp) + v(vrefn_source)*i(vrefn) + v(vcm_source)*i(vcm))
let energy = -1
meas tran energy integ delivered from=$&start to=$&stop
if energy <= 0
  echo "no energy over the conversion"
  quit 1
end
let active = energy / (stop - start) * 1e3
echo "active_mw = $&active"
.endc
.end
