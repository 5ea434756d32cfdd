# ============================================================================
# Makefile : build, simulate and test the tsia channel
# ============================================================================
SHELL         := /bin/bash
.SHELLFLAGS   := -o pipefail -c

CONFIG  := signoff/tsia.toml
SIGNOFF ?= signoff
PYTHON  ?= python3
BLOCKS  := build/blocks

include rtl/Makefile.inc

.PHONY: all sim blocks crossings known test meas-test pending clean

all: rtl layout

# ---- Layout: the drawn core ---------------------------------------------------------
# KLayout's Python module draws it; `$(KLAYOUT_PY) layout/core.py --png FILE`
# also renders the picture.
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(KLAYOUT_PY) layout/core.py $@

# ---- Main job at typical -------------------------------------------------------
# The whole chain from supply ramp: calibration, then one frame of 160 reading
# the sensor; prints the result, mu and the temperature it reads (temp_read_c).
sim: rtl layout
	$(SIGNOFF) sim benches/converter.toml convert --corner tt

# ---- The converter's rows, outside CI -----------------------------------------------
# convert and dsm at every corner and dsm's two mismatch samples at tt, one
# thread each, 40 minutes to two hours of CPU a run, and the model's loop row
# adc_loop at every corner (seconds); printouts in build/converter/.
CONV_RUNS := convert_tt convert_slow convert_fast dsm_tt dsm_slow dsm_fast
.PHONY: converter

converter: rtl layout
	@mkdir -p build/converter
	$(MAKE) -j 7 $(foreach r,$(CONV_RUNS),build/converter/$(r).log) build/converter/dsm_tt_samples.log \
	    build/converter/dsm_loop.log

build/converter/%.log:
	$(SIGNOFF) sim benches/converter.toml $(firstword $(subst _, ,$*)) --corner $(lastword $(subst _, ,$*)) \
	    -j 1 --samples 0 --out build/converter/run_$* > $@

# the model's row adc_loop (model/dsm_bench.py): the dsmota deck and the model, seconds a corner
build/converter/dsm_loop.log:
	$(SIGNOFF) sim benches/converter.toml dsm_loop --corner tt,slow,fast -j 1 --out build/converter/run_dsm_loop > $@

build/converter/dsm_tt_samples.log:
	$(SIGNOFF) sim benches/converter.toml dsm --corner tt -j 1 --samples 2 --out build/converter/run_dsm_samples > $@

# ---- Block benches, at the crossings the ranges allow -----------------------------
# Each run's printout lands in build/blocks/NAME.log; the review table quotes them.
blocks: rtl
	@mkdir -p $(BLOCKS)
	$(SIGNOFF) sim $(CONFIG) conveyor_dc --corner tt --schematic --at temp=-40,125 | tee $(BLOCKS)/conveyor_dc_tt.log
	$(SIGNOFF) sim $(CONFIG) conveyor_dc --corner slow --schematic --at temp=-40,125 | tee $(BLOCKS)/conveyor_dc_slow.log
	$(SIGNOFF) sim $(CONFIG) conveyor_dc --corner fast --schematic --at temp=-40,125 | tee $(BLOCKS)/conveyor_dc_fast.log
	$(SIGNOFF) sim $(CONFIG) dac --corner tt --at temp=-40,27,125 | tee $(BLOCKS)/dac_tt.log
	$(SIGNOFF) sim $(CONFIG) dac --corner slow --at temp=-40,125 | tee $(BLOCKS)/dac_slow.log
	$(SIGNOFF) sim $(CONFIG) dac --corner fast --at temp=-40,125 | tee $(BLOCKS)/dac_fast.log
	$(SIGNOFF) sim $(CONFIG) lvlup --corner slow --at vdd=3.6 | tee $(BLOCKS)/lvlup_slow_3v6.log
	$(SIGNOFF) sim $(CONFIG) lvlup --corner fast --at vdd=3.0 | tee $(BLOCKS)/lvlup_fast_3v0.log
	$(SIGNOFF) sim $(CONFIG) comparator --corner tt --samples 6 | tee $(BLOCKS)/comparator_tt.log
	$(SIGNOFF) sim $(CONFIG) comparator --corner slow --samples 6 | tee $(BLOCKS)/comparator_slow.log
	$(SIGNOFF) sim $(CONFIG) comparator --corner fast --samples 6 | tee $(BLOCKS)/comparator_fast.log

# ---- Range crossings, outside CI ------------------------------------------------------
# Each block's shortest bench and the whole circuit at the crossings of
# benches/crossings.toml; printouts land in build/crossings/BENCH_CORNER.log.
# The comparator's offset needs its mismatch samples; the rest run nominal.
# conveyor_dc reads the core's devices by their schematic names.
CROSSINGS       := ss_cold_3v6 ff_hot_3v0 ss_bcs ff_wcs
CROSS_BENCHES   := chopdrv demod startup startup_1ms conveyor_dc dac comparator lvlup func dsmclk dsmota
CROSS_SAMPLES_comparator := 6
CROSS_FLAGS_conveyor_dc  := --schematic
CROSS_LOGS      := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSSINGS),build/crossings/$(b)_$(c).log))

crossings: rtl $(CROSS_LOGS)

build/crossings/%.log:
	@mkdir -p $(@D)
	$(SIGNOFF) sim benches/crossings.toml $(call cross_bench,$*) --corner $(call cross_corner,$*) \
	    -j 1 --samples $(or $(CROSS_SAMPLES_$(call cross_bench,$*)),0) $(CROSS_FLAGS_$(call cross_bench,$*)) \
	    --out build/crossings/run_$* > $@

cross_corner = $(firstword $(foreach c,$(CROSSINGS),$(if $(filter %_$(c),$(1)),$(c))))
cross_bench  = $(firstword $(foreach c,$(CROSSINGS),$(if $(filter %_$(c),$(1)),$(patsubst %_$(c),%,$(1)))))

# ---- Known-answer runs of chan: +20 uV and -20 uV at the sensor ----------------------
known: rtl
	@mkdir -p $(BLOCKS)
	$(SIGNOFF) sim $(CONFIG) chan_plus --corner tt --samples 0 | tee $(BLOCKS)/chan_plus_tt.log
	$(SIGNOFF) sim $(CONFIG) chan_minus --corner tt --samples 0 | tee $(BLOCKS)/chan_minus_tt.log

# ---- Stock flow of the logic (calibration and decimator) -----------------------------------------------
# OpenROAD-flow-scripts on ihp-sg13g2 into build/flow; the routed block's picture
# is build/flow/reports/ihp-sg13g2/tsia_logic/base/final_routing.webp.png.
.PHONY: flow
flow:
	flow/run.sh build/flow

# ---- Long records of the model, outside CI -------------------------------------------
# The model bench at tt at -40, 27 and 125 C feeds all three; chan runs beside it
# on the transistors for the drift. Results in build/model/, written up in
# doc/model.md with the plots of doc/model_plots.py. About 9 (model), 15 (chan),
# 1 and 20 minutes on one thread.
MODEL_OUT := build/model
MODEL_RUN := $(MODEL_OUT)/run.done
.PHONY: model-drift model-ripple model-mismatch

$(MODEL_RUN):
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at temp=-40,27,125 -j 1 --out $(MODEL_OUT)/run
	touch $@

model-drift: rtl $(MODEL_RUN)
	$(SIGNOFF) sim $(CONFIG) chan --corner tt --samples 0 --at temp=-40,27,125 -j 1 --out $(MODEL_OUT)/chan
	$(PYTHON) model/records.py drift $(MODEL_OUT)/run $(MODEL_OUT)/chan $(MODEL_OUT)/drift
	$(PYTHON) doc/model_plots.py drift $(MODEL_OUT)/drift doc/model_drift.png

model-ripple: $(MODEL_RUN)
	$(PYTHON) model/records.py ripple $(MODEL_OUT)/run $(MODEL_OUT)/ripple
	$(PYTHON) doc/model_plots.py ripple $(MODEL_OUT)/ripple doc/model_ripple.png

model-mismatch: $(MODEL_RUN)
	$(PYTHON) model/records.py mismatch $(MODEL_OUT)/run $(MODEL_OUT)/mismatch --seeds 20 --inj-seeds 8
	$(PYTHON) doc/model_plots.py mismatch $(MODEL_OUT)/mismatch doc/model_mismatch.png

# ---- The converter's model and its long records, outside CI ---------------------------
# model/dsm_model.py fed by block runs into build/dsm: dsmota at six
# temperatures at each corner, the comparator's six mismatch samples at tt,
# and for dsm-temp the channel's gain at six temperatures (tt; DSM_GAIN_CORNERS
# adds others). Each record writes its section of doc/dsm_records.md and
# doc/dsm_PLOT.png (doc/dsm_plots.py); a block run that fails is recorded
# there, and the record's exit status says so. Remove build/dsm/*.done to rerun
# the block runs; two simulations at a time at most (-j 2). Measured on
# 2026-12-25 from an empty build/dsm: dsm-blocks 2.9 CPU-minutes (1.5 wall),
# then dsm-inl 7 CPU-seconds, dsm-noise 4, dsm-temp 2.4 CPU-minutes at tt (its
# gain run; 1.3 wall) and 4.9 more with DSM_GAIN_CORNERS="tt slow fast".
DSM_OUT          := build/dsm
DSM_DOC          := doc/dsm_records.md
DSM_TEMPS        := -40,0,27,60,90,125
DSM_GAIN_CORNERS ?= tt
DSM_BLOCKS       := $(foreach c,tt slow fast,$(DSM_OUT)/dsmota_$(c).done) $(DSM_OUT)/comparator_tt.done
.PHONY: dsm-blocks dsm-inl dsm-noise dsm-temp dsm-records

dsm-blocks: $(DSM_BLOCKS)

$(DSM_OUT)/dsmota_%.done:
	@mkdir -p $(DSM_OUT)
	$(SIGNOFF) sim $(CONFIG) dsmota --corner $* --at temp=$(DSM_TEMPS) -j 2 --out $(DSM_OUT)/dsmota_$* \
	    > $(DSM_OUT)/dsmota_$*.log 2>&1 || echo "dsmota at $* failed: $(DSM_OUT)/dsmota_$*.log"
	touch $@

$(DSM_OUT)/comparator_tt.done:
	@mkdir -p $(DSM_OUT)
	$(SIGNOFF) sim $(CONFIG) comparator --corner tt --samples 6 -j 2 --out $(DSM_OUT)/comparator_tt \
	    > $(DSM_OUT)/comparator_tt.log 2>&1 || echo "comparator failed: $(DSM_OUT)/comparator_tt.log"
	touch $@

$(DSM_OUT)/gain_%.done: | rtl layout
	@mkdir -p $(DSM_OUT)
	$(SIGNOFF) sim $(CONFIG) gain --corner $* --at temp=$(DSM_TEMPS) -j 2 --out $(DSM_OUT)/gain_$* \
	    > $(DSM_OUT)/gain_$*.log 2>&1 || echo "gain at $* failed: $(DSM_OUT)/gain_$*.log"
	touch $@

dsm-inl dsm-noise: dsm-%: $(DSM_BLOCKS)
	status=0; \
	$(PYTHON) model/dsm_records.py $* $(DSM_OUT) $(DSM_DOC) > $(DSM_OUT)/$*.log || status=1; \
	$(PYTHON) doc/dsm_plots.py $* $(DSM_OUT) doc/dsm_$*.png || status=1; \
	tail -n 3 $(DSM_OUT)/$*.log; exit $$status

dsm-temp: $(DSM_BLOCKS) $(foreach c,$(DSM_GAIN_CORNERS),$(DSM_OUT)/gain_$(c).done)
	status=0; \
	$(PYTHON) model/dsm_records.py temp $(DSM_OUT) $(DSM_DOC) \
	    --target "make dsm-temp DSM_GAIN_CORNERS='$(DSM_GAIN_CORNERS)'" > $(DSM_OUT)/temp.log || status=1; \
	$(PYTHON) doc/dsm_plots.py temp $(DSM_OUT) doc/dsm_temp.png || status=1; \
	tail -n 3 $(DSM_OUT)/temp.log; exit $$status

dsm-records: dsm-inl dsm-noise dsm-temp

# ---- Datasheet curves, outside CI --------------------------------------------------------
# Plot runs into build/plots, then doc/plots.py draws doc/fig_*.png from them
# and from the values of the last `make test` (build/signoff/tsia/spec/values.csv,
# or VALUES=... of another sign-off run).
PLOTS       := build/plots
PLOT_TEMPS  := -40,0,27,60,90,125
VALUES      ?= build/signoff/tsia/spec/values.csv
.PHONY: plots

plots: rtl layout
	@mkdir -p $(PLOTS)
	for corner in tt slow fast; do \
	    $(SIGNOFF) sim $(CONFIG) gain --corner $$corner --at temp=$(PLOT_TEMPS) -j 6 --out $(PLOTS)/gain_$$corner || exit 1; \
	    $(SIGNOFF) sim $(CONFIG) trim_sweep --corner $$corner -j 1 --out $(PLOTS)/trim_sweep_$$corner || exit 1; \
	done
	for corner in tt slow fast; do \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --at temp=125 -j 1 --out $(PLOTS)/model_$$corner & \
	done; \
	$(SIGNOFF) sim $(CONFIG) cal_wave --corner tt -j 1 --out $(PLOTS)/cal_wave_tt; status=$$?; \
	for job in 1 2 3; do wait -n || status=1; done; exit $$status
	$(PYTHON) doc/plots.py $(PLOTS) $(VALUES)
	$(KLAYOUT_PY) layout/core.py build/gds/core.gds --png doc/core_layout.png

# ---- Datasheet table by corner, outside CI ------------------------------------------------
# make datasheet-table RUN="the sign-off run of commit C, date": section 5's
# min, typical and max table from the values of the last `make test` (or VALUES=...).
.PHONY: datasheet-table
datasheet-table:
	@test -n "$(RUN)" || { echo "datasheet-table: name the run, RUN=..." >&2; exit 1; }
	$(PYTHON) doc/char_table.py $(CONFIG) $(VALUES) "$(RUN)" doc/datasheet.md

# ---- Tests: measurement code, then sign-off, then what is open -------------------------
# Every configuration runs whatever the one before it said; the pending list
# is printed, and the worst verdict is kept.
CONFIGS := signoff/core.toml signoff/tsia.toml

test: meas-test layout
	status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

meas-test: rtl
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
