# ------------------------------------------------------------------------------
# Makefile  masbpres build, tests and sign-off
# ------------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CORNERS := tt ss_hot ss_cold ff_cold
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TONE    := build/signoff/masbpres.sim.tone/spec/tone/tt

# Bench scripts run as python3 under signoff, so the venv leads the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv tables tone unit signoff test cpu clean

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
# Main job: the modulator at typical
# ------------------------------------------------------------------------------

tone: tables
	signoff sim signoff/masbpres.toml tone --corner tt
	$(PYTHON) tools/plot_tone.py $(TONE) --out doc/tone_spectrum.png --label ", schematic, tt"

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: tables
	$(PYTHON) -m pytest -q tests

signoff: tables
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

cpu: venv
	$(PYTHON) tools/cpu_table.py build/signoff

test: unit signoff cpu

clean:
	rm -rf build
