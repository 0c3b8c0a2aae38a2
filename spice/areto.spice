* areto: core, comparator, bias, clock entry and phases, sequencer
* The deck defines the model sequencer_cosim, the d_cosim instance of rtl/sequencer.sv,
* because its compiled file is found from the project root.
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

* sequencer
* Vector element 0 is the module port's highest bit. The bridges switch at mid-rail with no
* hysteresis, because a bridge with in_low below in_high hands Icarus 0-x-1 and it sees two
* clock edges. No converter timing rests on the 1 ps bridge delays, since every enable is
* gated by its phase.
abridge_in [seq_clk seq_rst q] [dclk drst dq] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aseq [dclk drst dq]
+ [drst1 dtrk1 dxf1 dstb1 dc1r1 dsha1 drst2 dtrk2 dxf2 ddmp2 ddmx2 dshb2 dshr2
+  ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 dvalid] sequencer_cosim
abridge_out
+ [drst1 dtrk1 dxf1 dstb1 dc1r1 dsha1 drst2 dtrk2 dxf2 ddmp2 ddmx2 dshb2 dshr2
+  ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 dvalid]
+ [rst1 trk1 xf1 stb1 c1r1 sha1 rst2 trk2 xf2 dmp2 dmx2 shb2 shr2
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends areto
