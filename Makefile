# =============================================================================
# Makefile        Melquad netlists, benches, tests and CI
# =============================================================================

CELLS    := ccii rcbank loss_gm rectifier agc_ota bias cm_rail buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/melquad.toml
BENCH    ?= osc_4m
CORNER   ?= tt
PYTHON   ?= python3
JOBS     ?= $(shell nproc)
CROSSING := ff_lowsupply,ss_cold_low_rc,ff_high_rc,ss_hot
BENCHES  := osc_1m osc_4m range_switch ccii_port ccii_loop cm_rail_loop bias_start

.PHONY: all schematics netlists bench tests signoff check ci crossings mismatch200 clean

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

# -----------------------------------------------------------------------------
# Longer runs, outside CI
# -----------------------------------------------------------------------------

crossings: netlists
	signoff sim runs/crossings.toml $(BENCHES) --corner $(CROSSING) \
	    --samples 0 -j $(JOBS) --out build/signoff/crossings \
	    > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

mismatch200: netlists
	signoff sim $(CONFIG) osc_4m osc_1m --corner tt --samples 200 \
	    -j $(JOBS) --out build/signoff/mismatch200 \
	    > build/mismatch200.log 2>&1; status=$$?; cat build/mismatch200.log; exit $$status

clean:
	rm -rf build
