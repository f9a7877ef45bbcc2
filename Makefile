# emmloop build and checks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIG ?= signoff/emmloop.toml
BENCH ?= wakeup
CORNER ?= tt
CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
YOSYS ?= yosys
OPENVAF ?= openvaf
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELL_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
JOBS ?= 8
WAKE_RUN := build/signoff/emmloop.sim.wakeup/spec/wakeup/tt
RUN ?= build/signoff/emmloop
KLAYOUT ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := ea ost hold_switch hold_cap

.PHONY: all rtl model cells layout layout-plot crossed wakeup bench block plots datasheet-table offset-range unit signoff test clean

all: rtl model cells layout

# sequencer for co-simulation
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(dir $@)
	rm -f $@
	iverilog -g2012 -o $@ -s sequencer $< -l $(CELLS)/sg13g2_udp.v -l $(CELLS)/sg13g2_stdcell.v 2>&1 \
	  | { grep -v "sorry: ifnone with an edge-sensitive path" || true; }
	@test -s $@

# behavioural model for ngspice
model: build/model/emmloop.osdi

build/model/emmloop.osdi: model/emmloop.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@
	@test -s $@

# sequencer as kit cells, for the supply bench
# The ports follow sequencer_cosim in spice/emmloop.spice, and every net gets
# a wire estimate.
SEQUENCER_PORTS := clk pd cal_en gain_0 gain_1 bias_ok precharge sample ost_enable cf_short cf_connect \
  ready gain_step_0 gain_step_1
cells: build/sequencer/sequencer_cells.spice

build/sequencer/sequencer.json: rtl/sequencer.sv scripts/sequencer_synth.tcl
	@mkdir -p $(dir $@)
	LIBERTY=$(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib OUT=$@ \
	  $(YOSYS) -q -l build/sequencer/synth.log -c scripts/sequencer_synth.tcl

build/sequencer/sequencer_cells.spice: build/sequencer/sequencer.json scripts/cell_netlist.py
	$(PYTHON) scripts/cell_netlist.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@ \
	  --top sequencer --subckt sequencer_cells --ports "$(SEQUENCER_PORTS)" --wire 2f

# drawn core cells, one GDS each
layout: $(foreach cell,$(DRAWN),build/gds/$(cell).gds)

# The cell scripts read the device sizes from the schematics.
build/gds/ea.gds: spice/ea_ota.spice spice/ea_network.spice
build/gds/%.gds: layout/draw.py layout/parts.py layout/%.py spice/%.spice
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -t -r layout/draw.py -rd cell=$* -rd out=$@
	@test -s $@

# picture of the drawn core for the README
layout-plot: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/plot.py -rd out=doc/plots/core_layout.png

# block benches at the crossed corners, outside CI
CROSSED := slow_cold_high,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc,slow_n_fast_p,fast_n_slow_p
crossed:
	$(SIGNOFF) sim benches/blocks/crossed.toml ea_ota_ac ea_loop ost hold_switch level_shift fbamp_ac bias --corner $(CROSSED)

# wake-up at the typical corner, with its plot
wakeup: rtl model layout
	$(SIGNOFF) sim $(CONFIG) wakeup --corner tt
	$(PYTHON) scripts/plot_wakeup.py $(WAKE_RUN)/wakeup.txt doc/plots/wakeup.png

# one bench at one corner: make bench BENCH=loop CORNER=ss_cold
bench: rtl model cells layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one block bench at one corner: make block BENCH=ea_ota_ac CORNER=tt
block:
	$(SIGNOFF) sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

# datasheet plots from a finished signoff run: make plots RUN=path/to/run
plots:
	$(PYTHON) scripts/plot_wakeup_corners.py $(RUN) doc/plots/wakeup_corners.png
	$(PYTHON) scripts/plot_offset_samples.py $(RUN) doc/plots/offset_samples.png
	$(PYTHON) scripts/plot_loop_gain.py $(RUN) doc/plots/cartesian_loop_gain.png

# electrical table of the datasheet from the same run
datasheet-table:
	$(PYTHON) scripts/datasheet_table.py $(RUN) --config $(CONFIG) --datasheet doc/datasheet.md

# source-offset sweep for the correction range, the three corners side by side on six cores
RANGE_CORNERS := tt ss_cold ff_hot
offset-range: rtl model layout
	@mkdir -p build/runs
	for corner in $(RANGE_CORNERS); do \
	  ( $(PYTHON) scripts/offset_range.py --config $(CONFIG) --signoff $(SIGNOFF) --corners $$corner \
	      --per-sign 1 --output build/runs/offset_range_$$corner.md > build/runs/offset_range_$$corner.log 2>&1; \
	    echo $$? > build/runs/offset_range_$$corner.status ) & \
	done; wait; \
	for corner in $(RANGE_CORNERS); do \
	  test "$$(cat build/runs/offset_range_$$corner.status)" = 0 || { cat build/runs/offset_range_$$corner.log; exit 1; }; \
	done
	$(PYTHON) scripts/offset_range.py --config $(CONFIG) --report-only --corners tt,ss_cold,ff_hot \
	  --per-sign 1 --output doc/offset_range.md

unit:
	$(PYTHON) -m pytest -q tests

# The drawn cells' configurations run one core each beside the macro's.
signoff: rtl model cells layout
	@echo "signoff/pending:"
	@cat signoff/pending
	@mkdir -p build/logs
	@for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config -j 1 > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	echo "signoff run $(CONFIG)"; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS); status=$$?; \
	wait; \
	for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
