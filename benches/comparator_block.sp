Areto comparator alone: threshold, then decision time at 0.1 mV either side of it

* supply through a source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Csupply vdd 0 100n

* Four strobes of 23 ns every 50 ns. With step = 1 the input is 0.1 mV above the
* threshold vos, then below, above and below, so every strobe flips q. The
* inputs come from the integrator outputs, about 2 pF behind 200 ohm.
.param vos=0 step=1
Vclk clk_source 0 pwl(
+ 0 0 10n 0 10.1n {vdd} 33n {vdd} 33.1n 0
+ 60n 0 60.1n {vdd} 83n {vdd} 83.1n 0
+ 110n 0 110.1n {vdd} 133n {vdd} 133.1n 0
+ 160n 0 160.1n {vdd} 183n {vdd} 183.1n 0 )
Rclk clk_source clk 1k
Vinp inp_source inp_dc pwl(
+ 0 {step*50u} 45n {step*50u} 46n {-step*50u} 95n {-step*50u} 96n {step*50u}
+ 145n {step*50u} 146n {-step*50u} )
Vinn inn_source inn_dc pwl(
+ 0 {-step*50u} 45n {-step*50u} 46n {step*50u} 95n {step*50u} 96n {-step*50u}
+ 145n {-step*50u} 146n {step*50u} )
Vcmp inp_dc 0 {vcm+vos/2}
Vcmn inn_dc 0 {vcm-vos/2}
Rinp inp_source inp 200
Rinn inn_source inn 200
Cinp inp 0 2p
Cinn inn 0 2p

xdut inp inn clk q q_b vdd 0 comparator

* q and q_b each drive four standard-cell inputs
Cq q 0 10f
Cqb q_b 0 10f

* The SR latch starts cleared, so the first strobe must set it.
.ic v(q)=0 v(q_b)={vdd}

.csparam half = {vdd / 2}
.control
set num_threads=1
save v(clk) v(q) v(q_b)

* Threshold of the first strobe by bisection, on flat inputs. Mismatch is not
* simulated, so whatever is found comes from the drawn wiring.
let low = -2e-3
let high = 2e-3
let k = 0
alterparam step = 0
while k < 14
  let mid = (low + high) / 2
  alterparam vos = $&mid
  reset
  tran 20p 32n
  let q_end = -1
  meas tran q_end find v(q) at=31n
  if q_end eq -1
    echo "comparator_block: no q at the end of the strobe, no figure"
    quit 1
  end
  if q_end gt half
    let high = mid
  else
    let low = mid
  end
  let k = k + 1
end
let threshold = (low + high) / 2
if (threshold lt -1.9e-3) or (threshold gt 1.9e-3)
  echo "comparator_block: the threshold lies outside the bracket, no figure"
  quit 1
end

set threshold = $&threshold
alterparam step = 1
alterparam vos = $threshold
reset
tran 20p 200n

* A failed measure keeps its preset, which no strobe can give.
let decision = 0
foreach start 10e-9 60e-9 110e-9 160e-9
  let dq = -1
  let dqb = -1
  meas tran dq trig v(clk) val=$&half td=$start rise=1 targ v(q) val=$&half td=$start cross=1
  meas tran dqb trig v(clk) val=$&half td=$start rise=1 targ v(q_b) val=$&half td=$start cross=1
  if (dq le 0) or (dqb le 0) or (dq ge 23e-9) or (dqb ge 23e-9)
    echo "comparator_block: no decision within the strobe from $start s, no figure"
    quit 1
  end
  let decision = max(decision, max(dq, dqb))
end
let decision_ns = decision * 1e9
let offset_uv = $threshold * 1e6
print offset_uv
print decision_ns
.endc
.end
