* clock entry with the first synchroniser flop left out

.subckt phases clk_in pd rst_n
+ gclk seq_rst pd_sync pd_b vdd vss
* synchroniser
xclk clk_raw clk_in vdd vss sg13g2_buf_1
xpdb pd_b pd vdd vss sg13g2_inv_4
xone one vdd vss sg13g2_tiehi
xsync2 run pd_sync clk_raw sync1 pd_b vdd vss
+ sg13g2_dfrbp_1
xgate gclk clk_raw run vdd vss sg13g2_lgcp_1
xrst seq_rst run rst_n vdd vss sg13g2_nand2_2
* outside the entry
xclkb gclk_b gclk vdd vss sg13g2_inv_1
.ends
