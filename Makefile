# =============================================================================
# Makefile        Melquad netlists, benches, tests and CI
# =============================================================================

CELLS    := ccii rcbank loss_gm rectifier agc_ota bias cm_rail buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/melquad.toml
BENCH    ?= osc_4m
CORNER   ?= tt
PYTHON   ?= python3

.PHONY: all schematics netlists bench tests signoff check ci clean

all: netlists

# -----------------------------------------------------------------------------
# Schematics and netlists
# -----------------------------------------------------------------------------

schematics: $(CELLS:%=cells/%.sch)

cells/%.sch: cells/src/%.cir cells/gen_sch.py
	$(PYTHON) cells/gen_sch.py $*

netlists: $(CELLS:%=build/%.spice)

build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	cd build && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build ../cells/$*.sch
	@test -s $@

# -----------------------------------------------------------------------------
# Simulation and tests
# -----------------------------------------------------------------------------

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

tests:
	$(PYTHON) -m pytest -q tests

# Prints the open items first, so the verdict is the last line of the log.
signoff: netlists
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

check: netlists tests signoff

ci:
	bash .ci/run

clean:
	rm -rf build
