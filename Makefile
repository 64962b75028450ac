# ----------------------------------------------------------------------------
# Makefile
# Builds, tests and sign-off of ataxic-dither
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout layout-picture test signoff check macro review-runs crossed crossed-reference \
        start-tables offsets clean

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

layout: build/extracted/residue_stage_merged.spice

# The drawing keeps every finger and dummy apart, so the extraction is
# simulated with its parallel fingers merged (layout/merge_fingers.py).
build/extracted/residue_stage_merged.spice: build/layout/residue_stage.gds layout/merge_fingers.py
	$(SIGNOFF) extract layout/extract.toml residue_stage
	$(PYTHON) layout/merge_fingers.py build/extracted/residue_stage.spice $@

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

# Block benches, map gain and the whole macro at crossed corners, one
# signoff sim for each crossing and bench (make -j 8 crossed; a whole-macro
# run takes about 25 minutes of one core). Supply and temperature
# crossings move a locked corner with --at, and vdd_digital is set with
# vdd because it does not follow it. Crossed passives take the corners of
# benches/crossed/crossed_passives.toml. switch_ron and clock_timing never
# use {vdd}, so they get vdd_digital alone. The summary line of every run
# is gathered in build/signoff/crossed/figures.txt.
CROSSED_OUT      := build/signoff/crossed
CROSSED_BENCHES  := switch_ron ota_gain ota_headroom stability comparator_delay \
                    coarse_adc_transfer coarse_adc_load clock_timing startup settling \
                    map_gain macro
CROSSED_DIGITAL  := switch_ron clock_timing
CROSSINGS        := fast_hot_1v08 fast_hot_cold slow_cold_1v32 typical_passives_wcs \
                    typical_passives_bcs slow_cold_passives_bcs fast_hot_passives_wcs
CROSSED_LOCKED   := signoff/ataxic_dither.toml
CROSSED_PASSIVES := benches/crossed/crossed_passives.toml

crossed_fast_hot_1v08          := $(CROSSED_LOCKED) --corner fast_hot --at vdd_digital=1.08
crossed_fast_hot_1v08_supply   := --at vdd=1.08
crossed_fast_hot_cold          := $(CROSSED_LOCKED) --corner fast_hot --at temp=-40
crossed_slow_cold_1v32         := $(CROSSED_LOCKED) --corner slow_cold --at vdd_digital=1.32
crossed_slow_cold_1v32_supply  := --at vdd=1.32
crossed_typical_passives_wcs   := $(CROSSED_PASSIVES) --corner typical_passives_wcs
crossed_typical_passives_bcs   := $(CROSSED_PASSIVES) --corner typical_passives_bcs
crossed_slow_cold_passives_bcs := $(CROSSED_PASSIVES) --corner slow_cold_passives_bcs
crossed_fast_hot_passives_wcs  := $(CROSSED_PASSIVES) --corner fast_hot_passives_wcs

# The benches that start from settled levels take the crossing's own table
# (ataxic_dither/stimuli.py, CROSSED_STARTS, after the four locked corners).
CROSSED_STARTED := settling map_gain
crossed_fast_hot_1v08_start          := --at start_table=4
crossed_fast_hot_cold_start          := --at start_table=5
crossed_slow_cold_1v32_start         := --at start_table=6
crossed_typical_passives_wcs_start   := --at start_table=7
crossed_typical_passives_bcs_start   := --at start_table=8
crossed_slow_cold_passives_bcs_start := --at start_table=9
crossed_fast_hot_passives_wcs_start  := --at start_table=10

CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),\
                  $(foreach crossing,$(CROSSINGS),$(CROSSED_OUT)/$(crossing)/$(bench).txt))

crossed: build $(CROSSED_RUNS)
	cat $(CROSSED_RUNS) > $(CROSSED_OUT)/figures.txt

# The same benches at the locked corners, for comparison
crossed_typical   := $(CROSSED_LOCKED) --corner typical
crossed_slow_cold := $(CROSSED_LOCKED) --corner slow_cold
crossed_slow_hot  := $(CROSSED_LOCKED) --corner slow_hot
crossed_fast_hot  := $(CROSSED_LOCKED) --corner fast_hot
CROSSED_REFERENCE := $(foreach bench,$(CROSSED_BENCHES),\
                       $(foreach corner,typical slow_cold slow_hot fast_hot,$(CROSSED_OUT)/$(corner)/$(bench).txt))

crossed-reference: build $(CROSSED_REFERENCE)
	cat $(CROSSED_REFERENCE) > $(CROSSED_OUT)/reference.txt

$(CROSSED_OUT)/%.txt:
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(crossed_$(*D)) \
	    $(if $(filter $(*F),$(CROSSED_DIGITAL)),,$(crossed_$(*D)_supply)) \
	    $(if $(filter $(*F),$(CROSSED_STARTED)),$(crossed_$(*D)_start)) \
	    $(*F) --samples 0 -j 1 --out $(CROSSED_OUT)/$* > $@.part \
	    || echo "$(*F) $(*D): signoff sim failed" >> $@.part
	mv $@.part $@

# Settled start levels of the short benches, from 40-cycle runs from zero
# at the four locked corners and the seven crossings (about 270 s of one
# core each; make -j 8 start-tables). Rerun after any change of a circuit
# or of the drawn stage, and commit the table with the includes that
# ataxic_dither.stimuli writes from it. A failed run stops the target.
START_OUT        := build/signoff/start
START_CONDITIONS := typical slow_cold slow_hot fast_hot $(CROSSINGS)
START_RUNS       := $(foreach condition,$(START_CONDITIONS),$(START_OUT)/$(condition)/start_levels.txt)
START_INPUTS     := benches/start_levels.sp benches/include/macro_core.sp \
                    benches/include/trim_pins.sp benches/trim_code.sp \
                    $(wildcard circuits/*.sp) build/extracted/residue_stage_merged.spice

start-tables: build $(START_RUNS)
	$(PYTHON) -m ataxic_dither.start_levels write $(START_OUT)
	$(PYTHON) -m ataxic_dither.stimuli

$(START_RUNS): $(START_OUT)/%/start_levels.txt: $(START_INPUTS)
	@mkdir -p $(@D)
	rm -rf $(START_OUT)/$*/start_levels
	$(SIGNOFF) sim $(crossed_$*) $(crossed_$*_supply) start_levels \
	    --samples 0 -j 1 --out $(START_OUT)/$*/start_levels > $@.part \
	    || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@

# Mismatch runs of the blocks with an offset budget: 20 fixed-seed samples
# at typical, then mean, sigma and 3 sigma of each offset.
OFFSETS_OUT := build/signoff/offsets
OFFSETS_SIM  = $(SIGNOFF) sim signoff/ataxic_dither.toml --corner typical --samples 20 --seed 1 -j 3

offsets: build
	-$(OFFSETS_SIM) coarse_adc_transfer --out $(OFFSETS_OUT)/coarse_adc_transfer
	-$(OFFSETS_SIM) sample_hold_offset residue_offset --out $(OFFSETS_OUT)/blocks
	$(PYTHON) -m ataxic_dither.offsets $(OFFSETS_OUT)/coarse_adc_transfer coarse_adc_transfer \
	    threshold_up_mv@125 threshold_dn_mv@-125
	$(PYTHON) -m ataxic_dither.offsets $(OFFSETS_OUT)/blocks sample_hold_offset \
	    sample_hold_offset_mv sample_hold_gain_error_pct
	$(PYTHON) -m ataxic_dither.offsets $(OFFSETS_OUT)/blocks residue_offset \
	    residue_offset_mv residue_gain

clean:
	rm -rf build
