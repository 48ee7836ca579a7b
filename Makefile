SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CONFIG := signoff/cruxquiet.toml
VENV := build/venv

# The venv's bin comes first on PATH, so the tests and every command bench that signoff starts
# run its python3. A Debian system python refuses pip outside a venv.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3

.PHONY: all venv gmid layout test signoff check powerup imon-samples trim-samples clean

all: venv gmid layout

# PYTHON ENVIRONMENT
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# SIZING TABLES
gmid: build/gmid/nmos_tt.csv

build/gmid/nmos_tt.csv: cruxquiet/gmid.py | venv
	$(PYTHON) -m cruxquiet.gmid build

# LAYOUT
layout: build/layout/pass_sense.gds

build/layout/pass_sense.gds: layout/pass_sense.py layout/pcell_unit.py | venv
	$(PYTHON) layout/pass_sense.py

# TESTS AND SIGN-OFF
test: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: test signoff

# MAIN JOB
powerup: all
	signoff sim $(CONFIG) powerup --corner tt --at ramp=10u

# LONG RUNS OUTSIDE CI
# The sample runs use the schematics. Extraction adds capacitance alone, which no settled figure sees.
JOBS ?= $(shell nproc)

imon-samples: all
	signoff sim $(CONFIG) imon --corner slow_cold --samples 200 --schematic -j $(JOBS) --out build/signoff/imon_samples | tee build/imon_samples.txt

trim-samples: all
	signoff sim $(CONFIG) trim --corner tt --samples 100 --schematic -j $(JOBS) --out build/signoff/trim_samples | tee build/trim_samples.txt

clean:
	rm -rf build
