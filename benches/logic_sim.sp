Areto phases: clock entry, phase generator and switch drivers with the sequencer, non-overlap gaps
.include $ROOT/spice/phases.spice
.include sg13g2_stdcell.spice

* bench inputs through source impedances
* CLK rises at 10 ns + k 50 ns and PD is released at 5 ns, so the gated clock starts at 110 ns.
* The sequencer holds RST and TRK of both phases through its wait, so i_rst (late phases) and
* i_os (early phases) toggle every half cycle from 135 ns.
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
rclk clk_src clk_in 50
vrst rst_src 0 {vdd}
rrst rst_src rst_n 50
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpd pd_src pd 50

* comparator outputs at rest, q low
vq q_src 0 0
vqb qb_src 0 {vdd}
rq q_src q 1k
rqb qb_src q_b 1k

* sequencer
* The input vector is [clk rst q] and the output vector runs from RST1 to SHA1, RST2 to SHR2,
* DATA9 to DATA0 and VALID, because element 0 of a vector is the module port's highest bit.
* Bridges switch at mid-rail with no hysteresis, because a bridge with in_low below in_high
* hands Icarus 0-x-1 and it sees two clock edges.
abridge_in [seq_clk seq_rst q] [dclk drst dq] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ngspice lowercases the path in sim_args, so the compiled sequencer is loaded through a link
* in the run folder, made in the control section below.
aseq [dclk drst dq]
+ [drst1 dtrk1 dxf1 dstb1 dc1r1 dsha1 drst2 dtrk2 dxf2 ddmp2 ddmx2 dshb2 dshr2
+  ddata9 ddata8 ddata7 ddata6 ddata5 ddata4 ddata3 ddata2 ddata1 ddata0 dvalid] seq
.model seq d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=1p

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

* phase generator at rest in power-down
* Without these the operating point at ss_cold ends in NaN after gmin and source stepping. They
* only steer it to the state that PD forces.
.nodeset v(pd_b)=0 v(xphases.clk_raw)=0 v(xphases.sync1)=0 v(xphases.run)=0
+ v(xphases.pd_sync)={vdd} v(xphases.gclk)=0 v(xphases.gclk_b)={vdd} v(xphases.p1_set)=0
+ v(xphases.p2_set)=0 v(xphases.p1e)=0 v(xphases.p2e)=0 v(xphases.p1)=0 v(xphases.p2)=0
+ v(xphases.fb1)=0 v(xphases.fb2)=0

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
shell ln -sf "${ROOT}/build/rtl/sequencer.vvp" sequencer.vvp
shell test -r sequencer.vvp || kill ${PPID}

* The time step is left to the circuit's edges. Capping it at 10 ps moved the gaps by less than
* 1 ps at ff_hot and cost three times the CPU time.
save vdd i_rst i_os xphases.p1e xphases.p2e xphases.p1w xphases.p2w
tran 1n 190n

let half = 0.5 * v(vdd)[0]

* gaps after the phi2 half ending at 160 ns and the phi1 half ending at 185 ns
* Each half cycle starts where its early phase falls. Its late phase falls after that, and the
* other early phase rises after the early fall, so an overlap gives a negative gap rather than
* the gap of the next half cycle.
let gap12 = 1
let gap21 = 1
let gap_wide = 1
let phase1_end = 1
foreach from 155e-9 180e-9
  let early_fall = -1
  let late_fall = -1
  let early_rise = -1
  meas tran early_fall when v(i_os)=$&half fall=1 from=$from
  meas tran late_fall when v(i_rst)=$&half fall=1 from=$&early_fall
  meas tran early_rise when v(i_os)=$&half rise=1 from=$&early_fall
  if (early_fall eq -1) or (late_fall eq -1) or (early_rise eq -1)
    echo "phases: no phase edge after $from s, no figures"
    quit 1
  end
  if (early_fall - $from) gt 10n
    echo "phases: no early phase falling within 10 ns of $from s, no figures"
    quit 1
  end
  let phase1_end = 1 - phase1_end
  if phase1_end
    let gap12 = min(gap12, early_rise - late_fall)
  else
    let gap21 = min(gap21, early_rise - late_fall)
  end

  * The share and dump drives fall with the wide phase, one gate after the late phase.
  let wide_fall = -1
  let other_rise = -1
  if phase1_end
    meas tran wide_fall when v(xphases.p1w)=$&half fall=1 from=$&early_fall
    meas tran other_rise when v(xphases.p2e)=$&half rise=1 from=$&early_fall
  else
    meas tran wide_fall when v(xphases.p2w)=$&half fall=1 from=$&early_fall
    meas tran other_rise when v(xphases.p1e)=$&half rise=1 from=$&early_fall
  end
  if (wide_fall eq -1) or (other_rise eq -1)
    echo "phases: no wide phase edge after $from s, no figures"
    quit 1
  end
  let gap_wide = min(gap_wide, other_rise - wide_fall)
end

let gap12_ns = gap12 * 1e9
let gap21_ns = gap21 * 1e9
let gap_wide_ns = gap_wide * 1e9
let gap_ns = min(min(gap12, gap21), gap_wide) * 1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "gap_wide_ns = $&gap_wide_ns"
echo "gap_ns = $&gap_ns"
.endc
.end
