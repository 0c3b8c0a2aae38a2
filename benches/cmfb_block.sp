Areto CMFB alone: output common mode settling around an ideal OTA common-mode loop

* supply and VCM, each through a source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Csupply vdd 0 100n
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 20
Ccm vcm 0 1n

* The OTA's common-mode loop as a 1 mS integrator on 5 pF with a DC gain of 1000, which
* moves both outputs until vcmfb equals vcm. The outputs hold a 0.2 V differential residue
* and see 100 ohm and 2 pF each.
Gcm 0 cmi vcm vcmfb 1m
Rcmi cmi vcm 1meg
Ccmi cmi 0 5p
Eoutp outp_cm 0 cmi 0 1
Eoutn outn_cm 0 cmi 0 1
Vdiffp outp_drive outp_cm 0.1
Vdiffn outn_cm outn_drive 0.1
Routp outp_drive outp 100
Routn outn_drive outn 100
Coutp outp 0 2p
Coutn outn 0 2p

* Phases of 50 ns with 1 ns non-overlap and 200 ps edges, through 100 ohm; every switch
* is open until the first phase at 5 ns.
.param edge=200p
Vcm1 cm1_source 0 pulse(0 {vdd} 5n {edge} {edge} 23.6n 50n)
Vcm1b cm1_b_source 0 pulse({vdd} 0 5n {edge} {edge} 23.6n 50n)
Vcm2 cm2_source 0 pulse(0 {vdd} 30n {edge} {edge} 23.6n 50n)
Vcm2b cm2_b_source 0 pulse({vdd} 0 30n {edge} {edge} 23.6n 50n)
Rcm1 cm1_source cm1 100
Rcm1b cm1_b_source cm1_b 100
Rcm2 cm2_source cm2 100
Rcm2b cm2_b_source cm2_b 100

xdut outp outn vcm vcmfb cm1 cm1_b cm2 cm2_b vdd 0 cmfb

* The sense capacitors start 0.25 V off, so the outputs sit 0.25 V above VCM, and the
* refresh capacitors start empty.
.ic v(cmi)=0.8 v(vcmfb)=0.55
+ v(xdut.u1p)=0.55 v(xdut.l1p)=0.55 v(xdut.u2p)=0.55 v(xdut.l2p)=0.55
+ v(xdut.u1n)=0.55 v(xdut.l1n)=0.55 v(xdut.u2n)=0.55 v(xdut.l2n)=0.55

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(vcmfb)
tran 0.1n 1.5u
let final_p = -1
let final_n = -1
let reference = -1
meas tran final_p avg v(outp) from=1.4u to=1.5u
meas tran final_n avg v(outn) from=1.4u to=1.5u
meas tran reference avg v(vcm) from=1.4u to=1.5u
if (final_p eq -1) or (final_n eq -1) or (reference eq -1)
  echo "cmfb_block: a measure failed, no figure"
  quit 1
end

* last time outside 2.5 mV (1 % of the start offset) of the settled common mode
let final = (final_p + final_n) / 2
let common = (v(outp) + v(outn)) / 2
let outside = abs(common - final) gt 2.5m
let settle = vecmax(outside * time) * 1e6
let offset = (final - reference) * 1e3
echo "settled output common mode $&final V, $&offset mV from vcm"
echo "cm_settle_us = $&settle"
.endc
.end
