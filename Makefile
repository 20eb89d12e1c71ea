# ISORA build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := bias supervisor error_amp buffer boost clamp pass_device divider comparator level_shifter
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/core.spice build/netlist/core_drawn.spice
XSCHEM_HOME := $(CURDIR)/build/xschem-home
MAIN_BENCHES := regulation psr loop load_step startup iq

.PHONY: all netlists cosim layout rules plot plots records records-psr records-load-step records-trim typical test unit signoff clean

all: typical

netlists: $(NETLISTS)

# An empty HOME makes xschem exit without a netlist, hence its own HOME with .xschem.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# The core's schematic: its leaves and the hand-written level above them, with their wire loads
build/netlist/core.spice: build/netlist/error_amp.spice build/netlist/buffer.spice build/netlist/boost.spice build/netlist/clamp.spice spice/core.spice
	cat $^ > $@

# What the layout must match: the same without the wire loads, which LVS can't draw
build/netlist/core_drawn.spice: build/netlist/core.spice
	grep -vw cparasitic $< > $@

# The search logic for ngspice's d_cosim
cosim: build/cosim/trim_cosim.vvp

build/cosim/trim_cosim.vvp: benches/trim_cosim.sv rtl/trim_search.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# Model records too long for CI, written to doc/records/
RECORDS_CONFIG := signoff/isora.toml

records-psr: netlists layout
	tclsh model/records.tcl -config $(RECORDS_CONFIG) psr

records-load-step: netlists layout
	tclsh model/records.tcl -config $(RECORDS_CONFIG) load_step

records-trim: netlists layout
	tclsh model/records.tcl -config $(RECORDS_CONFIG) trim

records: netlists layout
	tclsh model/records.tcl -config $(RECORDS_CONFIG)

# Magic exits 0 on a Tcl error and waits for input without stdin, hence the redirect and the size test.
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	@test -s $@ || { tail -20 build/layout/core.log; echo "magic wrote no layout"; exit 1; }

rules: build/layout/core.gds
	python3 layout/kit_rules.py build/layout/core.gds core

plot: build/layout/core.gds
	klayout -zz -r layout/plot.py

# The datasheet's curves, from runs of the extracted core
plots: netlists cosim layout plot
	tclsh doc/plots.tcl

typical: netlists layout
	signoff sim signoff/isora.toml $(MAIN_BENCHES) --corner tt

unit:
	python3 -m pytest -q tests
	tclsh tests/loop_margin.test
	tclsh tests/trim_fsm.test
	tclsh tests/trim_flow.test
	tclsh tests/results.test
	tclsh tests/model.test

CONFIGS := signoff/core.toml signoff/isora.toml signoff/crossings.toml signoff/schematic.toml

# Every configuration runs, so one failure can't hide another's results
signoff: netlists cosim layout
	failed=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

test: netlists layout unit rules signoff
	cat signoff/pending

clean:
	rm -rf build
