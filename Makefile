# kul-strobe-pll: the flow, in order.
#   make netlist   xschem schematics -> build/netlist/NAME.spice (one .subckt a block)
#   make lock      the typical-corner lock run (benches/lock.py), printing its figures (about 30 minutes)
#   make tuning    tuning curves of every band, both modes, at tt (docs/plots/tuning_tt.png), JOBS runs at once
#   make signoff   the sign-off: signoff run signoff/kul-strobe-pll.toml
#   make test      what CI runs: netlists, the sign-off, and the pending list
BLOCKS  := bias pfd cp lpf vco divbuf div16
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

.PHONY: all netlist lock tuning signoff test clean
all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist $< >build/netlist/$*.xschem.log 2>&1
	@test -s $@ || { cat build/netlist/$*.xschem.log; echo "no netlist for $*"; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

lock: netlist
	CORNER=tt $(PYTHON) benches/lock.py

tuning: netlist
	CORNER=tt $(PYTHON) benches/osc.py --tuning --jobs $(JOBS) --folder osc-tt-tuning

signoff: netlist
	signoff run signoff/kul-strobe-pll.toml

test: netlist
	bash tests/run.sh

clean:
	rm -rf build
