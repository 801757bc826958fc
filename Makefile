LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS   := $(LIBRARY)/spice/sky130_fd_sc_hd.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sequencer test signoff check typical clean

all: sequencer

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv rtl/synth.tcl rtl/to_spice.py
	mkdir -p build/sequencer
	LIBERTY=$(LIBERTY) OUT=build/sequencer TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -c rtl/synth.tcl
	python3 rtl/to_spice.py build/sequencer/sequencer.json $(CELLS) $(LIBERTY) $@

test:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: all test signoff

typical: all
	signoff sim signoff/nespeak.toml channel --corner tt

clean:
	rm -rf build
