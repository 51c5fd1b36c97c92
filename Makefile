ifndef PDK_ROOT
$(error PDK_ROOT must point at the installed PDKs)
endif
PYTHON ?= python3
export PDK_ROOT
export TMPDIR := /tmp

.PHONY: all test crossings model clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# WHOLE CIRCUIT AT TYPICAL
all: build/decimator.spice
	signoff sim signoff/track_hold.toml function --corner tt

# UNIT TESTS, THEN SIGN-OFF
test: build/decimator.spice build/layout/th_core.gds
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CROSSINGS, OUTSIDE CI
crossings: build/decimator.spice
	$(PYTHON) scripts/crossings.py

build:
	mkdir -p build

build/decimator.json: rtl/decimator.sv scripts/synth_decimator.tcl | build
	yosys -q -c scripts/synth_decimator.tcl -l build/synth_decimator.log

build/decimator.spice: build/decimator.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py build/decimator.json $@

# DRAWN CORE
build/layout/th_core.gds: layout/th_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/th_core.tcl </dev/null >build/layout/th_core.log 2>&1 || (tail -20 build/layout/th_core.log; exit 1)
	test -s $@

# MODEL
# The model bench compiles its own copy into its run folder; this one is for
# working on the model alone.
model: build/model/track_hold.vvp

build/model/track_hold.vvp: model/track_hold.sv model/track_hold_tb.sv rtl/decimator.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

doc/th_core_layout.png: build/layout/th_core.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

clean:
	rm -rf build
