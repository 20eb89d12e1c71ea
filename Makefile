# ISORA build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias error_amp buffer boost pass_device divider
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home
MAIN_BENCHES := regulation psr loop load_step startup iq

.PHONY: all netlists typical test unit signoff clean

all: typical

netlists: $(NETLISTS)

# An empty HOME makes xschem exit without a netlist, hence its own HOME with .xschem.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

typical: netlists
	signoff sim signoff/isora.toml $(MAIN_BENCHES) --corner tt

unit:
	python3 -m pytest -q tests
	tclsh tests/loop_margin.test

# isora_benches.toml is shared by both and is no configuration of its own
CONFIGS := signoff/isora.toml signoff/crossings.toml

# Every configuration runs, so one failure can't hide another's results
signoff: netlists
	failed=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

test: netlists unit signoff
	cat signoff/pending

clean:
	rm -rf build
