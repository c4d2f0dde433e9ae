PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SPEC := specs/fcoc3.toml
BUILD := build/fcoc3
DESIGN := $(BUILD)/design.json
CELLS := fcoc3_block_a fcoc3_block_b fcoc3_block_c
PARTS := fcoc3_servo fcoc3_bias fcoc3_startup

NETLISTS := $(CELLS:%=$(BUILD)/%.spice) $(PARTS:%=$(BUILD)/%.spice) $(BUILD)/fcoc3_ladder.spice \
	$(BUILD)/fcoc3_core.spice $(BUILD)/fcoc3.spice
LAYOUTS := $(CELLS:%=$(BUILD)/%.gds) $(PARTS:%=$(BUILD)/%.gds)
SOURCES := $(shell find fcoc -name '*.py' -o -name '*.j2')

TABLES := build/tables/.done

# the package is run from the working tree, so a copy of the project runs its own code and not the one
# that the editable install in .venv points at
FCOC := $(BIN)/python -m fcoc.cli

.PHONY: all tables size netlist layout views plots test unit proof signoff clean

all: tables size netlist layout

tables: $(TABLES)

# tables of an earlier width or name would stay behind and make load_all fail
$(TABLES): fcoc/kit.py fcoc/devices/sweep.py fcoc/devices/table.py fcoc/sim/runner.py fcoc/sim/raw.py $(BIN)/fcoc
	rm -f build/tables/*.npz
	$(FCOC) tables --out build/tables
	touch $@

$(BIN)/fcoc: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

size: $(DESIGN)

$(DESIGN): $(SPEC) $(TABLES) $(SOURCES) $(BIN)/fcoc
	$(FCOC) size $(SPEC)

netlist: $(NETLISTS)
layout: $(LAYOUTS)

$(NETLISTS) &: $(DESIGN) $(SOURCES) $(BIN)/fcoc
	$(FCOC) netlist $(DESIGN)

$(LAYOUTS) &: $(DESIGN) $(SOURCES) $(BIN)/fcoc
	$(FCOC) layout $(DESIGN)

unit: $(BIN)/fcoc
	$(BIN)/python -m pytest -q

proof: all
	$(FCOC) proof $(SPEC)

signoff: all
	signoff run signoff/fcoc3.toml

# the unit tests sweep their own tables unless they are given the ones just built
test: all
	FCOC_TABLES=build/tables $(BIN)/python -m pytest -q
	$(FCOC) proof $(SPEC)
	signoff run signoff/fcoc3.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

plots: $(TABLES) $(VENV)/.plot
	$(BIN)/python -m fcoc.devices.plots build/tables doc/devices

$(VENV)/.plot: pyproject.toml $(BIN)/fcoc
	$(BIN)/pip install --quiet -e '.[plot]'
	touch $@

views: netlist
	mkdir -p views
	cp $(NETLISTS) views/
