Areto sampler alone: input-referred offset of a sample and transfer, from two inputs of opposite sign

* supply and VCM, each through a source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Csupply vdd 0 100n
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 20
Ccm vcm 0 1n

* differential input of 0.9 of full scale through 50 ohm, +0.45 V for the first
* sample and -0.45 V for the second
.param vdiff=0.45
.csparam vdiff={vdiff}
Vinp vinp_source 0 pwl(0 {vcm + vdiff/2} 160n {vcm + vdiff/2} 161n {vcm - vdiff/2})
Rinp vinp_source vinp 50
Vinn vinn_source 0 pwl(0 {vcm - vdiff/2} 160n {vcm - vdiff/2} 161n {vcm + vdiff/2})
Rinn vinn_source vinn 50

* The integrator's virtual ground is held at VCM through 10 ohm, so the charge
* through each source is what that side hands to Cf.
Vgp gp_source 0 {vcm}
Rgp gp_source gp 10
Vgn gn_source 0 {vcm}
Rgn gn_source gn 10

* Controls through 500 ohm with 200 ps edges, about an inv_4's drive. Each
* sample opens the top plate at 100 ns (300 ns), the input 1 ns later, and
* transfers from 103 ns to 150 ns (303 ns to 350 ns). The bottom short opens
* 1 ns before the VG switch, and tracking starts again at 153 ns.
.param edge=200p
Vtrke trke_source 0 pwl(0 {vdd} 100n {vdd} {100n+edge} 0 153n 0 {153n+edge} {vdd} 300n {vdd} {300n+edge} 0)
Vtrkeb trke_b_source 0 pwl(0 0 100n 0 {100n+edge} {vdd} 153n {vdd} {153n+edge} 0 300n 0 {300n+edge} {vdd})
Vtrk trk_source 0 pwl(0 {vdd} 101n {vdd} {101n+edge} 0 153n 0 {153n+edge} {vdd} 301n {vdd} {301n+edge} 0)
Vtrkb trk_b_source 0 pwl(0 0 101n 0 {101n+edge} {vdd} 153n {vdd} {153n+edge} 0 301n 0 {301n+edge} {vdd})
Vxfe xfe_source 0 pwl(0 0 103n 0 {103n+edge} {vdd} 150n {vdd} {150n+edge} 0 303n 0 {303n+edge} {vdd} 350n {vdd} {350n+edge} 0)
Vxfeb xfe_b_source 0 pwl(0 {vdd} 103n {vdd} {103n+edge} 0 150n 0 {150n+edge} {vdd} 303n {vdd} {303n+edge} 0 350n 0 {350n+edge} {vdd})
Vxf xf_source 0 pwl(0 0 103n 0 {103n+edge} {vdd} 151n {vdd} {151n+edge} 0 303n 0 {303n+edge} {vdd} 351n {vdd} {351n+edge} 0)
Vxfb xf_b_source 0 pwl(0 {vdd} 103n {vdd} {103n+edge} 0 151n 0 {151n+edge} {vdd} 303n {vdd} {303n+edge} 0 351n 0 {351n+edge} {vdd})
Rtrke trke_source s_trke 500
Rtrkeb trke_b_source s_trke_b 500
Rtrk trk_source s_trk 500
Rtrkb trk_b_source s_trk_b 500
Rxfe xfe_source s_xfe 500
Rxfeb xfe_b_source s_xfe_b 500
Rxf xf_source s_xf 500
Rxfb xf_b_source s_xf_b 500

xdut vinp vinn gp gn vcm s_trk s_trk_b s_trke s_trke_b s_xf s_xf_b s_xfe s_xfe_b vdd 0 sampler

.control
set num_threads=1
save i(vgp) i(vgn) v(gp) v(gn) v(xdut.tsp) v(xdut.tsn)
tran 20p 360n

* charge into each VG over a transfer, up to 1 ns after its switch opened
meas tran qp_plus integ i(vgp) from=102n to=152n
meas tran qn_plus integ i(vgn) from=102n to=152n
meas tran qp_minus integ i(vgp) from=302n to=352n
meas tran qn_minus integ i(vgn) from=302n to=352n
let plus = qp_plus - qn_plus
let minus = qp_minus - qn_minus

* The slope is the sampling capacitance seen differentially, and the intercept
* over it is the offset referred to the differential input.
let slope = (plus - minus) / (2 * vdiff)
let cs_pf = 1e12 * abs(slope)
echo "sampled capacitance $&cs_pf pF per side"
if (cs_pf < 4.5) or (cs_pf > 7.5)
  echo "sampler_block: no transfer into the VG, no figure"
  quit 1
end
let offset = 1e3 * abs((plus + minus) / 2 / slope)
echo "offset_mv = $&offset"
.endc
.end
