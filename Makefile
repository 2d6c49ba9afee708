# inis-dual: tables, budget, transistor-level runs and sign-off

PYTHON_HOST ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv tables budget sim cost offset test pytest signoff review clean

all: test

$(VENV)/done: requirements.txt
	$(PYTHON_HOST) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

# gm/ID and gate delay tables from ngspice
tables: venv
	$(PYTHON) tables/gmid.py
	$(PYTHON) tables/delay.py

budget: venv
	$(PYTHON) -m inis_dual.budget

# Transistor-level modulator at tt: 512-cycle sine, then the DC runs
sim: venv
	signoff sim signoff/inis_dual.toml sine --corner tt
	signoff sim signoff/inis_dual.toml agreement --corner tt

# CPU seconds per clock cycle of dsm_core, 16 cycles at tt
cost: venv
	signoff sim signoff/inis_dual.toml cost --corner tt

# Comparator offsets over 30 mismatch samples at each corner
OFFSET_CORNERS := tt slow_hot slow_cold fast_cold
offset: venv
	@status=0; for corner in $(OFFSET_CORNERS); do \
	  signoff sim signoff/inis_dual.toml comparator_offset --samples 30 --corner $$corner \
	    --out build/offset/$$corner || status=1; \
	done; exit $$status

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

# Design-review runs outside the rows
review: venv
	signoff sim signoff/inis_dual.toml comparator_delay --corner slow_cold
	signoff sim signoff/inis_dual.toml comparator_delay --corner slow_hot
	signoff sim signoff/inis_dual.toml vref_current --corner tt

clean:
	rm -rf build spec
