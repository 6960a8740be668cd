# ---------------------------------------------------------------------------
# Makefile    Gretil simulation, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG     := signoff/gretil.toml
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS   := build/gds/core.gds

.PHONY: sim check signoff crossings layout layout-png datasheet clean

# A failed Magic run must not leave a GDS that looks up to date
.DELETE_ON_ERROR:

# Main job: the two-pulse recovery run at the typical corner
sim: $(CORE_GDS) $(VENV)/done
	signoff sim $(CONFIG) recovery --corner tt

# Tests of the measurement code and the circuit rules
check: $(VENV)/done
	$(PYTHON) -m pytest -q tests

# Whole sign-off: the core, the chain at the corners, the crossings
signoff: $(CORE_GDS) $(VENV)/done
	signoff run signoff/core.toml
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

layout: $(CORE_GDS)

# Drawn core from the kit's device generators
$(CORE_GDS): layout/core.tcl $(MAGICRC)
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/core_layout.log 2>&1 \
	    || { cat build/core_layout.log; exit 1; }
	test -s $@ || { cat build/core_layout.log; exit 1; }

# Layout picture for the documents, with KLayout's Python module
layout-png: $(CORE_GDS)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/render.py

# ---------------------------------------------------------------------------
# Longer runs, outside CI
# ---------------------------------------------------------------------------

# Datasheet curves and figures from the extracted chain
datasheet: $(CORE_GDS) $(VENV)/done
	$(PYTHON) -m gretil.datasheet

# Long transients at the crossings, once (the short benches run there in CI
# through signoff/crossings.toml)
CROSSINGS := ss_cold_rclow,ss_hot_rclow,ff_cold_rchigh,ff_hot_rchigh,ff_hot_lowvdd,ss_cold_highvdd
crossings: $(CORE_GDS) $(VENV)/done
	signoff sim bench/crossings.toml noise offset recovery supply_step powerup ambient bias_step \
	    --corner $(CROSSINGS) --samples 0

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build
