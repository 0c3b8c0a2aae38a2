* areto fixture: bench supply, references, clock and input, each through a source impedance
* Every source ramps up from zero in 50 ns, so the operating point at time zero is all zero and
* the bias, the OTA and the logic start up as on the bench.
Vsupply vdd_source 0 pwl(0 0 50n {vdd})
Rsupply vdd_source vdd 0.5
Csupply vdd 0 100n

Vrefp vrefp_source 0 pwl(0 0 50n {vrefp})
Rrefp vrefp_source vrefp 20
Crefp vrefp 0 1n
Vrefn vrefn_source 0 pwl(0 0 50n {vrefn})
Rrefn vrefn_source vrefn 20
Crefn vrefn 0 1n
Vcm vcm_source 0 pwl(0 0 50n {vcm})
Rcm vcm_source vcm 20
Ccm vcm 0 1n

* differential input around VCM
Vinp vinp_source 0 pwl(0 0 50n {vcm + vin_diff/2})
Rinp vinp_source vinp 50
Vinn vinn_source 0 pwl(0 0 50n {vcm - vin_diff/2})
Rinn vinn_source vinn 50

* 20 MHz clock, first rising edge at 75 ns
* The deck drives clk_run: high lets the clock through, low stops it low.
Vclk clk_pulse 0 pulse(0 {vdd} 75n 100p 100p 24.9n 50n)
Sclk clk_pulse clk_source clk_run 0 clock_stop
.model clock_stop sw vt=0.5 vh=0.1 ron=1 roff=1e9
Rstop clk_source 0 10k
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
