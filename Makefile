ifndef PDK_ROOT
$(error PDK_ROOT must point at the installed PDKs)
endif
PYTHON ?= python3
export PDK_ROOT
export TMPDIR := /tmp

.PHONY: all test clean

all: build/decimator.spice

test:

build:
	mkdir -p build

build/decimator.json: rtl/decimator.sv scripts/synth_decimator.tcl | build
	yosys -q -c scripts/synth_decimator.tcl -l build/synth_decimator.log

build/decimator.spice: build/decimator.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py build/decimator.json $@

clean:
	rm -rf build
