Areto DAC alone: share ratio of the first precharge-and-share step

* supply, references and VCM, each through a source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Csupply vdd 0 100n
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 20
Crefp vrefp 0 1n
Vrefn vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 20
Crefn vrefn 0 1n
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 20
Ccm vcm 0 1n

* integrator input stands in for the VG
Cgp gp vcm 2p
Cgn gn vcm 2p
Rgp gp vcm 1meg
Rgn gn vcm 1meg

* Controls through 100 ohm with 200 ps edges. C2 precharges and C1 resets until
* 100 ns, the precharge opens at 105 ns, and C2 shares into the empty C1 from
* 110 ns to 140 ns with its top plate held at VCM.
.param edge=200p
Vpre pre_source 0 pwl(0 {vdd} 105n {vdd} {105n+edge} 0)
Vpreb pre_b_source 0 pwl(0 0 105n 0 {105n+edge} {vdd})
Vb1v b1v_source 0 pwl(0 {vdd} 100n {vdd} {100n+edge} 0)
Vb1vb b1v_b_source 0 pwl(0 0 100n 0 {100n+edge} {vdd})
Vsh sh_source 0 pwl(0 0 110n 0 {110n+edge} {vdd} 140n {vdd} {140n+edge} 0)
Vshb sh_b_source 0 pwl(0 {vdd} 110n {vdd} {110n+edge} 0 140n 0 {140n+edge} {vdd})
Vt2v t2v_source 0 {vdd}
Vt2vb t2v_b_source 0 0
Voff off_source 0 0
Voffb off_b_source 0 {vdd}
Rpre pre_source d_pre 100
Rpreb pre_b_source d_pre_b 100
Rb1v b1v_source d_b1v 100
Rb1vb b1v_b_source d_b1v_b 100
Rsh sh_source d_sh 100
Rshb sh_b_source d_sh_b 100
Rt2v t2v_source d_t2v 100
Rt2vb t2v_b_source d_t2v_b 100
Rb2v off_source d_b2v 100
Rb2vb off_b_source d_b2v_b 100
Rin off_source d_in 100
Rinb off_b_source d_in_b 100
Rx off_source d_x 100
Rxb off_b_source d_x_b 100

xdut gp gn vcm vrefp vrefn d_pre d_pre_b d_t2v d_t2v_b d_b2v d_b2v_b d_sh d_sh_b d_in d_in_b d_x d_x_b
+ d_b1v d_b1v_b vdd 0 dac

.control
set num_threads=1
save v(xdut.b2p) v(xdut.b2n) v(vcm) v(vrefp) v(vrefn)
tran 20p 150n
meas tran ref_p find v(vrefp) at=99n
meas tran ref_n find v(vrefn) at=99n
meas tran cm_before find v(vcm) at=99n
meas tran b2p_after find v(xdut.b2p) at=148n
meas tran b2n_after find v(xdut.b2n) at=148n
meas tran cm_after find v(vcm) at=148n
let ratio_p = (b2p_after - cm_after) / (ref_p - cm_before)
let ratio_n = (b2n_after - cm_after) / (ref_n - cm_before)
echo "N side ratio: $&ratio_n"
echo "share_ratio = $&ratio_p"
.endc
.end
