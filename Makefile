# ------------------------------------------------------------------------------
# Makefile  raiclk netlists, benches, loop run and tests
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt
BLOCK   ?= ring
# signoff gives every fault an equal share of its cores, so at 8 cores three
# faults get two each and run their corners in two rounds. Half as many again
# lets every corner of a fault start at once.
SIGNOFF_CORES ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))
XSCHEM  := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))

.PHONY: all netlist bench crossings model step loop lock500 loop-behavioural cosim lint test clean

all: netlist

# leaf netlists
netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells $< > build/cells/$*.log 2>&1 || { cat build/cells/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# one block bench at one corner
bench: netlist
	PYTHONPATH=. $(PYTHON) -m model.benchrun $(BLOCK) $(CORNER)

# one block bench at the crossings, one after another
# A crossing that fails does not stop the others, and the target exits non-zero at the end.
CROSSINGS ?= slow_cold fast_hot_low ss_low_passives ff_high_passives

crossings: netlist
	@status=0; for crossing in $(CROSSINGS); do \
	  mkdir -p build/bench/$(BLOCK); \
	  echo "== $(BLOCK) at $$crossing"; \
	  PYTHONPATH=. $(PYTHON) -m model.benchrun $(BLOCK) $$crossing 2>&1 | tee build/bench/$(BLOCK)/$$crossing.log; \
	  test $${PIPESTATUS[0]} -eq 0 || { echo "$(BLOCK) failed at $$crossing"; status=1; }; \
	done; exit $$status

# fitted loop model at one corner
model: netlist
	PYTHONPATH=. $(PYTHON) -m model.benchrun model_fit $(CORNER)

# model against the transistors on a phase step
step: netlist
	PYTHONPATH=. $(PYTHON) -m model.benchrun step $(CORNER)

# whole loop on transistors
loop: netlist
	PYTHONPATH=. $(PYTHON) -m model.benchrun loop $(CORNER)

# ten reference cycles in lock at 62.5 MHz
lock500: netlist
	PYTHONPATH=. $(PYTHON) -m model.benchrun lock500 $(CORNER)

# behavioural blocks in the same loop
loop-behavioural:
	PYTHONPATH=. $(PYTHON) -m model.loop_behavioural

# control logic on the plant at tt, ss and ff
cosim:
	PYTHONPATH=. $(PYTHON) -m sim.run -j $(or $(JOBS),2)

# logic lint
lint:
	verilator --lint-only -Wall --top-module raiclk_ctrl -f rtl/files.f

test: netlist
	PYTHONPATH=. $(PYTHON) -m pytest -q tests
	signoff run -j $(SIGNOFF_CORES) signoff/raiclk.toml

clean:
	rm -rf build
