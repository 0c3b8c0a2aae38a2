* areto: core, comparator, bias, clock entry and phases, sequencer
.subckt areto vdd vss vinp vinn vrefp vrefn vcm clk rst_n pd
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid

* sampler, DAC and integrator
xcore vinp vinn outp outn vcm vrefp vrefn ib_ota
+ s_trk s_trk_b s_trke s_trke_b s_xf s_xf_b s_xfe s_xfe_b
+ d_pre d_pre_b d_t2v d_t2v_b d_b2v d_b2v_b d_sh d_sh_b d_in d_in_b d_x d_x_b d_b1v d_b1v_b
+ i_os i_os_b i_rst i_rst_b cm1 cm1_b cm2 cm2_b pd pd_b vdd vss core

xcomparator outp outn c_clk q q_b vdd vss comparator

xbias ib_ota ib_spare pd pd_b vdd vss bias

* clock entry, phases and switch drivers
xphases clk pd rst_n q q_b
+ rst1 trk1 xf1 stb1 c1r1 sha1 rst2 trk2 xf2 dmp2 dmx2 shb2 shr2
+ d_pre d_pre_b d_t2v d_t2v_b d_b2v d_b2v_b d_sh d_sh_b d_in d_in_b d_x d_x_b d_b1v d_b1v_b
+ s_trk s_trk_b s_trke s_trke_b s_xf s_xf_b s_xfe s_xfe_b
+ i_os i_os_b i_rst i_rst_b cm1 cm1_b cm2 cm2_b c_clk
+ seq_clk seq_rst pd_b vdd vss phases

* sequencer, as RTL in d_cosim or as routed kit cells, whichever the deck includes
xsequencer seq_clk seq_rst q
+ rst1 trk1 xf1 stb1 c1r1 sha1 rst2 trk2 xf2 dmp2 dmx2 shb2 shr2
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd vss sequencer_block
.ends areto
