# ----------------------------------------------------------------------------
# Makefile
# Builds, tests and sign-off of ataxic-dither
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test signoff check macro review-runs clean

all: build

include rtl/logic.mk

# ---------------------------------------------------------------- build

build: logic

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
