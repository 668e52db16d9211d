# Nahanni-TX build

PDK_ROOT ?= /opt/pdk
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := bias_mirror cascode_bias lo_driver dac_array
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(BLOCKS)))
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all netlist twotone
all: netlist logic twotone

# two-tone at tt, its figures and the spectrum plot of the datasheet
TWOTONE_RUN := build/signoff/nahanni.sim.twotone/spec/twotone/tt
twotone: netlist logic
	signoff sim signoff/nahanni.toml twotone --corner tt
	@mkdir -p doc/plots
	python3 -m nahanni.plot twotone $(TWOTONE_RUN) doc/plots/twotone_spectrum.png

netlist: $(NETLISTS) build/netlist/dac_array_wired.spice

# The array with its cells' wire loads, for the benches of the whole circuit.
# The plain netlist stays the LVS reference of the drawn array.
build/netlist/dac_array_wired.spice: build/netlist/dac_array.spice spice/cell_wire_loads.spice nahanni/cell_wires.py nahanni/netlist.py
	python3 -m nahanni.cell_wires build/netlist/dac_array.spice spice/cell_wire_loads.spice $@

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o build/netlist -N $*.spice $<
	@test -s $@

# datasheet plots and the layout picture from the runs and the drawn array
# of the last make check
RUNS := build/signoff/nahanni/spec
INL_SAMPLE ?= 1
.PHONY: plots
plots:
	@mkdir -p doc/plots
	@test -s build/layout/dac_array.gds
	$(ARRAY_PLOT)
	python3 -m nahanni.plot twotone $(RUNS)/twotone/tt doc/plots/twotone_spectrum.png
	python3 -m nahanni.plot inl $(RUNS)/inl/tt_sample_$(INL_SAMPLE) doc/plots/inl.png --title "Static INL, LO held, tt, mismatch sample $(INL_SAMPLE)"
	python3 -m nahanni.plot model $(RUNS)/model/tt doc/plots/model_tt.png --title "Carrier amplitude and phase against code, tt"
	python3 -m nahanni.plot model $(RUNS)/model/ss_cold doc/plots/model_ss_cold.png --title "Carrier amplitude and phase against code, ss_cold"

# drawn cell array: Magic layout and GDS in build/layout, from the cell netlist
.PHONY: layout
layout: build/netlist/dac_array.spice
	python3 layout/dac_array.py

# The extracted array with its parallel fingers merged, which signoff simulates.
# B2's output cascodes (4 fingers of 1 um) fail plain ngspice's model check at
# ss as one nf=4 device, so --nf-fallback gives such groups m at the drawn width.
.PHONY: merged
merged: layout
	signoff extract -D merged= signoff/dac_array.toml dac_array
	python3 -m nahanni.merge build/extracted/dac_array.spice build/layout/dac_array_merged.spice --nf-fallback

# picture of the drawn array for the docs
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
ARRAY_PLOT = klayout -zz -r layout/plot.py -rd gds=build/layout/dac_array.gds -rd lyp=$(LYP) -rd png=doc/plots/dac_array_layout.png \
  -rd layers=64/20,65/20,66/20,67/20,68/20,69/20 -rd size=1100x800
.PHONY: layout-plot
layout-plot: layout
	@mkdir -p doc/plots
	$(ARRAY_PLOT)

# Picture of the routed logic from the flow's final GDS. The stock flow only
# reruns the steps whose inputs changed, which takes seconds when none did.
LOGIC_GDS := build/flow/results/sky130hd/nahanni_logic/base/6_final.gds
.PHONY: logic-plot
logic-plot:
	flow/run.sh
	@mkdir -p doc/plots
	klayout -zz -r layout/plot.py -rd gds=$(LOGIC_GDS) -rd lyp=$(LYP) -rd png=doc/plots/logic_layout.png \
	  -rd layers=65/20,66/20,67/20,68/20,69/20,70/20,71/20 -rd size=800x800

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

# The two configurations run side by side. The drawn array's three leakage runs
# on the merged extraction end early, so they get three jobs and the whole
# circuit's runs all cores but two, at about 1.3 GB a run.
ARRAY_JOBS ?= 3
WHOLE_JOBS ?= $(shell n=$$(( $(JOBS) - 2 )); [ $$n -ge 1 ] && echo $$n || echo 1)
check: netlist logic layout merged test
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	@mkdir -p build
	signoff run signoff/dac_array.toml -j $(ARRAY_JOBS) > build/signoff_dac_array.log 2>&1 & array=$$!; \
	signoff run signoff/nahanni.toml -j $(WHOLE_JOBS); whole=$$?; \
	wait $$array; drawn=$$?; \
	cat build/signoff_dac_array.log; \
	test $$whole -eq 0 && test $$drawn -eq 0

# recorded runs: the twotone bench's numerical floor, the full INL sweep and
# the block benches at the crossed corners
.PHONY: floor inl-sweep crossed stress
floor:
	@mkdir -p runs
	signoff sim signoff/nahanni.toml floor --corner tt | tee build/floor.log
	python3 -m nahanni.record floor build/floor.log runs/floor.md

inl-sweep: netlist
	@mkdir -p runs
	signoff sim signoff/nahanni.toml inl_sweep --corner tt | tee build/inl_sweep.log
	python3 -m nahanni.record inl_sweep build/inl_sweep.log runs/inl_sweep.md

stress: netlist logic
	@mkdir -p runs
	signoff sim signoff/nahanni.toml stress --corner ff_hot --out build/stress | tee build/stress.log
	cat build/stress/spec/stress/ff_hot/post.log >> build/stress.log
	python3 -m nahanni.record stress build/stress.log runs/stress.md

crossed: netlist
	@mkdir -p runs build/crossed
	python3 -c 'from nahanni.record import crossed_plan; corners, benches = crossed_plan(); \
	  print("\n".join(f"{bench} {corner}" for corner in corners for bench in benches))' | xargs -P 4 -n 2 sh -c \
	  'signoff sim benches/crossed/crossed.toml $$0 --corner $$1 --out build/crossed/$$0_$$1 > build/crossed/$$0_$$1.log 2>&1 || true'
	python3 -m nahanni.record crossed build/crossed runs/crossed.md
