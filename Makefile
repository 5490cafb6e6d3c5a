# Heltra, a 5 Gb/s SST transmit driver on IHP SG13G2: `make` sets up and runs the
# main job, `make test` is what CI runs (README, Set-up).
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/heltra.toml
# a Python with KLayout's module, for the kit's PCells (the kit's tools ship one)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all setup main tables stimuli ratings logic logic-test gds layout-png flow unit signoff test crossings plots datasheet records clean

# the main job: the whole circuit at typical (the top bench: reset, calibration with
# the logic in d_cosim, PRBS7 at 5 Gb/s)
all: setup
	$(MAKE) main

# the Python packages that the project imports (requirements.txt, which .ci/run
# installs too) into $(PYTHON), and a check that the kit's PCells load in KLAYOUT_PYTHON
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(KLAYOUT_PYTHON) -c "import klayout.db" || { echo "setup: $(KLAYOUT_PYTHON) has no KLayout module (set PYTHON_EXE or KLAYOUT_PYTHON)" >&2; exit 1; }

main: logic gds
	$(SIGNOFF) sim $(CONFIG) top --corner tt

# the calibration logic: the d_cosim image the cal and top benches load
LOGIC_RTL := rtl/heltra_cal.sv rtl/heltra_ctrl.sv rtl/heltra_logic.sv
logic: build/logic/heltra_logic.vvp
build/logic/heltra_logic.vvp: $(LOGIC_RTL)
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ -s heltra_logic $(LOGIC_RTL)

# the leg array's layout, build/gds/leg_array.gds (not committed): the kit's PCells
# made by KLayout, placed and wired by gdstk
gds: build/gds/leg_array.gds
build/gds/leg_devices.gds: layout/devices.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/devices.py $@
build/gds/leg_array.gds: layout/leg_array.py build/gds/leg_devices.gds
	$(PYTHON) layout/leg_array.py build/gds/leg_devices.gds $@

# the committed picture of the layout (KLayout's module renders it)
layout-png: gds
	$(KLAYOUT_PYTHON) layout/render.py build/gds/leg_array.gds doc

# the datasheet's curves (doc/*.png, generated) from the last whole sign-off run
# (build/signoff/heltra/spec) and the model's parameters that its model bench wrote
SPEC_RUN := build/signoff/heltra/spec
plots:
	$(PYTHON) tools/plots.py $(SPEC_RUN) doc

# the datasheet's table of electrical characteristics from the same run; RUN names it
RUN ?= sign-off run in $(SPEC_RUN)
datasheet:
	$(PYTHON) tools/datasheet.py $(SPEC_RUN)/values.csv "$(RUN)" doc/datasheet.md

# the logic's self-checking Icarus test
logic-test:
	tests/logic/run_logic.sh

# the logic's OpenROAD flow alone (build/flow/, not committed; the sign-off runs it
# as its flow bench): slack at the slow and fast corners, routing and DRC violations
flow:
	flow/run_flow.sh

# gm/ID and delay tables from the kit (build/tables/, not committed)
tables:
	$(PYTHON) tools/tables.py

# regenerate the committed DIN stimuli (benches/generated/din_*.inc) and check they are current
stimuli:
	$(PYTHON) tools/prbs.py
	git diff --exit-code -- benches/generated

# regenerate the device-rating checks of the start-up decks (benches/generated/ratings_*.inc)
# from the schematics and check that the committed ones are current
ratings:
	$(PYTHON) tools/ratings.py
	git diff --exit-code -- benches/generated/ratings_save.inc benches/generated/ratings_check.inc

unit:
	$(PYTHON) -m pytest -q tests

signoff: logic gds
	$(SIGNOFF) run signoff/leg_array.toml
	$(SIGNOFF) run $(CONFIG)

test: setup
	$(MAKE) tables stimuli ratings logic logic-test unit signoff
	@echo "signoff/pending, what is not met or not built:"
	@cat signoff/pending

# the crossings, once and outside CI: each block's shortest bench at the corners
# that the specification's ranges allow beyond the sign-off corners
# (crossings/heltra_crossings.toml); the log goes to build/crossings/run.log and
# tools/crossings_table.py writes doc/crossings.md from the run folders
CROSS_CORNERS := ss_cold,x_ff_hot_low,x_ss_bcs_cold,x_ss_bcs_hot,x_ff_wcs_cold,x_ff_wcs_hot,x_tt_vdda_hi,x_ss_cold_vdda_hi,x_ss_hot_vdda_hi,x_ss_cold_vdd_hi
CROSS_BENCHES := leg reg comp replica loop cal
crossings: logic gds
	@mkdir -p build/crossings
	$(SIGNOFF) sim crossings/heltra_crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) \
	  --samples 0 -j 3 --out build/crossings/sim 2>&1 | tee build/crossings/run.log
	$(PYTHON) tools/crossings_table.py build/crossings doc/crossings.md

# records too long for CI, through the model (outside CI): the model bench at each
# corner writes its parameters (build/records/sim/spec/model/CORNER/model_params.json),
# then model/records.py writes impedance against every code, eye against data rate
# (1-10 Gb/s) and ripple-to-jitter (10 kHz-1 GHz) as CSV, and build/records/records.md
RECORD_CORNERS ?= tt,ss_cold,ss_hot,ff_cold
RECORD_JOBS ?= 1
# (the records are written even when a corner's run fails; the target then fails too)
records: gds
	@mkdir -p build/records
	$(SIGNOFF) sim $(CONFIG) model --corner $(RECORD_CORNERS) --samples 0 -j $(RECORD_JOBS) \
	  --out build/records/sim 2>&1 | tee build/records/sim.log; sim=$${PIPESTATUS[0]}; \
	$(PYTHON) model/records.py build/records/sim build/records $(RECORD_CORNERS) build/records/sim.log; \
	rec=$$?; exit $$(( sim != 0 || rec != 0 ))

clean:
	rm -rf build
