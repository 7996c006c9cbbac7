VENV := .venv
BIN := $(abspath $(VENV))/bin
CONFIG := signoff/lofsweep.toml
PDK_ROOT ?= /opt/pdk
CROSSINGS := ss_cold_hv ff_hot_lv ss_cold_pa_hv ff_hot_pa_lv ss_cold_bcs ff_hot_wcs
SIGNOFF := PATH=$(BIN):$$PATH signoff

.PHONY: venv test signoff check sim-tt figures layout crossings long-burst tune-path layout-tune-path tune-path-wiring tune-path-picture clean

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

# CROSSINGS OUTSIDE CI, EACH BLOCK'S SHORTEST BENCH, THEN ONE CODE FOR BOTH SS TEMPERATURES AND THE LAST CODE
# A bench that fails at a crossing is listed in the report, so the runs go on past it.
crossings: venv
	-for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim benches/crossings.toml vco_tune pa_start pa_stab sc_start sc_park sc_trim_change pd_leak \
	        --corner $$corner --samples 0 --out build/crossings/$$corner; \
	done
	-$(SIGNOFF) sim benches/crossings.toml deviation_process --corner ss_cold --samples 0 --out build/crossings/ss_cold
	$(BIN)/python -m lofsweep.crossings build/crossings > doc/crossings.rst

# 100 US BURST AT FF_HOT, OUTSIDE CI
long-burst: venv
	$(SIGNOFF) sim benches/crossings.toml sc_long --corner ff_hot --samples 0 --out build/long-burst

# THE THRESHOLD-FREE TUNE PATH, SCHEMATIC AND DRAWN, OUTSIDE CI UNTIL IT REPLACES THE CORE
tune-path: venv tune-path-wiring
	$(SIGNOFF) sim benches/tune_path.toml vco_tune tune_loop --samples 0 --out build/tune-path
	$(SIGNOFF) run benches/tune_path_core.toml

layout-tune-path:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core_tune_path.py -rd output=build/gds/vco_core_tune_path.gds

tune-path-picture:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core_tune_path.py -rd output=build/gds/vco_core_tune_path.gds -rd png=doc/vco_core_tune_path_layout.png

# The ring nodes' wiring from the extracted netlist, held to its budget in fF
tune-path-wiring: venv layout-tune-path
	$(SIGNOFF) extract benches/tune_path_core.toml vco_core
	$(BIN)/python -m lofsweep.wiring build/extracted/vco_core.spice --ground-max 4 --between-max 1.5

# DATASHEET FIGURES
figures: venv
	$(BIN)/python -m lofsweep.bias_figure

# DRAWN VCO CORE
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py -rd output=build/gds/vco_core.gds

clean:
	rm -rf build
