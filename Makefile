# ----------------------------------------------------------------------------
# Makefile  paua-mixer build, tests and long runs
# ----------------------------------------------------------------------------

BUILD   := build
IVERILOG ?= iverilog

.PHONY: all rtl test trim floor clean

all: rtl

rtl: $(BUILD)/tcr_cosim.vvp

$(BUILD)/tcr_cosim.vvp: rtl/tcr.sv rtl/tcr_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ -s tcr_cosim rtl/tcr.sv rtl/tcr_cosim.sv

clean:
	rm -rf $(BUILD)

# gain-code search at typical, rewrites benches/lib/gain_code.inc
trim: rtl
	python3 tools/trim.py

# two-tone case at half the step and a tenth of the tolerance
floor: rtl
	python3 tools/floor.py

# project tests
test: rtl
	python3 -m pytest -q tests
