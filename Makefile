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
