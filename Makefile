# mocwakeclock build

CONFIG := signoff/mocwakeclock.toml
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp

.PHONY: all netlist osc test test-python test-rtl signoff ci clean

all: netlist

# sequencer gate netlist for ngspice
netlist: build/rtl/sequencer.spice

build/rtl/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/gates_to_spice.py
	yosys -q -c scripts/synth_sequencer.tcl
	$(PYTHON) scripts/gates_to_spice.py build/rtl/sequencer_synth.json $@

# whole circuit at tt, printing its frequency
osc: netlist
	signoff sim $(CONFIG) osc --corner tt

test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/sequencer_tb.vvp rtl/sequencer.sv tests/seq/sequencer_tb.sv
	vvp -n build/rtl/sequencer_tb.vvp

# every configuration in signoff/
signoff: netlist
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

ci: netlist test signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
