# ----------------------------------------------------------------------------
# Makefile  paua-mixer build, tests and long runs
# ----------------------------------------------------------------------------

BUILD   := build
IVERILOG ?= iverilog

.PHONY: all rtl layout extract venv twotone test signoff trim floor rules balance need model-sweep flow clean

all: venv rtl layout extract

# project environment from requirements.txt, first on PATH for every target,
# because signoff runs post scripts with the first python3 it finds
VENV := $(BUILD)/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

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
	@grep '^centroid' $(BUILD)/layout/magic.log

# extraction with parallel fingers merged, the netlist that every bench simulates
extract: $(BUILD)/extracted/mix_core_merged.spice

$(BUILD)/extracted/mix_core_merged.spice: $(BUILD)/layout/mix_core.gds tools/merge_fingers.py cells/mix_core.spice
	signoff extract tools/extract.toml mix_core
	python3 tools/merge_fingers.py --schematic cells/mix_core.spice $(BUILD)/extracted/mix_core.spice $@

clean:
	rm -rf $(BUILD)

# gain-code search at typical, rewrites benches/lib/gain_code.inc
trim: venv all
	python3 tools/trim.py

# two-tone case at half the step and a tenth of the tolerance
floor: venv all
	python3 tools/floor.py --record doc/floor.txt

# whole-mixer balance deck at the CI corners and both cold crossings,
# outside CI (the model bench prints the same table from its block runs)
balance: venv all
	signoff sim tools/balance.toml balance --corner tt_1v80_27C,ss_1v60_m20C,ss_1v60_85C,ff_2v00_85C --out build/balance/corners -j 4
	signoff sim tools/balance.toml balance --corner tt_1v80_27C,ff_2v00_85C --at temp=-20 --out build/balance/crossings -j 2

# core block run alone at the CI corners and both cold crossings, the need
# table of design notes 3.15, outside CI
need: venv all
	signoff sim tools/core.toml core --corner tt_1v80_27C,ss_1v60_m20C,ss_1v60_85C,ff_2v00_85C --out build/need/corners -j 4
	signoff sim tools/core.toml core --corner tt_1v80_27C,ff_2v00_85C --at temp=-20 --out build/need/crossings -j 2

# LU.b and wide-metal spacing on the drawn core
rules: venv
	python3 tools/rulecheck.py $(BUILD)/layout/mix_core.gds

# model against the transistor two-tone over the input level, outside CI
model-sweep: venv all
	python3 tools/model_sweep.py --record doc/model_sweep.txt

# stock OpenROAD flow of tcr, routed in build/flow
flow: venv
	python3 benches/flow.py

# two-tone case at typical
twotone: venv all
	signoff sim tools/trim.toml twotone --corner tt_1v80_27C

# project tests
test: all
	python3 -m pytest -q tests

# sign-off, whole, on every configuration; the last line of each is its verdict.
# paua gets ten run slots on eight cores, because signoff queues the
# project's own crossing rows after every locked row, and with eight slots
# their two-tone runs started only once most of the rest had finished.
signoff: venv all
	@status=0; for config in signoff/*.toml; do \
	    case $$config in \
	        *.limits.toml) continue ;; \
	        signoff/paua.toml) jobs="-j 10" ;; \
	        *) jobs="" ;; \
	    esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$jobs $$config || status=1; \
	done; exit $$status
