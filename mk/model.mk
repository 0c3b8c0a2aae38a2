# Real-number model of the core, its tests and the records too long for CI

MODEL_SOURCES := rtl/sequencer.sv model/areto_core.sv model/model_top.sv
# the block figures of the last sign-off run at tt
MODEL_PARAMS ?= build/signoff/areto/spec/model/tt/model.params

.PHONY: model model-records test-model

test: test-model

model: build/model/model.vvp

build/model/model.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

test-model:
	tclsh tests/test_model.tcl

# ramp linearity, spectrum and SNDR against alpha, written to build/model/records
model-records:
	@test -r $(MODEL_PARAMS) || { echo "no $(MODEL_PARAMS): run signoff first"; exit 1; }
	tclsh scripts/model.tcl records $(MODEL_PARAMS) -folder build/model/records
	python3 scripts/plot_records.py build/model/records doc
