* areto wake-up: power-down release to the first valid code
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/phases.spice
.include $ROOT/spice/areto.spice
.include $ROOT/spice/sequencer_rtl.spice

* Powered down with the clock running until 300 ns. The clock stops low after its rising edge
* at 2.16 us, in the second conversion, and PD rises at 2.21 us, so no edge clocks PD in. Both
* come back at 2.41 us.
.param vin1=0.179199 vin2=0.179199 vin3=0.179199 vin4=0.179199
.param pd_release=300n pd_stop=2210n pd_restart=2410n clock_pulses=44 clock_restart=2410n
.include $ROOT/benches/fixture.inc

.control
save v(vdd) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 2n 4.25u uic
.endc
.include $ROOT/benches/read_codes.inc
.control
* ideal code of the 0.179199 V input
let expected = 695
let releases = vector(2)
let releases[0] = 300n
let releases[1] = 2410n
let worst = -1
let index = 0
while index < 2
  let start = releases[index]
  let first = -1
  let pulse = 0
  while pulse < pulses
    let at = valid_times[pulse]
    let code = codes[pulse]
    if at > start
      if abs(code - expected) <= 2
        let first = at
        break
      end
    end
    let pulse = pulse + 1
  end
  if first < 0
    echo "no valid code after the release at $&start s"
    quit 1
  end
  let wake = (first - start) * 1e6
  echo "release at $&start s: first valid code after $&wake us"
  if wake > worst
    let worst = wake
  end
  let index = index + 1
end
echo "first_code_us = $&worst"
.endc
.end
