LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS   := $(LIBRARY)/spice/sky130_fd_sc_hd.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sequencer layout test signoff check typical clean

all: sequencer layout

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv rtl/synth.tcl rtl/to_spice.py
	mkdir -p build/sequencer
	LIBERTY=$(LIBERTY) OUT=build/sequencer TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -c rtl/synth.tcl
	python3 rtl/to_spice.py build/sequencer/sequencer.json $(CELLS) $(LIBERTY) $@

layout: build/layout/peak_core.gds

build/layout/peak_core.gds: layout/peak_core.py spice/peak_core.spice
	mkdir -p build/layout
	python3 layout/peak_core.py spice/peak_core.spice $@

doc/peak_core.png: build/layout/peak_core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@

test:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: all test signoff

typical: all
	signoff sim signoff/nespeak.toml channel --corner tt

clean:
	rm -rf build
