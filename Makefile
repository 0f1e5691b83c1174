# kul-strobe-pll: the flow, in order. Every target builds the Python venv (build/venv, from requirements.txt)
# first and runs every script in it.
#   make netlist   xschem schematics -> build/netlist/NAME.spice (one .subckt a block)
#   make lock      the lock bench at tt as the sign-off runs it (divbuf extracted): a line as each of its runs starts
#                  and ends, then each row with its limit and verdict (the whole output in build/lock-tt/spec/lock/tt/command.log)
#   make agree-100 the agree bench with a 100 ps reference step at CORNER (tt unless given), recorded with its
#                  printed output in doc/runs/agree-100ps-CORNER.txt, a missed row too
#   make layout    divbuf's layout: layout/divbuf.tcl run by Magic -> build/layout/divbuf.gds, and its
#                  extraction for simulation (layout/extract.tcl) -> build/layout/divbuf_pex.spice
#   make layout-plot  doc/plots/layout_divbuf.png from that GDS (KLayout's Python module: PYTHON_EXE)
#   make tuning    tuning curves of every band, both modes, at tt (doc/plots/tuning_tt.png), JOBS runs at once
#   make flow      the logic's flow bench (pll_ctrl through OpenROAD-flow-scripts, Magic and Netgen, flow/run.sh) as the
#                  sign-off runs it, in build/signoff/flow, then doc/plots/layout_pll_ctrl.png from its GDS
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

.PHONY: all venv netlist layout layout-plot lock agree-100 flow tuning signoff test clean
all: netlist layout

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

layout: build/layout/divbuf.gds build/layout/divbuf_pex.spice

# Magic in batch mode, in build/layout: the script draws with the kit's device generators and writes the GDS;
# a Tcl error, or no GDS at the end, fails the target.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build/layout/divbuf.gds: layout/divbuf.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/divbuf.tcl \
	  </dev/null >divbuf.magic.log 2>&1 || { tail -n 30 divbuf.magic.log; exit 1; }
	@! grep -E '^(Error|Tcl error)|invalid command name|can.t read' build/layout/divbuf.magic.log || \
	  { echo "Magic reported an error drawing divbuf"; exit 1; }
	@test -s $@ || { tail -n 30 build/layout/divbuf.magic.log; echo "no GDS for divbuf"; exit 1; }

# its extraction for simulation (capacitance; layout/extract.tcl, also in build/layout), with each device's
# fingers merged into one instance (layout/pex_merge.py)
build/layout/divbuf_pex.spice: build/layout/divbuf.gds layout/extract.tcl layout/pex_merge.py
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl \
	  </dev/null >divbuf.extract.log 2>&1 || { tail -n 30 divbuf.extract.log; exit 1; }
	@! grep -E '^(Error|Tcl error)|invalid command name|can.t read' build/layout/divbuf.extract.log || \
	  { echo "Magic reported an error extracting divbuf"; exit 1; }
	@test -s build/layout/divbuf_flat.spice || { tail -n 30 build/layout/divbuf.extract.log; echo "no extraction of divbuf"; exit 1; }
	python3 layout/pex_merge.py build/layout/divbuf_flat.spice $@

PYTHON_EXE ?= python3
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py

# signoff keeps the bench's output in its command.log: its progress lines are shown from there as they come
lock: venv netlist layout
	@rm -rf build/lock-tt
	signoff sim signoff/kul-strobe-pll.toml lock --corner tt -j 2 --out build/lock-tt & pid=$$!; \
	  log=build/lock-tt/spec/lock/tt/command.log; \
	  while kill -0 $$pid 2>/dev/null && [ ! -f $$log ]; do sleep 1; done; \
	  if [ -f $$log ]; then tail -n +1 -f --pid=$$pid $$log | grep --line-buffered -E '^(lock \[|# loop: )'; fi; \
	  wait $$pid

# the record is written whatever the verdict; the bench's exit status is kept
agree-100: venv netlist layout
	@mkdir -p build
	{ AGREE_STEP_PS=100 signoff sim signoff/kul-strobe-pll.toml agree --corner $(or $(CORNER),tt) -j 3 \
	  --out build/agree-100-$(or $(CORNER),tt) 2>&1; echo $$? >build/agree-100-$(or $(CORNER),tt).status; } | \
	  tee build/agree-100-$(or $(CORNER),tt).log
	{ echo "make agree-100 CORNER=$(or $(CORNER),tt)   # AGREE_STEP_PS=100 signoff sim signoff/kul-strobe-pll.toml agree --corner $(or $(CORNER),tt) -j 3 --out build/agree-100-$(or $(CORNER),tt)"; \
	  sed 's|$(CURDIR)/||g' build/agree-100-$(or $(CORNER),tt).log; echo "# ---- the bench's printed output"; \
	  sed 's|$(CURDIR)/||g' build/agree-100-$(or $(CORNER),tt)/spec/agree/$(or $(CORNER),tt)/command.log; } \
	  >doc/runs/agree-100ps-$(or $(CORNER),tt).txt
	@exit $$(cat build/agree-100-$(or $(CORNER),tt).status)

# the picture is drawn even when a row is missed; the bench's exit status is kept
flow: venv
	signoff sim signoff/kul-strobe-pll.toml flow --corner tt -j 2 --out build/signoff/flow; status=$$?; \
	  $(PYTHON_EXE) layout/plot_pll_ctrl.py && exit $$status

tuning: venv netlist
	CORNER=tt $(PYTHON) benches/osc.py --tuning --jobs $(JOBS) --folder osc-tt-tuning

signoff: venv netlist layout
	signoff run signoff/kul-strobe-pll.toml

test: venv netlist layout
	bash tests/run.sh

clean:
	rm -rf build
