# homram model benches

MODEL := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL := $(MODEL)../rtl/sequencer.sv
SOURCES := $(MODEL)homram.sv $(RTL)

IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator

# The sequencer has no timescale of its own. Icarus takes the one of
# homram.sv, listed before it, so its timescale warning is turned off, and
# Verilator is given it on the command line. Every computed delay of the
# model and the benches is positive, which --no-sched-zero-delay relies on.
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale
VERILATOR_FLAGS := --binary --timing -j 1 -Wall --timescale 1ns/1ps --no-sched-zero-delay

.PHONY: inputs march-icarus march-verilator read-icarus read-verilator

inputs:
	@test -n "$(PARAMS)" || { echo "error: PARAMS names no folder"; exit 1; }
	@test -f "$(PARAMS)/homram_params.svh" || { echo "error: no homram_params.svh in $(PARAMS)"; exit 1; }
	@test -n "$(OUT)" || { echo "error: OUT names no folder"; exit 1; }
	@mkdir -p "$(OUT)"

march-icarus: inputs
	$(IVERILOG) $(IVERILOG_FLAGS) -I"$(PARAMS)" -s march_tb -o "$(OUT)/march.vvp" $(MODEL)march_tb.sv $(SOURCES)
	$(VVP) -n "$(OUT)/march.vvp"

read-icarus: inputs
	$(IVERILOG) $(IVERILOG_FLAGS) -I"$(PARAMS)" -s read_tb -o "$(OUT)/read.vvp" $(MODEL)read_tb.sv $(SOURCES)
	$(VVP) -n "$(OUT)/read.vvp"

march-verilator: inputs
	$(VERILATOR) $(VERILATOR_FLAGS) -I"$(PARAMS)" --top-module march_tb --Mdir "$(OUT)/march_obj" \
	  -o march_tb $(MODEL)march_tb.sv $(SOURCES)
	"$(OUT)/march_obj/march_tb"

read-verilator: inputs
	$(VERILATOR) $(VERILATOR_FLAGS) -I"$(PARAMS)" --top-module read_tb --Mdir "$(OUT)/read_obj" \
	  -o read_tb $(MODEL)read_tb.sv $(SOURCES)
	"$(OUT)/read_obj/read_tb"
