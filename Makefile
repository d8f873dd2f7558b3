# midlife_sram
CONFIG := signoff/midlife_sram.toml
PYTHON := python3

.PHONY: all deps generated check-generated macro-tt test signoff pending clean layout layout-plot \
	extract node-balance kit-lvs plots crossings crossing-runs restore-sweep restore-sweep-runs \
	macro-start macro-start-runs trip-budget trip-budget-runs flow

all: check-generated test

include sizing/Makefile.inc

# Python packages the scripts import
deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Generated netlists
generated: deps
	$(PYTHON) spice/levels/make_core.py

# Rebuild every generated file and fail if it differs from the committed one
check-generated: generated tables
	git diff --exit-code -- spice/levels/core.spice sizing/tables

# Drawn blocks, each from its schematic's sizes
DRAWN := sensor_column bitcell precharge write_driver sense_amp
layout: deps
	for block in $(DRAWN); do $(PYTHON) layout/$$block.py || exit 1; done

# Picture of the layout for the documents
layout-plot: layout
	klayout -zz -r layout/plot.py

# Datasheet plots from a macro run folder (macro.txt), a model run folder (model.json) and
# a headroom run (a folder for each corner with headroom.json):
# make plots MACRO_RUN=build/signoff/midlife_sram/spec/macro/tt MODEL_RUN=... HEADROOM_RUN=...
MACRO_RUN :=
MODEL_RUN :=
HEADROOM_RUN :=
REPORT := build/signoff/midlife_sram/report.json
plots: deps
	$(PYTHON) doc/plots/make_plots.py --out doc/plots $(if $(MACRO_RUN),--macro $(MACRO_RUN)) \
		$(if $(MODEL_RUN),--model $(MODEL_RUN)/model.json --report $(REPORT)) \
		$(if $(HEADROOM_RUN),--headroom $(HEADROOM_RUN))

# Extracted column and the wiring capacitance of its storage nodes
extract: layout
	signoff extract signoff/sensor_column.toml sensor_column --out build/signoff/extract --to build/extracted

node-balance: extract
	$(PYTHON) layout/node_balance.py build/extracted/sensor_column.spice

# The kit's own KLayout LVS, on a copy of the schematic with the kit devices as M and R
# elements; run_lvs.py exits 0 on a mismatch too, so its outcome line is checked
KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
kit-lvs: layout
	rm -rf build/kit-lvs && mkdir -p build/kit-lvs
	sed -E 's/^x([a-z0-9_]+)( .* sg13_lv_[np]mos )/m\1\2/; s/^x([a-z0-9_]+)( .* rppd )/r\1\2/' \
		spice/sensor_column.spice > build/kit-lvs/sensor_column.cdl
	$(PYTHON) $(KIT_LVS) --layout=build/layout/sensor_column.gds --netlist=build/kit-lvs/sensor_column.cdl \
		--topcell=sensor_column --run_dir=build/kit-lvs/run --run_mode=deep > build/kit-lvs/run.log 2>&1 || true
	@grep -h "Outcome" build/kit-lvs/run.log || echo "kit-lvs: no outcome in build/kit-lvs/run.log"
	@grep -q "PASS (netlists match)" build/kit-lvs/run.log

# Main job at typical: the whole macro with the logic in the loop
macro-tt: layout
	signoff sim $(CONFIG) macro --corner tt --samples 0

# Control logic through the stock OpenROAD flow, with the figures of the flow testbench
flow: deps
	$(PYTHON) benches/flow.py build/flow

test: deps
	$(PYTHON) -m unittest discover -s tests -v

signoff: layout
	signoff run $(CONFIG)

# Crossings of the ranges, outside CI: make -j3 crossings
CROSSINGS := ss_cold_high ff_hot_low ss_cold_fast_passives ff_hot_slow_passives
CROSSING_BENCHES := powerup first_read sensor_trip sensor_snm column bitcell_snm bitcell_read_snm row_decoder
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))

crossings: layout
	rm -rf build/crossings
	mkdir -p build/crossings
	echo "$$(git rev-parse --short HEAD) $$(git diff --quiet HEAD && echo clean || echo modified)" > build/crossings/commit
	$(MAKE) --no-print-directory crossing-runs
	$(PYTHON) -m midlife.crossings build/crossings

crossing-runs: $(CROSSING_LOGS)

build/crossings/%/row_decoder.log:
	mkdir -p $(@D)
	{ $(PYTHON) benches/char/run_char.py --config studies/crossings.toml $* benches/char/row_decoder.sp; \
	  echo "exit status $$?"; } > $@.part 2>&1
	mv $@.part $@
	@echo "done $@"

build/crossings/%.log:
	mkdir -p $(@D)
	{ signoff sim studies/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 0 -j 1 \
	    --out build/crossings/$*; echo "exit status $$?"; } > $@.part 2>&1
	mv $@.part $@
	@echo "done $@"

# Trip against the VDD_S restore edge at half and twice its restore time: make -j3 restore-sweep
RESTORE_CORNERS := ss_cold ff_hot
RESTORE_FACTORS := 0.5 1 2
RESTORE_LOGS := $(foreach corner,$(RESTORE_CORNERS),$(foreach factor,$(RESTORE_FACTORS),build/restore_sweep/$(corner)/x$(factor).log))

restore-sweep: layout
	rm -rf build/restore_sweep
	mkdir -p build/restore_sweep
	echo "$$(git rev-parse --short HEAD) $$(git diff --quiet HEAD && echo clean || echo modified)" > build/restore_sweep/commit
	$(MAKE) --no-print-directory restore-sweep-runs
	$(PYTHON) -m midlife.restore build/restore_sweep

restore-sweep-runs: $(RESTORE_LOGS)

build/restore_sweep/%.log:
	mkdir -p $(@D)
	{ signoff sim studies/restore_sweep.toml restore_sweep --corner $(patsubst %/,%,$(dir $*)) \
	    --at restore_factor=$(patsubst x%,%,$(notdir $*)) --samples 0 -j 1 --out build/restore_sweep/$*; \
	  echo "exit status $$?"; } > $@.part 2>&1
	mv $@.part $@
	@echo "done $@"

# Macro bench at the cold corners, no sensor shifted and every sensor shifted: make -j4 macro-start
START_CORNERS := ss_cold sf_cold
START_PATTERNS := none all
START_MASK_none := 0
START_MASK_all := 65535
START_LOGS := $(foreach corner,$(START_CORNERS),$(foreach pattern,$(START_PATTERNS),build/macro_start/$(corner)/$(pattern).log))

macro-start: layout
	rm -rf build/macro_start
	mkdir -p build/macro_start
	echo "$$(git rev-parse --short HEAD) $$(git diff --quiet HEAD && echo clean || echo modified)" > build/macro_start/commit
	$(MAKE) --no-print-directory macro-start-runs
	$(PYTHON) -m midlife.macro_start build/macro_start

macro-start-runs: $(START_LOGS)

build/macro_start/%.log:
	mkdir -p $(@D)
	{ signoff sim studies/macro_start.toml macro --corner $(patsubst %/,%,$(dir $*)) \
	    --at shift_mask=$(START_MASK_$(notdir $*)) --samples 0 -j 1 --out build/macro_start/$*; \
	  echo "exit status $$?"; } > $@.part 2>&1
	mv $@.part $@
	@echo "done $@"

# Trip against process and passives alone at 1.20 V and 27 C: make -j3 trip-budget
BUDGET_CORNERS := tt ss_typical ff_typical sf_typical fs_typical slow_passives fast_passives
BUDGET_LOGS := $(foreach corner,$(BUDGET_CORNERS),build/trip_budget/$(corner).log)

trip-budget: layout
	rm -rf build/trip_budget
	mkdir -p build/trip_budget
	echo "$$(git rev-parse --short HEAD) $$(git diff --quiet HEAD && echo clean || echo modified)" > build/trip_budget/commit
	$(MAKE) --no-print-directory trip-budget-runs
	$(PYTHON) -m midlife.budget build/trip_budget

trip-budget-runs: $(BUDGET_LOGS)

build/trip_budget/%.log:
	mkdir -p $(@D)
	{ signoff sim studies/trip_budget.toml sensor_trip --corner $* --samples 0 -j 1 --out build/trip_budget/$*; \
	  echo "exit status $$?"; } > $@.part 2>&1
	mv $@.part $@
	@echo "done $@"

pending:
	@cat signoff/pending

clean:
	rm -rf build
