# Churm

BENCHES := flat span mismatch bw idd function range powerdown loop startup
CONFIG := signoff/churm.toml
COSIM := build/cosim/churm_ctrl.vvp
JOBS ?= 4
MODEL_PARAMS ?= build/signoff/churm.sim.logic/spec/logic/tt/churm_model_params.svh
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all sim test check cosim datasheet schematic layout layout-png rules crossings logic flow model-sweep kit-wide-metal mismatch-long

all:
	@echo "Churm is hand-written SPICE; make cosim builds the control register for the function bench, and make sim or make check runs the benches."

# the configuration reads the drawn core and the d_cosim library
sim: layout cosim
	python3 scripts/sim_table.py $(CONFIG) tt $(BENCHES)

test:
	python3 -m pytest -q tests

check: test layout rules cosim
	signoff run $(CONFIG)
	signoff run signoff/churm_core.toml

# the control register for the d_cosim instance of the function bench
cosim: $(COSIM)

# churm_ctrl has no delays and no timescale of its own, so it is compiled
# after the wrapper and takes the wrapper's timescale
$(COSIM): benches/churm_ctrl_cosim.sv rtl/churm_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s churm_ctrl_cosim -o $@ $^

# every bench on the schematic at every corner, for the datasheet's schematic column
# A missed row also makes signoff sim exit non-zero, so the loop goes on and
# make datasheet fails on a bench that left no values.
schematic: layout cosim
	for bench in $(BENCHES) model; do \
	  signoff sim $(CONFIG) $$bench --schematic -j $(JOBS) --out build/datasheet/schematic/$$bench \
	    || echo "signoff sim $$bench exited with an error or a missed row"; \
	done

# datasheet tables and plots, from the last signoff run and make schematic
datasheet:
	python3 scripts/model_sweep.py build/signoff/churm/spec/model/tt build/model_sweep.csv
	python3 scripts/datasheet.py

# the drawn core, from the kit's PCells
layout:
	$(KLAYOUT) -r scripts/layout_core.py

# picture of the drawn core for the documents
layout-png: layout
	$(KLAYOUT) -r scripts/layout_png.py

# LU.b and wide-metal spacing on the drawn core
rules: layout
	python3 scripts/layout_rules.py build/gds/churm_core.gds churm_core

# every bench once at the crossings of the corners, outside CI
crossings: layout cosim
	python3 scripts/crossings.py

# register bench and reset test, on the model parameters of the last logic bench run
logic:
	python3 benches/logic.py --params $(MODEL_PARAMS)

# register through the OpenROAD flow, in build/flow
flow:
	python3 scripts/flow.py

# model gain against current at every code, fitted at the typical corner
model-sweep: layout
	signoff sim $(CONFIG) model --corner tt
	python3 scripts/model_sweep.py build/signoff/churm.sim.model/spec/model/tt build/model_sweep.csv

# the kit's own deck on the wide TopMetal2 cases of tests/cases
kit-wide-metal:
	python3 scripts/kit_wide_metal.py

# the mismatch bench with 200 fixed-seed samples at the three corners, outside CI
mismatch-long: layout cosim
	failed=0; \
	for corner in slow_cold tt fast_hot; do \
	  signoff sim $(CONFIG) mismatch --corner $$corner --samples 200 -j $(JOBS) --out build/mismatch_long/$$corner || failed=1; \
	done; \
	exit $$failed
