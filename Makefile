# midlife_sram
CONFIG := signoff/midlife_sram.toml
PYTHON := python3

.PHONY: all deps generated check-generated macro-tt test signoff pending clean crossings crossing-runs \
	restore-sweep restore-sweep-runs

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

# Main job at typical: the whole macro with the logic in the loop
macro-tt: deps
	signoff sim $(CONFIG) macro --corner tt --samples 0

test: deps
	$(PYTHON) -m unittest discover -s tests -v

signoff: deps
	signoff run $(CONFIG)

# Crossings of the ranges, outside CI: make -j3 crossings
CROSSINGS := ss_cold_high ff_hot_low ss_cold_fast_passives ff_hot_slow_passives
CROSSING_BENCHES := powerup sensor_trip sensor_snm column bitcell_snm bitcell_read_snm row_decoder
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))

crossings: deps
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

restore-sweep: deps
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

pending:
	@cat signoff/pending

clean:
	rm -rf build
