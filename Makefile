IVERILOG ?= iverilog
YOSYS    ?= yosys

RTL_SOURCES = rtl/pixel_ctrl.sv rtl/pixel_ctrl_cosim.sv

.PHONY: rtl lint-rtl

rtl: build/rtl/pixel_ctrl.vvp

build/rtl/pixel_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s pixel_ctrl_cosim -o $@ $(RTL_SOURCES)

# Fail on Yosys and slang warnings and on any latch cell, because read_slang maps a latch without a warning.
# ABC's note that the network is combinational is left out, because synth hands ABC the logic without flops.
lint-rtl:
	@mkdir -p build/rtl
	$(YOSYS) -q -l build/rtl/lint.log -p "read_slang rtl/pixel_ctrl.sv; synth -top pixel_ctrl" > /dev/null
	@if grep -E "^Warning:|: warning:|_DLATCH_" build/rtl/lint.log; then \
		echo "lint-rtl: failed, see build/rtl/lint.log"; exit 1; \
	fi
	@echo "lint-rtl: clean"

MAGIC  ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

# Draw the pixel and its leaves into build/layout
layout:
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pixel.tcl < /dev/null

.PHONY: build test slice corners crossings clean

# Build everything that the benches run, and the layout
build: rtl layout

# Pass the tests
test: build lint-rtl
	tclsh tests/run.tcl

# Run the slice through its frames at the typical corner, with its progress
slice: build
	tclsh bench/slice.tcl

# Run every bench at every corner, as CI does
corners: build
	signoff run signoff/pixel.toml

# Run the block benches at the crossings, outside CI, and write doc/crossings.md
crossings: build
	tclsh crossings/run.tcl

clean:
	rm -rf build
