# ----------------------------------------------------------------------------
# logic.mk
# Builds and benches of the dither logic
# ----------------------------------------------------------------------------

# Run from the project root, alone (make -f rtl/logic.mk TARGET) or included
# by the top Makefile.

LOGIC_RTL       := rtl/dither_logic.sv
LOGIC_BENCH     := tests/logic/dither_logic_tb.sv
LOGIC_RESET     := tests/logic/dither_logic_reset_tb.sv
LOGIC_BUILD     ?= build/rtl

VERILATOR       ?= verilator
IVERILOG        ?= iverilog
VVP             ?= vvp

# The bench model is small, so an unoptimised C++ build saves most of the
# compile time.
LOGIC_VFLAGS    := --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDPARAM \
                   -Wno-SYNCASYNCNET --top-module dither_logic_tb \
                   -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"

.PHONY: logic logic-cosim logic-lint logic-bench logic-reset

# ---------------------------------------------------------------- builds

logic: logic-cosim $(LOGIC_BUILD)/bench/dither_logic_tb $(LOGIC_BUILD)/dither_logic_reset_tb.vvp

# Icarus image for d_cosim (simulation="ivlng"). Its top module must be
# the logic alone, because ivlng takes the first root module's ports.
logic-cosim: $(LOGIC_BUILD)/dither_logic.vvp

$(LOGIC_BUILD)/dither_logic.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	@$(IVERILOG) -g2012 -Wall -s dither_logic -o $@ $(LOGIC_RTL)

logic-lint:
	@$(VERILATOR) --lint-only --quiet -Wall $(LOGIC_RTL)

# Build logs stay in the build folder, so a bench prints only its figure.
$(LOGIC_BUILD)/bench/dither_logic_tb: $(LOGIC_RTL) $(LOGIC_BENCH)
	@rm -rf $(LOGIC_BUILD)/bench
	@mkdir -p $(LOGIC_BUILD)/bench
	@$(VERILATOR) $(LOGIC_VFLAGS) -Mdir $(LOGIC_BUILD)/bench/obj \
	    -o ../dither_logic_tb $(LOGIC_RTL) $(LOGIC_BENCH) \
	    > $(LOGIC_BUILD)/bench/build.log 2>&1 \
	    || { tail -n 30 $(LOGIC_BUILD)/bench/build.log >&2; exit 1; }

$(LOGIC_BUILD)/dither_logic_reset_tb.vvp: $(LOGIC_RTL) $(LOGIC_RESET)
	@mkdir -p $(@D)
	@$(IVERILOG) -g2012 -Wall -s dither_logic_reset_tb -o $@ $(LOGIC_RTL) $(LOGIC_RESET)

# ---------------------------------------------------------------- benches

logic-bench: $(LOGIC_BUILD)/bench/dither_logic_tb
	@$(LOGIC_BUILD)/bench/dither_logic_tb +verilator+quiet

logic-reset: $(LOGIC_BUILD)/dither_logic_reset_tb.vvp
	@$(VVP) -n $(LOGIC_BUILD)/dither_logic_reset_tb.vvp
