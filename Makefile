# Traga

SIGNOFF ?= signoff
CONFIG := signoff/traga.toml
ARRAY_CONFIG := signoff/traga_array.toml
BLOCK_CONFIGS := $(ARRAY_CONFIG) signoff/traga_bias.toml signoff/traga_driver.toml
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

# GDS, .mag files and merged extraction of each drawn block under build/layout
# Magic ends with status 0 after an error in its script, so each output is
# removed first and must be there afterwards. The blocks are drawn one after
# another, because each extraction clears the .ext files of the folder.
# The driver's rppd cells come out of Magic without EXTBlock, which
# layout/extblock.py adds; the bias draws its own.
DRAWN := traga_array traga_bias traga_driver
EXTBLOCK_traga_driver := yes
layout: $(addprefix layout-,$(DRAWN))

layout-%:
	rm -f build/layout/$*.gds build/layout/$*.spice
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl
	test -s build/layout/$*.gds
	$(if $(EXTBLOCK_$*),$(PYTHON_EXE) layout/extblock.py build/layout/$*.gds)
	EXTRACT_CELL=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl
	test -s build/layout/$*.spice

# layout pictures for the documents, from the GDS that make layout writes
picture:
	for block in $(DRAWN); do $(PYTHON_EXE) layout/render.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; done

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

# sign off the drawn blocks beside the whole driver; all run, and any failing fails
# The blocks' runs are mostly serial DRC, LVS and extraction, so they take two cores
# one after another beside the driver's benches. The logs are printed when all are
# done, the blocks' first, so that the last verdict printed is the whole driver's.
signoff: build layout
	status=0; \
	( blocks=0; for config in $(BLOCK_CONFIGS); do \
		$(SIGNOFF) run $$config -j 2 > build/$$(basename $$config .toml)_signoff.log 2>&1 || blocks=1; \
	done; exit $$blocks ) & blocks=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(CORES) > build/traga_signoff.log 2>&1 || status=1; \
	wait $$blocks || status=1; \
	for config in $(BLOCK_CONFIGS) $(CONFIG); do cat build/$$(basename $$config .toml)_signoff.log; done; \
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
