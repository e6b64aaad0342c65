# Churm

BENCHES := flat span mismatch bw idd function loop startup
CONFIG := signoff/churm.toml

.PHONY: all sim test check plots mismatch-cold

all:
	@echo "Churm is hand-written SPICE and needs no build; run make sim or make check."

sim:
	python3 scripts/sim_table.py $(CONFIG) tt $(BENCHES)

test:
	python3 -m pytest -q tests

check: test
	signoff run $(CONFIG)

# curves for the documents, from the last signoff run
plots:
	python3 scripts/plot_curves.py

# the mismatch row at -40 C, outside CI
mismatch-cold:
	signoff sim $(CONFIG) mismatch --corner slow_cold

# LU.b and wide-metal spacing on the drawn core
.PHONY: rules
rules:
	python3 scripts/layout_rules.py build/gds/churm_core.gds churm_core
