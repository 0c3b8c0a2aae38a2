* Areto clock entry, two-phase generator and switch drivers (kit standard cells)

* drive and complement from an inverted drive, inv_4 for a few tens of fF of switch gates
.subckt driver x_b y y_b vdd vss
xpos y x_b vdd vss sg13g2_inv_4
xmid y_n x_b vdd vss sg13g2_inv_1
xneg y_b y_n vdd vss sg13g2_inv_4
.ends

* RC delay stage
* An inverter drives a poly resistor into a MIM capacitor and a second inverter squares the ramp
* up. It replaces chains of kit delay cells, whose slow inner nodes cost time points at every
* clock edge. With 0.5 um rppd and a 6.3 um square cap_cmim (about 60 fF), 19 um (10 kOhm) gives
* 0.64 ns at tt, 0.50 ns at ff_hot and 0.94 ns at ss_cold.
.subckt rcdelay y a vdd vss length=19u
xin ramp_in a vdd vss sg13g2_inv_1
xr ramp_in ramp vss rppd w=0.5u l={length} b=0 m=1
xc ramp vss cap_cmim w=6.3u l=6.3u m=1
xout y ramp vdd vss sg13g2_inv_1
.ends

.subckt phases clk_in pd rst_n q q_b
+ rst1 trk1 xf1 stb1 c1r1 sha1 rst2 trk2 xf2 dmp2 dmx2 shb2 shr2
+ d_pre d_pre_b d_t2v d_t2v_b d_b2v d_b2v_b d_sh d_sh_b d_in d_in_b d_x d_x_b d_b1v d_b1v_b
+ s_trk s_trk_b s_trke s_trke_b s_xf s_xf_b s_xfe s_xfe_b
+ i_os i_os_b i_rst i_rst_b cm1 cm1_b cm2 cm2_b c_clk
+ seq_clk seq_rst pd_b vdd vss

* power-down and reset synchroniser, clock gate
* The flops are reset by PD or RST_N, so pd_sync rises at once and falls two CLK edges after
* the later release. RST_N goes through them as well, so that its release never lands on a
* sequencer clock edge. pd_b takes an inv_4 for the gates of every analog block, seq_rst a
* nand2_2 for the sequencer's reset tree.
xclk clk_raw clk_in vdd vss sg13g2_buf_1
xpdb pd_b pd vdd vss sg13g2_inv_4
xsyncrst sync_rst_b pd_b rst_n vdd vss sg13g2_and2_1
xone one vdd vss sg13g2_tiehi
xsync1 sync1 clk_raw one sync_rst_b vdd vss sg13g2_dfrbpq_1
xsync2 run pd_sync clk_raw sync1 sync_rst_b vdd vss sg13g2_dfrbp_1
xgate gclk clk_raw run vdd vss sg13g2_lgcp_1
xrst seq_rst run rst_n vdd vss sg13g2_nand2_2

* non-overlapping phases
* pd_sync holds phi2 low while the gated clock rests low in power-down.
xclkb gclk_b gclk vdd vss sg13g2_inv_1
xset1 p1_set gclk_b fb2 vdd vss sg13g2_nor2_1
xset2 p2_set gclk pd_sync fb1 vdd vss sg13g2_nor3_1
* Each phase net feeds about eight gates and a delay chain, hence buf_4.
xbuf1e p1e p1_set vdd vss sg13g2_buf_4
xbuf2e p2e p2_set vdd vss sg13g2_buf_4

* late phases, about 0.9 ns behind the early ones
xlate1 p1_d p1e vdd vss rcdelay length=26.6u
xbuf1 p1 p1_d vdd vss sg13g2_buf_4
xlate2 p2_d p2e vdd vss rcdelay length=26.6u
xbuf2 p2 p2_d vdd vss sg13g2_buf_4

* wide phases, rising with the early phase and falling with the late one
* The DAC's bottom-side switches close with the top-plate switches, so a share or dump has the
* whole phase to settle, and still open after them.
xwide1 p1w p1e p1 vdd vss sg13g2_or2_1
xwide2 p2w p2e p2 vdd vss sg13g2_or2_1

* non-overlap gap, from each late phase back to the other phase's set gate
* 24 kOhm keeps the gap above 1 ns at ff_hot (1.23 ns there, 1.16 ns after a wide phase).
xgap1 fb1 p1 vdd vss rcdelay length=46u
xgap2 fb2 p2 vdd vss rcdelay length=46u

* sequencer clock
* It follows the late phi1 through 0.4 ns, so every enable moves after the late phase it
* gates has fallen. The sequencer's clock tree and flops only add to that margin. The wide
* phases fall one or2 later than the late ones, which this margin has to cover as well; it is
* not measured on its own.
xseqd seq_d p1 vdd vss rcdelay length=9.4u
xseqb seq_clk seq_d vdd vss sg13g2_buf_2

* dac drives
* Switches on C2's top plate and on the VG close and open on the early phase, the bottom-side
* switches on the late one. The top plate is then isolated before a bottom switch opens, so the
* channel charge of the share and dump switches never reaches the integrator.
* q moves only in the phi1 of a strobe cycle, where SHA1 is low, so every term that reads
* q is steady while its phase is high.
xpre x_pre p1 rst1 p2 rst2 vdd vss sg13g2_a22oi_1
xpreo x_pre d_pre d_pre_b vdd vss driver

xt2v1 t2v_1 sha1 q rst1 vdd vss sg13g2_a21o_1
xt2v2 t2v_2 dmp2 q_b rst2 vdd vss sg13g2_a21o_1
xt2v x_t2v p1e t2v_1 p2e t2v_2 vdd vss sg13g2_a22oi_1
xt2vo x_t2v d_t2v d_t2v_b vdd vss driver

xb2v2 b2v_2 dmp2 dmx2 vdd vss sg13g2_or2_1
xb2v x_b2v p2w b2v_2 vdd vss sg13g2_nand2_1
xb2vo x_b2v d_b2v d_b2v_b vdd vss driver

xsh2 sh_2 shb2 shr2 vdd vss sg13g2_or2_1
xsh x_sh p1w sha1 p2w sh_2 vdd vss sg13g2_a22oi_1
xsho x_sh d_sh d_sh_b vdd vss driver

xin1 in_1 sha1 q_b vdd vss sg13g2_and2_1
xin2o in_or dmx2 shr2 vdd vss sg13g2_or2_1
xin2n in_2n in_or q_b shb2 q vdd vss sg13g2_a22oi_1
xin2 in_2 in_2n vdd vss sg13g2_inv_1
xin x_in p1e in_1 p2e in_2 vdd vss sg13g2_a22oi_1
xino x_in d_in d_in_b vdd vss driver

xx2o x_or dmp2 dmx2 shr2 vdd vss sg13g2_or3_1
xx2n x_2n x_or q shb2 q_b vdd vss sg13g2_a22oi_1
xx2 x_2 x_2n vdd vss sg13g2_inv_1
xx x_x p2e x_2 vdd vss sg13g2_nand2_1
xxo x_x d_x d_x_b vdd vss driver

xb1v1 b1v_1 c1r1 rst1 vdd vss sg13g2_or2_1
xb1v x_b1v p1e b1v_1 p2e rst2 vdd vss sg13g2_a22oi_1
xb1vo x_b1v d_b1v d_b1v_b vdd vss driver

* sampler drives
xtrk x_trk p1 trk1 p2 trk2 vdd vss sg13g2_a22oi_1
xtrko x_trk s_trk s_trk_b vdd vss driver
xtrke x_trke p1e trk1 p2e trk2 vdd vss sg13g2_a22oi_1
xtrkeo x_trke s_trke s_trke_b vdd vss driver
xxf x_xf p1e xf1 p2e xf2 vdd vss sg13g2_a22oi_1
xxfo x_xf s_xf s_xf_b vdd vss driver
xxfe x_xfe p1 xf1 p2 xf2 vdd vss sg13g2_a22oi_1
xxfeo x_xfe s_xfe s_xfe_b vdd vss driver

* integrator drives
xos x_os p1e rst1 p2e rst2 vdd vss sg13g2_a22oi_1
xoso x_os i_os i_os_b vdd vss driver
xir x_ir p1 rst1 p2 rst2 vdd vss sg13g2_a22oi_1
xiro x_ir i_rst i_rst_b vdd vss driver
xcm1 x_cm1 p1 vdd vss sg13g2_inv_1
xcm1o x_cm1 cm1 cm1_b vdd vss driver
xcm2 x_cm2 p2 vdd vss sg13g2_inv_1
xcm2o x_cm2 cm2 cm2_b vdd vss driver

* comparator clock
xstb x_stb p1 stb1 vdd vss sg13g2_nand2_1
xstbo c_clk x_stb vdd vss sg13g2_inv_4
.ends
