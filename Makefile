# avelo-vernier build

PYTHON ?= python3
SIZING := sizing/vernier_core.toml
export PDK := ihp-sg13g2

CELLS := vdl_cell_s vdl_cell_f vdl_ring_s vdl_ring_f vdl_bias vernier_core
SCHEMATICS := $(foreach cell,$(CELLS),xschem/$(cell).sch xschem/$(cell).sym)
NETLIST := build/xschem/vernier_core.spice
GDS := build/gds/vernier_core.gds

.PHONY: all schematics netlist layout test unit signoff tables clean

all: netlist layout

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

# Unit tests, then sign-off
test: all unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/vernier_tdc.toml
	signoff run signoff/stop_comparator.toml

# Device tables (committed), rebuilt on request only
tables:
	$(PYTHON) -m avelo_vernier.devices generate

clean:
	rm -rf build
