# ------------------------------------------------------------------------------
# Makefile  Netlists, layouts, tests and records of blongm
# ------------------------------------------------------------------------------
# Netlists and GDS are build products in build/ and are not committed.
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ota gmneg cgmref rnet cfb
NETLISTS := $(patsubst %,build/sch/%.spice,$(CELLS))

SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt

.PHONY: all setup netlists typical test blocks crossings signoff clean layout plots \
        cal flow curves model-grid mismatch mismatch-split
all: netlists
netlists: $(NETLISTS)

# Python packages the product code and its tests import.
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# The main job: the whole amplifier on transistors at the typical corner, each
# bench printing its figures (trim code, gain errors, bandwidth, noise, power).
# The OTA and the transconductor are simulated from their layouts, so the GDS is
# built too.
TYPICAL_BENCHES ?= func ac thd noise power pm

typical: setup netlists layout
	@for b in $(TYPICAL_BENCHES); do \
	  signoff sim signoff/blongm.toml $$b --corner $(CORNER) --samples 0 \
	    --at temp=27 --at vdd=0.6 || exit 1; done

# The tests of the product code (the command .ci/run calls).
test: setup netlists layout
	$(PYTHON) -m pytest -q tests

# Block benches at tt, ss_cold and ff_hot, every one run even when another fails;
# build/blocks.txt keeps what they printed (doc/design_review.rst names it).
blocks: netlists
	@{ status=0; for cfg in benches/blocks/*.toml; do \
	  for b in $$($(PYTHON) -c "import sys, tomllib; \
	      print(*[b['name'] for b in tomllib.load(open(sys.argv[1], 'rb'))['bench']])" $$cfg); do \
	    signoff sim $$cfg $$b || status=1; done; done; exit $$status; } 2>&1 | tee build/blocks.txt; \
	  exit $${PIPESTATUS[0]}

# The shortest bench of each block at the crossings of the ranges, once, outside CI;
# build/crossings.txt keeps what they printed (doc/crossings.md records it).
crossings: netlists
	@{ signoff sim benches/crossings.toml ota_ac gmneg_rs cgmref_op rnet_r cfb_ac \
	    --samples 0; } 2>&1 | tee build/crossings.txt; exit $${PIPESTATUS[0]}

# The whole sign-off, every configuration in signoff/ (minutes: run it in the background).
signoff: setup netlists layout
	@for cfg in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$cfg || exit 1; done

# xschem in batch: -n netlist, -s SPICE, -q quit, -x no X; top_is_subckt makes the
# schematic a .subckt with its pins as ports, in the order the pins stand in the file.
build/sch/%.spice: xschem/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/sch $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ---- Logic, model and datasheet records --------------------------------------
# The calibration logic's Icarus bench and reset test, and the stock flow.
cal:
	tb/run_cal.sh

flow:
	$(PYTHON) flow/run.py

# The model against the transistors over the whole code x temperature x supply grid
# at every corner, outside CI (about 25 minutes on three cores); doc/model.md records it.
model-grid: setup netlists layout
	signoff sim signoff/blongm.toml model --corner tt,ss_cold,ff_hot \
	  --at temp=0,27,70 --at vdd=0.55,0.6,0.65 --samples 0 --out build/model_grid -j 3 \
	  2>&1 | tee build/model_grid.txt; exit $${PIPESTATUS[0]}

# The datasheet's curves at tt with the OTA and gmneg extracted, outside CI (about
# 8 minutes on two cores); build/curves_run keeps the CSVs that blongm/plot.py draws.
curves: setup netlists layout
	signoff sim benches/curves.toml gain_freq gain_temp thd_amp noise_density startup \
	  --corner tt --samples 0 --out build/curves_run -j 2
	signoff sim signoff/blongm.toml model --corner tt --samples 0 --out build/curves_model
	$(PYTHON) -m blongm.plot build/curves_run \
	  --model-gain-temp build/curves_model/spec/model/tt/model_gain_temp.csv

# ---- Mismatch record ---------------------------------------------------------
# The untrimmed 18 dB gain (code 8, 27 C, 0.6 V, tt) over 50 fixed-seed samples with
# every device's mismatch, the OTA and gmneg extracted, outside CI (about 15 minutes
# on three cores); build/mismatch.txt keeps each sample, the mean and the sigma.
MISMATCH_SAMPLES ?= 50
MISMATCH_GROUPS  := $(shell $(PYTHON) -c "from blongm.mismatch import GROUPS; \
                      print(*['mm_' + g for g in GROUPS])" 2>/dev/null)

mismatch: setup netlists layout
	@{ signoff sim benches/mismatch.toml mm_all --corner tt --samples $(MISMATCH_SAMPLES) \
	    -j 3 --out build/mismatch_run && \
	  $(PYTHON) -m blongm.mismatch summary build/mismatch_run; } 2>&1 | tee build/mismatch.txt; \
	  exit $${PIPESTATUS[0]}

# The same spread split by device group on the schematic: each group draws its own
# mismatch alone, with the same seeds (about 15 minutes on three cores);
# build/mismatch_split.txt keeps the terms that doc/mismatch.md tabulates.
mismatch-split: setup netlists
	@{ signoff sim benches/mismatch.toml $(MISMATCH_GROUPS) --corner tt --schematic \
	    --samples $(MISMATCH_SAMPLES) -j 3 --out build/mismatch_split && \
	  $(PYTHON) -m blongm.mismatch summary build/mismatch_split; } 2>&1 \
	  | tee build/mismatch_split.txt; exit $${PIPESTATUS[0]}

clean:
	rm -rf build

# ---- Layout ------------------------------------------------------------------
# Each layout/CELL.tcl draws build/layout/CELL.gds in Magic (under a second a cell,
# so it is rebuilt every time). Magic exits 0 even when a script fails, hence the
# test for the GDS.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUTS    := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))

layout:
	@mkdir -p build/layout
	@for c in $(LAYOUTS); do rm -f build/layout/$$c.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$c.tcl </dev/null >build/layout/$$c.log 2>&1; \
	  test -s build/layout/$$c.gds || { tail -5 build/layout/$$c.log; echo "no build/layout/$$c.gds"; exit 1; }; \
	  grep "^$$c:" build/layout/$$c.log || true; done

plots: layout
	@for c in $(LAYOUTS); do \
	  $(PYTHON_EXE) layout/plot.py build/layout/$$c.gds doc/$${c}_layout.png || exit 1; done
