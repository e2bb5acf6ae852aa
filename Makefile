PYTHON ?= python3
CELLS := pcf_stage cdp_stage
SOURCE_OHM := 50

.PHONY: all records netlists layouts test signoff clean

all: records netlists layouts

records:
	cedar-peak size --source $(SOURCE_OHM) --out build/cells

netlists: records
	cedar-peak netlist --records build/cells --out build/cells

layouts: netlists
	cedar-peak layout $(CELLS)

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/pcf_stage.toml

clean:
	rm -rf build
