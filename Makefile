# kul-strobe-pll: the flow, in order. Every target builds the Python venv (build/venv, from requirements.txt)
# first and runs every script in it.
#   make netlist   xschem schematics -> build/netlist/NAME.spice (one .subckt a block)
#   make lock      the typical-corner lock run (benches/lock.py), printing its progress and figures
#   make tuning    tuning curves of every band, both modes, at tt (doc/plots/tuning_tt.png), JOBS runs at once
#   make signoff   the sign-off: signoff run signoff/kul-strobe-pll.toml
#   make test      what CI runs: ports, the logic's and the model's own tests, the sign-off, the pending list
export PDK_ROOT ?= /opt/pdk
BLOCKS  := bias pfd cp lpf vco divbuf div16
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
VENV    := build/venv
PYTHON  := $(CURDIR)/$(VENV)/bin/python
JOBS    ?= $(shell nproc)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlist lock tuning signoff test clean
all: netlist

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist $< >build/netlist/$*.xschem.log 2>&1
	@test -s $@ || { cat build/netlist/$*.xschem.log; echo "no netlist for $*"; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

lock: venv netlist
	CORNER=tt $(PYTHON) benches/lock.py

tuning: venv netlist
	CORNER=tt $(PYTHON) benches/osc.py --tuning --jobs $(JOBS) --folder osc-tt-tuning

signoff: venv netlist
	signoff run signoff/kul-strobe-pll.toml

test: venv netlist
	bash tests/run.sh

clean:
	rm -rf build
