# safpipe6 build: leaf-cell netlists from xschem, the co-simulated correction logic, benches and sign-off.

CELLS := tgate ota_sh ota_m1 ota_mdac cmfb strongarm strongarm_mid dacsel clkgen bias refamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/safpipe6.toml
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1'

.PHONY: all netlists cosim layout plots wakeup-stopped typ test pytest signoff blocks block-offsets crossings logic flow \
  datasheet clean

all: netlists cosim layout

# drawn blocks: one KLayout script each, run by the Python that has the klayout module
PYTHON_EXE ?= python3
layout: build/gds/sh.gds build/gds/mdac1.gds

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@

netlists: $(NETLISTS)

# a cell that instantiates another carries its copy, so every netlist follows every schematic
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem $*.sch && rm -rf simulations
	@grep -qi '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; exit 1; }

cosim: build/correct_cosim.vvp

build/correct_cosim.vvp: rtl/correct.sv benches/correct_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ benches/correct_cosim.sv rtl/correct.sv

# ramp and coherent sine at the typical corner, with their plots in build/; a missed row is reported and the
# records are still plotted, while a run that left no record fails in the plot step
typ: all
	@echo "make typ: ramp (128 samples, then the model on the same ramp) and coherent sine at the typical corner,"
	@echo "  two ngspice runs of 14.4 us of the whole converter at once; about 25 minutes on this machine. Each run's"
	@echo "  simulated time is printed once a minute; the folders are in build/signoff/safpipe6.sim.ramp+sine/spec/."
	@rm -rf build/signoff/safpipe6.sim.ramp+sine; bash benches/progress.sh build/signoff/safpipe6.sim.ramp+sine 14.4 & \
	  watcher=$$!; signoff sim $(CONFIG) ramp sine --corner typ || echo "make typ: a row is missed or a run failed (see above)"; \
	  kill $$watcher
	python3 -m meas.plots build/signoff/safpipe6.sim.ramp+sine build ramp sine

# signoff sim of benches (1) at corners (2) with options (3) through benches/blocks.toml, outside CI; each run's
# printed figures go to (4)/BENCH.CORNER.log
define simulate
	@mkdir -p $(4)
	@for bench in $(1); do for corner in $(2); do \
	  echo "signoff sim benches/blocks.toml $$bench --corner $$corner $(3)"; \
	  signoff sim benches/blocks.toml $$bench --corner $$corner $(3) > $(4)/$$bench.$$corner.log 2>&1 \
	    || echo "  failed: see $(4)/$$bench.$$corner.log"; \
	done; done
endef

BLOCK_BENCHES := ron leakage bias_block clkgen_block comparator_block flash_block refgen_block sh_block mdac23_settle \
  mdac1_residue dacsel_block ota_mdac_headroom
OFFSET_BENCHES := ota_mdac_offset mdac1_offset
CROSSINGS := ss_cold ss_hot ff_hot_low ff_cold_high ss_bcs ff_wcs

# block benches at the three corners
blocks: all
	$(call simulate,$(BLOCK_BENCHES),typ slow fast,,build/blocks)

# the blocks' own offsets over 20 fixed-seed mismatch samples at each corner
block-offsets: all
	$(call simulate,$(OFFSET_BENCHES),typ slow fast,--samples 20,build/blocks)

# the converter's wake-ups with CLK stopped high, then low, in power-down, at the three corners
wakeup-stopped: all
	$(call simulate,wakeup_stopped,typ slow fast,,build/blocks)

# each block's shortest bench once at the crossings of the specification's ranges
crossings: all
	$(call simulate,$(BLOCK_BENCHES),$(CROSSINGS),,build/crossings)

# the datasheet's plots from the records of the last whole sign-off run
plots: layout
	python3 -m meas.plots build/signoff/safpipe6 doc/plots
	$(PYTHON_EXE) layout/plot.py build/gds/sh.gds doc/plots/sh_layout.png
	$(PYTHON_EXE) layout/plot.py build/gds/mdac1.gds doc/plots/mdac1_layout.png

# the correction logic: its self-checking bench and reset test in Icarus, then the OpenROAD flow and its plot
logic:
	bash benches/logic.sh

flow:
	bash flow/run.sh
	$(PYTHON_EXE) layout/plot.py build/flow/results/ihp-sg13g2/correct/base/6_final.gds doc/plots/correct_layout.png

# the datasheet's table of printed figures from the last whole sign-off run
datasheet:
	python3 -m meas.datasheet build/signoff/safpipe6 doc/datasheet_figures.md \
	  "the whole sign-off run of commit $$(git rev-parse --short HEAD) (build/signoff/safpipe6)"

pytest:
	python3 -m pytest -q tests

# every configuration in signoff/ (the converter, and each drawn block of kind analog). The drawn blocks'
# configurations start once the converter's stability runs are dispatched (its last bench but the model's runs
# without mismatch, about 69 of its 79 minutes of rows in the whole run of commit 356af20, when its cores start to
# fall idle) or once its run has ended, on three cores each at the same priority, and fill the cores that its last
# runs and its faults leave. Started at once at the same priority (commit 4591200) the whole run took 108 minutes;
# at nice 19 beside the converter (commit 356af20) they got almost no CPU and their simulations timed out at 20
# minutes. Their output goes to build/signoff-NAME.log, printed whole once they end. Any configuration that fails
# fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BESIDE := $(filter-out signoff/safpipe6.toml,$(CONFIGS))
TAIL_RUN := build/signoff/safpipe6/spec/stability/typ
signoff: all
	@mkdir -p build; rm -rf build/signoff/safpipe6 build/signoff-safpipe6.ended; \
	( while [ ! -e $(TAIL_RUN) ] && [ ! -e build/signoff-safpipe6.ended ]; do sleep 10; done; \
	  echo "signoff: starting $(BESIDE) beside the converter's last runs"; pids=""; \
	  for config in $(BESIDE); do \
	      signoff run -j 3 $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	  done; \
	  status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status ) & beside=$$!; \
	echo "signoff run signoff/safpipe6.toml (then, from its stability runs on: $(BESIDE))"; \
	status=0; signoff run signoff/safpipe6.toml || status=1; \
	touch build/signoff-safpipe6.ended; wait $$beside || status=1; \
	for config in $(BESIDE); do echo "signoff run $$config"; cat build/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

test: all pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
