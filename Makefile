# ---------------------------------------------------------------------------
# Makefile: sizing tables, simulation and sign-off of the channel
# ---------------------------------------------------------------------------
SIGNOFF ?= signoff
KLAYOUT ?= klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_RUN := build/signoff/kosvane.sim.loop/spec/loop/tt

# Python environment from requirements.txt; signoff's post scripts find it first on PATH
VENV   := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv gmid layout sim test pytest signoff pending clean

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

# pwl_exp drawn in gdstk; its picture is drawn by KLayout
layout: venv
	$(PYTHON) layout/pwl_exp.py build/gds/pwl_exp.gds
	$(KLAYOUT) -zz -rd gds=build/gds/pwl_exp.gds -rd png=doc/pwl_exp_layout.png -r layout/picture.py

# the loop at typical, with a plot of the output and its envelope
sim: layout venv
	$(SIGNOFF) sim signoff/kosvane.toml loop --corner tt
	$(PYTHON) -m kosvane.plot loop $(SIM_RUN)/loop.txt build/sim/loop_tt.png

# unit tests, then sign-off of every configuration
test: layout pytest signoff pending

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ---------------------------------------------------------------- long corner runs
# Outside CI. Each target runs every case, writes its table under build/ and
# fails if a run or a figure failed. CORES bounds the ngspice runs at once;
# the corner lists and SAMPLES may be narrowed for a trial.
CORES            ?= 4
SAMPLES          ?= 30
MISMATCH_CORNERS ?= ff_hot,ss_hot
RANGE_CORNERS    ?= tt,ss_cold,ff_hot,ss_hot
CROSSINGS        ?= ss_cold_1v89,ff_hot_1v71,ss_cold_rc_low,ff_hot_rc_high,sf,fs
CORNERS_CONFIG   := benches/corners/corners.toml
CORNERS_SIM       = $(SIGNOFF) sim $(CORNERS_CONFIG)
CROSSING_BENCH   := tia_stability detector_stability pwl_law vga_law startup loop thd
RANGE_BENCH      := range_10k range_20k range_50k clamp ipwl_limit
TIMED            := /usr/bin/time -f "%C: %e s wall, %U s user, %S s system"

.PHONY: corners-top mismatch-corners erramp-range crossings ripple-carrier model datasheet

# fixture and top cell with meters on ictrl and ipwl, and the commit run
corners-top: layout venv
	$(PYTHON) -m kosvane.corners top build/corners_top

# seeded mismatch samples of the metered mismatch bench at 400, 120 and 40 nA,
# and the same bench without mismatch, at ff_hot and ss_hot
mismatch-corners: corners-top
	@status=0; \
	$(TIMED) $(CORNERS_SIM) mismatch --corner $(MISMATCH_CORNERS) --samples $(SAMPLES) \
	  --out build/corners_mismatch -j $(CORES) || status=1; \
	$(TIMED) $(CORNERS_SIM) mismatch --corner $(MISMATCH_CORNERS) --samples 0 \
	  --out build/corners_mismatch_nominal -j $(CORES) || status=1; \
	$(PYTHON) -m kosvane.corners mismatch build/corners_mismatch --nominal build/corners_mismatch_nominal \
	  --corners $(MISMATCH_CORNERS) --samples $(SAMPLES) || status=1; exit $$status

# V(CL), ictrl and ipwl settled at 10, 20 and 50 kHz, the clamp's engagement
# and the ipwl limit, and the gain-range margin, at tt, ss_cold, ff_hot and ss_hot
erramp-range: corners-top
	@status=0; \
	$(TIMED) $(CORNERS_SIM) $(RANGE_BENCH) --corner $(RANGE_CORNERS) --out build/corners_erramp -j $(CORES) || status=1; \
	$(PYTHON) -m kosvane.corners erramp build/corners_erramp --corners $(RANGE_CORNERS) || status=1; exit $$status

# each block's shortest bench and the channel at the crossing corners
crossings: corners-top
	@status=0; \
	$(TIMED) $(CORNERS_SIM) $(CROSSING_BENCH) --corner $(CROSSINGS) \
	  --out build/corners_crossings -j $(CORES) || status=1; \
	$(PYTHON) -m kosvane.corners crossings build/corners_crossings --corners $(CROSSINGS) || status=1; exit $$status

# 50 mV of 19 kHz on vdd at 40 nA, beside the carrier, at the four corners
ripple-carrier: layout venv
	$(TIMED) $(CORNERS_SIM) ripple_carrier --corner $(RANGE_CORNERS) --out build/corners_ripple -j $(CORES)

# model sweeps at the four corners and its mismatch budget at tt;
# reads the mismatch bench's sigma from the last `make test`
model: layout venv
	@status=0; \
	$(TIMED) $(CORNERS_SIM) model_sweeps --corner tt,ss_cold,ff_hot,ss_hot --out build/model_sweeps -j $(CORES) || status=1; \
	$(TIMED) $(CORNERS_SIM) model_mismatch --corner tt --samples 30 --out build/model_mismatch -j $(CORES) || status=1; \
	$(PYTHON) -m kosvane.sweeps build/model_sweeps build/model_mismatch doc/model_results.rst \
	  --run "make model on commit $$(git rev-parse --short HEAD)" || status=1; exit $$status

# plots and tables of doc/datasheet.rst from the last `make test` and `make model`;
# RUN names the run that made them
RUN ?= signoff run of commit $(shell git rev-parse --short HEAD)
datasheet: venv
	$(PYTHON) -m kosvane.datasheet build/signoff/kosvane build/model_sweeps --run "$(RUN)"

clean:
	rm -rf build
