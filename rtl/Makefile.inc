# ============================================================================
# Makefile.inc : build rules of the calibration and converter logic
# ============================================================================
BUILD       ?= build
IVERILOG    ?= iverilog
YOSYS       ?= yosys
PYTHON      ?= python3
NGSPICE_LIB ?= $(abspath $(dir $(shell command -v ngspice))../lib/ngspice)

CAL_SOURCES   := rtl/tsia_cal.sv
RTL_SOURCES   := $(CAL_SOURCES) rtl/tsia_dec.sv rtl/tsia_logic.sv
CAL_COSIM     := rtl/tsia_cal_cosim.sv $(CAL_SOURCES)
LOGIC_COSIM   := rtl/tsia_logic_cosim.sv $(RTL_SOURCES)

.PHONY: rtl rtl-synth rtl-cosim-libs rtl-bench

# ---- co-simulation images --------------------------------------------------
# d_cosim takes the root module's ports as its vectors, so the wrapper is the
# root here and nothing else may be. The channel benches load the
# calibration logic alone (tsia_cal.vvp), the converter benches the whole
# logic (tsia_logic.vvp).
rtl: $(BUILD)/tsia_cal.vvp $(BUILD)/tsia_logic.vvp rtl-cosim-libs

$(BUILD)/tsia_cal.vvp: $(CAL_COSIM)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tsia_cal_cosim -o $@ $(CAL_COSIM)

$(BUILD)/tsia_logic.vvp: $(LOGIC_COSIM)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tsia_logic_cosim -o $@ $(LOGIC_COSIM)

rtl-cosim-libs:
	@test -f $(NGSPICE_LIB)/ivlng.so && test -f $(NGSPICE_LIB)/ivlng.vpi \
	    || { echo "ivlng.so or ivlng.vpi missing in $(NGSPICE_LIB)"; exit 1; }

# ---- synthesis check -------------------------------------------------------
rtl-synth: $(BUILD)/tsia_logic_synth.log

$(BUILD)/tsia_logic_synth.log: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(YOSYS) -q -l $@.tmp -p "read_slang $(RTL_SOURCES); synth -top tsia_logic; \
	    check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"
	@mv $@.tmp $@

# ---- Icarus benches --------------------------------------------------------
# The self-checking bench and the reset test of tsia_logic, compiled and run
# afresh into the run folder (signoff's $SIGNOFF_DIR); prints failures and
# unknown_outputs and fails when either bench cannot run.
RTL_BENCH_DIR ?= $(or $(SIGNOFF_DIR),$(BUILD)/rtl_bench)

rtl-bench:
	$(PYTHON) rtl/bench/rtl_bench.py --work $(RTL_BENCH_DIR)
