LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS   := $(LIBRARY)/spice/sky130_fd_sc_hd.spice
MODELS  := $(LIBRARY)/verilog
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sequencer layout model test signoff check typical crossings mismatch flow plots clean

all: sequencer layout model

sequencer: build/sequencer/sequencer.spice build/sequencer/sequencer_cosim.so

build/sequencer/sequencer.spice: rtl/sequencer.sv rtl/synth.tcl rtl/to_spice.py
	mkdir -p build/sequencer
	LIBERTY=$(LIBERTY) OUT=build/sequencer TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -c rtl/synth.tcl
	python3 rtl/to_spice.py build/sequencer/sequencer.json $(CELLS) $(LIBERTY) $@

build/sequencer/sequencer.v: build/sequencer/sequencer.spice

# the RTL as a Verilator library for d_cosim, with the kit's clock gate model
# Icarus in d_cosim was dropped because its shim hung in one run in a few hundred (kit and simulator hazards).
build/sequencer/sequencer_cosim.so: rtl/sequencer_cosim.v rtl/sequencer.sv
	rm -rf build/sequencer/verilator && mkdir -p build/sequencer/verilator
	cd build/sequencer/verilator && ngspice -- vlnggen -DFUNCTIONAL -DUNIT_DELAY= -Wno-fatal --top-module sequencer_cosim \
	    $(abspath rtl/sequencer_cosim.v) $(abspath rtl/sequencer.sv) $(MODELS)/primitives.v $(MODELS)/sky130_fd_sc_hd.v \
	    < /dev/null > vlnggen.log 2>&1
	test -f build/sequencer/verilator/sequencer_cosim.so || { tail -20 build/sequencer/verilator/vlnggen.log; exit 1; }
	cp build/sequencer/verilator/sequencer_cosim.so $@

model: build/model/nespeak.osdi

build/model/nespeak.osdi: model/nespeak.va
	mkdir -p build/model
	openvaf $< -o $@

layout: build/layout/peak_core.gds

build/layout/peak_core.gds: layout/peak_core.py spice/peak_core.spice
	mkdir -p build/layout
	python3 layout/peak_core.py spice/peak_core.spice $@

doc/peak_core.png: build/layout/peak_core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@

# the datasheet's curves, from the run folder that `make check` leaves
RUN ?= build/signoff/nespeak

plots: doc/peak_core.png
	python3 doc/plots.py $(RUN) doc

test:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: all test signoff

typical: all
	signoff sim signoff/nespeak.toml channel --corner tt

# each block's shortest bench at the crossings of the supply, temperature and passive ranges
CROSSINGS := ss_cold_high_vdd,ff_hot_low_vdd,ss_cold_rc_low,ff_hot_rc_high
CROSSING_BENCHES := gain stability startup peak threshold trigger channel pileup

crossings: all
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings/$$bench \
	        > build/crossings/$$bench.log 2>&1 || status=1; \
	    cat build/crossings/$$bench.log; \
	done; exit $$status

# held_peak on 200 mismatch samples at ff_hot, outside CI
JOBS ?= 2

mismatch: all
	@mkdir -p build/mismatch
	signoff sim benches/mismatch.toml peak --corner ff_hot -j $(JOBS) --out build/mismatch/peak

# the sequencer through the kit's OpenROAD flow, in build/flow
flow:
	python3 flow/run.py

clean:
	rm -rf build
