# Axeron comparator: one target per step. `make help` lists them.
# The two commands of the README: `make run` (main job) and `make test` (tests).
SHELL := /bin/bash
PY := PYTHONPATH=$(CURDIR) $(CURDIR)/.venv/bin/python
CORNERS ?= signoff
# generator parameter overrides, e.g. PARAMS="ctail_w=6 pair.w=4"
PARAMS ?=
FLOW = $(PY) -m axeron.comparator.flow --corners "$(CORNERS)" $(foreach p,$(PARAMS),--set "$(p)")

.PHONY: help setup run netlist sim layout drc lvs pex hand offset trim noise stretch faults check test clean

help: ## this list
	@grep -E '^[a-z]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  make %-8s %s\n", $$1, $$2}'
	@echo "  variables: CORNERS=signoff|short|all or c1,c2,.. (axeron/corners.yaml); PARAMS=\"key=value ...\";"
	@echo "             AXERON_JOBS=N parallel ngspice runs; AXERON_DEBUG=1 tracebacks"

setup: ## apt packages for missing tools, the venv (.venv) with hdl21 and sky130-hdl21
	@scripts/setup.sh

run: setup ## main job: every step below in order, then the spec table and the not-yet-met list
	$(FLOW) all

netlist: setup ## write the comparator subcircuit from the Hdl21 generator (gate: no ideal element)
	$(FLOW) netlist

sim: setup ## schematic benches at every corner of CORNERS + the independent bench (gate: agreement)
	$(FLOW) sim

layout: setup ## Magic Tcl written by Python: draw the cell, GDS, area (KLayout cross-check)
	$(FLOW) layout

drc: setup ## Magic full DRC on the flattened cell (gate: 0 errors)
	$(FLOW) drc

lvs: setup ## Magic extraction + netgen LVS against the simulated netlist (gate: unique match)
	$(FLOW) lvs

pex: setup ## parasitic extraction and the same benches on the extracted netlist
	$(FLOW) pex

hand: setup ## hand analysis as code: Cp, Ctail, gain, the energy formula proven, budgets, limits
	$(FLOW) hand

offset: setup ## raw offset: fixed-seed Monte Carlo of local mismatch, bisection per sample, both views
	$(FLOW) offset

trim: setup ## trim range: offset at code 0 and full code each way, both views; half-width fault; code sweep
	$(FLOW) trim

noise: setup ## input-referred noise: trnoise sized from .noise, ΔVin sweep, Gaussian CDF fit, both views
	$(FLOW) noise

stretch: setup ## stretch rows: delay slope over 0.1-100 mV and kickback through 10 kOhm, both views
	$(FLOW) stretch

faults: setup ## the brief's planted faults through Magic, netgen and ngspice (gate: each caught)
	$(FLOW) faults

check: setup ## hold the results against spec.yaml and the ledger; print the table and `not yet met`
	$(FLOW) check

test: setup ## the tests (pytest)
	$(PY) -m pytest -q -p no:cacheprovider tests

clean: ## remove build products
	rm -rf build
