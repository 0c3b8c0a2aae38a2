# Sequencer timing for the flow and the corner reports

current_design sequencer_top

# clock
# clk is seq_clk, which follows the late phi1 by about 0.4 ns and a buf_2. CLK high is phi1
# and CLK low is phi2.
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set phase1 [get_ports {rst1 trk1 xf1 stb1 c1r1 sha1}]
set phase2 [get_ports {rst2 trk2 xf2 dmp2 dmx2 shb2 shr2}]
set code [get_ports {data[*] valid}]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_nand2_2 -pin Y [get_ports rst]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports q]
set_load 0.02 [all_outputs]

# comparator decision
# q settles within 5 ns of the strobe, which comes just before the rising edge, and is taken
# on the falling edge.
set_input_delay -clock clk -max 5.0 [get_ports q]
set_input_delay -clock clk -min 0.0 [get_ports q]

# reset
# The release comes from the power-down and reset synchroniser on a raw clock edge while the
# gated clock is still held low, so the first sequencer edge is a cycle away. We time it as
# if it moved 5 ns after a rising edge.
set_input_delay -clock clk 5.0 [get_ports rst]

# phi1 enables
# They leave their flops on the falling edge, after the late phi1 they gate has fallen, and
# must be steady again before the early phi1 rises. The early phi1 leads the next rising edge
# by the late-phase delay, the 0.4 ns stage and two buffers, roughly 2 ns at ss_cold, so we
# ask for 5 ns. Hold is checked against the falling edge.
set_output_delay -clock clk -max 5.0 $phase1
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $phase1

# phi2 enables
# The same a half cycle later. The early phi2 rises a non-overlap gap after the late phi1
# falls, which is after the falling edge, so 5 ns before that edge leaves margin.
set_output_delay -clock clk -clock_fall -max 5.0 $phase2
set_output_delay -clock clk -min 0.0 -add_delay $phase2

# code and valid
set_output_delay -clock clk -max 5.0 $code
set_output_delay -clock clk -min 0.0 $code
