# ==============================================================================
# Makefile : ARLINQ netlists, logic, tests and sign-off
# ==============================================================================

SHELL   := /bin/bash
PYTHON  ?= .venv/bin/python
XSCHEM  := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS   := dco coil div2 phase_buf counter dtc tdc bias sampler_load
BUILT   := $(CELLS:%=build/cells/%.spice)
DEVICES := step_pacer clock_pacer
OSDI    := $(DEVICES:%=build/osdi/%.osdi)

.PHONY: all netlists devices venv test loop sweeps clean

all: netlists devices logic-cosim build/logic/arlinq_loop_tb.vvp

include rtl/Makefile.inc

# ------------------------------------------------------------------------------
# Cell netlists
# ------------------------------------------------------------------------------

netlists: $(BUILT)

build/cells/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschemrc
	@mkdir -p $(HOME)/.xschem build/cells
	$(XSCHEM) -o build/cells $<
	@grep -q '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: a sub-cell is missing"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Bench devices
# ------------------------------------------------------------------------------

devices: $(OSDI)

build/osdi/%.osdi: benches/%.va
	@mkdir -p build/osdi
	openvaf -o $@ $<

# ------------------------------------------------------------------------------
# Python environment and tests
# ------------------------------------------------------------------------------

venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

test: venv logic-sim
	$(PYTHON) -m pytest -q tests

CORNER ?= tt

# ------------------------------------------------------------------------------
# Loop runs on transistors
# ------------------------------------------------------------------------------

# Both runs print a line a reference cycle as they go, which signoff sim
# would hold back until each ends.
loop: all venv
	$(PYTHON) -m arlinq.settle $(CORNER)
	$(PYTHON) -m arlinq.cycles $(CORNER)

# ------------------------------------------------------------------------------
# Full block sweeps (outside CI), each against the short characterisation
# ------------------------------------------------------------------------------

sweeps: all venv
	$(PYTHON) -m arlinq.sweeps $(CORNER) $(if $(BLOCK),--block $(BLOCK))

clean:
	rm -rf build run
