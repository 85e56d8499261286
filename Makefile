# Build and check the LNA's cells from a fresh clone.
PYTHON ?= python3
VENV := .venv
ERINF := $(VENV)/bin/erinf
# cells with a schematic, and those drawn so far
CELLS := lna_stage lna
DRAWN := lna_stage
CONFIG := signoff/lna.toml
SIZE := $(ERINF) size --f 60e9 --zs 50 --stages 2
# erinf size budgets gain and noise on the slow corner's device table
SLOW_TABLE := build/device/npn13G2_slow_100C/table.csv

.PHONY: all netlist layout device size size-check schematic schematic-png sp check mc-long crossings signoff test clean

all: device size netlist layout

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

netlist: $(VENV)/installed
	$(foreach cell,$(CELLS),$(ERINF) netlist --cell $(cell) &&) true

layout: $(VENV)/installed
	$(foreach cell,$(DRAWN),$(ERINF) layout --cell $(cell) &&) true

# the table follows the code that writes it, so a checkout keeps no table of an older layout
$(SLOW_TABLE): $(VENV)/installed src/erinf/device.py
	$(ERINF) device --hbt npn13G2 --f 60e9 --jc-sweep --corner slow

device: $(VENV)/installed $(SLOW_TABLE)
	$(ERINF) device --hbt npn13G2 --f 60e9 --jc-sweep
	$(ERINF) device --bias-drift

# the main job writes the design; CI writes it beside the committed one, and signoff compares the two
size: $(SLOW_TABLE)
	$(SIZE)

size-check: $(SLOW_TABLE)
	$(SIZE) --design build/size/written

# lna_stage's schematic from its design point; erinf size writes lna's
schematic: $(VENV)/installed
	$(ERINF) schematic --cell lna_stage

# pictures of the committed schematics for the notes (needs rsvg-convert, Debian's librsvg2-bin)
schematic-png: $(VENV)/installed
	$(foreach cell,$(CELLS),$(ERINF) schematic --cell $(cell) --png doc/$(cell)_schematic.png &&) true

sp: $(VENV)/installed
	$(ERINF) sp --cell lna_stage --corner typ slow --f 60e9

# outside CI: every corner, supply and temperature with the proofs, and the crossings outside the corners
check: netlist
	$(ERINF) check --corners typ,fast,slow --vcc 1.35,1.5 --proofs

# outside CI: the yield over 1000 mismatch samples at the yield row's corners, for the interval in doc/mc.md
mc-long: netlist
	$(ERINF) mc --n 1000 --seed 7 --out build/mc-long

crossings: netlist
	$(ERINF) check --crossings

signoff: size-check netlist layout
	signoff run $(CONFIG)

test: size-check netlist layout
	$(VENV)/bin/python -m pytest -q
	signoff run $(CONFIG)

clean:
	rm -rf build
