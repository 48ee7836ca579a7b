SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CONFIG := signoff/cruxquiet.toml
SIGNOFF_RUNS := signoff-cruxquiet signoff-ea signoff-pass_sense
VENV := build/venv

# The venv's bin comes first on PATH, so the tests and every command bench that signoff starts
# run its python3. A Debian system python refuses pip outside a venv.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3

.PHONY: all venv gmid layout layout-plot layout-pins block-diagram datasheet-table test signoff $(SIGNOFF_RUNS) schematic check powerup imon-samples trim-samples model-dies crossings curves clean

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
# The GDS is built, never committed. The scripts run KLayout for the kit's PCells.
layout: build/extracted/ea.merged.spice build/extracted/pass_sense.merged.spice

build/layout/ea.gds: layout/ea.py layout/pcells.py | venv
	$(PYTHON) layout/ea.py

build/layout/pass_sense.gds: layout/pass_sense.py layout/pcells.py | venv
	$(PYTHON) layout/pass_sense.py

# Magic extracts every gate finger as a device. The regulator benches and the cell's own rows
# simulate the merged netlist, with one instance for each drawn unit of 12 fingers. signoff/pass_sense.toml
# names that netlist, so -D netlist= has signoff extract Magic's own.
build/extracted/pass_sense.spice: build/layout/pass_sense.gds ip/pass_sense.sp signoff/pass_sense.toml
	signoff extract signoff/pass_sense.toml pass_sense -D netlist=

build/extracted/pass_sense.merged.spice: build/extracted/pass_sense.spice layout/merge_fingers.py | venv
	$(PYTHON) layout/merge_fingers.py --unit-fingers 12 $< $@

# The EA's fingers merge into one instance for each schematic device, so that each device draws
# one mismatch sample, as in the schematic.
build/extracted/ea.spice: build/layout/ea.gds ip/ea.sp signoff/ea.toml
	signoff extract signoff/ea.toml ea

build/extracted/ea.merged.spice: build/extracted/ea.spice layout/merge_fingers.py | venv
	$(PYTHON) layout/merge_fingers.py $< $@

layout-plot: doc/plots/layout_ea.png doc/plots/layout_pass_sense.png

doc/plots/layout_ea.png: layout/plot.py build/layout/ea.gds
	$(PYTHON) layout/plot.py build/layout/ea.gds $@

doc/plots/layout_pass_sense.png: layout/plot.py build/layout/pass_sense.gds
	$(PYTHON) layout/plot.py build/layout/pass_sense.gds $@

layout-pins: doc/layout_pins.rst

doc/layout_pins.rst: layout/pins.py build/layout/ea.gds build/layout/pass_sense.gds
	$(PYTHON) layout/pins.py build/layout/ea.gds build/layout/pass_sense.gds > $@.new
	mv $@.new $@

# DATASHEET
block-diagram: doc/plots/block_diagram.png

doc/plots/block_diagram.png: cruxquiet/blockdiagram.py | venv
	$(PYTHON) -m cruxquiet.blockdiagram $@

# The table takes the values of a signoff run and of a schematic run, and names both, for example
# make datasheet-table EXTRACTED_RUN="signoff run of a clean clone of abc1234" SCHEMATIC_RUN="make schematic on the same clone".
EXTRACTED_VALUES ?= build/signoff/cruxquiet/spec/values.csv
SCHEMATIC_VALUES ?= build/signoff/schematic/spec/values.csv

datasheet-table: venv
	$(if $(and $(EXTRACTED_RUN),$(SCHEMATIC_RUN)),,$(error name both runs in EXTRACTED_RUN and SCHEMATIC_RUN))
	$(PYTHON) -m cruxquiet.results datasheet $(CONFIG) $(EXTRACTED_VALUES) $(SCHEMATIC_VALUES) \
	  --extracted-run "$(EXTRACTED_RUN)" --schematic-run "$(SCHEMATIC_RUN)" > doc/datasheet_table.rst.new
	mv doc/datasheet_table.rst.new doc/datasheet_table.rst

# TESTS AND SIGN-OFF
test: venv
	$(PYTHON) -m pytest -q tests

# The three configurations run side by side. The drawn cells' DRC and LVS run on one core each,
# beside the whole macro's benches, and each run's report appears as it ends.
signoff: all
	$(MAKE) --no-print-directory --output-sync=target -j 3 $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml

check: test signoff

# Every bench once more on the schematics, for the results table beside the extracted run. It stays
# outside CI, which would take about twice as long with it.
BENCHES = $(shell python3 -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('$(CONFIG)', 'rb'))['bench']))")

schematic: all
	signoff sim $(CONFIG) $(BENCHES) --schematic --out build/signoff/schematic | tee build/signoff/schematic.log

# MAIN JOB
powerup: all
	signoff sim $(CONFIG) powerup --corner tt --at ramp=10u

# LONG RUNS OUTSIDE CI
# The monitor's run uses the schematics. Extraction adds capacitance alone, which no settled figure sees.
# The trim run simulates the extracted cells, whose merged netlists draw mismatch once for each
# schematic device, so that it also checks the merge.
JOBS ?= $(shell nproc)

imon-samples: all
	signoff sim $(CONFIG) imon --corner slow_cold --samples 200 --schematic -j $(JOBS) --out build/signoff/imon_samples | tee build/imon_samples.txt
	$(PYTHON) -m cruxquiet.spread build/signoff/imon_samples/spec/imon ratio_err_pct | tee -a build/imon_samples.txt

trim-samples: all
	signoff sim $(CONFIG) trim --corner tt --samples 100 -j $(JOBS) --out build/signoff/trim_samples | tee build/trim_samples.txt
	for figure in pretrim_err_pct ea_offset_mv vout_err_pct; do \
	  $(PYTHON) -m cruxquiet.spread build/signoff/trim_samples/spec/trim $$figure --log command.log | tee -a build/trim_samples.txt; done

# The model bench's block runs over 30 mismatch samples give each parameter's spread, and the
# production trim runs on 10,000 model dies drawn from it.
model-dies: all
	signoff sim $(CONFIG) model --corner tt --samples 30 -j $(JOBS) --out build/signoff/model_samples | tee build/model_samples.txt
	$(PYTHON) -m cruxquiet.dies build/signoff/model_samples/spec/model --dies 10000 --plot doc/plots/model_dies.png \
	  --title "Model dies, make model-dies, tt, 30 samples of the model bench" | tee build/model_dies.txt

# The shortest bench of each block and the main regulator benches at the crossings that the ranges allow.
comma := ,
CROSSING_CORNERS = fast_low_hot,fast_high_cold,slow_low_hot,slow_passives_best,fast_passives_worst

# Each corner runs on its own, so that a run that gives no value leaves out its rows at that corner
# alone. The table is written even then, and the target fails afterwards.
CROSSING_BENCHES = bgr bgrloop followerloop imonloop clamploop psrr loop loadstep release powerup imon

crossings: all
	status=0; rm -f build/crossings.txt; \
	for corner in $(subst $(comma), ,$(CROSSING_CORNERS)); do \
	  signoff sim crossings/cruxquiet.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
	    --out build/signoff/crossings_$$corner | tee -a build/crossings.txt || status=1; \
	done; \
	signoff sim crossings/pass_sense.toml sense_ratio --corner $(CROSSING_CORNERS) -j $(JOBS) \
	  --out build/signoff/crossings_pass_sense | tee -a build/crossings.txt || status=1; \
	signoff sim crossings/ea.toml ea_open --corner $(CROSSING_CORNERS) -j $(JOBS) \
	  --out build/signoff/crossings_ea | tee -a build/crossings.txt || status=1; \
	$(PYTHON) -m cruxquiet.results crossings $(CROSSING_CORNERS) crossings/cruxquiet.toml crossings/pass_sense.toml crossings/ea.toml \
	  $(foreach corner,$(subst $(comma), ,$(CROSSING_CORNERS)),--values build/signoff/crossings_$(corner)/spec/values.csv) \
	  --values build/signoff/crossings_pass_sense/spec/values.csv --values build/signoff/crossings_ea/spec/values.csv \
	  > doc/crossings_table.rst || status=1; \
	exit $$status

# DATASHEET CURVES
# Outside CI. Each bench gets its own folder under CURVES_RUNS, because signoff sim empties its
# output folder first. Every run simulates the extracted cells. The model bench's rejection goes
# beside the transistors' in psrr.png.
CURVES_CONFIG := curves/curves.toml
CURVES_RUNS := build/signoff/curves
CORNERS := tt,slow_cold,fast_hot

curves_sim = signoff sim $(CURVES_CONFIG) $(1) -j 2 --out $(CURVES_RUNS)/$(1) $(2) | tee $(CURVES_RUNS)/$(1).log

curves: all
	mkdir -p $(CURVES_RUNS)
	$(call curves_sim,psrr_sweep,--corner $(CORNERS) --at cload=5p$(comma)40p)
	$(call curves_sim,loop,--corner tt --at cload=40p --at iload=100u$(comma)20m --at vsel=1)
	$(call curves_sim,loadstep,--corner $(CORNERS))
	$(call curves_sim,release,--corner $(CORNERS))
	$(call curves_sim,linestep,--corner $(CORNERS) --at vdd=3.0 --at cload=40p --at iload=100u$(comma)20m)
	$(call curves_sim,powerup,--corner $(CORNERS) --at ramp=10u)
	$(call curves_sim,trim,--corner tt --samples 12)
	$(call curves_sim,imon_sweep,--corner $(CORNERS) --at vsel=0$(comma)1 --at atest_level=0)
	$(call curves_sim,model,--corner $(CORNERS))
	$(PYTHON) -m cruxquiet.plots --runs $(CURVES_RUNS) --output doc/plots

clean:
	rm -rf build
