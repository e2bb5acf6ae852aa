PYTHON ?= python3
CELLS := pcf_stage cdp_stage
SOURCE_OHM := 50
EXTRACT_CORNERS := tt slow_hot fast_cold gain_low peak_high

.PHONY: setup all records netlists layouts rules extract currents compare test study signoff wiring frontier clean

all: records netlists layouts

setup: build/setup.done

build/setup.done: pyproject.toml tools/install
	tools/install
	mkdir -p build && touch $@

records: setup
	$(PYTHON) -m cedar_peak size --source $(SOURCE_OHM) --out build/cells

wiring: setup
	$(PYTHON) -m cedar_peak wiring build/signoff/pcf_stage/netlists/pcf_stage.spice

frontier: setup
	$(PYTHON) -m cedar_peak frontier

netlists: records
	$(PYTHON) -m cedar_peak netlist --records build/cells --out build/cells

layouts: setup
	$(PYTHON) -m cedar_peak layout $(CELLS)

rules: setup
	$(PYTHON) -m cedar_peak rules $(CELLS)

extract: layouts
	$(PYTHON) -m cedar_peak extract $(CELLS) --corner $(EXTRACT_CORNERS)

currents: setup
	$(PYTHON) -m cedar_peak currents $(CELLS)

compare: setup
	$(PYTHON) -m cedar_peak compare pcf_stage

test: setup
	$(PYTHON) -m pytest -q -n auto

study: records
	$(PYTHON) -m cedar_peak predict --records build/cells --folder build/predict

signoff: all extract
	signoff run signoff/pcf_stage.toml

clean:
	rm -rf build
