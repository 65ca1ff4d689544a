# ------------------------------------------------------------------------------
# Makefile -- kaza-quad simulation, trim, layout, sign-off and tests
# ------------------------------------------------------------------------------

CORNER  ?= tt
CONFIG  := signoff/kaza_quad.toml
PYTHON  ?= python3
STAMP   := build/.python-deps
CORNERS := $(shell awk '/^\[\[/ { in_corner = ($$0 == "[[corner]]") } in_corner && /^name/ { gsub(/[" ]/, "", $$0); sub(/name=/, "", $$0); print }' signoff/kaza_quad.limits.toml)

.PHONY: all sim trim section loops agc logic flow results layout model datasheet readme gmid test signoff check clean corner

all: check

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

$(STAMP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# A corner that the configuration lacks is refused before signoff empties the
# folder of the last good run.
corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "CORNER=$(CORNER) is not a corner of $(CONFIG); use one of: $(CORNERS)" >&2; exit 2;; esac

# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

# Every bench of the whole macro simulates the drawn core, so each needs the
# layout first.

sim: corner $(STAMP) layout
	@$(PYTHON) -m kaza_quad.summary osc --corner $(CORNER)
	signoff sim $(CONFIG) osc --corner $(CORNER)
	@$(PYTHON) -m kaza_quad.summary osc --corner $(CORNER) --log build/signoff/kaza_quad.sim.osc/spec/osc/$(CORNER)/command.log

trim: corner $(STAMP) layout
	signoff sim $(CONFIG) trim --corner $(CORNER)

section: corner $(STAMP) layout
	signoff sim $(CONFIG) section_ac --corner $(CORNER)

loops: corner $(STAMP) layout
	signoff sim $(CONFIG) loops --corner $(CORNER)

agc: corner $(STAMP) layout
	signoff sim $(CONFIG) agc --corner $(CORNER)

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

logic: $(STAMP)
	signoff sim $(CONFIG) logic

flow: $(STAMP)
	signoff sim $(CONFIG) flow

# Every bench at every corner, then the README's results table. A missed row
# still leaves its values, so the table shows misses too.
results: $(STAMP) layout
	mkdir -p build/results
	for bench in osc section_ac top_ac loops agc trim powerup model logic flow; do \
	  signoff sim $(CONFIG) $$bench; \
	  cp build/signoff/kaza_quad.sim.$$bench/spec/values.csv build/results/$$bench.csv || exit 1; \
	done
	signoff sim signoff/kq_core.toml core_ac
	cp build/signoff/kq_core.sim.core_ac/spec/values.csv build/results/core_ac.csv
	$(PYTHON) -m kaza_quad.results --core-extracted README.md build/results/*.csv

gmid: $(STAMP)
	$(PYTHON) -m kaza_quad.gmid

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The kit's PCells run in the klayout module of the EDA Python.

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

layout: cells/kq_trim_bank.spice
	$(LAYOUT_PYTHON) layout/kq_core.py --gds build/layout/kq_core.gds --png doc/kq_core_layout.png

# The trim bank's netlist is written by its generator and committed with it.
cells/kq_trim_bank.spice: cells/kq_trim_bank.py
	$(PYTHON) cells/kq_trim_bank.py

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# Block simulations of the corner's process at 27 C and 1.2 V, the fit and the
# OpenVAF compile, in build/signoff/kaza_quad.sim.model_fit.

model: corner $(STAMP) layout
	@$(PYTHON) -m kaza_quad.summary model_fit --corner $(CORNER)
	signoff sim $(CONFIG) model_fit --corner $(CORNER)
	@$(PYTHON) -m kaza_quad.summary model_fit --corner $(CORNER) --log build/signoff/kaza_quad.sim.model_fit/spec/model_fit/$(CORNER)/command.log

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Reads the last sign-off run. RUN names another build folder, for example
# make datasheet RUN=build/ci-signoff-sample DATASHEET_DIR=/tmp/datasheet

RUN           ?= build/signoff
DATASHEET_DIR ?= doc

datasheet: $(STAMP)
	@[ -f $(RUN)/kaza_quad/report.json ] || { echo "no sign-off run in $(RUN); make signoff (or make check) writes one" >&2; exit 2; }
	$(PYTHON) -m kaza_quad.datasheet --build $(RUN) --out $(DATASHEET_DIR)

# README sections 1 and 2 are written from doc/macro.md, which the datasheet
# reads as well.
readme: $(STAMP)
	$(PYTHON) -m kaza_quad.datasheet.readme README.md

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, since the drawn core's checks use few
# cores while the macro's faults run. Each log is printed once both are done.
signoff: $(STAMP) layout
	@cat signoff/pending
	@mkdir -p build/logs && rm -f build/logs/signoff_*.status
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  cat build/logs/signoff_$$name.log; \
	  [ "$$(cat build/logs/signoff_$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

check: test signoff

clean:
	rm -rf build .pytest_cache
