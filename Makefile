ifndef PDK_ROOT
$(error PDK_ROOT must point at the installed PDKs)
endif
PYTHON ?= python3
export PDK_ROOT
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

.PHONY: all test crossings test-record logic flow model datasheet-plots results clean $(SIGNOFF_RUNS)

# WHOLE CIRCUIT AT TYPICAL
# signoff sim also exits non-zero when a row misses. The summary sets the exit
# code instead, 0 for a run that measured every row and 1 for one that could not.
FUNCTION_RUN := build/function-tt

all: build/decimator.spice build/layout/th_core.gds
	@echo "make: running the function bench on the whole circuit at tt:"
	@echo "make:   signoff sim signoff/track_hold.toml function --corner tt"
	@echo "make: it takes about 5 minutes on one core and prints nothing until it ends"
	@signoff sim signoff/track_hold.toml function --corner tt --out $(FUNCTION_RUN) >$(FUNCTION_RUN).log 2>&1; \
		$(PYTHON) scripts/run_summary.py $(FUNCTION_RUN).log

# UNIT TESTS, THEN SIGN-OFF
# The configurations run at once, so the short core run hides behind the long
# one. Each report is printed whole when its run ends.
test: build/decimator.spice build/layout/th_core.gds
	@echo "make: unit tests"
	$(PYTHON) -m pytest -q tests
	@echo "make: signoff run on $(CONFIGS) at once, about 30 minutes on 8 cores"
	@$(MAKE) --no-print-directory -j $(words $(CONFIGS)) --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: build/decimator.spice build/layout/th_core.gds
	@echo "make: signoff run signoff/$*.toml"
	signoff run signoff/$*.toml

# RESULTS TABLES
# Rewrites the README's results and run-time tables and the datasheet's
# results from the reports and run folders in build/signoff. RUN names the
# run, for example RUN="the clean-clone CI run of 2026-12-26", and
# CPU_MINUTES, where given, the whole run's measured CPU time.
results:
	$(PYTHON) scripts/results_table.py --run "$(RUN)"
	$(PYTHON) -m scripts.run_times --run "$(RUN)" $(if $(CPU_MINUTES),--cpu-minutes $(CPU_MINUTES))

# CROSSINGS, OUTSIDE CI
crossings: build/decimator.spice
	$(PYTHON) scripts/crossings.py

# TEST-MODE RECORD, OUTSIDE CI
# The whole circuit on transistors at ss_cold, eight runs of about an hour,
# TEST_RECORD_JOBS of them at once. signoff sim exits non-zero when the row
# misses, so the writer of doc/test_record.md sets the exit code instead, 0
# for a run that judged the row, met or not.
TEST_RECORD_JOBS ?= 8
TEST_RECORD_COMMAND := signoff sim records/track_hold.toml test_record --corner ss_cold --out build/test_record

test-record: build/decimator.spice build/layout/th_core.gds
	@echo "make: $(TEST_RECORD_COMMAND)"
	@echo "make: $(TEST_RECORD_JOBS) runs at once; it prints nothing until it ends"
	@status=0; TEST_RECORD_JOBS=$(TEST_RECORD_JOBS) $(TEST_RECORD_COMMAND) >build/test_record.log 2>&1 || status=$$?; \
		$(PYTHON) -m scripts.test_record_doc --log build/test_record.log --exit-code $$status \
			--command "$(TEST_RECORD_COMMAND)"

build:
	mkdir -p build

build/decimator.json: rtl/decimator.sv scripts/synth_decimator.tcl | build
	yosys -q -c scripts/synth_decimator.tcl -l build/synth_decimator.log

build/decimator.spice: build/decimator.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py build/decimator.json $@

# CONTROLLER BENCH, RESET TEST AND FLOW
logic: build/decimator_gates.v
	tb/logic/run.sh

build/decimator_gates.v: build/decimator.json
	yosys -q -p "read_json $<; rename decimator decimator_gates; write_verilog -noattr $@"

flow:
	flow/run.sh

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

# DATASHEET PLOTS, FROM THE LAST SIGN-OFF RUN
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py --run build/signoff/track_hold/spec --out doc

clean:
	rm -rf build
