# midlife_sram
CONFIG := signoff/midlife_sram.toml
PYTHON := python3

.PHONY: all deps generated check-generated macro-tt test signoff pending clean layout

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

# Sensor column layout, drawn from the schematic's sizes
layout: deps
	$(PYTHON) layout/sensor_column.py

# Main job at typical: the whole macro with the logic in the loop
macro-tt: deps
	signoff sim $(CONFIG) macro --corner tt --samples 0

test: deps
	$(PYTHON) -m unittest discover -s tests -v

signoff: deps
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
