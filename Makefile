# mocwakeclock build

CONFIG := signoff/mocwakeclock.toml
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp

.PHONY: all setup netlist layout layout-png osc curve scan crossings reference test test-python test-rtl signoff ci clean

all: netlist

# Python packages the measurement and tests import
setup: build/.setup

build/.setup:
	$(PYTHON) -m pip install -q --no-cache-dir numpy pytest
	mkdir -p build && touch $@

# sequencer gate netlist for ngspice, and its co-simulation image for d_cosim
netlist: build/rtl/sequencer.spice build/rtl/sequencer_cosim.vvp build/rtl/boundary_pattern.vvp

build/rtl/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/gates_to_spice.py
	yosys -q -c scripts/synth_sequencer.tcl
	$(PYTHON) scripts/gates_to_spice.py build/rtl/sequencer_synth.json $@

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv benches/cosim/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sequencer.sv benches/cosim/sequencer_cosim.sv

build/rtl/boundary_pattern.vvp: benches/cosim/boundary_pattern.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# mobcore GDS from the kit's Magic device generators
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= $(PYTHON)

layout: build/layout/mobcore.gds

build/layout/mobcore.gds: layout/mobcore.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mobcore.tcl < /dev/null
	test -s $@

# layout picture for the user guide, through KLayout's Python module
layout-png: build/layout/mobcore.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/mobcore-layout.png

# whole circuit at tt, printing its frequency
osc: setup netlist
	signoff sim $(CONFIG) osc --corner tt

# publish the typical f(T) curve from a fresh typical ftemp run
# The sweep-only run leaves the curve's rows unmeasured, so its verdict is not
# used. publish fails on a log without the five temperatures.
curve: setup netlist
	MOCWAKECLOCK_SWEEP_ONLY=1 signoff sim $(CONFIG) ftemp --corner tt --samples 0; \
	  $(PYTHON) -m mocwakeclock.trim publish build/signoff/mocwakeclock.sim.ftemp/spec/ftemp/tt/command.log

# all 64 trim codes at tt through the trim bench, outside CI, and the page made from its log
# The scan leaves the carry rows of the trim bench unmeasured, so its verdict is
# not used. The page generator fails on a log without the whole table.
SCAN_OUT := build/scan
SCAN_JOBS ?= 4

scan: setup netlist
	MOCWAKECLOCK_SCAN=1 MOCWAKECLOCK_SCAN_JOBS=$(SCAN_JOBS) signoff sim $(CONFIG) trim --corner tt --samples 0 -j 4 --out $(SCAN_OUT); \
	  $(PYTHON) scripts/scan_page.py $(SCAN_OUT)/spec/trim doc/trim-scan.rst

# block benches and the whole circuit at the crossings of the ranges, outside CI
# The page is written even when a run fails, and the failure is kept as the exit status.
crossings: setup netlist
	@status=0; $(PYTHON) scripts/crossings_run.py || status=1; \
	  $(PYTHON) scripts/crossings_table.py crossings/results.json doc/crossings.rst || status=1; \
	  exit $$status

# the reference at DC, outside CI
reference: setup netlist
	signoff run -j $(CORES) reference/reference.toml

test: setup test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

# The summary lines are checked as well as the exit status, so that a run
# cut short before its summary fails too.
test-rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/sequencer_tb.vvp rtl/sequencer.sv tests/seq/sequencer_tb.sv
	vvp -n build/rtl/sequencer_tb.vvp > build/rtl/sequencer_tb.log; status=$$?; \
	  cat build/rtl/sequencer_tb.log; \
	  grep -qx 'reset_unknowns = 0' build/rtl/sequencer_tb.log && \
	  grep -qx 'failures = 0' build/rtl/sequencer_tb.log && \
	  grep -Eq '^[1-9][0-9]* passed, 0 failed$$' build/rtl/sequencer_tb.log && test $$status -eq 0

# every configuration in signoff/, the small ones first, each on every core
CORES ?= $(shell nproc)
WHOLE_CONFIG = signoff/mocwakeclock.toml
CONFIGS = $(filter-out $(WHOLE_CONFIG) %.limits.toml,$(wildcard signoff/*.toml)) $(WHOLE_CONFIG)

signoff: netlist
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config on $(CORES) cores, log in build/signoff-$$name.log"; \
	  signoff run -j $(CORES) $$config > build/signoff-$$name.log 2>&1 || status=1; \
	  cat build/signoff-$$name.log; \
	done; exit $$status

ci: setup netlist test layout signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
