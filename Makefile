VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test unit signoff pending transmit settled sweep-mismatch sweep-supply crossed testmode-fit plot-runs plots layout layout-png clean

all: test

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy==2.4.6 pytest==9.2.0 matplotlib==3.11.2

include tables/tables.mk

# LAYOUT
# The kit's cells run in KLayout's own Python, so the layout venv is made from it and keeps its
# site packages.
PYTHON_EXE ?= $(error PYTHON_EXE must name the Python that holds the klayout module)
LAYOUT_VENV := build/layout-venv
LAYOUT_PYTHON := $(LAYOUT_VENV)/bin/python

$(LAYOUT_PYTHON):
	$(PYTHON_EXE) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check gdstk==1.0.2

layout: $(LAYOUT_PYTHON)
	$(LAYOUT_PYTHON) layout/pa_core.py

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/pa_core.gds doc/pa_core_layout.png

# CHECKS
test: unit signoff pending

unit: $(PYTHON)
	$(PYTHON) -m pytest -q

# The block configurations run beside the whole macro, each into its own log, which is printed
# when the macro's run ends.
MACRO_CONFIG := signoff/jewpa.toml
signoff: $(PYTHON) layout
	@mkdir -p build/logs; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(MACRO_CONFIG)) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; \
	echo "signoff run $(MACRO_CONFIG)"; signoff run $(MACRO_CONFIG) || status=1; \
	for entry in $$pids; do \
	  name=$${entry#*:}; \
	  wait $${entry%%:*} || status=1; \
	  echo "signoff run signoff/$$name.toml"; cat build/logs/signoff-$$name.log; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# MAIN JOB
transmit: $(PYTHON)
	signoff sim signoff/jewpa.toml transmit --corner tt --samples 0

# SETTLED STAGE
# The transmit bench as CI runs it, against the same runs with every quadrant 114 LO periods long
# (over 500 ns after EN), measured over its last 8 periods, with MP1's gate and the cascode gates
# saved. The comparison fails where a quadrant's power differs by more than 0.2 dB or its H2 by more
# than 1 dB. The sims' own verdicts are ignored, because the comparison is the record.
LONG_PERIODS := 114
settled: $(PYTHON) layout
	-signoff sim signoff/jewpa.toml transmit -j $(SWEEP_JOBS) --corner $(ALL_CORNERS) --samples 0 --out build/settled/short
	-signoff sim signoff/jewpa.toml transmit -j $(SWEEP_JOBS) --corner $(ALL_CORNERS) --samples 0 \
	  --at quad_periods=$(LONG_PERIODS) --at measure_periods=8 --at save_gates=1 --out build/settled/long
	$(PYTHON) -m jewpa.settled build/settled/short build/settled/long

# LONG SWEEPS
# Each writes its tables under build/sweep/ (spec/table.md and spec/values.csv of every bench), for
# the datasheet. The mismatch sweep takes every mismatch row to every corner with more samples than
# CI runs, the transmit bench at both ends of the cell's range. The supply sweep takes the transmit
# bench over the cell's range at tt and both temperature ends. Several CPU hours, so CI never runs
# them.
ALL_CORNERS := tt,ss_cold,ff_hot,sf_hot,fs_cold
SWEEP_JOBS ?= 6
sweep-mismatch: $(PYTHON) layout
	@status=0; \
	signoff sim signoff/jewpa.toml transmit -j $(SWEEP_JOBS) --corner $(ALL_CORNERS) --samples 30 --at vbat=1.2,1.55 --out build/sweep/mismatch/transmit || status=1; \
	signoff sim signoff/jewpa.toml testmode -j $(SWEEP_JOBS) --corner $(ALL_CORNERS) --samples 8 --out build/sweep/mismatch/testmode || status=1; \
	signoff sim signoff/jewpa.toml enable -j $(SWEEP_JOBS) --corner $(ALL_CORNERS) --samples 8 --out build/sweep/mismatch/enable || status=1; \
	exit $$status

SUPPLY_VOLTS := 1.2,1.3,1.4,1.5,1.55
# signoff judges the efficiency rows at every cell voltage, though the specification sets them at
# 1.5 V only, so the sweep's verdict is ignored and its table is the record.
sweep-supply: $(PYTHON) layout
	-signoff sim signoff/jewpa.toml transmit -j $(SWEEP_JOBS) --corner tt --samples 0 --at vbat=$(SUPPLY_VOLTS) --at temp=-20,27,85 --out build/sweep/supply

# Every block bench at the crossed corners of its own configuration.
crossed: $(PYTHON) layout
	signoff sim bench/crossed/crossed.toml modulator_block drive_block detector_block stage transmit -j $(SWEEP_JOBS) --out build/sweep/crossed

# TEST-MODE CURVE
# The sim's own verdict is ignored, because before the fit its rows judge the old curve. The fit
# reads every run folder and fails on any run that left no waveform. The cell voltages reach past
# its range so that the curve spans the power of every corner.
FIT_VOLTS := 1.0,1.1,1.2,1.3,1.4,1.5,1.6
testmode-fit: $(PYTHON)
	-signoff sim signoff/jewpa.toml testmode --corner tt --samples 0 --at vbat=$(FIT_VOLTS) --out build/testmode-fit
	$(PYTHON) -m jewpa.testmode_fit fit build/testmode-fit/spec/testmode/*

# PLOTS
# make plots only reads recorded runs, and fails on any that is missing. The supply sweep, a whole
# signoff run of jewpa (for H2 with its mismatch samples) and plot-runs make them.
SUPPLY_SWEEP ?= build/sweep/supply
HARMONIC2_RUN ?= build/signoff/jewpa
ENABLE_RUN ?= build/plots/enable/spec/enable/tt
TESTMODE_RUNS ?= build/plots/testmode
MODEL_PARAMETERS ?= build/plots/model/spec/model/tt/model.params
plot-runs: $(PYTHON) layout
	signoff sim signoff/jewpa.toml enable -j 1 --corner tt --samples 0 --out build/plots/enable
	signoff sim signoff/jewpa.toml model -j 1 --corner tt --samples 0 --out build/plots/model
	signoff sim signoff/jewpa.toml testmode -j $(SWEEP_JOBS) --corner $(ALL_CORNERS) --samples 0 --out build/plots/testmode

plots: $(PYTHON)
	$(PYTHON) -m jewpa.plots power $(SUPPLY_SWEEP)/spec/values.csv doc/power_vs_cell.png
	$(PYTHON) -m jewpa.plots harmonic2 $(HARMONIC2_RUN)/spec/values.csv doc/harmonic2_corners.png
	$(PYTHON) -m jewpa.plots enable $(ENABLE_RUN) doc/enable_transient.png
	$(PYTHON) -m jewpa.plots testmode tables/testmode_curve.csv $(TESTMODE_RUNS) doc/testmode_curve.png
	$(PYTHON) -m jewpa.plots model $(MODEL_PARAMETERS) doc/model_spectrum.png

clean:
	rm -rf build
