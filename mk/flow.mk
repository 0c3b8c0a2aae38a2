# Sequencer through the stock OpenROAD flow

.PHONY: flow sequencer-spice test-flow

# The bench runs the flow, or only the corner reports, when they are older than their inputs.
flow:
	tclsh benches/flow.tcl

# routed netlist as kit cells, for the pd bench
sequencer-spice: build/flow/sequencer.spice

build/flow/sequencer.spice: rtl/sequencer.sv $(wildcard flow/*) scripts/netlist_spice.tcl
	tclsh benches/flow.tcl
	tclsh scripts/netlist_spice.tcl -name sequencer_block -o $@

test: test-flow

test-flow:
	tclsh tests/test_flow.tcl
