* areto fixture: supply, references, clock and inputs, each through a source impedance
* Every source sits at its value from time zero. PD is high at first, so the synchroniser and
* the sequencer start in reset and the bias starts inside the sequencer's wait.
* A deck sets vin1 to vin4 (conversion k samples vink), pd_release, pd_stop, pd_restart,
* clock_pulses and clock_restart.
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

* differential input around VCM
* CLK rises at 10 ns + k 50 ns and PD falls between edges 1 and 2, so conversion j (from 0)
* samples at edge 20 + 20 j and its VALID comes with edge 36 + 20 j. Each input steps 200 ns
* after the previous sampling instant, while Cs tracks.
Vinp vinp_source 0 pwl(0 {vcm + vin1/2} 1.21u {vcm + vin1/2} 1.211u {vcm + vin2/2}
+ 2.21u {vcm + vin2/2} 2.211u {vcm + vin3/2} 3.21u {vcm + vin3/2} 3.211u {vcm + vin4/2})
Rinp vinp_source vinp 50
Vinn vinn_source 0 pwl(0 {vcm - vin1/2} 1.21u {vcm - vin1/2} 1.211u {vcm - vin2/2}
+ 2.21u {vcm - vin2/2} 2.211u {vcm - vin3/2} 3.21u {vcm - vin3/2} 3.211u {vcm - vin4/2})
Rinn vinn_source vinn 50

* power-down: high until pd_release, high again from pd_stop to pd_restart
Vpd pd_source 0 pwl(0 {vdd} {pd_release} {vdd} {pd_release + 0.2n} 0 {pd_stop} 0
+ {pd_stop + 0.2n} {vdd} {pd_restart} {vdd} {pd_restart + 0.2n} 0)
Rpd pd_source pd 50
Vreset reset_source 0 {vdd}
Rreset reset_source rst_n 50

* 20 MHz clock, clock_pulses periods from 10 ns, then low until clock_restart
Vclk clk_first 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n {clock_pulses})
Vclk_again clk_source clk_first pulse(0 {vdd} {clock_restart} 100p 100p 24.9n 50n)
Rclk clk_source clk 50

xdut vdd 0 vinp vinn vrefp vrefn vcm clk rst_n pd
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid areto

* output loads
Cvalid valid 0 10f
Cdata9 data9 0 10f
Cdata8 data8 0 10f
Cdata7 data7 0 10f
Cdata6 data6 0 10f
Cdata5 data5 0 10f
Cdata4 data4 0 10f
Cdata3 data3 0 10f
Cdata2 data2 0 10f
Cdata1 data1 0 10f
Cdata0 data0 0 10f

* simulator settings of every whole-converter deck
* With trtol 7 ngspice stepped through the comparator's regeneration in 300 ps steps and decided
* residues of several mV wrongly at ss_cold. trtol 2 kept every decision right at reltol 1e-3.
* rshunt gives every node 10 GOhm to ground, which moves the VG by about 0.01 LSB in a conversion
* and adds well under 0.1 uA of supply current. Without it a codes deck stopped with 'timestep too
* small' at ss_cold. A codes deck at tt also stopped so at reltol 1e-3 with 2 ns TMAX, so the codes
* decks keep a 1 ns TMAX.
.options method=gear reltol=1e-3 klu rshunt=1e10
.control
set num_threads=1
set xtrtol=2
.endc

* initial state
* With every switch open in power-down, ngspice finds no operating point: a node held only by
* off switches and tied to another such node through a MIM capacitor (whose model has a 55 mOhm
* series resistor) stops Newton, gmin and source stepping alike. Decks therefore run tran with
* uic from this state, and the 85 ns in power-down settle every node before the clock starts.
.ic v(vdd)={vdd} v(vrefp)={vrefp} v(vrefn)={vrefn} v(vcm)={vcm}
+ v(vinp)={vcm + vin1/2} v(vinn)={vcm - vin1/2} v(clk)=0 v(pd)={vdd} v(rst_n)={vdd}
+ v(xdut.xcore.gp)={vcm} v(xdut.xcore.gn)={vcm} v(xdut.outp)={vcm} v(xdut.outn)={vcm}
+ v(xdut.xcore.xintegrator.vcmfb)={vcm} v(xdut.q)=0 v(xdut.q_b)={vdd}

.include $ROOT/benches/sequencer.inc
