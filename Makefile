PYTHON ?= python3
JOBS ?= $(shell nproc)
TABLES = build/gmid/nmos.npz build/gmid/pmos.npz

.PHONY: all deps tables sizes test run signoff plots clean model noise-record

all: tables

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

tables: $(TABLES)

$(TABLES) &: gmid/sweep.py
	$(PYTHON) -m gmid.sweep --out build/gmid --jobs $(JOBS)

sizes: tables
	$(PYTHON) -m gmid.size

test: deps tables
	$(PYTHON) -m pytest -q

# whole chain at the typical corner: vref06_v, vref09_v and idd_ua
run: extract
	signoff sim signoff/sauref.toml function --corner tt_3v3_27c

signoff: tables extract model
	signoff run signoff/bgcore.toml
	signoff run signoff/sauref.toml

clean:
	rm -rf build

plots: extract
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) doc/plots.py

# behavioural model, loaded by the model bench
model: build/model/sauref.osdi

build/model/sauref.osdi: model/sauref.va
	mkdir -p build/model
	openvaf model/sauref.va -o build/model/sauref.osdi

# 10 ms of seeded supply noise (10 mV rms, flat to 1 MHz) on the model fitted at tt, outside CI
noise-record: model extract
	signoff sim signoff/sauref.toml model --corner tt_3v3_27c --samples 0
	$(PYTHON) -m measure.noise_record build/signoff/sauref.sim.model/spec/model/tt_3v3_27c/sauref_fit.spice

# drawn core, its simulated extraction, and its picture in doc/
.PHONY: layout extract layout-plot
layout:
	$(PYTHON_EXE) layout/bgcore.py build/gds/bgcore.gds

# Magic's netlist from signoff, then selft=0 and no shorted dummies for simulation
extract: layout
	signoff extract signoff/bgcore.toml -D core_netlist= bgcore
	$(PYTHON) layout/extracted.py build/extracted/bgcore.spice build/extracted/bgcore_core.spice

# the kit's LU.b tie distance and wide-metal spacing, measured by the project's own script
.PHONY: rules
rules: layout
	$(PYTHON_EXE) layout/rules.py build/gds/bgcore.gds bgcore

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/bgcore.gds doc/bgcore_layout.png

# extracted core and schematics at the crossings of the specified ranges, outside CI, rewrites doc/crossings.rst;
# CROSSINGS_JOBS runs that many simulations at a time
CROSSINGS_JOBS ?= 2
.PHONY: crossings
crossings: extract
	$(PYTHON) crossings/run.py --jobs $(CROSSINGS_JOBS)

# noise, line and load regulation and area on the extracted core, outside CI, rewrites doc/datasheet_figures.rst
.PHONY: datasheet
datasheet: extract
	$(PYTHON) -m datasheet.run
