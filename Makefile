# midlife_sram
CONFIG := signoff/midlife_sram.toml
PYTHON := python3

.PHONY: all deps generated check-generated macro-tt test signoff pending clean crossings crossing-runs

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

pending:
	@cat signoff/pending

clean:
	rm -rf build
