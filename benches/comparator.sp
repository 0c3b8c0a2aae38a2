Areto comparator decision time, power, kickback and noise estimate
.csparam half={vdd/2}
.csparam vsupply={vdd}

* Integration is taken to end when the output common mode has fallen by about one
* PMOS threshold, where regeneration takes over.
.csparam vend={vdd-0.4}

* one conversion: strobes in the phi1 of cycles 2 4 5 7 8 10 11 12 13 14 16
vsup vdd 0 {vdd}
vclk clks 0 pwl(
+ 0 0 100n 0 100.1n {vdd} 123n {vdd} 123.1n 0
+ 200n 0 200.1n {vdd} 223n {vdd} 223.1n 0
+ 250n 0 250.1n {vdd} 273n {vdd} 273.1n 0
+ 350n 0 350.1n {vdd} 373n {vdd} 373.1n 0
+ 400n 0 400.1n {vdd} 423n {vdd} 423.1n 0
+ 500n 0 500.1n {vdd} 523n {vdd} 523.1n 0
+ 550n 0 550.1n {vdd} 573n {vdd} 573.1n 0
+ 600n 0 600.1n {vdd} 623n {vdd} 623.1n 0
+ 650n 0 650.1n {vdd} 673n {vdd} 673.1n 0
+ 700n 0 700.1n {vdd} 723n {vdd} 723.1n 0
+ 800n 0 800.1n {vdd} 823n {vdd} 823.1n 0 )
rclk clks clk 1k
xdut inp inn clk q q_b vdd 0 comparator

* integrator outputs: about 2 pF driven through the OTA's output resistance
* Differential inputs per strobe: -0.5 V, +0.1 mV, -0.1 mV, +0.5 V, -0.1 mV, +0.1 mV,
* -0.5 V, +10 mV, -10 mV, +0.1 mV, -0.1 mV, so every strobe flips q.
* The small ones sit about vos, which the model bench sets to a mismatch sample's threshold.
.param vos=0
vp sp 0 pwl(
+ 0 {vcm-0.25} 175n {vcm-0.25} 176n {vcm+vos/2+50u} 225n {vcm+vos/2+50u} 226n {vcm+vos/2-50u}
+ 325n {vcm+vos/2-50u} 326n {vcm+0.25} 375n {vcm+0.25} 376n {vcm+vos/2-50u}
+ 475n {vcm+vos/2-50u} 476n {vcm+vos/2+50u} 525n {vcm+vos/2+50u} 526n {vcm-0.25}
+ 575n {vcm-0.25} 576n {vcm+vos/2+5m} 625n {vcm+vos/2+5m} 626n {vcm+vos/2-5m}
+ 675n {vcm+vos/2-5m} 676n {vcm+vos/2+50u} 775n {vcm+vos/2+50u} 776n {vcm+vos/2-50u} )
vn sn 0 pwl(
+ 0 {vcm+0.25} 175n {vcm+0.25} 176n {vcm-vos/2-50u} 225n {vcm-vos/2-50u} 226n {vcm-vos/2+50u}
+ 325n {vcm-vos/2+50u} 326n {vcm-0.25} 375n {vcm-0.25} 376n {vcm-vos/2+50u}
+ 475n {vcm-vos/2+50u} 476n {vcm-vos/2-50u} 525n {vcm-vos/2-50u} 526n {vcm+0.25}
+ 575n {vcm+0.25} 576n {vcm-vos/2-5m} 625n {vcm-vos/2-5m} 626n {vcm-vos/2+5m}
+ 675n {vcm-vos/2+5m} 676n {vcm-vos/2-50u} 775n {vcm-vos/2-50u} 776n {vcm-vos/2+50u} )
rsp sp op 200
rsn sn on 200
cop op 0 2p
con on 0 2p
vkp op inp 0
vkn on inn 0

* q and q_b loads: four standard-cell inputs each
cq q 0 10f
cqb q_b 0 10f

* The SR latch starts cleared. Left to the operating point it can sit half-way and
* draw crowbar current until the first strobe.
.ic v(q)=0 v(q_b)={vdd}

* Frozen integration phase of the input pair for .noise. It repeats the cell's input
* pair and tail sizes, with the drains held near the supply, where the pair integrates.
vnd nd 0 dc 0 ac 1
vncm ncm 0 {vcm}
ecp ncp ncm nd 0 0.5
ecn ncn ncm nd 0 -0.5
vxp nxp 0 {vdd-0.3}
vxn nxn 0 {vdd-0.3}
xm1 nxp ncp ntail 0 sg13_lv_nmos w=32u l=0.5u ng=8 m=1
xm2 nxn ncn ntail 0 sg13_lv_nmos w=32u l=0.5u ng=8 m=1
xm0 ntail nclk 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 m=1
vnclk nclk 0 {vdd}
hnp nout nmid vxp 1k
hnn nmid 0 vxn -1k

.control
set num_threads=1
let noise_uv = -1
noise v(nout) vnd dec 20 1e6 1e10
save v(clk) v(q) v(q_b) v(xdut.outp) v(xdut.outn) i(vsup) i(vkp) i(vkn)
let tend = 0
tran 20p 1u
let tend = time[length(time) - 1]
if tend lt 0.999u
  echo "comparator: the transient stopped at $&tend s, no figures"
  quit 1
end

* A failed measure keeps its preset, so every measure starts from -1, which none can
* return, and the run stops there without a figure.
let isup = -1
meas tran isup avg i(vsup) from=0 to=1u
if isup eq -1
  echo "comparator: no supply current, no figures"
  quit 1
end
let outcm = (v(xdut.outp) + v(xdut.outn)) / 2

* strobes at 0.1 mV, each after a decision of the other sign
* The noise takes the shortest integration time, which lets the most noise through.
let decision = 0
let tint = 1
let kick = 0
let kickdiff = 0
foreach start 200e-9 250e-9 400e-9 500e-9 700e-9 800e-9
  let stop = $start + 23e-9
  let dq = -1
  let dqb = -1
  let qp = -1
  let qn = -1
  let ts = -1
  meas tran dq trig v(clk) val=$&half td=$start rise=1 targ v(q) val=$&half td=$start cross=1
  meas tran dqb trig v(clk) val=$&half td=$start rise=1 targ v(q_b) val=$&half td=$start cross=1
  meas tran qp integ i(vkp) from=$start to=$&stop
  meas tran qn integ i(vkn) from=$start to=$&stop
  meas tran ts when outcm=$&vend td=$start fall=1
  if (dq eq -1) or (dqb eq -1) or (qp eq -1) or (qn eq -1) or (ts eq -1)
    echo "comparator: a measure failed at the strobe from $start s, no figures"
    quit 1
  end
  if (ts le $start) or (ts ge $&stop) or (dq ge 23e-9) or (dqb ge 23e-9)
    echo "comparator: no decision within the strobe from $start s, no figures"
    quit 1
  end
  let decision = max(decision, max(dq, dqb))
  let tint = min(tint, ts - $start)
  let kick = max(kick, max(qp, qn))
  let kickdiff = max(kickdiff, abs(qp - qn))
end

* integration over tint is a sinc filter on the input-referred spectrum
let f = noise1.frequency
let h = sin(pi * f * tint) / (pi * f * tint)
let w = noise1.inoise_spectrum^2 * h^2
let last = length(f) - 1
let band = (f[1,last] - f[0,last-1]) * (w[1,last] + w[0,last-1]) / 2
let noise_uv = sqrt(mean(band) * length(band)) * 1e6
if not (noise_uv gt 0)
  echo "comparator: no noise spectrum, no figures"
  quit 1
end

let decision_ns = decision * 1e9
let power_uw = -isup * vsupply * 1e6
let kick_fc = kick * 1e15
let kickdiff_fc = kickdiff * 1e15
echo "decision_ns = $&decision_ns"
echo "power_uw = $&power_uw"
echo "kickback_fc = $&kick_fc"
echo "kickback_diff_fc = $&kickdiff_fc"
echo "noise_uv = $&noise_uv"
.endc
.end
