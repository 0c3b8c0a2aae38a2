* areto wake-up: power-down release to the first valid code
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/phases.spice
.include $ROOT/spice/areto.spice
.model sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1p
.param vin_diff=0.179199
.include $ROOT/benches/fixture.inc

* Powered down with the clock running until 300 ns. At 2.66 us, in the middle of the second
* conversion, PD rises and CLK stops low in the same instant, before any edge can clock PD in.
* Both come back at 3.06 us.
.param release=300n stop=2660n restart=3060n
Vreset reset_source 0 pwl(0 0 100n 0 100.2n {vdd})
Rreset reset_source rst_n 50
Vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 0.2n} 0 {stop} 0 {stop + 0.2n} {vdd}
+ {restart} {vdd} {restart + 0.2n} 0)
Rpd pd_source pd 50
Vrun clk_run 0 pwl(0 1 {stop} 1 {stop + 0.2n} 0 {restart} 0 {restart + 0.2n} 1)

.options method=gear reltol=1e-3
.control
set num_threads=1
set xtrtol=7
save v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 0.5n 5.0u
* ideal code of the 0.179199 V input
let expected = 695
let worst = -1
foreach start 300n 3060n
  let first = -1
  let pulse = 1
  while pulse < 3
    let valid_at = -1
    meas tran valid_at when v(valid)=0.6 rise=$&pulse td=$start
    if valid_at < 0
      break
    end
    let code = 0
    let weight = 512
    let sample_at = valid_at + 25n
    foreach bit 9 8 7 6 5 4 3 2 1 0
      let level = -1
      meas tran level find v(data$bit) at=$&sample_at
      if level > 0.6
        let code = code + weight
      end
      let weight = weight / 2
    end
    echo "release at $start: VALID $&pulse at $&valid_at s, code $&code"
    if abs(code - expected) <= 2
      let first = valid_at
      break
    end
    let pulse = pulse + 1
  end
  if first < 0
    echo "no valid code after the release at $start"
    quit 1
  end
  let wake = first * 1e6 - $start * 1e6
  if wake > worst
    let worst = wake
  end
end
echo "first_code_us = $&worst"
.endc
.end
