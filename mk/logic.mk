# Sequencer RTL and its Icarus bench

.PHONY: test-logic

rtl: build/rtl/sequencer.vvp

test: test-logic

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/sequencer_tb.vvp: tests/sequencer_tb.sv rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

test-logic: build/rtl/sequencer_tb.vvp
	vvp -n $<
