# Build and check the LNA's cells from a fresh clone.
PYTHON ?= python3
VENV := .venv
ERINF := $(VENV)/bin/erinf
CELLS := lna_stage
CONFIG := signoff/lna.toml

.PHONY: all netlist layout device sp signoff test clean

all: netlist layout

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

netlist: $(VENV)/installed
	$(foreach cell,$(CELLS),$(ERINF) netlist --cell $(cell) &&) true

layout: $(VENV)/installed
	$(foreach cell,$(CELLS),$(ERINF) layout --cell $(cell) &&) true

device: $(VENV)/installed
	$(ERINF) device --hbt npn13G2 --f 60e9 --jc-sweep
	$(ERINF) device --bias-drift

sp: $(VENV)/installed
	$(ERINF) sp --cell lna_stage --corner typ slow --f 60e9

signoff: netlist layout
	signoff run $(CONFIG)

test: netlist layout
	$(VENV)/bin/python -m pytest -q
	signoff run $(CONFIG)

clean:
	rm -rf build
