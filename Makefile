# mocwakeclock build

CONFIG := signoff/mocwakeclock.toml
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp

.PHONY: all setup netlist osc curve scan test test-python test-rtl signoff ci clean

all: netlist

# Python packages the measurement and tests import
setup: build/.setup

build/.setup:
	$(PYTHON) -m pip install -q --no-cache-dir numpy pytest
	mkdir -p build && touch $@

# sequencer gate netlist for ngspice
netlist: build/rtl/sequencer.spice

build/rtl/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/gates_to_spice.py
	yosys -q -c scripts/synth_sequencer.tcl
	$(PYTHON) scripts/gates_to_spice.py build/rtl/sequencer_synth.json $@

# whole circuit at tt, printing its frequency
osc: setup netlist
	signoff sim $(CONFIG) osc --corner tt

# publish the typical f(T) curve from a fresh typical ftemp run
# The sweep-only run leaves the curve's rows unmeasured, so its verdict is not
# used. publish fails on a log without the five temperatures.
curve: setup netlist
	MOCWAKECLOCK_SWEEP_ONLY=1 signoff sim $(CONFIG) ftemp --corner tt --samples 0; \
	  $(PYTHON) -m mocwakeclock.trim publish build/signoff/mocwakeclock.sim.ftemp/spec/ftemp/tt/command.log

# all 64 trim codes at tt through the trim bench, outside CI
scan: setup netlist
	MOCWAKECLOCK_SCAN=1 signoff sim $(CONFIG) trim --corner tt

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

# every configuration in signoff/
signoff: netlist
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

ci: setup netlist test signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
