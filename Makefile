# PYRCAL build and checks

export PDK_ROOT ?= /opt/pdk
# the project is on one kit, whatever the environment names
export PDK := ihp-sg13g2

RTL := rtl/pyrcal_cal.sv rtl/pyrcal_cal_cosim.sv
VVP := build/rtl/pyrcal_cal.vvp
SIGNOFF_CONFIG := signoff/pyrcal.toml

.PHONY: all rtl lint layout rules test cal-tt cal-strobe flow logic crossings records model-records tempco-mismatch plots signoff clean

all: rtl lint layout

# drawn blocks: each layout/CELL.mk builds build/layout/CELL.gds from layout/CELL.tcl
LAYOUT_CELLS := bandgap sense_resistor
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
-include $(LAYOUT_CELLS:%=layout/%.mk)
include layout/rules.mk
include layout/extract.mk

# Both drawn blocks are signed off on our own extraction, which keeps the
# schematic's selft=0 on every npn13G2 and leaves out shorted dummies.
layout: $(LAYOUT_GDS) $(LAYOUT_CELLS:%=build/extracted_own/%.spice)

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# Verilator and yosys (read_slang) must read the same source as Icarus
lint: $(RTL)
	mkdir -p build/rtl
	verilator --lint-only -Wall $(RTL) --top-module pyrcal_cal_cosim
	yosys -q -l build/rtl/yosys.log -p "read_slang rtl/pyrcal_cal.sv; synth -top pyrcal_cal"

test: all
	tclsh tests/run.tcl
	tclsh tests/nodesets.tcl
	tclsh tests/bipolar_off.tcl
	tclsh tests/op_check.tcl
	tclsh tests/run_times.tcl
	tclsh tests/held_op.tcl
	tclsh tests/logic.tcl
	tclsh tests/model.tcl
	tclsh tests/plots.tcl
	tclsh tests/cal_strobe.tcl
	$(MAKE) rules-test

# one calibration at the typical corner
cal-tt: all
	signoff sim $(SIGNOFF_CONFIG) cal --corner tt --samples 0

# Outside CI: the calibration read at each strobe, then the held trial codes of
# its own final code at the same corner, and their comparison (doc/settling.rst)
# STROBE_AT passes settings to both runs, e.g. STROBE_AT=rext_ohm=116.4e3
STROBE_CONFIG := bench/cal_strobe.toml
STROBE_CORNERS := tt ss_cold ff_hot
STROBE_RUNS := build/records/cal_strobe
STROBE_AT ?=
STROBE_SETTINGS := $(foreach setting,$(STROBE_AT),--at $(setting))

cal-strobe: all
	mkdir -p $(STROBE_RUNS)
	signoff sim $(STROBE_CONFIG) cal_strobe -j 3 --corner $(shell echo $(STROBE_CORNERS) | tr " " ,) \
	    --samples 0 $(STROBE_SETTINGS) --out $(STROBE_RUNS)/search > $(STROBE_RUNS)/search.log 2>&1 \
	    || { cat $(STROBE_RUNS)/search.log; exit 1; }
	@for corner in $(STROBE_CORNERS); do \
	    code=$$(tclsh bench/cal_strobe.tcl code $(STROBE_RUNS)/search/spec/cal_strobe/$$corner*/run.log) || exit 1; \
	    ( signoff sim $(STROBE_CONFIG) cal_strobe_held --corner $$corner --samples 0 \
	        $(STROBE_SETTINGS) --at final_code=$$code \
	        --out $(STROBE_RUNS)/held_$$corner > $(STROBE_RUNS)/held_$$corner.log 2>&1; \
	      echo $$? > $(STROBE_RUNS)/held_$$corner.status ) & \
	done; wait; \
	status=0; for corner in $(STROBE_CORNERS); do \
	    echo "strobes at $$corner"; \
	    [ "$$(cat $(STROBE_RUNS)/held_$$corner.status)" = 0 ] || { cat $(STROBE_RUNS)/held_$$corner.log; status=1; }; \
	    tclsh bench/cal_strobe.tcl table $(STROBE_RUNS)/search/spec/cal_strobe/$$corner*/run.log \
	        $(STROBE_RUNS)/held_$$corner/spec/cal_strobe_held/*/run.log || status=1; \
	done; exit $$status

# calibration logic through OpenROAD-flow-scripts into build/flow
flow:
	tclsh flow/run.tcl

# the logic inside the model at each corner's figures, and the reset test
logic:
	tclsh bench/logic.tcl

# Runs outside CI, each recorded in doc/crossings.rst. A failed run does not
# stop the others, and the target fails at its end.
RECORDS := records/pyrcal_records.toml
SIM_JOBS ?= 8
CROSSING_CORNERS := ss_cold,ss_cold_3v6,ff_hot_3v0,ff_cold_3v0,ss_bcs_cold,ss_bcs_room,ss_bcs_hot,ff_wcs_cold,ff_wcs_room,ff_wcs_hot
CROSSING_BENCHES := startup bgloop viloop trim dcsweep comparator

# the shortest bench of each block at the crossings of the ranges
crossings: all
	mkdir -p build/records
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    at=""; [ $$bench = startup ] && at="--at ramp_us=10"; \
	    signoff sim $(RECORDS) $$bench -j $(SIM_JOBS) --corner $(CROSSING_CORNERS) $$at \
	        --out build/records/$$bench > build/records/$$bench.log 2>&1 || status=1; \
	    cat build/records/$$bench.log; \
	done; exit $$status

# long calibration cases, one line each: bench, corner and settings
# The 800 mV dip takes VDDA under the supply-good trip, and the search starts
# again, so that run goes on to 60 us.
RECORD_CASES := \
	cal_supply_hold:tt: \
	cal_slow_ramp:ff_hot: \
	cal:tt:rext_ohm=116.4e3 \
	cal:tt:rext_ohm=123.6e3 \
	cal:tt:cpad=5e-12 \
	cal:sf: \
	cal:fs: \
	cal:tt:vddd_start=15e-6,t_reset=16.2e-6 \
	cal:tt:vdda_start=5e-6,ramp_end=15e-6,t_reset=15.2e-6,t_stop=43e-6 \
	cal:tt:dip_v=0.3,dip_at=19.8e-6 \
	cal:tt:dip_v=0.8,dip_at=19.8e-6,t_stop=60e-6

records: all
	mkdir -p build/records
	@number=0; for case in $(RECORD_CASES); do \
	    number=$$((number + 1)); \
	    bench=$${case%%:*}; rest=$${case#*:}; corner=$${rest%%:*}; settings=$${rest#*:}; \
	    at=""; for setting in $$(echo $$settings | tr , ' '); do at="$$at --at $$setting"; done; \
	    echo "record $$number: $$bench at $$corner $$settings" > build/records/case$$number.log; \
	    ( signoff sim $(RECORDS) $$bench -j 1 --corner $$corner --samples 0 $$at \
	        --out build/records/case$$number >> build/records/case$$number.log 2>&1; \
	      echo $$? > build/records/case$$number.status ) & \
	done; wait; \
	signoff sim $(RECORDS) cal -j $(SIM_JOBS) --corner tt --samples 40 --out build/records/cal_mismatch \
	    > build/records/cal_mismatch.log 2>&1; echo $$? > build/records/cal_mismatch.status; \
	status=0; for log in build/records/case*.log build/records/cal_mismatch.log; do \
	    cat $$log; [ "$$(cat $${log%.log}.status)" = 0 ] || status=1; \
	done; exit $$status

# Model records: the model bench at the three corners gives the figures for
# the long cases, and ten mismatch samples at tt give the spread of the
# figures for 1000 draws. A sample that stops is left out of the draws, and
# the target then fails at its end.
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_DRAWS := 1000

model-records: all
	mkdir -p build/records
	signoff sim $(RECORDS) model -j 3 --corner tt,ss_cold,ff_hot --samples 0 \
	    --out build/records/model > build/records/model.log 2>&1 || { cat build/records/model.log; exit 1; }
	cat build/records/model.log
	for corner in $(MODEL_CORNERS); do \
	    echo "model records at $$corner"; \
	    tclsh model/records.tcl build/records/model/spec/model/$$corner/pyrcal_params.svh \
	        build/records/model_$$corner || exit 1; \
	done
	@status=0; signoff sim $(RECORDS) model -j $(SIM_JOBS) --corner tt --samples 10 \
	    --out build/records/model_mismatch > build/records/model_mismatch.log 2>&1 || status=1; \
	cat build/records/model_mismatch.log; \
	tclsh model/mismatch.tcl $(MODEL_DRAWS) build/records/model_draws \
	    build/records/model_mismatch/spec/model/tt_sample_*/pyrcal_params.svh || status=1; \
	exit $$status

# The held-code tempco bench over mismatch samples at tt, then each sample's
# drift. The drifts are printed also when a run was voided, and the target fails.
TEMPCO_SAMPLES := 10
tempco-mismatch: all
	mkdir -p build/records
	@signoff sim $(SIGNOFF_CONFIG) tempco --corner tt --samples $(TEMPCO_SAMPLES) -j $(SIM_JOBS) \
	    --out build/records/tempco_mismatch > build/records/tempco_mismatch.log 2>&1; \
	status=$$?; cat build/records/tempco_mismatch.log; \
	tclsh bench/run_figures.tcl samples build/records/tempco_mismatch tempco tt tc_ppm $(TEMPCO_SAMPLES) \
	    || status=1; \
	exit $$status

# Datasheet curves from the run folder of a CI run, with its commit in every
# caption: make plots RUN=build/signoff/pyrcal COMMIT=abc1234
PLOT_ENV := build/plot_env
PLOT_FOLDER ?= doc
$(PLOT_ENV)/installed:
	rm -rf $(PLOT_ENV)
	python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install --quiet matplotlib
	touch $@

plots: $(PLOT_ENV)/installed
	@[ -n "$(RUN)" ] && [ -n "$(COMMIT)" ] || { echo "plots: RUN and COMMIT must be set"; exit 1; }
	$(PLOT_ENV)/bin/python bench/plot_curves.py $(RUN) $(COMMIT) $(PLOT_FOLDER)

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
