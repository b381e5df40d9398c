# avelo-vernier build

# Python environment of the project's own, with the pinned packages of pyproject.toml and constraints.txt
ifndef BASE_PYTHON
BASE_PYTHON := $(shell command -v python3)
endif
VENV := .venv
PYTHON := $(VENV)/bin/python3
INSTALLED := $(VENV)/.installed
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK := ihp-sg13g2
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; point it at the folder that holds the ihp-sg13g2 kit)
endif
endif

JOBS ?= $(shell nproc)
# The nine corner and temperature runs of a bench go side by side even on few cores
SIGNOFF_JOBS ?= 9
SIZING := sizing/vernier_core.toml
TARGETS := sizing/targets.toml

CELLS := vdl_cell_s vdl_cell_f vdl_ring_s vdl_ring_f vdl_bias vernier_core
SCHEMATICS := $(foreach cell,$(CELLS),xschem/$(cell).sch xschem/$(cell).sym)
NETLIST := build/xschem/vernier_core.spice
GDS := build/gds/vernier_core.gds

.PHONY: all venv size size-shared sizing-check schematics schematics-shared netlist layout test unit signoff check-model check-model-extracted check-mismatch tables clean

all: sizing-check netlist layout

# Virtual environment without the machine's site packages
venv: $(INSTALLED)
$(INSTALLED): pyproject.toml constraints.txt
	$(BASE_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -c constraints.txt -e .
	$(PYTHON) -m pip check
	touch $@

# Sizing search into build/: the sizing file must be the committed one byte for
# byte, and its table of predictions figure by figure within stated tolerances
sizing-check: $(INSTALLED)
	$(PYTHON) -m avelo_vernier.cli size --spec $(TARGETS) --base $(SIZING) --out build/sizing/vernier_core.toml --jobs $(JOBS)
	cmp build/sizing/vernier_core.toml $(SIZING) || { echo "the committed sizing file is not the tool's; run make size"; exit 1; }
	$(PYTHON) -m avelo_vernier.predicted sizing/vernier_core.predicted.md build/sizing/vernier_core.predicted.md \
		--budget sizing/vernier_core.mismatch.md build/sizing/vernier_core.mismatch.md

# Sizing search that rewrites the committed sizing file and its table
size: $(INSTALLED)
	$(PYTHON) -m avelo_vernier.cli size --spec $(TARGETS) --base $(SIZING) --out $(SIZING) --jobs $(JOBS)

# Sizing search of the shared-current core, with its predictions and mismatch budget
size-shared: $(INSTALLED)
	$(PYTHON) -m avelo_vernier.shared size --jobs $(JOBS)

# Schematics and symbols, written from the sizing file
schematics: $(SCHEMATICS)
$(SCHEMATICS) &: $(SIZING) avelo_vernier/schematic.py avelo_vernier/circuit.py avelo_vernier/sizing_file.py | $(INSTALLED)
	$(PYTHON) -m avelo_vernier.schematic --sizing $(SIZING) --out xschem

# Schematics of the shared-current core, written from its sizing file; not yet drawn as layout
schematics-shared: $(INSTALLED)
	$(PYTHON) -m avelo_vernier.schematic --core shared --out xschem/shared_core

# SPICE netlist, written by xschem with the kit's set-up
netlist: $(NETLIST)
$(NETLIST): $(SCHEMATICS) xschem/xschemrc avelo_vernier/netlist.py | $(INSTALLED)
	$(PYTHON) -m avelo_vernier.netlist xschem/vernier_core.sch $@

# Layout, drawn from the same sizing file
layout: $(GDS)
$(GDS): $(SIZING) $(wildcard layout/*.py) avelo_vernier/sizing_file.py | $(INSTALLED)
	$(PYTHON) layout/vernier_core.py --sizing $(SIZING) --out $@

# Unit tests, the tool against ngspice, sign-off, then the tool against the extracted core
test: all unit check-model check-mismatch signoff check-model-extracted

unit: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/vernier_tdc.toml -j $(SIGNOFF_JOBS)
	signoff run signoff/stop_comparator.toml -j $(SIGNOFF_JOBS)

# Tool's predictions against ngspice at ten pinned sizings; the extracted core is compared after signoff
check-model: $(INSTALLED)
	$(PYTHON) -m avelo_vernier.check_model --jobs $(JOBS) --skip-extracted

# The tool beside signoff's conversion run on the extracted core
check-model-extracted: $(INSTALLED)
	$(PYTHON) -m avelo_vernier.check_model --extracted-only

# Tool's mismatch model against 40 fixed-seed Monte Carlo samples of both rings
check-mismatch: $(INSTALLED)
	$(PYTHON) -m avelo_vernier.check_mismatch --jobs $(JOBS)

# Device tables (committed), rebuilt on request only
tables: $(INSTALLED)
	$(PYTHON) -m avelo_vernier.devices generate

clean:
	rm -rf build
