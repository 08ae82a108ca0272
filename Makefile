# homram build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
JOBS ?= 1

CELLS := bitcell precharge colmux wdriver senseamp predecoder wldriver delay_chain arrswitch pswitch rclamp
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells rtl stimulus layout model test check crossings retention-plot clean

all: cells rtl stimulus layout model

# netlist the xschem leaves
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<) > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* (see $@.log)"; rm -f $@; exit 1; }

# sequencer: synthesis onto sky130_fd_sc_hd and its SPICE netlist
HD := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
HD_LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQUENCER_PORTS := CLK CE WE MODE PD RSTB RET ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 \
  DIN0 DIN1 DIN2 DIN3 RA0 RA1 RA2 RA3 CA0 CA1 D0 D1 D2 D3 WRITE IDLEPRE ACLK RST RETON RETCL VDD VSS

rtl: build/rtl/sequencer.spice

build/rtl/sequencer.json: rtl/sequencer.sv scripts/synth.tcl
	@mkdir -p $(@D)
	LIBERTY=$(HD_LIBERTY) yosys -q -l build/rtl/synth.log -c scripts/synth.tcl

build/rtl/sequencer.spice: build/rtl/sequencer.json scripts/yosys_spice.py
	$(PYTHON) scripts/yosys_spice.py --liberty $(HD_LIBERTY) \
	  --ports "$(SEQUENCER_PORTS)" $< $(HD)/spice/sky130_fd_sc_hd.spice $@

# drawn critical column and array
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CORE_LAYOUT := core.gds core.spice colmux.gds precharge.gds
ARRAY_LAYOUT := array.gds array_slice.gds senseamp.gds

layout: build/layout/core.gds build/layout/array.gds

build/layout/core.gds: layout/core.tcl layout/blocks.tcl
	@mkdir -p $(@D)
	rm -f $(CORE_LAYOUT:%=$(@D)/%)
	$(MAGIC) layout/core.tcl < /dev/null > $(@D)/magic.log 2>&1
	@for file in $(CORE_LAYOUT); do \
	  test -s $(@D)/$$file || { echo "magic wrote no $(@D)/$$file (see $(@D)/magic.log)"; rm -f $@; exit 1; }; \
	done

build/layout/array.gds: layout/array.tcl layout/blocks.tcl
	@mkdir -p $(@D)
	rm -f $(ARRAY_LAYOUT:%=$(@D)/%)
	$(MAGIC) layout/array.tcl < /dev/null > $(@D)/array.log 2>&1
	@for file in $(ARRAY_LAYOUT); do \
	  test -s $(@D)/$$file || { echo "magic wrote no $(@D)/$$file (see $(@D)/array.log)"; rm -f $@; exit 1; }; \
	done

# model binaries for Icarus and Verilator, which read their parameters at run time
model:
	$(MAKE) -C model all OUT=$(abspath build/model)

# bench stimulus
stimulus: build/stim/.done

build/stim/.done: $(wildcard homram/*.py)
	@mkdir -p $(@D)
	$(PYTHON) -m homram.pattern --out $(@D)
	@touch $@

test:
	$(PYTHON) -m pytest -q tests

# the project's test command: pytest, then signoff on every configuration, JOBS runs at once
check: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run -j $(JOBS) $$config"; signoff run -j $(JOBS) $$config || exit 1; done

# corner crossings, outside CI
# A command that already ended with exit 0 on the same inputs is skipped, so an
# interrupted record can be finished. The table is written even when a command
# failed, and the target then fails.
CROSSINGS_ROOT ?= build/crossings
CROSSINGS_CORES ?= 3

crossings: all
	$(PYTHON) scripts/crossings.py decks
	status=0; $(PYTHON) scripts/crossings.py run --root $(CROSSINGS_ROOT) --cores $(CROSSINGS_CORES) || status=$$?; \
	$(PYTHON) scripts/crossings.py table --root $(CROSSINGS_ROOT) && exit $$status

# power-down and retention current against temperature, outside CI
RETENTION_RUNS ?= build/retention_current

retention-plot: all
	$(PYTHON) scripts/retention_current.py --runs $(RETENTION_RUNS) -j 4

clean:
	rm -rf build
