# ----------------------------------------------------------------------------
# Makefile
# Builds, tests and sign-off of ataxic-dither
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout layout-picture test signoff check macro review-runs clean

all: build

include rtl/logic.mk

# ---------------------------------------------------------------- build

build: logic layout

# ---------------------------------------------------------------- layout
# Magic draws the residue stage from the kit's generators; KLayout then adds
# the rppd EXTBlock layer that Magic's GDS lacks.
MAGICRC      ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY   ?= $(or $(PYTHON_EXE),$(PYTHON))
LAYOUT_FILES := layout/residue_stage.tcl layout/extblock.py

layout: build/layout/residue_stage.gds

build/layout/residue_stage.gds: $(LAYOUT_FILES)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && LAYOUT_DIR=$$PWD magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/residue_stage.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout: no GDS written"; exit 1; }
	$(KLAYOUT_PY) layout/extblock.py $@

# The plot in doc/ is committed; remake it after a layout change.
layout-picture: build/layout/residue_stage.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/residue_stage_layout.png

# ---------------------------------------------------------------- tests

test: build
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole. Only a last line of SIGNOFF PASS
# is signed off; SIGNOFF OPEN means that every failure is in signoff/pending.
signoff: build
	@status=0; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending: what is not met yet"; cat signoff/pending; \
	exit $$status

check: test signoff

# ---------------------------------------------------------------- single runs

macro: build
	$(SIGNOFF) sim signoff/ataxic_dither.toml macro --corner typical

# Runs that no locked row covers: switch on-resistance at slow_cold, and
# recovery from a driven conversion at 0.45 V. Their results are kept in
# the README.
review-runs: build
	$(SIGNOFF) sim signoff/ataxic_dither.toml switch_ron --corner slow_cold
	$(SIGNOFF) sim signoff/ataxic_dither.toml recovery --corner typical

clean:
	rm -rf build
