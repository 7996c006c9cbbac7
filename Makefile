VENV := .venv
BIN := $(abspath $(VENV))/bin
CONFIG := signoff/lofsweep.toml
PDK_ROOT ?= /opt/pdk
SIGNOFF := PATH=$(BIN):$$PATH signoff

.PHONY: venv test signoff check sim-tt figures layout clean

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# UNIT TESTS OF THE MEASUREMENT PACKAGE
test: venv
	$(BIN)/python -m pytest -q

# SIGN-OFF, EVERY BENCH AT EVERY CORNER, THEN THE DRAWN CORE
signoff: venv layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/vco_core.toml

check: test signoff
	@echo "=== signoff/pending"
	@cat signoff/pending

# THE WHOLE TRANSMITTER AT TYPICAL
sim-tt: venv
	$(SIGNOFF) sim $(CONFIG) tx_main --corner tt --out build/sim-tt

# DATASHEET FIGURES
figures: venv
	$(BIN)/python -m lofsweep.bias_figure

# DRAWN VCO CORE
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py -rd output=build/gds/vco_core.gds

clean:
	rm -rf build
