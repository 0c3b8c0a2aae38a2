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

* OTA bias inputs on ib1, as in the ota cell
* MB1 is the diode and vma reads its drain current alone, so the gate charge of the mirrors
* does not count as bias current. The mirror drains sit at ground, which keeps them saturated
* as in the OTA. ib2 is left open, as in the converter.
vma la1 ib1a 0
xmb1a la1 ib1a vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xmb2a 0 ib1a vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xmb4a 0 ib1a vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xm3aa 0 ib1a vdda vdda sg13_lv_pmos w=32u l=0.5u ng=8 m=1
xm3ba 0 ib1a vdda vdda sg13_lv_pmos w=32u l=0.5u ng=8 m=1
xm6aa 0 ib1a vdda vdda sg13_lv_pmos w=72u l=0.5u ng=18 m=1
xm6ba 0 ib1a vdda vdda sg13_lv_pmos w=72u l=0.5u ng=18 m=1
xmp1a ib1a pdba vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1

vmb lb1 ib1b 0
xmb1b lb1 ib1b vddb vddb sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xmb2b 0 ib1b vddb vddb sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xmb4b 0 ib1b vddb vddb sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xm3ab 0 ib1b vddb vddb sg13_lv_pmos w=32u l=0.5u ng=8 m=1
xm3bb 0 ib1b vddb vddb sg13_lv_pmos w=32u l=0.5u ng=8 m=1
xm6ab 0 ib1b vddb vddb sg13_lv_pmos w=72u l=0.5u ng=18 m=1
xm6bb 0 ib1b vddb vddb sg13_lv_pmos w=72u l=0.5u ng=18 m=1
xmp1b ib1b pdbb vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
save i(vma) i(vmb) i(va)
let tend = 0
tran 0.5n 3u 0 1n
let tend = time[length(time) - 1]
if tend lt 2.999u
  echo "startup: the transient stopped at $&tend s, no figures"
  quit 1
end

* A failed measure keeps its preset, which no current here can take.
let fina = -1
let finb = -1
let ipd = -1
meas tran fina avg i(vma) from=2.9u to=3u
meas tran finb avg i(vmb) from=2.9u to=3u
meas tran ipd avg i(va) from=100n to=190n
if (fina eq -1) or (finb eq -1) or (ipd eq -1)
  echo "startup: a current measure failed, no figures"
  quit 1
end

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
