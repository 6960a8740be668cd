# ---------------------------------------------------------------------------
# Makefile    Gretil simulation, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG  := signoff/gretil.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim check signoff crossings layout layout-png clean

# Main job: the two-pulse recovery run at the typical corner
sim: layout
	signoff sim $(CONFIG) recovery --corner tt

# Tests of the measurement code and the circuit rules
check: $(VENV)/done
	$(PYTHON) -m pytest -q tests

# Whole sign-off, every corner
signoff: layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# Drawn core from the kit's device generators
layout:
	mkdir -p build/gds
	rm -f build/gds/core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/core_layout.log 2>&1 \
	    || { cat build/core_layout.log; exit 1; }
	test -s build/gds/core.gds || { cat build/core_layout.log; exit 1; }

# Layout picture for the documents, with KLayout's Python module
layout-png: layout
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/render.py

# Crossings of process, passives, supply and temperature, once outside CI
CROSSINGS := ss_cold_rclow,ss_hot_rclow,ff_cold_rchigh,ff_hot_rchigh,ff_hot_lowvdd,ss_cold_highvdd
crossings: layout
	signoff sim bench/crossings.toml ac noise step recovery supply_step gain_stages powerup \
	    --corner $(CROSSINGS) --samples 0

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build
