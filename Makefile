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

# Crossings of process, passives, supply and temperature, once outside CI
CROSSINGS := ss_cold_rclow,ss_hot_rclow,ff_cold_rchigh,ff_hot_rchigh,ff_hot_lowvdd,ss_cold_highvdd
crossings:
	signoff sim bench/crossings.toml ac noise step recovery supply_step gain_stages powerup \
	    --corner $(CROSSINGS) --samples 0

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build
