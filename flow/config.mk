# ============================================================================
# config.mk : tsia_logic in the stock OpenROAD flow, ihp-sg13g2
# ============================================================================
# Read by $(FLOW_HOME)/Makefile through flow/run.sh, which sets TSIA_ROOT.
# Ports come from the RTL; the SDC constrains them by wildcard.

export DESIGN_NAME        = tsia_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(TSIA_ROOT)/rtl/tsia_cal.sv \
                            $(TSIA_ROOT)/rtl/tsia_dec.sv \
                            $(TSIA_ROOT)/rtl/tsia_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TSIA_ROOT)/flow/constraint.sdc
# SDC_FILE is unset after synthesis; the post-CTS step reads this name.
export TSIA_SDC           = $(SDC_FILE)

# ---- Corners: the kit's Liberty ----------------------------------------------
KIT_LIB          = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ---- Floorplan ------------------------------------------------------------------
# About a hundred flip-flops: a small core inside the platform's 17.5 um ring margin.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
# Platform tracks miss the cells' 0.48 x 0.42 um grid.
export MAKE_TRACKS       = $(TSIA_ROOT)/flow/tracks.tcl

# ---- Clock tree and repair ------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree: leaf clusters of 8 at most,
# root buffers every 100 um.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.1
# Port budgets count from the built tree: repair after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TSIA_ROOT)/flow/cts.tcl

# ---- Routing ---------------------------------------------------------------------
export FASTROUTE_TCL          = $(TSIA_ROOT)/flow/fastroute.tcl
# Fill cells only, no decaps; placed ahead of detailed routing.
export FILL_CELLS             = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL   = $(TSIA_ROOT)/flow/fill.tcl
export OR_SEED                = 42
