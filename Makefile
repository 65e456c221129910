CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIM_DIR := build/signoff/intquadvco.sim.qvco/spec/qvco/tt
CORES ?= 3
RUN_DIR ?= build/signoff/intquadvco/spec
MODEL_DIR ?= $(RUN_DIR)
TUNING_DIR ?= $(RUN_DIR)
TABLE_SOURCE ?= the sign-off run in $(RUN_DIR)
TUNING_CORNERS := tt slow_cold fast
COVERAGE_CORNERS := tt slow slow_cold fast
MODEL_LOG ?= command.log

.PHONY: all deps sim test test-parts test-scripts test-model layout-rules layout-resistance signoff pending crossings phase-noise-record clean layout extracted layout-png plots curves tuning-table wiring-estimate bias-spread

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

sim: deps extracted
	signoff sim signoff/intquadvco.toml qvco --corner tt
	$(PYTHON) scripts/plot_outputs.py $(SIM_DIR)/qvco.txt build/qvco_outputs.png

# the script tests run beside the layout, its extraction and the sign-off runs, each target's
# output printed whole when it ends; signoff/pending is printed last, whatever failed
test: deps
	@status=0; $(MAKE) --no-print-directory -k -j3 --output-sync=target test-parts || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

test-parts: test-scripts layout-rules layout-resistance signoff

# test_generated reads cells/band_bank.spice, which the extraction's rule may rewrite
test-scripts: cells/band_bank.spice
	$(PYTHON) -m pytest -q tests

# the model's own testbench, also part of test-scripts
test-model:
	$(PYTHON) -m pytest -q tests/test_model.py

layout-rules: layout
	$(PYTHON) scripts/layout_rules.py build/qvco.gds

layout-resistance: layout
	$(PYTHON) scripts/layout_resistance.py build/qvco.gds

# the configurations run side by side, each into its own log, printed in turn when all are done
signoff: layout extracted
	@mkdir -p build/logs; pids=; for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; exit $$status

# run once on the drawn block before the corners close, never in CI
crossings: deps extracted
	signoff sim benches/crossings.toml crossings -j $(CORES)

# phase noise at both band and vtune ends, for the datasheet, never in CI; one bench at a time,
# since each runs two ngspice processes
phase-noise-record: deps extracted
	signoff sim signoff/intquadvco.toml phase_noise --corner tt --at band=0,7 --at vtune=0.2,1.0 \
		-j 1 --out build/signoff/phase_noise_record

# the start-up case that the wiring resistance moves most, slow, band 7, vtune 1.2 V at trim codes
# 0 and 4, on the project extraction and on its copy with the resistance estimated from the
# drawing; never in CI
wiring-estimate: deps build/qvco_wired.spice
	for netlist in extracted wired; do \
		signoff sim benches/wiring_estimate.toml wiring_startup --corner slow_trim0,slow_trim4 \
			-D netlist=$$netlist -j 2 --out build/signoff/wiring_$$netlist || exit 1; \
	done

build/qvco_wired.spice: build/qvco.gds build/qvco_extracted.spice scripts/wiring_estimate.py scripts/layout_resistance.py
	mkdir -p build/pcell_tmp
	TMPDIR=$(abspath build/pcell_tmp) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		$(KLAYOUT_PYTHON) scripts/wiring_estimate.py write build/qvco.gds build/qvco_extracted.spice $@

# one-sigma spread of the core tail over 16 mismatch seeds, a design figure, never in CI; each
# corner runs one ngspice at a time
bias-spread: deps extracted
	signoff sim signoff/intquadvco.toml bias_spread --corner tt,slow,slow_cold,fast -j 2 \
		--out build/signoff/bias_spread

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

cells/band_bank.spice: cells/band_bank.tcl
	tclsh cells/band_bank.tcl

layout: build/qvco.gds

# the kit's PCell library writes its preprocessed modules to TMPDIR and deletes them, so
# layouts built side by side (the planted faults) each get a folder of their own
build/qvco.gds: layout/qvco.py
	mkdir -p build/pcell_tmp
	TMPDIR=$(abspath build/pcell_tmp) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/qvco.py $@

extracted: build/qvco_extracted.spice

build/qvco_extracted.spice: build/qvco.gds scripts/qvco_extracted.tcl cells/qvco.spice cells/oscillator.spice cells/core.spice cells/varactor.spice cells/band_bank.spice
	signoff extract signoff/qvco.toml qvco
	tclsh scripts/qvco_extracted.tcl build/extracted/qvco.spice $@

layout-png: build/qvco.gds
	$(PYTHON) scripts/layout_png.py build/qvco.gds doc/qvco_layout.png

# datasheet plots and the model's tuning table, from the waveforms and tables of the last signoff
# run (make signoff); MODEL_DIR and TUNING_DIR point at single-bench runs instead
plots: deps curves
	$(PYTHON) scripts/plot_outputs.py $(RUN_DIR)/qvco/tt/qvco.txt doc/qvco_outputs.png
	$(PYTHON) scripts/plot_startup.py $(RUN_DIR)/startup/slow/startup7v1.2.txt doc/startup_slow.png \
		--title "slow, band 7, vtune 1.2 V"
	$(PYTHON) scripts/plot_tuning.py doc/tuning.png $(foreach corner,$(TUNING_CORNERS),\
		--curves $(corner)=build/curves_$(corner).txt --tuning $(corner)=$(TUNING_DIR)/tuning/$(corner) \
		--points $(corner)=$(MODEL_DIR)/model/$(corner)/$(MODEL_LOG))
	$(PYTHON) scripts/plot_bands.py doc/coverage_bands.png \
		$(foreach corner,$(COVERAGE_CORNERS),$(corner)=$(RUN_DIR)/coverage/$(corner)/post.log)

tuning-table: deps curves
	$(PYTHON) scripts/tuning_table.py doc/tuning_table.rst --source "$(TABLE_SOURCE)" \
		$(foreach corner,$(TUNING_CORNERS),\
		--curves $(corner)=build/curves_$(corner).txt --tuning $(corner)=$(TUNING_DIR)/tuning/$(corner))

curves: build/model_report.vvp
	for corner in $(TUNING_CORNERS); do \
		vvp build/model_report.vvp +tables=$(MODEL_DIR)/model/$$corner/tables +curves \
			> build/curves_$$corner.txt || exit 1; \
	done

build/model_report.vvp: model/intquadvco.sv benches/model_report.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^
