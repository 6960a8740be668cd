# ---------------------------------------------------------------------------
# Makefile    Gretil simulation, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG  := signoff/gretil.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

.PHONY: sim check signoff crossings clean

# Main job: the two-pulse recovery run at the typical corner
sim:
	signoff sim $(CONFIG) recovery --corner tt

# Tests of the measurement code and the circuit rules
check: $(VENV)/done
	$(PYTHON) -m pytest -q tests

# Whole sign-off, every corner
signoff:
	signoff run $(CONFIG)

# Long transients at the crossings, once outside CI (the short benches run
# there in CI through signoff/crossings.toml)
CROSSINGS := ss_cold_rclow,ss_hot_rclow,ff_cold_rchigh,ff_hot_rchigh,ff_hot_lowvdd,ss_cold_highvdd
crossings:
	signoff sim bench/crossings.toml noise offset recovery supply_step powerup ambient \
	    --corner $(CROSSINGS) --samples 0

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build
