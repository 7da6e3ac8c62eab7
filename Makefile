# ------------------------------------------------------------------------------
# Makefile  masbpres build, tests and sign-off
# ------------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNERS := tt ss_hot ss_cold ff_cold
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
comma   := ,
empty   :=
space   := $(empty) $(empty)
TONE_RUN := build/signoff/masbpres.sim.tone
EXTRACTED := build/extracted/ota_fingers.spice

# Bench scripts run as python3 under signoff, so the venv leads the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv tables layout gds redraw tone unit signoff test cpu crossings long_tone trim_accuracy schematic_ota datasheet ddc ddc_flow ddc_generated clean

all: tables

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# gm/ID tables and switch sweeps
# ------------------------------------------------------------------------------

tables: venv build/gmid/gds_law.json $(CORNERS:%=build/gmid/tgate_%.txt)

build/gmid/gds_law.json: sizing/sweep.py sizing/gmid.py masbpres/measure.py | venv
	$(PYTHON) -m sizing.sweep --out build/gmid
	$(PYTHON) sizing/gmid.py report --folder build/gmid

build/gmid/tgate_%.txt: sizing/tgate.py | venv
	$(PYTHON) -m sizing.tgate --corner $* --out build/gmid > /dev/null

# ------------------------------------------------------------------------------
# Layout of the first-integrator OTA
# ------------------------------------------------------------------------------

layout: $(EXTRACTED)

build/gds/ota.gds: layout/ota.py layout/pcell.py | venv
	$(PYTHON) layout/ota.py --out $@ --pcells build/pcells

$(EXTRACTED): build/gds/ota.gds cells/ota.sp layout/fingers.py signoff/ota.toml | venv
	signoff extract signoff/ota.toml ota
	$(PYTHON) layout/fingers.py build/extracted/ota.spice --out $@

# A planted fault patches layout/ota.py in a copy whose build files need not be
# older than the patch, so these two redraw whatever the time stamps say. They
# use the venv that the copy already holds.
gds:
	$(PYTHON) layout/ota.py --out build/gds/ota.gds --pcells build/pcells

redraw: gds
	signoff extract signoff/ota.toml ota
	$(PYTHON) layout/fingers.py build/extracted/ota.spice --out $(EXTRACTED)

# ------------------------------------------------------------------------------
# Main job: the modulator at typical
# ------------------------------------------------------------------------------

# The tone run at typical, with the model on the same stimulus, and the
# spectrum of its bits.
tone: tables layout
	signoff sim signoff/masbpres.toml tone --corner tt --out $(TONE_RUN)
	$(PYTHON) tools/plot_tone.py $(TONE_RUN)/spec/tone/tt --out doc/tone_spectrum.png --label ", tt"

# ------------------------------------------------------------------------------
# Decimating mixer
# ------------------------------------------------------------------------------

# The logic bench and the stock flow, each once, as the sign-off run has them.
ddc: venv
	signoff sim signoff/masbpres.toml ddc --corner tt --out build/ddc

ddc_flow: venv
	signoff sim signoff/masbpres.toml ddc_flow --corner tt --out build/ddc_flow
	$(PYTHON) tools/ddc_layout_png.py build/ddc_flow/spec/ddc_flow/tt/orfs --out doc/ddc_layout.png

# The committed taps, their response and the bench streams, written again.
ddc_generated: venv
	$(PYTHON) tools/ddc_taps.py
	$(PYTHON) tools/ddc_cases.py
	$(PYTHON) tools/plot_ddc.py --out doc/ddc_response.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: tables
	$(PYTHON) -m pytest -q tests

signoff: tables layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

cpu: venv
	$(PYTHON) tools/cpu_table.py build/signoff

test: unit signoff cpu

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------

CROSSINGS        := ff_hot_low ff_hot_high ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := latch ota_ac settle trim_step startup

crossings: tables layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; \
	  echo "$$bench: signoff sim status $$? (build/crossings/$$bench.log)"; \
	done
	$(PYTHON) tools/crossings_table.py build/crossings $(CROSSING_BENCHES) > doc/crossings_table.rst

# ------------------------------------------------------------------------------
# Model against long transistor runs, outside CI
# ------------------------------------------------------------------------------

# Four records of 2,048 clocks at tt and -3 dBFS, one a tone phase, in
# parallel, compared on the in-band noise with the noiseless model whose
# coefficients the model bench takes from block runs at tt.
long_tone: tables layout
	@mkdir -p build/long
	signoff sim benches/long.toml tone_long --corner tt --out build/long/run
	-signoff sim signoff/masbpres.toml model --corner tt --out build/long/model
	$(PYTHON) tools/long_compare.py build/long/run/spec/tone_long/tt build/long/model/spec/model/tt

# The OTA rows on the schematic OTA, beside the extracted ones of the sign-off
# run in the datasheet.
schematic_ota: tables
	@mkdir -p build/schematic
	-signoff sim benches/schematic.toml ota_ac --corner $(subst $(space),$(comma),$(CORNERS)) --out build/schematic/ota_ac
	-signoff sim benches/schematic.toml settle --corner $(subst $(space),$(comma),$(CORNERS)) --out build/schematic/settle

# ------------------------------------------------------------------------------
# Production procedure accuracy and datasheet plots, outside CI
# ------------------------------------------------------------------------------

trim_accuracy: venv
	@mkdir -p build/trim_accuracy
	$(PYTHON) tools/trim_accuracy.py --out build/trim_accuracy/accuracy.json

# The datasheet's tables and plots read the runs of `make signoff` (or of
# .ci/run) in build/signoff; RUN names that run in the generated tables.
SIGNOFF_RUN := build/signoff/masbpres/spec
RUN         ?= the sign-off run in build/signoff

datasheet: venv
	$(PYTHON) tools/results_table.py $(SIGNOFF_RUN)/table.md --run "$(RUN)" > doc/results_table.rst
	$(PYTHON) tools/sndr_table.py $(SIGNOFF_RUN)/model --run "$(RUN)" > doc/sndr_table.rst
	$(PYTHON) tools/plot_model.py $(SIGNOFF_RUN)/model/tt --out doc --label ", tt"
	$(PYTHON) tools/plot_trim.py $(SIGNOFF_RUN)/trim_step --out doc/g_code.png

clean:
	rm -rf build
