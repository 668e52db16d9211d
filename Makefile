# Nahanni-TX build

PDK_ROOT ?= /opt/pdk
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := bias_mirror cascode_bias lo_driver dac_array
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(BLOCKS)))
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all netlist
all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o build/netlist -N $*.spice $<
	@test -s $@

# logic: the compiled model that d_cosim loads, and its testbench
.PHONY: logic logic-bench
logic: build/logic/nahanni_logic.vvp

build/logic/nahanni_logic.vvp: rtl/nahanni_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

build/logic/nahanni_logic_tb.vvp: rtl/nahanni_logic.sv tb/nahanni_logic_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

logic-bench: build/logic/nahanni_logic_tb.vvp
	vvp -n $<

# stimulus files and clock plan, regenerated from nahanni/stimulus.py
.PHONY: cases
cases:
	python3 -m nahanni.stimulus

# tests of the measurement code, then the whole sign-off
JOBS ?= $(shell nproc)
.PHONY: test check
test:
	python3 -m pytest -q tests

check: netlist logic test
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	signoff run signoff/nahanni.toml -j $(JOBS)
