Areto logic: sequencer in d_cosim with the clock entry, phases and switch drivers, one conversion
.include $ROOT/spice/phases.spice
.include sg13g2_stdcell.spice

* bench inputs through source impedances
* CLK rises at 10 ns + k 50 ns. PD is released between edges, so the first conversion's
* cycle k (k = 0..16) starts at edge 19 + k and VALID comes with edge 36 (1810 ns).
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
rclk clk_src clk_in 50
vrst rst_src 0 pwl(0 0 40n 0 40.1n {vdd})
rrst rst_src rst_n 50
vpd pd_src 0 pwl(0 {vdd} 85n {vdd} 85.1n 0)
rpd pd_src pd 50

* comparator stand-in, decisions 1 0 1 0 0 1 R=1 0 1 1 0 for code 666
* Each decision moves 10 ns into the phi1 of its strobe cycle.
vq q_src 0 pwl(0 0 1070n 0 1070.1n {vdd} 1170n {vdd} 1170.1n 0 1220n 0 1220.1n {vdd}
+ 1320n {vdd} 1320.1n 0 1470n 0 1470.1n {vdd} 1570n {vdd} 1570.1n 0 1620n 0 1620.1n {vdd}
+ 1770n {vdd} 1770.1n 0)
vqb qb_src 0 pwl(0 {vdd} 1070n {vdd} 1070.1n 0 1170n 0 1170.1n {vdd} 1220n {vdd} 1220.1n 0
+ 1320n 0 1320.1n {vdd} 1470n {vdd} 1470.1n 0 1570n 0 1570.1n {vdd} 1620n {vdd} 1620.1n 0
+ 1770n 0 1770.1n {vdd})
rq q_src q 1k
rqb qb_src q_b 1k

* sequencer
* The input vector is [clk rst q] and the output vector runs from RST1 to SHA1, RST2 to SHR2,
* DATA9 to DATA0 and VALID, because element 0 of a vector is the module port's highest bit.
* Bridges switch at mid-rail with no hysteresis, because a bridge with in_low below in_high
* hands Icarus 0-x-1 and it sees two clock edges.
abridge_in [seq_clk seq_rst q] [dclk drst dq] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

aseq [dclk drst dq]
+ [drst1 dtrk1 dxf1 dstb1 dc1r1 dsha1 drst2 dtrk2 dxf2 ddmp2 ddmx2 dshb2 dshr2
+  ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 dvalid] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1p

abridge_out
+ [drst1 dtrk1 dxf1 dstb1 dc1r1 dsha1 drst2 dtrk2 dxf2 ddmp2 ddmx2 dshb2 dshr2
+  ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 dvalid]
+ [rst1 trk1 xf1 stb1 c1r1 sha1 rst2 trk2 xf2 dmp2 dmx2 shb2 shr2
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* phases and drivers
* Pin order is clk_in pd rst_n q q_b, the 13 enables, the dac, sampler and integrator drives
* with their complements, c_clk, and last seq_clk seq_rst pd_b vdd vss.
xphases clk_in pd rst_n q q_b
+ rst1 trk1 xf1 stb1 c1r1 sha1 rst2 trk2 xf2 dmp2 dmx2 shb2 shr2
+ d_pre d_pre_b d_t2v d_t2v_b d_b2v d_b2v_b d_sh d_sh_b d_in d_in_b d_x d_x_b d_b1v d_b1v_b
+ s_trk s_trk_b s_trke s_trke_b s_xf s_xf_b s_xfe s_xfe_b
+ i_os i_os_b i_rst i_rst_b cm1 cm1_b cm2 cm2_b c_clk
+ seq_clk seq_rst pd_b vdd 0 phases

* switch gate loads, a few transmission gates per drive
cpre d_pre 0 40f
cpreb d_pre_b 0 40f
ct2v d_t2v 0 40f
ct2vb d_t2v_b 0 40f
cb2v d_b2v 0 40f
cb2vb d_b2v_b 0 40f
csh d_sh 0 40f
cshb d_sh_b 0 40f
cin d_in 0 40f
cinb d_in_b 0 40f
cx d_x 0 40f
cxb d_x_b 0 40f
cb1v d_b1v 0 40f
cb1vb d_b1v_b 0 40f
ctrk s_trk 0 40f
ctrkb s_trk_b 0 40f
ctrke s_trke 0 40f
ctrkeb s_trke_b 0 40f
cxf s_xf 0 40f
cxfb s_xf_b 0 40f
cxfe s_xfe 0 40f
cxfeb s_xfe_b 0 40f
cos i_os 0 40f
cosb i_os_b 0 40f
crst i_rst 0 40f
crstb i_rst_b 0 40f
ccm1 cm1 0 40f
ccm1b cm1_b 0 40f
ccm2 cm2 0 40f
ccm2b cm2_b 0 40f
cclk c_clk 0 100f

.control
set num_threads=1
save vdd clk_in seq_clk rst1 rst2 valid i_rst i_os s_trk s_trke s_xfe d_in d_t2v d_sh d_x c_clk
save data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
tran 100p 1860n

let half = 0.5 * v(vdd)[0]
let period = 50n
let edge0 = 10n

* code at VALID
meas tran valid_at when v(valid)=$&half rise=1
let sample = valid_at + 10n
meas tran data0_level find v(data0) at=$&sample
meas tran data1_level find v(data1) at=$&sample
meas tran data2_level find v(data2) at=$&sample
meas tran data3_level find v(data3) at=$&sample
meas tran data4_level find v(data4) at=$&sample
meas tran data5_level find v(data5) at=$&sample
meas tran data6_level find v(data6) at=$&sample
meas tran data7_level find v(data7) at=$&sample
meas tran data8_level find v(data8) at=$&sample
meas tran data9_level find v(data9) at=$&sample
let code = 0
let code = code + 1 * (data0_level gt half)
let code = code + 2 * (data1_level gt half)
let code = code + 4 * (data2_level gt half)
let code = code + 8 * (data3_level gt half)
let code = code + 16 * (data4_level gt half)
let code = code + 32 * (data5_level gt half)
let code = code + 64 * (data6_level gt half)
let code = code + 128 * (data7_level gt half)
let code = code + 256 * (data8_level gt half)
let code = code + 512 * (data9_level gt half)
echo "code = $&code"
let valid_us = valid_at * 1e6
echo "valid_us = $&valid_us"

* phi1 to phi2 and phi2 to phi1 gaps, reset cycle 18 and data-dependent cycle 9
let from = edge0 + 17 * period + 5n
meas tran late1_fall when v(i_rst)=$&half fall=1 from=$&from
meas tran early2_rise when v(i_os)=$&half rise=1 from=$&late1_fall
meas tran late2_fall when v(i_rst)=$&half fall=1 from=$&early2_rise
meas tran early1_rise when v(i_os)=$&half rise=1 from=$&late2_fall
let from = edge0 + 28 * period + 5n
meas tran in_fall when v(d_in)=$&half fall=1 from=$&from
meas tran t2v_rise when v(d_t2v)=$&half rise=1 from=$&in_fall
let gap12_ns = (early2_rise - late1_fall) * 1e9
let gap21_ns = (early1_rise - late2_fall) * 1e9
let gap_data_ns = (t2v_rise - in_fall) * 1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "gap_data_ns = $&gap_data_ns"

* early before late: sampling instant at the end of cycle 0, the VG switch ahead of the share in cycle 10
let from = edge0 + 19 * period + 30n
meas tran trke_fall when v(s_trke)=$&half fall=1 from=$&from
meas tran trk_fall when v(s_trk)=$&half fall=1 from=$&from
meas tran xf_rise when v(s_xf)=$&half rise=1 from=$&from
let from = edge0 + 29 * period + 30n
meas tran sh_fall when v(d_sh)=$&half fall=1 from=$&from
meas tran in_fall2 when v(d_in)=$&half fall=1 from=$&from
let sample_lead_ns = (trk_fall - trke_fall) * 1e9
let transfer_gap_ns = (xf_rise - trk_fall) * 1e9
let vg_lead_ns = (sh_fall - in_fall2) * 1e9
echo "sample_lead_ns = $&sample_lead_ns"
echo "transfer_gap_ns = $&transfer_gap_ns"
echo "vg_lead_ns = $&vg_lead_ns"

* enables move after the late phase they gate has fallen
let from = edge0 + 19 * period + 5n
meas tran rst1_late when v(i_rst)=$&half fall=1 from=$&from
meas tran rst1_move when v(rst1)=$&half fall=1 from=$&from
meas tran rst2_late when v(i_rst)=$&half fall=1 from=$&rst1_move
meas tran rst2_move when v(rst2)=$&half fall=1 from=$&from
let enable1_lag_ns = (rst1_move - rst1_late) * 1e9
let enable2_lag_ns = (rst2_move - rst2_late) * 1e9
echo "enable1_lag_ns = $&enable1_lag_ns"
echo "enable2_lag_ns = $&enable2_lag_ns"
.endc
.end
