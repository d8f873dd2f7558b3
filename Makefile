# midlife_sram
CONFIG := signoff/midlife_sram.toml
PYTHON := python3

.PHONY: all deps generated check-generated macro-tt test signoff pending clean layout layout-plot \
	extract node-balance kit-lvs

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

# Picture of the layout for the documents
layout-plot: layout
	klayout -zz -r layout/plot.py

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
