# photank

PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
export PATH := $(CURDIR)/$(BIN):$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
# One thread for NumPy in every measurement that signoff runs beside others
export OPENBLAS_NUM_THREADS := 1

# Run the package from this tree, so that a copy of the project (a planted fault) runs its own sources
PHOTANK := $(BIN)/python -m photank

.PHONY: all pa vco ci venv hdl21-venv test devices size-pa fit-pa stages-pa layout-pa current-density-pa signoff-pa soa-pa own-rows-pa size-vco signoff-vco soa-vco extract-pa sweep-pa mc sweep-check-pa clean

all: pa

$(BIN)/photank: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

venv: $(BIN)/photank

# hdl21 and ihp-hdl21 pin their own dependencies, so they get a venv of their own. If pip cannot
# install them, the reason is kept in .venv-hdl21.failed, the plain netlists stand alone and the
# netlist diff test fails with that reason.
HDL21_VENV := .venv-hdl21
HDL21_PACKAGES := hdl21==7.0.0 ihp-hdl21==7.0.0

$(HDL21_VENV)/bin/python:
	rm -f $(HDL21_VENV).failed
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet $(HDL21_PACKAGES) 2> $(HDL21_VENV).log || \
	    { echo "pip could not install $(HDL21_PACKAGES): $$(tail -n 1 $(HDL21_VENV).log)" > $(HDL21_VENV).failed; \
	      rm -rf $(HDL21_VENV); cat $(HDL21_VENV).failed; }

hdl21-venv: $(HDL21_VENV)/bin/python

devices: venv
	$(PHOTANK) devices --workers 3

build/pa/sizing.json: specs/pa_2g4.toml photank/data/sg13g2_devices.csv photank/data/pa_fit.csv $(wildcard photank/*.py photank/pa/*.py) | venv hdl21-venv
	$(PHOTANK) size pa --spec specs/pa_2g4.toml

size-pa: build/pa/sizing.json

# Refit the model to the sized schematic; the fit file is committed, so CI does not run this
fit-pa: build/pa/sizing.json
	$(PHOTANK) fit pa --workers 3

# Each predriver stage's power on its own supply, on the schematic alone
stages-pa: build/pa/sizing.json
	$(PHOTANK) stages pa

build/pa/pa_vmcd.gds: build/pa/sizing.json layout/pa_vmcd.py | venv
	$(PHOTANK) layout pa

layout-pa: build/pa/pa_vmcd.gds

# The project's own check; signoff judges no current density
current-density-pa: build/pa/pa_vmcd.gds build/pa/sizing.json
	$(BIN)/python -m photank.pa.current_density build/pa/pa_vmcd.gds

# Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN lists pending rows. The chain bench
# includes the oscillator's netlist, so the oscillator is sized first.
signoff-pa: build/pa/pa_vmcd.gds build/vco/sizing.json
	signoff run signoff/pa.toml

# The project's own check of device voltages, over the rf and pd runs of the last sign-off
soa-pa:
	$(BIN)/python -m photank.soa report build/signoff/pa/spec/rf build/signoff/pa/spec/pd

# The project's own stretch rows of the last sign-off, the oscillator's drive and mismatch at the slow hot
# corner, against signoff/pending; signoff prints them and gates nothing
own-rows-pa:
	$(BIN)/python -m photank.own_rows report build/signoff/pa

build/vco/sizing.json: specs/vco_2g4.toml $(wildcard photank/data/*.csv) $(wildcard photank/*.py photank/vco/*.py) | venv hdl21-venv
	$(PHOTANK) size vco --spec specs/vco_2g4.toml

size-vco: build/vco/sizing.json

# The oscillator is signed off on its schematic; its layout rows stay pending
signoff-vco: build/vco/sizing.json
	signoff run signoff/vco.toml

soa-vco:
	$(BIN)/python -m photank.soa report build/signoff/vco/spec/osc build/signoff/vco/spec/startup build/signoff/vco/spec/tune --row photank:soa:vco_lc

# Record the hashes of the sizing and the GDS beside the extracted netlist, so that the sweep uses it
# only while both still hold
extract-pa: build/pa/pa_vmcd.gds
	signoff extract signoff/pa.toml
	$(PHOTANK) sweep record-extraction

# Characterisation outside CI; the verdict is signoff's
sweep-pa: extract-pa
	$(PHOTANK) sweep pa --grid full

N ?= 20
mc: extract-pa
	$(PHOTANK) sweep pa --point tt_1v20_27c --benches rf --mc $(N) --out build/sweep/pa_mc

# One grid point of the sweep against signoff's figures at the same corner, on the netlist it extracted
sweep-check-pa: extract-pa
	$(PHOTANK) sweep pa --point tt_1v20_27c --benches rf --mc 0 --netlist extracted --out build/sweep/check --compare build/signoff/pa/spec/values.csv

test: venv hdl21-venv
	$(BIN)/python -m pytest -v tests

pa: signoff-pa
	$(MAKE) --no-print-directory soa-pa
	$(MAKE) --no-print-directory own-rows-pa

vco: signoff-vco
	$(MAKE) --no-print-directory soa-vco

ci: test signoff-pa signoff-vco
	$(MAKE) --no-print-directory sweep-check-pa
	$(MAKE) --no-print-directory soa-pa
	$(MAKE) --no-print-directory own-rows-pa
	$(MAKE) --no-print-directory soa-vco

clean:
	rm -rf build
