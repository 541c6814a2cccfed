# Traga

SIGNOFF ?= signoff
CONFIG := signoff/traga.toml
DECODER := build/traga_decoder.vvp
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all build layout picture gain test measure-tests signoff pending clean

# gain and phase per code at the typical corner
all: gain

build: $(DECODER)

$(DECODER): rtl/traga_decoder.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# cell array GDS, .mag files and merged extraction under build/layout
layout:
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/traga_array.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl

# layout picture for the documents, from the GDS that make layout writes
picture:
	$(PYTHON_EXE) layout/render.py build/layout/traga_array.gds doc/traga_array_layout.png

gain: build
	$(SIGNOFF) sim $(CONFIG) gain --corner tt --samples 0

test: measure-tests signoff pending

measure-tests:
	tclsh tests/measure_test.tcl

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Rows and parts still pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
