# ==================================================================================================
# Makefile
# Views, own checks and sign-off of mako-tiles
# ==================================================================================================

SPEC        ?= specs/rx_i.toml
LIMITS      ?= signoff/baseband.limits.toml
BUILD       ?= build
PYTHON      ?= python3
CELLS       := gm_unit mixer_switch
MAKO        := target/release/mako
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all size leaves netlist tile check check-tests lvs cells predictions study signoff test clean

all: tile netlist

# --------------------------------------------------------------------------------------------------
# Views
# --------------------------------------------------------------------------------------------------

$(MAKO): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
	cargo build --release --locked

size: $(MAKO)
	$(MAKO) size --spec $(SPEC) --limits $(LIMITS) --out $(BUILD)

leaves: size
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r leaf/leaves.py -rd sizing=$(BUILD)/size/sizing.json -rd out=$(BUILD)/leaf

netlist: size
	$(MAKO) netlist --out $(BUILD)

tile: leaves
	$(MAKO) tile --out $(BUILD)

# --------------------------------------------------------------------------------------------------
# Own checks
# --------------------------------------------------------------------------------------------------

check-tests:
	$(PYTHON) -m unittest discover -s leaf -p 'test_*.py' -v
	$(PYTHON) -m unittest discover -s checks -p 'test_*.py' -v

lvs: all
	$(PYTHON) checks/klayout_lvs.py --gds $(BUILD)/gds --netlist $(BUILD)/netlist --run-dir $(BUILD)/check/lvs $(CELLS)

# Cells of the cmim and rppd leaves, drawn from the sizing in tests/cases/cells
CELL_CASES := tests/cases/cells
CELL_BUILD := $(BUILD)/cells

cells: $(MAKO)
	mkdir -p $(CELL_BUILD)/size
	cp $(CELL_CASES)/sizing.json $(CELL_BUILD)/size/sizing.json
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r leaf/leaves.py -rd sizing=$(CELL_BUILD)/size/sizing.json -rd out=$(CELL_BUILD)/leaf
	$(MAKO) tile --out $(CELL_BUILD)
	$(MAKO) netlist --out $(CELL_BUILD)
	$(PYTHON) checks/klayout_lvs.py --gds $(CELL_BUILD)/gds --netlist $(CELL_BUILD)/netlist --run-dir $(CELL_BUILD)/check/lvs mixer_path rp_bank

predictions: netlist
	$(MAKO) check --limits $(LIMITS) --out $(BUILD)

RUN_DIR      := $(BUILD)/study
MIXER_SWITCH := $(BUILD)/netlist/mixer_switch.spice
include study/study.mk

study: netlist
	$(MAKE) charge_study headroom_study array_study

check: check-tests lvs predictions study

# --------------------------------------------------------------------------------------------------
# Sign-off and the project test
# --------------------------------------------------------------------------------------------------

signoff: all
	signoff run signoff/baseband.toml

test:
	cargo test --locked
	$(MAKE) all
	$(MAKE) check
	$(MAKE) signoff
	@echo "Open items (signoff/pending):"
	@grep -Ev '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf $(BUILD)
