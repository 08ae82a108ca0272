# homram model benches

MODEL := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(MODEL)..)
RTL := $(ROOT)/rtl/sequencer.sv
SOURCES := $(MODEL)homram.sv $(RTL)

IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator

OUT ?= $(ROOT)/build/model
PARAMETER_FILE := homram_params.txt

# The sequencer has no timescale of its own. Icarus takes the one of
# homram.sv, listed before it, so its timescale warning is turned off, and
# Verilator is given it on the command line. Every computed delay of the
# model and the benches is positive, which --no-sched-zero-delay relies on.
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale
VERILATOR_FLAGS := --binary --timing -j 1 -Wall --timescale 1ns/1ps --no-sched-zero-delay

# the binaries that homram.model runs, and the hashes of their sources
BINARIES := $(OUT)/march.vvp $(OUT)/read.vvp $(OUT)/march_obj/march_tb
STAMP := $(OUT)/sources.sha256
STAMPED := model/homram.sv model/march_tb.sv model/read_tb.sv rtl/sequencer.sv

.PHONY: all inputs march-icarus march-verilator read-icarus read-verilator

all: $(BINARIES) $(STAMP)

$(STAMP): $(BINARIES)
	cd $(ROOT) && sha256sum $(STAMPED) > $@.tmp && mv $@.tmp $@

$(OUT)/march.vvp: $(MODEL)march_tb.sv $(SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s march_tb -o $@ $(MODEL)march_tb.sv $(SOURCES)

$(OUT)/read.vvp: $(MODEL)read_tb.sv $(SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s read_tb -o $@ $(MODEL)read_tb.sv $(SOURCES)

$(OUT)/march_obj/march_tb: $(MODEL)march_tb.sv $(SOURCES)
	$(VERILATOR) $(VERILATOR_FLAGS) --top-module march_tb --Mdir $(@D) -o march_tb $(MODEL)march_tb.sv $(SOURCES)

$(OUT)/read_obj/read_tb: $(MODEL)read_tb.sv $(SOURCES)
	$(VERILATOR) $(VERILATOR_FLAGS) --top-module read_tb --Mdir $(@D) -o read_tb $(MODEL)read_tb.sv $(SOURCES)

# by-hand runs on the parameter file in PARAMS
inputs:
	@test -n "$(PARAMS)" || { echo "error: PARAMS names no folder"; exit 1; }

march-icarus: inputs $(OUT)/march.vvp
	$(VVP) -n "$(OUT)/march.vvp" +homram_params="$(PARAMS)/$(PARAMETER_FILE)"

read-icarus: inputs $(OUT)/read.vvp
	$(VVP) -n "$(OUT)/read.vvp" +homram_params="$(PARAMS)/$(PARAMETER_FILE)"

march-verilator: inputs $(OUT)/march_obj/march_tb
	"$(OUT)/march_obj/march_tb" +homram_params="$(PARAMS)/$(PARAMETER_FILE)"

read-verilator: inputs $(OUT)/read_obj/read_tb
	"$(OUT)/read_obj/read_tb" +homram_params="$(PARAMS)/$(PARAMETER_FILE)"
