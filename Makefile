# ==================================================================================================
# Makefile
# Views, own checks and sign-off of mako-tiles
# ==================================================================================================

SPEC        ?= specs/rx_i.toml
LIMITS      ?= signoff/baseband.limits.toml
BUILD       ?= build
PYTHON      ?= python3
CELLS       := gm_unit mixer_switch mixer_path rp_bank hr_gm_array rx_i
MAKO        := target/release/mako
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all size leaves netlist tile bench extract reduce check check-tests lvs centroid mim-area predictions method hrr loads reduction study step-study cost-study bus-study picture signoff after test clean

all: tile netlist bench reduce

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

bench: size
	$(MAKO) bench --limits $(LIMITS) --out $(BUILD)

# The empty value takes baseband.toml's reduced netlist away, so that Magic's own is written;
# with it in place, extract would hand back the reduced file. signoff writes build/extracted
# under the project's own build folder, whatever BUILD is.
extract: tile netlist
	signoff extract signoff/baseband.toml -D reduced= $(CELLS)

reduce: extract
	$(MAKO) reduce --out $(BUILD) $(CELLS)

# --------------------------------------------------------------------------------------------------
# Own checks
# --------------------------------------------------------------------------------------------------

# The LVS gate's tests run the kit's deck on the built rx_i as well.
check-tests: all
	$(PYTHON) -m unittest discover -s leaf -p 'test_*.py' -v
	$(PYTHON) -m unittest discover -s checks -p 'test_*.py' -v

lvs: all
	$(PYTHON) checks/klayout_lvs.py --gds $(BUILD)/gds --netlist $(BUILD)/netlist --run-dir $(BUILD)/check/lvs $(CELLS)

# Reads the built rx_i only, so that the dummy_removed fault runs it on its own build.
centroid:
	$(PYTHON) checks/centroid.py --gds $(BUILD)/gds/rx_i.gds --top rx_i --array hr_gm_array --sizing $(BUILD)/size/sizing.json --ring guard_ring --ring-around mixer_path

# signoff's drc judges every cell side by side in one layout, where the per-chip total of MIM.gR counts
# mixer_path beside rx_i's eight copies, so rx_i's own total is judged here.
mim-area:
	$(PYTHON) checks/mim_area.py --gds $(BUILD)/gds/rx_i.gds --top rx_i

predictions: netlist
	$(MAKO) check --limits $(LIMITS) --out $(BUILD)

method: $(MAKO)
	$(MAKO) method --limits $(LIMITS) --out $(BUILD)

# The in-channel form on rx_i's schematic takes about four minutes, so the two forms run side by side.
HRR_JOBS ?= 2

hrr: netlist
	$(MAKO) hrr-method --spec $(SPEC) --limits $(LIMITS) --out $(BUILD)
	$(MAKO) hrr-schematic --limits $(LIMITS) --out $(BUILD) --jobs $(HRR_JOBS)

# The load-equality runs on rx_i's schematic take several minutes a corner, so neither check nor test runs them.
LOAD_JOBS ?= 3

loads: netlist
	$(MAKO) load-schematic --limits $(LIMITS) --out $(BUILD) --jobs $(LOAD_JOBS)

# The array's 400 samples on the schematic take about 10 minutes of one thread, so they run side by side.
REDUCTION_JOBS ?= 3

reduction: reduce
	$(MAKO) reduction-check --spec $(SPEC) --limits $(LIMITS) --out $(BUILD) --jobs $(REDUCTION_JOBS)

RUN_DIR      := $(BUILD)/study
MIXER_SWITCH := $(BUILD)/netlist/mixer_switch.spice
include study/study.mk

study: netlist
	$(MAKE) charge_study headroom_study array_study supply_study

# The match bench's step study takes about an hour on 5 cores and its cost study about 25 min on 3, so neither
# check nor test runs them.
STUDY_JOBS ?= 5

step-study: all
	$(MAKO) step-study --limits $(LIMITS) --out $(BUILD) --jobs $(STUDY_JOBS)

cost-study: all
	$(MAKO) cost-study --limits $(LIMITS) --out $(BUILD) --jobs $(STUDY_JOBS)

bus-study: all
	$(MAKO) bus-study --limits $(LIMITS) --out $(BUILD) --jobs 2

check: check-tests lvs centroid mim-area predictions method hrr reduction study

# The datasheets' pictures of the array and of rx_i, committed with this rule as their generator
picture: tile
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r doc/array_picture.py -rd gds=$(BUILD)/gds/hr_gm_array.gds -rd sizing=$(BUILD)/size/sizing.json -rd out=doc/array.png
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r doc/rx_picture.py -rd gds=$(BUILD)/gds/rx_i.gds -rd out=doc/rx_i.png

# --------------------------------------------------------------------------------------------------
# Sign-off, what is read from its run, and the project test
# --------------------------------------------------------------------------------------------------

signoff: all
	signoff run signoff/baseband.toml

# rx_i is judged on its extraction, so the schematic's match runs that S3 is held to come from a run of
# their own, which signoff writes under the project's own build folder, whatever BUILD is.
SCHEMATIC_VALUES := build/signoff/baseband.sim.match/spec/values.csv

after:
	signoff sim signoff/baseband.toml match --schematic
	$(MAKO) match-check --limits $(LIMITS) --out $(BUILD) --values $(SCHEMATIC_VALUES)

test:
	cargo test --release --locked
	$(MAKE) all
	$(MAKE) check
	$(MAKE) signoff
	$(MAKE) after
	@echo "Open items (signoff/pending):"
	@grep -Ev '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf $(BUILD)
