# ---------------------------------------------------------------------------
# Makefile: sizing tables, simulation and sign-off of the channel
# ---------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_RUN := build/signoff/kosvane.sim.loop/spec/loop/tt

# Python environment from requirements.txt; signoff's post scripts find it first on PATH
VENV   := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv gmid sim test pytest signoff pending clean

all: test

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# gm/ID tables of the kit devices
gmid: venv
	$(PYTHON) -m kosvane.gmid --out build/gmid

# the loop at typical, with a plot of the output and its envelope
sim: venv
	$(SIGNOFF) sim signoff/kosvane.toml loop --corner tt
	$(PYTHON) -m kosvane.plot loop $(SIM_RUN)/loop.txt build/sim/loop_tt.png

# unit tests, then sign-off of every configuration
test: pytest signoff pending

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
