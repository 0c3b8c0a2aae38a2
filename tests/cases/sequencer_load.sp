* areto sequencer load: d_cosim through the run folder's link, reset then the wait's enables
vclk clk 0 pulse(0 1.2 10n 100p 100p 24.9n 50n)
vrst rst 0 pwl(0 1.2 40n 1.2 40.1n 0)
vq q 0 0
abridge_in [clk rst q] [dclk drst dq] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
aseq [dclk drst dq]
+ [drst1 dtrk1 dxf1 dstb1 dc1r1 dsha1 drst2 dtrk2 dxf2 ddmp2 ddmx2 dshb2 dshr2
+  ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 dvalid] sequencer_cosim
abridge_out [drst1 drst2] [rst1 rst2] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p
rl1 rst1 0 1meg
rl2 rst2 0 1meg
.include $ROOT/benches/sequencer.inc
.control
set num_threads=1
tran 1n 300n
let rst1_level = -1
let rst2_level = -1
meas tran rst1_level find v(rst1) at=250n
meas tran rst2_level find v(rst2) at=250n
echo "rst1_level = $&rst1_level"
echo "rst2_level = $&rst2_level"
.endc
.end
