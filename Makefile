# Axeron comparator: one target per step. `make help` lists them.
# The two commands of the README: `make run` (main job) and `make test` (tests).
SHELL := /bin/bash
PY := PYTHONPATH=$(CURDIR) $(CURDIR)/.venv/bin/python
CORNERS ?= signoff
FLOW := $(PY) -m axeron.comparator.flow --corners $(CORNERS)

.PHONY: help setup run netlist sim layout drc lvs pex pexsim check test clean

help: ## this list
	@grep -E '^[a-z]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  make %-8s %s\n", $$1, $$2}'
	@echo "  variables: CORNERS=signoff|short|all (axeron/corners.yaml)"

setup: ## apt packages for missing tools, the venv (.venv) with hdl21 and sky130-hdl21
	@scripts/setup.sh

run: setup ## main job: netlist, sims, layout, DRC, LVS, PEX, post-layout sims, spec table
	$(FLOW) all

netlist: setup ## write the comparator subcircuit from the Hdl21 generator
	$(FLOW) netlist

sim: setup ## schematic transient bench at every corner of CORNERS
	$(FLOW) sim

layout: setup ## Magic Tcl written by Python: draw the cell, GDS, area
	$(FLOW) layout

drc: setup ## Magic full DRC on the flattened cell (gate: 0 errors)
	$(FLOW) drc

lvs: setup ## Magic extraction + netgen LVS against the simulated netlist (gate: unique match)
	$(FLOW) lvs

pex: setup ## parasitic extraction and the same bench on the extracted netlist
	$(FLOW) pex

check: setup ## hold build/comparator/summary.json against spec.yaml; print the table and `not yet met`
	$(FLOW) check

test: setup ## the tests (pytest)
	$(PY) -m pytest -q -p no:cacheprovider tests

clean: ## remove build products
	rm -rf build
