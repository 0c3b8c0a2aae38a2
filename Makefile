# Areto build and test
override PDK := ihp-sg13g2
export PDK
export PDK_ROOT ?= /opt/pdk

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_SCRIPTS := layout/common.tcl layout/pex.tcl layout/pex_nets.tcl
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out $(LAYOUT_SCRIPTS),$(wildcard layout/*.tcl)))
PEXES    := $(LAYOUTS:build/layout/%.gds=build/pex/%.spice)

.PHONY: all netlist rtl layout pex layout-png test plot crossings datasheet clean
.DELETE_ON_ERROR:

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# eight-input conversion at typical, printed as a table
all: netlist rtl pex
	signoff sim signoff/areto.toml codes --corner tt
	@sed -n '/^vin (V)/,/^code_error_lsb/p;/^model_diff_lsb/p' build/signoff/areto.sim.codes/spec/codes/tt/command.log

test: netlist rtl layout pex build/flow/sequencer.spice
	tclsh tests/test_conversion.tcl
	tclsh tests/test_offset.tcl
	tclsh tests/test_benches.tcl
	tclsh tests/test_capitals.tcl
	tclsh tests/test_logic.tcl
	tclsh tests/test_datasheet.tcl
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# Magic exits 0 on a script error and can leave an old GDS, so the GDS is removed first and
# checked after.
build/layout/%.gds: layout/%.tcl layout/common.tcl layout/ota_extblock.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "$< wrote no $@"; exit 1; }

pex: $(PEXES)

# Each drawn cell with its capacitances and its parallel fingers merged, for the benches
# (extracted in signoff/*.toml). Magic and netgen also exit 0 on a script error, so the
# netlists are removed first and checked after.
build/pex/%.spice: build/layout/%.gds build/netlist/%.spice layout/pex.tcl layout/pex_nets.tcl
	@mkdir -p build/pex
	@rm -f $@ build/pex/$*/$*.spice
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/pex.tcl </dev/null
	@test -s build/pex/$*/$*.spice || { echo "layout/pex.tcl wrote no build/pex/$*/$*.spice"; exit 1; }
	CELL=$* netgen -batch source layout/pex_nets.tcl
	@test -s $@ || { echo "layout/pex_nets.tcl wrote no $@"; exit 1; }

# each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.rst)
crossings: netlist rtl layout pex
	tclsh scripts/crossings.tcl

# doc/datasheet_tables.rst and build/results.md from the values.csv of the last sign-off run;
# RUN names that run in the generated file's first line
datasheet:
	tclsh scripts/datasheet.tcl doc/datasheet_tables.rst "$(RUN)" \
	  $(foreach config,$(CONFIGS),$(config) build/signoff/$(notdir $(basename $(config)))/spec/values.csv)
	tclsh scripts/datasheet.tcl -markdown build/results.md signoff/areto.toml build/signoff/areto/spec/values.csv

# doc/*_layout.png from the GDS
layout-png: layout
	for cell in $(notdir $(basename $(LAYOUTS))); do \
	  klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; done

# doc/conversion.png from one conversion at typical; needs the run that `make` leaves
plot:
	tclsh scripts/waveform.tcl -0.040527
	python3 scripts/plot_conversion.py build/waveform/conversion.raw doc/conversion.png

# xschem exits 1 without a netlist when HOME has no .xschem folder, and can cut a
# netlist short when many start in one second, so the last line is checked.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --netlist_path build/netlist -o build/netlist $<
	@tail -n 1 $@ | grep -qx '.ends' || { echo "netlist of $< is cut short"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $< has missing symbols"; rm -f $@; exit 1; }

include mk/logic.mk
include mk/model.mk
include mk/flow.mk

clean:
	rm -rf build
