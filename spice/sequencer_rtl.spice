* areto sequencer as RTL: rtl/sequencer.sv in d_cosim between bridges
* The deck defines the model sequencer_cosim, because its compiled file is found from the
* project root.
.subckt sequencer_block seq_clk seq_rst q
+ rst1 trk1 xf1 stb1 c1r1 sha1 rst2 trk2 xf2 dmp2 dmx2 shb2 shr2
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd vss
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
.ends sequencer_block
