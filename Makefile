# homram build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := bitcell precharge colmux wdriver senseamp predecoder wldriver delay_chain
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells rtl stimulus test clean

all: cells rtl stimulus

# netlist the xschem leaves
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<) > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* (see $@.log)"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
