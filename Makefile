# =============================================================================
# Makefile        Melquad netlists, benches, tests and CI
# =============================================================================

CELLS    := ccii rcbank loss_gm rectifier agc_ota bias cm_rail buffer zservo squarer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/melquad.toml
CORE     := signoff/melquad_core.toml
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BENCH    ?= osc_4m
CORNER   ?= tt
PYTHON   ?= python3
JOBS     ?= $(shell nproc)
CROSSING := ff_lowsupply,ss_cold_low_rc,ff_high_rc,ss_hot,fs_hot_low_rc,sf_cold_high_rc
MODEL    ?= build/signoff/model_tt/spec/model/tt/parameters.json
RUN      ?= build/signoff/melquad
CROSSINGS ?= build/signoff/crossings
MISMATCH ?= build/signoff/mismatch200
VENV     := build/venv
PLOT_PIP := numpy==2.4.6 matplotlib==3.11.2
BENCHES  := osc_1m osc_4m range_switch ccii_port ccii_ring ccii_loop cm_rail_loop bias_start zservo_port squarer

.PHONY: all schematics netlists layout picture plots bench tests logic-bench logic-flow signoff signoff-core check ci crossings mismatch200 schematic sensitivities clean

all: netlists

# -----------------------------------------------------------------------------
# Schematics and netlists
# -----------------------------------------------------------------------------

schematics: $(CELLS:%=cells/%.sch)

cells/%.sch: cells/src/%.cir cells/gen_sch.py
	$(PYTHON) cells/gen_sch.py $*

netlists: $(CELLS:%=build/%.spice) build/melquad_core.spice build/sequencer.vvp

build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	cd build && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build ../cells/$*.sch
	@test -s $@

build/melquad_core.spice: build/ccii.spice build/rcbank.spice spice/melquad_core.spice
	cat $^ > $@

# The whole-circuit benches run the sequencer's RTL through d_cosim.
build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s sequencer -o $@ $<

# -----------------------------------------------------------------------------
# Core layout
# -----------------------------------------------------------------------------

# The generated device cells are removed first, because Magic would reuse a
# stale cell of the same name.
layout: build/melquad_core.mag

build/melquad_core.mag: layout/melquad_core.tcl
	@mkdir -p build
	rm -f build/melquad_core.mag build/sky130_fd_pr__*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/melquad_core.tcl > build/layout.log 2>&1 \
	    || { tail -20 build/layout.log; exit 1; }
	@test -s $@

picture: layout
	signoff extract $(CORE) melquad_core
	$(PYTHON_EXE) layout/picture.py build/extracted/melquad_core.gds doc/melquad_core.png

# -----------------------------------------------------------------------------
# Datasheet plots
# -----------------------------------------------------------------------------

# matplotlib goes into the venv that .ci/run makes, with the same NumPy pin,
# because the machine has no matplotlib of its own.
plots:
	test -x $(VENV)/bin/python || /usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PLOT_PIP)
	$(VENV)/bin/python -m melquad.plots --run $(RUN) --crossings $(CROSSINGS) \
	    --mismatch $(MISMATCH) --out doc

# -----------------------------------------------------------------------------
# Simulation and tests
# -----------------------------------------------------------------------------

bench: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

tests:
	$(PYTHON) -m pytest -q tests

# -----------------------------------------------------------------------------
# Sequencer logic
# -----------------------------------------------------------------------------

logic-bench:
	bash logic/bench.sh

logic-flow:
	bash flow/run.sh

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------

# Prints the open items first, so the verdict is the last line of the log.
signoff: netlists layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CORE); core=$$?; signoff run $(CONFIG) && exit $$core

signoff-core: netlists layout
	signoff run $(CORE)

check: netlists layout tests signoff

ci:
	bash .ci/run

# -----------------------------------------------------------------------------
# Longer runs, outside CI
# -----------------------------------------------------------------------------

crossings: netlists layout
	signoff sim runs/crossings.toml $(BENCHES) --corner $(CROSSING) \
	    --samples 0 -j $(JOBS) --out build/signoff/crossings \
	    > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

mismatch200: netlists layout
	signoff sim $(CONFIG) osc_4m osc_1m --corner tt --samples 200 \
	    -j $(JOBS) --out build/signoff/mismatch200 \
	    > build/mismatch200.log 2>&1; status=$$?; cat build/mismatch200.log; \
	$(PYTHON) -m melquad.mismatch build/signoff/mismatch200/spec osc_4m osc_1m \
	    > build/mismatch200_summary.txt; summary=$$?; cat build/mismatch200_summary.txt; \
	test $$status -ne 0 && exit $$status; exit $$summary

# Every bench on the schematic core, for the schematic column of the README's
# results, outside CI.
schematic: netlists
	signoff sim $(CONFIG) $(BENCHES) --schematic \
	    --corner tt,slow_cold,fast_hot --samples 0 -j $(JOBS) --out build/signoff/schematic \
	    > build/schematic.log 2>&1; status=$$?; cat build/schematic.log; exit $$status

# Reads the parameters of an earlier model run, by default the tt run of
# `signoff sim signoff/melquad.toml model --corner tt --out build/signoff/model_tt`.
sensitivities:
	$(PYTHON) -m model.sensitivity $(MODEL)

clean:
	rm -rf build
