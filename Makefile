# PYRCAL build and checks

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

RTL := rtl/pyrcal_cal.sv rtl/pyrcal_cal_cosim.sv
VVP := build/rtl/pyrcal_cal.vvp
SIGNOFF_CONFIG := signoff/pyrcal.toml

.PHONY: all rtl lint test cal-tt crossings signoff clean

all: rtl lint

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

# one calibration at the typical corner
cal-tt: all
	signoff sim $(SIGNOFF_CONFIG) cal --corner tt --samples 0

# cases outside CI: the supply crossings of the level shifters
crossings: all
	signoff sim $(SIGNOFF_CONFIG) comparator --corner ss_cold --at vdd=3.6 | tee build/crossing_comparator_ss_cold_3v6.log
	signoff sim $(SIGNOFF_CONFIG) cal --corner ss_cold --at vdd=3.6 --samples 0 | tee build/crossing_cal_ss_cold_3v6.log
	signoff sim $(SIGNOFF_CONFIG) comparator --corner ff_hot --at vdd=3.0 | tee build/crossing_comparator_ff_hot_3v0.log

signoff: all
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
