PYTHON ?= python3
CONFIG := signoff/cruxquiet.toml

.PHONY: all gmid deps test signoff check powerup imon-samples clean

all: gmid

# SIZING TABLES
gmid: build/gmid/nmos_tt.csv

build/gmid/nmos_tt.csv: cruxquiet/gmid.py
	$(PYTHON) -m cruxquiet.gmid build

# TESTS AND SIGN-OFF
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: test signoff

# MAIN JOB
powerup: all
	signoff sim $(CONFIG) powerup --corner tt --at ramp=10u

# LONG RUNS OUTSIDE CI
imon-samples: all
	signoff sim $(CONFIG) imon --corner slow_cold --samples 200 | tee build/imon_samples.txt

clean:
	rm -rf build
