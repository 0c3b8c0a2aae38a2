* areto dac: C1/C2 share ratio, first step and bottom-node capacitance, with the integrator as load
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/core.spice

* supply and references through their source impedances, ramped from zero as on the bench
.param cref=1n
Vsupply vdd_source 0 pwl(0 0 50n {vdd})
Rsupply vdd_source vdd 0.5
Csupply vdd 0 100n
Vrefp vrefp_source 0 pwl(0 0 50n {vrefp})
Rrefp vrefp_source vrefp 20
Crefp vrefp 0 {cref}
Vrefn vrefn_source 0 pwl(0 0 50n {vrefn})
Rrefn vrefn_source vrefn 20
Crefn vrefn 0 {cref}
Vcm vcm_source 0 pwl(0 0 50n {vcm})
Rcm vcm_source vcm 20
Ccm vcm 0 1n

* zero differential input for A, FS/4 for B
* B's transferred input is the reference for its DAC step, since Cf scales both alike and only
* the ratio of the DAC step to the sampled input sets the converter's gain.
.param input_b = {(vrefp - vrefn) / 4}
Vinp vinp_source 0 pwl(0 0 50n {vcm} 400n {vcm} 410n {vcm + input_b / 2})
Rinp vinp_source vinp 50
Vinn vinn_source 0 pwl(0 0 50n {vcm} 400n {vcm} 410n {vcm - input_b / 2})
Rinn vinn_source vinn 50

* phases, 50 ns cycles, late phases 1 ns behind the early ones, 1.5 ns non-overlap
Vp1e p1e 0 pulse(0 1 1.5n 100p 100p 22.4n 50n)
Vp1 p1 0 pulse(0 1 2.5n 100p 100p 22.4n 50n)
Vp2e p2e 0 pulse(0 1 26.5n 100p 100p 22.4n 50n)
Vp2 p2 0 pulse(0 1 27.5n 100p 100p 22.4n 50n)

* cycle enables, switched at 0.5 ns into a cycle while both phases are low
* Conversion A (s1 = +1) runs cycles 1 to 3 from 300 ns, conversion B (s1 = -1) from 650 ns,
* each after reset cycles with offset storage, C2 precharge and C1 reset.
.param start_a=300n start_b=650n
.func window(from, to) {(time > from + 0.5n) * (time < to + 0.5n)}
Benrst en_rst 0 v = {window(0, start_a) + window(start_a + 150n, start_b)}
Bentrk en_trk 0 v = {window(0, start_a) + window(start_a + 50n, start_b) + window(start_b + 50n, 1)}
Benxf en_xf 0 v = {window(start_a, start_a + 50n) + window(start_b, start_b + 50n)}
Benpair en_pair 0 v = {window(start_a + 100n, start_a + 150n) + window(start_b + 100n, start_b + 150n)}
* q is the latched decision: s1 = +1 in A, -1 in B
Bq q 0 v = {window(0, start_b)}

* switch controls, each through the output resistance of a driver
* The share and dump switches close with the early phase and open with the late one, as the
* phase generator's wide phases drive them.
.param rdrive=300
.subckt control level y y_b vdd
Bpos pos 0 v = {v(vdd) * v(level)}
Bneg neg 0 v = {v(vdd) * (1 - v(level))}
Rpos pos y {rdrive}
Rneg neg y_b {rdrive}
.ends control

Bpre pre 0 v = {v(en_rst) * (v(p1) + v(p2))}
Bt2v t2v 0 v = {v(p1e) * (v(en_pair) * v(q) + v(en_rst)) + v(p2e) * (v(en_pair) * (1 - v(q)) + v(en_rst))}
Bb2v b2v 0 v = {max(v(p2e), v(p2)) * v(en_pair)}
Bsh sh 0 v = {max(v(p1e), v(p1)) * v(en_pair)}
Bin in 0 v = {v(p1e) * v(en_pair) * (1 - v(q))}
Bx x 0 v = {v(p2e) * v(en_pair) * v(q)}
Bb1v b1v 0 v = {v(en_rst) * (v(p1e) + v(p2e))}
Btrk trk 0 v = {v(en_trk) * (v(p1) + v(p2))}
Btrke trke 0 v = {v(en_trk) * (v(p1e) + v(p2e))}
Bxf xf 0 v = {v(en_xf) * (v(p1e) + v(p2e))}
Bxfe xfe 0 v = {v(en_xf) * (v(p1) + v(p2))}
Bos os 0 v = {v(en_rst) * (v(p1e) + v(p2e))}
Brst rst 0 v = {v(en_rst) * (v(p1) + v(p2))}
xcpre pre d_pre d_pre_b vdd control
xct2v t2v d_t2v d_t2v_b vdd control
xcb2v b2v d_b2v d_b2v_b vdd control
xcsh sh d_sh d_sh_b vdd control
xcin in d_in d_in_b vdd control
xcx x d_x d_x_b vdd control
xcb1v b1v d_b1v d_b1v_b vdd control
xctrk trk s_trk s_trk_b vdd control
xctrke trke s_trke s_trke_b vdd control
xcxf xf s_xf s_xf_b vdd control
xcxfe xfe s_xfe s_xfe_b vdd control
xcos os i_os i_os_b vdd control
xcrst rst i_rst i_rst_b vdd control
xccm1 p1 cm1 cm1_b vdd control
xccm2 p2 cm2 cm2_b vdd control
Vpd pd_source 0 0
Rpd pd_source pd 50
Vpdb pd_b_source 0 pwl(0 0 50n {vdd})
Rpdb pd_b_source pd_b 50

* device under test and its bias
xcore vinp vinn outp outn vcm vrefp vrefn ib
+ s_trk s_trk_b s_trke s_trke_b s_xf s_xf_b s_xfe s_xfe_b
+ d_pre d_pre_b d_t2v d_t2v_b d_b2v d_b2v_b d_sh d_sh_b d_in d_in_b d_x d_x_b d_b1v d_b1v_b
+ i_os i_os_b i_rst i_rst_b cm1 cm1_b cm2 cm2_b pd pd_b vdd 0 core
xbias ib ib_spare pd pd_b vdd 0 bias
* comparator input pair as the integrator's load
Cload_p outp 0 150f
Cload_n outn 0 150f

* constants for the measures
* C1 and C2 are drawn as four 22.3 um cap_cmim units each. Their value at the corner, from the
* kit's area and perimeter terms, is subtracted to leave the bottom-node capacitance.
.csparam ideal_step = {(vrefp - vrefn) / 4}
.csparam c_ref = {cref}
.csparam c_drawn = {4 * (cap_carea * 22.3 * 22.3 + 40e-18 * 4 * 22.3)}

.options method=gear
.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(vrefp) v(vrefn) i(vrefp) i(vrefn)
+ v(xcore.xdac.b1p) v(xcore.xdac.b2p) v(xcore.xdac.b1n) v(xcore.xdac.b2n)
+ v(xcore.xdac.t2p) v(xcore.xdac.t2n) v(xcore.gp) v(xcore.gn)
tran 0.2n 800n 0 1n

* share of conversion A, C2's top at VCM: before the share switch closes with the early phase, and
* at the end of phi1
* C2's top plate floats off VCM by the precharge switch's kick until its VCM switch closes with the
* share, so C2's charge is read as its bottom voltage with the top plate at VCM.
let before = 300n + 101.2n
let after = 300n + 123.8n
meas tran vcm_0 find v(vcm) at=$&before
foreach side p n
  meas tran b1_{$side}_0 find v(xcore.xdac.b1{$side}) at=$&before
  meas tran b2_{$side}_0 find v(xcore.xdac.b2{$side}) at=$&before
  meas tran t2_{$side}_0 find v(xcore.xdac.t2{$side}) at=$&before
  meas tran b_{$side} find v(xcore.xdac.b2{$side}) at=$&after
  meas tran b1_{$side} find v(xcore.xdac.b1{$side}) at=$&after
end
let b2_p_0 = b2_p_0 - (t2_p_0 - vcm_0)
let b2_n_0 = b2_n_0 - (t2_n_0 - vcm_0)
let share_p = (b_p - b1_p_0) / (b2_p_0 - b1_p_0)
let share_n = (b_n - b1_n_0) / (b2_n_0 - b1_n_0)
let alpha_p = 2 * share_p - 1
let alpha_n = 2 * share_n - 1
let alpha = (alpha_p + alpha_n) / 2
if abs(alpha_p) > 0.1 | abs(alpha_n) > 0.1
  echo "share ratio far from one half: alpha $&alpha_p (P) $&alpha_n (N)"
  quit 1
end

* first step, hi in A and lo in B, each from the end of cycle 2 to the end of cycle 3
let vout = v(outp) - v(outn)
meas tran out_a0 find vout at=401n
meas tran out_a1 find vout at=449.8n
meas tran out_b0 find vout at=751n
meas tran out_b1 find vout at=799.8n
let step_hi = out_a1 - out_a0
let step_lo = out_b1 - out_b0
if step_hi * step_lo >= 0
  echo "the two first steps do not have opposite signs: $&step_hi $&step_lo"
  quit 1
end
let first_step = (abs(step_hi) + abs(step_lo)) / 2
let input_gain = (out_b0 - out_a0) / ideal_step
if input_gain < 0.8 | input_gain > 1.2
  echo "B's sampled input reached the output with gain $&input_gain, so the transfer did not run as written"
  quit 1
end
let first_step_error = (first_step / (ideal_step * input_gain) - 1) * 100
let input_gain_pct = (input_gain - 1) * 100
if abs(first_step_error) > 20
  echo "first step $&first_step V is far from FS/4, so the sequence did not run as written"
  quit 1
end
let alpha_step = (abs(step_hi) - abs(step_lo)) / (abs(step_hi) + abs(step_lo)) * 100

* residue at the comparator input after sampling and transfer of the zero input in A
let residue_offset = out_a0 * 1e3

* The VG's own offset at the same instant is what every later transfer carries; the rest of
* the residue is charge that the sampler and the reset left once, a plain input offset.
let vg = v(xcore.gp) - v(xcore.gn)
let vg_a0 = 1e3
meas tran vg_a0 find vg at=401n
if vg_a0 eq 1e3
  echo "no VG difference after the input transfer"
  quit 1
end
let vg_offset = vg_a0 * 1e3

* b2 total capacitance from the reference charge of the precharge after A's dump
* The charge still held on Crefp is added back, so the window need not let it recover fully.
* b2 starts from VCM with its top plate at VCM, just before the precharge switch closes.
meas tran q_p integ i(vrefp) from=452.4n to=640n
meas tran q_n integ i(vrefn) from=452.4n to=640n
meas tran vrefp_0 find v(vrefp) at=452.4n
meas tran vrefp_1 find v(vrefp) at=640n
meas tran vrefn_0 find v(vrefn) at=452.4n
meas tran vrefn_1 find v(vrefn) at=640n
meas tran b2_p_2 find v(xcore.xdac.b2p) at=452.4n
meas tran b2_n_2 find v(xcore.xdac.b2n) at=452.4n
meas tran b2_p_3 find v(xcore.xdac.b2p) at=640n
meas tran b2_n_3 find v(xcore.xdac.b2n) at=640n
let charge_p = -q_p - c_ref * (vrefp_1 - vrefp_0)
let charge_n = -q_n - c_ref * (vrefn_1 - vrefn_0)
let ctot2_p = charge_p / (b2_p_3 - b2_p_2)
let ctot2_n = charge_n / (b2_n_3 - b2_n_2)
if ctot2_p <= 0 | ctot2_n <= 0
  echo "no precharge charge measured"
  quit 1
end
* b1 follows from the share ratio, so it also carries the share switch's channel charge and C1's own draw.
let ctot1_p = ctot2_p * (1 - alpha_p) / (1 + alpha_p)
let ctot1_n = ctot2_n * (1 - alpha_n) / (1 + alpha_n)
let cb1_p = (ctot1_p - c_drawn) * 1e15
let cb1_n = (ctot1_n - c_drawn) * 1e15
let cb2_p = (ctot2_p - c_drawn) * 1e15
let cb2_n = (ctot2_n - c_drawn) * 1e15

let alpha_p_pct = alpha_p * 100
let alpha_n_pct = alpha_n * 100
let alpha_pct = alpha * 100
let c_drawn_ff = c_drawn * 1e15
echo "share P: b1 $&b1_p_0 b2 $&b2_p_0 -> $&b_p (b1 $&b1_p)"
echo "share N: b1 $&b1_n_0 b2 $&b2_n_0 -> $&b_n (b1 $&b1_n)"
echo "first steps: hi $&step_hi V, lo $&step_lo V, ideal $&ideal_step V"
echo "alpha_p_pct = $&alpha_p_pct"
echo "alpha_n_pct = $&alpha_n_pct"
echo "alpha_pct = $&alpha_pct"
echo "alpha_step_pct = $&alpha_step"
echo "first_step_error_pct = $&first_step_error"
echo "input_gain_error_pct = $&input_gain_pct"
echo "residue_offset_mv = $&residue_offset"
echo "vg_offset_mv = $&vg_offset"
echo "cb1_p_ff = $&cb1_p"
echo "cb1_n_ff = $&cb1_n"
echo "cb2_p_ff = $&cb2_p"
echo "cb2_n_ff = $&cb2_n"
echo "c_drawn_ff = $&c_drawn_ff"
.endc
.end
