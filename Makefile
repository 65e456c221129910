CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIM_DIR := build/signoff/intquadvco.sim.qvco/spec/qvco/tt
CORES ?= 3

.PHONY: all deps sim test test-scripts test-model layout-rules signoff pending crossings clean layout extracted layout-png

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

sim: deps extracted
	signoff sim signoff/intquadvco.toml qvco --corner tt
	$(PYTHON) scripts/plot_outputs.py $(SIM_DIR)/qvco.txt build/qvco_outputs.png

test: deps test-scripts layout-rules signoff pending

test-scripts:
	$(PYTHON) -m pytest -q tests

# the model's own testbench, also part of test-scripts
test-model:
	$(PYTHON) -m pytest -q tests/test_model.py

layout-rules: layout
	$(PYTHON) scripts/layout_rules.py build/qvco.gds

signoff: layout extracted
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# run once on the drawn block before the corners close, never in CI
crossings: deps extracted
	signoff sim benches/crossings.toml crossings -j $(CORES)

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

cells/band_bank.spice: cells/band_bank.tcl
	tclsh cells/band_bank.tcl

layout: build/qvco.gds

build/qvco.gds: layout/qvco.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/qvco.py $@

extracted: build/qvco_extracted.spice

build/qvco_extracted.spice: build/qvco.gds scripts/qvco_extracted.tcl cells/qvco.spice cells/oscillator.spice cells/core.spice cells/varactor.spice cells/band_bank.spice
	signoff extract signoff/qvco.toml qvco
	tclsh scripts/qvco_extracted.tcl build/extracted/qvco.spice $@

layout-png: build/qvco.gds
	$(PYTHON) scripts/layout_png.py build/qvco.gds doc/qvco_layout.png
