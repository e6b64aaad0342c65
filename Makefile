# Churm

BENCHES := flat span mismatch bw idd function loop startup
CONFIG := signoff/churm.toml
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all sim test check plots layout layout-png rules crossings model-sweep

all:
	@echo "Churm is hand-written SPICE and needs no build; run make sim or make check."

sim:
	python3 scripts/sim_table.py $(CONFIG) tt $(BENCHES)

test:
	python3 -m pytest -q tests

check: test layout rules
	signoff run $(CONFIG)
	signoff run signoff/churm_core.toml

# curves for the documents, from the last signoff run
plots:
	python3 scripts/plot_curves.py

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
crossings: layout
	python3 scripts/crossings.py

# model gain against current at every code, fitted at the typical corner
model-sweep:
	signoff sim $(CONFIG) model --corner tt
	python3 scripts/model_sweep.py build/signoff/churm.sim.model/spec/model/tt build/model_sweep.csv
