# ----------------------------------------------------------------------------
# Makefile  paua-mixer build, tests and long runs
# ----------------------------------------------------------------------------

BUILD   := build
IVERILOG ?= iverilog

.PHONY: all rtl layout extract test trim floor rules balance model-sweep flow clean

all: rtl layout extract

rtl: $(BUILD)/tcr_cosim.vvp

$(BUILD)/tcr_cosim.vvp: rtl/tcr.sv rtl/tcr_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ -s tcr_cosim rtl/tcr.sv rtl/tcr_cosim.sv

# drawn mixer core
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/mix_core.gds

$(BUILD)/layout/mix_core.gds: layout/mix_core.tcl
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mix_core.tcl > $(BUILD)/layout/magic.log 2>&1 </dev/null
	@grep -q '^mix_core:' $(BUILD)/layout/magic.log || { tail -20 $(BUILD)/layout/magic.log; exit 1; }

# extraction with parallel fingers merged, the netlist that every bench simulates
extract: $(BUILD)/extracted/mix_core_merged.spice

$(BUILD)/extracted/mix_core_merged.spice: $(BUILD)/layout/mix_core.gds tools/merge_fingers.py
	signoff extract tools/extract.toml mix_core
	python3 tools/merge_fingers.py --schematic cells/mix_core.spice $(BUILD)/extracted/mix_core.spice $@

clean:
	rm -rf $(BUILD)

# gain-code search at typical, rewrites benches/lib/gain_code.inc
trim: rtl
	python3 tools/trim.py

# two-tone case at half the step and a tenth of the tolerance
floor: rtl
	python3 tools/floor.py

# balance at typical process at -20 and 85 C and at ff, -20 C, outside CI
balance: all
	signoff sim signoff/paua.toml model --corner tt_1v80_27C,ff_2v00_85C --at temp=-20,85 -j 4

# LU.b and wide-metal spacing on the drawn core
rules:
	python3 tools/rulecheck.py $(BUILD)/layout/mix_core.gds

# model against the transistor two-tone over the input level, outside CI
model-sweep: rtl layout
	python3 tools/model_sweep.py --record doc/model_sweep.txt

# stock OpenROAD flow of tcr, routed in build/flow
flow:
	python3 benches/flow.py

# project tests
test: rtl layout
	python3 -m pytest -q tests
