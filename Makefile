# Traga

SIGNOFF ?= signoff
CONFIG := signoff/traga.toml
ARRAY_CONFIG := signoff/traga_array.toml
CROSSINGS := scripts/crossings.toml
DECODER := build/traga_decoder.vvp
CORES ?= $(shell nproc)
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PLOTS := build/plots
RUN ?= build/signoff/traga
RUN_NAME ?= the sign-off run in $(RUN)

.PHONY: all build layout picture gain flow test measure-tests signoff crossings pending plot-tools datasheet model-params compression clean

# gain and phase per code at the typical corner
all: gain

build: $(DECODER)

$(DECODER): rtl/traga_decoder.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# cell array and driver GDS, .mag files and merged extractions under build/layout
# Magic ends with status 0 after an error in its script, so each output is
# removed first and must be there afterwards.
layout:
	rm -f build/layout/traga_array.gds build/layout/traga_array.spice
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/traga_array.tcl
	test -s build/layout/traga_array.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl
	test -s build/layout/traga_array.spice
	rm -f build/layout/traga_driver.gds build/layout/traga_driver.spice
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/traga_driver.tcl
	test -s build/layout/traga_driver.gds
	$(PYTHON_EXE) layout/extblock.py build/layout/traga_driver.gds
	EXTRACT_CELL=traga_driver magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl
	test -s build/layout/traga_driver.spice

# layout pictures for the documents, from the GDS that make layout writes
picture:
	$(PYTHON_EXE) layout/render.py build/layout/traga_array.gds doc/traga_array_layout.png
	$(PYTHON_EXE) layout/render.py build/layout/traga_driver.gds doc/traga_driver_layout.png

gain: build layout
	$(SIGNOFF) sim $(CONFIG) gain --corner tt --samples 0 -j $(CORES)

# decoder through the stock OpenROAD flow, run outside the repository
FLOW_OUT ?= /tmp/traga_flow
FLOW_CORES ?= 2
flow:
	tclsh flow/run.tcl $(FLOW_OUT) $(FLOW_CORES)

test: measure-tests signoff pending

measure-tests:
	tclsh tests/measure_test.tcl
	tclsh tests/merge_test.tcl
	tclsh tests/flow_test.tcl
	python3 tests/datasheet_test.py
	tclsh tests/model_test.tcl

# model parameters at tt on the extracted array, from the model bench's own run
# The bench writes them beside its figures, and the copy is kept as model/traga_tt.txt.
model-params: build layout
	rm -rf build/model/params
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out build/model/params
	test -s build/model/params/spec/model/tt/traga_params.txt
	cp build/model/params/spec/model/tt/traga_params.txt model/traga_tt.txt

# single-tone P1dB and two-tone OIP3 per code from the model alone, in Icarus
compression:
	tclsh model/compression.tcl table model/traga_tt.txt build/model/compression_table.txt

# sign off the drawn array beside the whole driver; both run, and either failing fails
# The array's run is mostly its serial DRC, LVS and fault rebuild, so it takes two cores
# beside the driver's benches. Both logs are printed when both are done, the array's
# first, so that the last verdict printed is the whole driver's.
signoff: build layout
	status=0; \
	$(SIGNOFF) run $(ARRAY_CONFIG) -j 2 > build/array_signoff.log 2>&1 & array=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(CORES) > build/traga_signoff.log 2>&1 || status=1; \
	wait $$array || status=1; \
	cat build/array_signoff.log build/traga_signoff.log; \
	exit $$status

# shortest benches at the crossings of the corner ranges, each at its own temperature, outside CI
# Every crossing runs, and the target fails at the end if any row missed. signoff sim
# judges every row at each crossing, supply_current too, which the specification
# limits at tt only, so the two hot crossings miss that row.
crossings: build layout
	status=0; \
	for crossing in ss_cold_high:-40 ff_hot_low:105 ff_wcs_cold_low:-40 ss_bcs_hot:105; do \
		name=$${crossing%%:*}; temp=$${crossing##*:}; \
		$(SIGNOFF) sim $(CROSSINGS) gain headroom supply startup function stability stress --corner $$name --at temp=$$temp \
			--samples 0 -j $(CORES) --out build/crossings/$$name || status=1; \
	done; \
	$(SIGNOFF) sim $(CROSSINGS) p1db --corner ff_wcs_cold_low --at temp=-40 -j $(CORES) --out build/crossings/p1db || status=1; \
	exit $$status

# matplotlib for the datasheet's plots, in a venv under build
plot-tools: $(PLOTS)/installed

$(PLOTS)/installed:
	python3 -m venv $(PLOTS)
	$(PLOTS)/bin/pip install matplotlib
	touch $@

# datasheet tables and plots in doc, from a sign-off run (RUN, named by RUN_NAME under each plot)
datasheet: plot-tools
	$(PLOTS)/bin/python scripts/datasheet_plots.py --run $(RUN) --run-name "$(RUN_NAME)"

pending:
	@echo "Rows and parts still pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
