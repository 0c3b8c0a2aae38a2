* areto power-down current with the clock running
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/phases.spice
.include $ROOT/spice/areto.spice
* the routed sequencer as kit cells, so that its leakage is counted
.include $ROOT/build/flow/sequencer.spice

* running from 85 ns, powered down again at 300 ns
.param vin1=0.179199 vin2=0.179199 vin3=0.179199 vin4=0.179199
.param pd_release=85n pd_stop=300n pd_restart=1 clock_pulses=1e6 clock_restart=1
.include $ROOT/benches/fixture.inc

.control
save i(vsupply)
tran 2n 2.0u uic
* the supply delivers current, so i(vsupply) is negative; a failed measure leaves it at 1
let supply = 1
meas tran supply avg i(vsupply) from=1.0u to=2.0u
if supply >= 0
  echo "no supply current measured"
  quit 1
end
let current = -supply * 1e6
echo "current_ua = $&current"
.endc
.end
