# avelo-vernier build

PYTHON ?= python3
JOBS ?= $(shell nproc)
# The nine corner and temperature runs of a bench go side by side even on few cores
SIGNOFF_JOBS ?= 9
SIZING := sizing/vernier_core.toml
TARGETS := sizing/targets.toml
export PDK := ihp-sg13g2

CELLS := vdl_cell_s vdl_cell_f vdl_ring_s vdl_ring_f vdl_bias vernier_core
SCHEMATICS := $(foreach cell,$(CELLS),xschem/$(cell).sch xschem/$(cell).sym)
NETLIST := build/xschem/vernier_core.spice
GDS := build/gds/vernier_core.gds

.PHONY: all size sizing-check schematics netlist layout test unit signoff check-model check-model-extracted tables clean

all: sizing-check netlist layout

# Sizing search into build/, compared with the committed sizing file
sizing-check:
	$(PYTHON) -m avelo_vernier.cli size --spec $(TARGETS) --base $(SIZING) --out build/sizing/vernier_core.toml --jobs $(JOBS)
	cmp build/sizing/vernier_core.toml $(SIZING) || { echo "the committed sizing file is not the tool's; run make size"; exit 1; }
	cmp build/sizing/vernier_core.predicted.md sizing/vernier_core.predicted.md || { echo "the committed prediction table is not the tool's; run make size"; exit 1; }

# Sizing search that rewrites the committed sizing file and its table
size:
	$(PYTHON) -m avelo_vernier.cli size --spec $(TARGETS) --base $(SIZING) --out $(SIZING) --jobs $(JOBS)

# Schematics and symbols, written from the sizing file
schematics: $(SCHEMATICS)
$(SCHEMATICS) &: $(SIZING) avelo_vernier/schematic.py avelo_vernier/circuit.py avelo_vernier/sizing_file.py
	$(PYTHON) -m avelo_vernier.schematic --sizing $(SIZING) --out xschem

# SPICE netlist, written by xschem with the kit's set-up
netlist: $(NETLIST)
$(NETLIST): $(SCHEMATICS) xschem/xschemrc avelo_vernier/netlist.py
	$(PYTHON) -m avelo_vernier.netlist xschem/vernier_core.sch $@

# Layout, drawn from the same sizing file
layout: $(GDS)
$(GDS): $(SIZING) $(wildcard layout/*.py) avelo_vernier/sizing_file.py
	$(PYTHON) layout/vernier_core.py --sizing $(SIZING) --out $@

# Unit tests, the tool against ngspice, sign-off, then the tool against the extracted core
test: all unit check-model signoff check-model-extracted

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/vernier_tdc.toml -j $(SIGNOFF_JOBS)
	signoff run signoff/stop_comparator.toml -j $(SIGNOFF_JOBS)

# Tool's predictions against ngspice at ten pinned sizings
check-model:
	$(PYTHON) -m avelo_vernier.check_model --jobs $(JOBS)

# The tool beside signoff's conversion run on the extracted core
check-model-extracted:
	$(PYTHON) -m avelo_vernier.check_model --extracted-only

# Device tables (committed), rebuilt on request only
tables:
	$(PYTHON) -m avelo_vernier.devices generate

clean:
	rm -rf build
