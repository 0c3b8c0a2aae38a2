Areto bias start-up from power-down release and from a supply ramp

* pd release from a steady supply, 1 ns edges at 200 ns
va vdda 0 {vdd}
vpda pdas 0 pulse({vdd} 0 200n 1n 1n 10u 20u)
vpdba pdbas 0 pulse(0 {vdd} 200n 1n 1n 10u 20u)
rpda pdas pda 1k
rpdba pdbas pdba 1k
xa ib1a ib2a pda pdba vdda 0 bias

* supply ramp from 0 to vdd over 1 us with pd low
vb vddb 0 pwl(0 0 100n 0 1.1u {vdd})
vpdbb pdbbs 0 pwl(0 0 100n 0 1.1u {vdd})
rpdb pdb 0 1k
rpdbb pdbbs pdbb 1k
xb ib1b ib2b pdb pdbb vddb 0 bias

* OTA loads, PMOS diodes near vdd - 0.5 V
vma la1 ib1a 0
xla1 la1 la1 vdda vdda sg13_lv_pmos w=10u l=1u ng=2 m=1
xla2 ib2a ib2a vdda vdda sg13_lv_pmos w=10u l=1u ng=2 m=1
vmb lb1 ib1b 0
xlb1 lb1 lb1 vddb vddb sg13_lv_pmos w=10u l=1u ng=2 m=1
xlb2 ib2b ib2b vddb vddb sg13_lv_pmos w=10u l=1u ng=2 m=1

.control
set num_threads=1
save i(vma) i(vmb) i(va)
tran 0.5n 3u 0 1n
meas tran fina avg i(vma) from=2.9u to=3u
meas tran finb avg i(vmb) from=2.9u to=3u
meas tran ipd avg i(va) from=100n to=190n

* last time outside 1 % of the final current
let trel = 200.5n
let tramp = 1.0u
let outa = abs(i(vma) - fina) gt 0.01 * fina
let outb = abs(i(vmb) - finb) gt 0.01 * finb
let lasta = vecmax(outa * (time gt trel) * time)
let lastb = vecmax(outb * (time gt tramp) * time)
let release = (lasta - trel) * 1e6
let ramp = (lastb - tramp) * 1e6

* A final current under 1 uA means the reference never started, so the whole
* run after the event counts as unsettled.
if fina < 1u
  let release = (3u - trel) * 1e6
end
if finb < 1u
  let ramp = (3u - tramp) * 1e6
end

let settle = max(release, ramp)
let ib1 = fina * 1e6
let offcur = -ipd * 1e6
echo "release_us = $&release"
echo "ramp_us = $&ramp"
echo "ib1_ua = $&ib1"
echo "pd_ua = $&offcur"
echo "settle_us = $&settle"
.endc
.end
