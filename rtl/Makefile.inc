# ============================================================================
# Makefile.inc : build rules of the calibration logic
# ============================================================================
BUILD       ?= build
IVERILOG    ?= iverilog
YOSYS       ?= yosys
PYTHON      ?= python3
NGSPICE_LIB ?= $(abspath $(dir $(shell command -v ngspice))../lib/ngspice)

RTL_SOURCES := rtl/tsia_cal.sv
RTL_COSIM   := rtl/tsia_cal_cosim.sv $(RTL_SOURCES)

.PHONY: rtl rtl-synth rtl-cosim-libs rtl-bench

# ---- co-simulation image ---------------------------------------------------
# d_cosim takes the root module's ports as its vectors, so the wrapper is the
# root here and nothing else may be.
rtl: $(BUILD)/tsia_cal.vvp rtl-cosim-libs

$(BUILD)/tsia_cal.vvp: $(RTL_COSIM)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tsia_cal_cosim -o $@ $(RTL_COSIM)

rtl-cosim-libs:
	@test -f $(NGSPICE_LIB)/ivlng.so && test -f $(NGSPICE_LIB)/ivlng.vpi \
	    || { echo "ivlng.so or ivlng.vpi missing in $(NGSPICE_LIB)"; exit 1; }

# ---- synthesis check -------------------------------------------------------
rtl-synth: $(BUILD)/tsia_cal_synth.log

$(BUILD)/tsia_cal_synth.log: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(YOSYS) -q -l $@.tmp -p "read_slang $(RTL_SOURCES); synth -top tsia_cal; \
	    check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"
	@mv $@.tmp $@

# ---- Icarus benches --------------------------------------------------------
# The self-checking bench and the reset test, compiled and run afresh into
# the run folder (signoff's $SIGNOFF_DIR); prints failures and
# unknown_outputs and fails when either bench cannot run.
RTL_BENCH_DIR ?= $(or $(SIGNOFF_DIR),$(BUILD)/rtl_bench)

rtl-bench:
	$(PYTHON) rtl/bench/rtl_bench.py --work $(RTL_BENCH_DIR)
