# ------------------------------------------------------------------------------
# Makefile  masbpres build, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CORNERS := tt ss_hot ss_cold ff_cold
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TONE    := build/signoff/masbpres.sim.tone/spec/tone/tt

.PHONY: all tables tone unit signoff test cpu clean

all: tables

# ------------------------------------------------------------------------------
# gm/ID tables and switch sweeps
# ------------------------------------------------------------------------------

tables: build/gmid/gds_law.json $(CORNERS:%=build/gmid/tgate_%.txt)

build/gmid/gds_law.json: sizing/sweep.py sizing/gmid.py
	$(PYTHON) sizing/sweep.py --out build/gmid
	$(PYTHON) sizing/gmid.py report --folder build/gmid

build/gmid/tgate_%.txt: sizing/tgate.py
	$(PYTHON) -m sizing.tgate --corner $* --out build/gmid > /dev/null

# ------------------------------------------------------------------------------
# Main job: the modulator at typical
# ------------------------------------------------------------------------------

tone:
	signoff sim signoff/masbpres.toml tone --corner tt
	$(PYTHON) tools/plot_tone.py $(TONE) --out doc/tone_spectrum.png --label ", schematic, tt"

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: tables
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

cpu:
	$(PYTHON) tools/cpu_table.py build/signoff

test: unit signoff cpu

clean:
	rm -rf build
