* areto offset: comparator threshold by bisection of its differential input

* supply, and the integrator outputs as the source of the inputs, about 2 pF behind the OTA's
* output resistance
* An earlier drawing of the comparator read -0.82 mV from a bare 200 ohm source and +1.57 mV with this
* load at tt, so the deck carries the load that the converter gives.
.param vdiff=0 rout=200
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Csupply vdd 0 100n
Vinp inp_source 0 {vcm + vdiff / 2}
Rinp inp_source inp {rout}
Vinn inn_source 0 {vcm - vdiff / 2}
Rinn inn_source inn {rout}
Cinp inp 0 2p
Cinn inn 0 2p

* one strobe from the clock driver, a rising edge at 3 ns
Vclk clk_source 0 pwl(0 0 3n 0 3.1n {vdd})
Rclk clk_source clk 300

xcomparator inp inn clk q q_b vdd 0 comparator
Cq q 0 10f
Cqb q_b 0 10f

.csparam half_vdd = {vdd / 2}
.options method=gear
.control
set num_threads=1
save v(q) v(q_b)

* The bracket must hold a low decision at its low end and a high one at its high end.
let low = -0.05
let high = 0.05
alterparam vdiff = $&low
reset
tran 0.05n 14n
let q_end = 0
let qb_end = 0
meas tran q_end find v(q) at=13.5n
meas tran qb_end find v(q_b) at=13.5n
if qb_end - q_end < half_vdd
  echo "no low decision at the low end of the bracket"
  quit 1
end
destroy all
alterparam vdiff = $&high
reset
tran 0.05n 14n
let q_end = 0
let qb_end = 0
meas tran q_end find v(q) at=13.5n
meas tran qb_end find v(q_b) at=13.5n
if q_end - qb_end < half_vdd
  echo "no high decision at the high end of the bracket"
  quit 1
end
destroy all

let step = 0
while step < 12
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 0.05n 14n
  let q_end = 0
  let qb_end = 0
  meas tran q_end find v(q) at=13.5n
  meas tran qb_end find v(q_b) at=13.5n
  if abs(q_end - qb_end) < half_vdd
    echo "no clear decision at $&middle V"
    quit 1
  end
  if q_end > qb_end
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let threshold = (low + high) / 2 * 1e3
echo "comparator_threshold_mv = $&threshold"
.endc
.end
