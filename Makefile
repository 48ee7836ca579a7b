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
layout: build/extracted/pass_sense.merged.spice

build/layout/pass_sense.gds: layout/pass_sense.py layout/pcell_unit.py | venv
	$(PYTHON) layout/pass_sense.py

# Magic extracts every gate finger as a device. The regulator benches simulate the merged netlist.
build/extracted/pass_sense.spice: build/layout/pass_sense.gds ip/pass_sense.sp signoff/pass_sense.toml
	signoff extract signoff/pass_sense.toml pass_sense

build/extracted/pass_sense.merged.spice: build/extracted/pass_sense.spice layout/merge_fingers.py | venv
	$(PYTHON) layout/merge_fingers.py $< $@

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
JOBS ?= $(shell nproc)

imon-samples: all
	signoff sim $(CONFIG) imon --corner slow_cold --samples 200 -j $(JOBS) --out build/signoff/imon_samples | tee build/imon_samples.txt

trim-samples: all
	signoff sim $(CONFIG) trim --corner tt --samples 100 -j $(JOBS) --out build/signoff/trim_samples | tee build/trim_samples.txt

clean:
	rm -rf build
