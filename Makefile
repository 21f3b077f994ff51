# rideholdsampler
SHELL := bash
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := rhs_input_stage rhs_main_stage rhs_aux_stage rhs_cmfb rhs_switches rhs_clockgen
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

BENCHES := function thd held wake startup stability power pd thd20 clockgen stack overload
TOML := signoff/rideholdsampler.toml
JOBS ?= $(shell nproc)
RUNS := build/signoff

.PHONY: all netlist schematics rtl logic typ corners mismatch crossings test pytest signoff s1-ron layout pex rules picture clean

all: netlist rtl

# schematics from their sources
schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch: xschem/src/%.spice tools/spice2sch.py
	python3 tools/spice2sch.py $< $@

xschem/src/rhs_clockgen.spice: tools/gen_clockgen.py
	python3 tools/gen_clockgen.py > $@

# netlists from the schematics
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o ../build/netlist $*.sch

# the drawn core's schematic in one file, without the stages' wire-load estimates
STAGES := rhs_input_stage rhs_main_stage rhs_aux_stage
CORE := build/netlist/rhs_opamp_core.spice

$(CORE): netlist/rhs_opamp_core.spice $(STAGES:%=build/netlist/%.spice)
	{ cat netlist/rhs_opamp_core.spice; for cell in $(STAGES); do \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' \
	      -e '/^C[^ ]* /d' -e '/^\.end$$/d' build/netlist/$$cell.spice; done; } > $@

# the core drawn in Magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/rhs_opamp_core.gds $(CORE)

build/layout/rhs_opamp_core.gds: tools/layout/core.tcl tools/layout/resistors.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../tools/layout/core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep -q "core size" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) tools/layout/resistors.py $@ build/layout/rhigh.txt

# picture of the drawn core for the documents, kept out of CI
picture: layout
	$(PYTHON_EXE) tools/layout/picture.py build/layout/rhs_opamp_core.gds doc/rhs_opamp_core.png

# own LU.b and wide-metal spacing checks on the drawn core
rules: layout
	$(PYTHON_EXE) tools/layout/lu_b.py build/layout/rhs_opamp_core.gds
	$(PYTHON_EXE) tools/layout/wide_metal.py build/layout/rhs_opamp_core.gds

# the extracted core in the stability and held benches at typical
pex: layout netlist rtl
	signoff extract signoff/rideholdsampler_core.toml
	signoff sim $(TOML) stability held --corner typ --samples 0 -j 2 --out $(RUNS)/pex

# sequencer for d_cosim
rtl: build/rtl/rhs_test_seq.vvp

build/rtl/rhs_test_seq.vvp: rtl/rhs_test_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# sequencer testbench and reset test in Icarus, then the OpenROAD flow
logic:
	python3 -m measure.logic --check
	python3 tools/flow/flow.py --check

# whole sampler on transistors at typical, nominal devices, benches side by side
typ: netlist rtl layout
	signoff sim $(TOML) $(BENCHES) --corner typ --samples 0 -j $(JOBS) --out $(RUNS)/typ

# every bench at the four corners, and offset and readout over 30 samples at the other three;
# both kept out of CI, each writing its table into doc/
corners: netlist rtl layout
	-signoff sim $(TOML) $(BENCHES) --corner typ,slow,cold,fast --samples 0 -j $(JOBS) --out $(RUNS)/corners
	python3 tools/results_table.py $(TOML) $(RUNS)/corners "Results at the corners" "make corners" > doc/corners.rst

mismatch: netlist rtl layout
	-signoff sim $(TOML) offset readout --corner slow,cold,fast --samples 30 -j $(JOBS) --out $(RUNS)/mismatch
	python3 tools/results_table.py $(TOML) $(RUNS)/mismatch "Mismatch at the corners" "make mismatch" > doc/mismatch.rst

# each block's shortest bench at the crossings of the ranges, kept out of CI
CROSSING_BENCHES := clockgen stack stability pd function
crossings: netlist rtl layout
	-signoff sim tools/crossings.toml $(CROSSING_BENCHES) --corner cold,tt_wcs,tt_bcs --samples 0 -j $(JOBS) --out $(RUNS)/crossings
	-signoff sim $(TOML) $(CROSSING_BENCHES) --corner fast --at vdd=1.14 --samples 0 -j $(JOBS) --out $(RUNS)/crossings_ff_low
	-signoff sim $(TOML) $(CROSSING_BENCHES) --corner fast --at temp=0 --samples 0 -j $(JOBS) --out $(RUNS)/crossings_ff_cold
	{ python3 tools/results_table.py tools/crossings.toml $(RUNS)/crossings "Results at the crossings" "make crossings"; echo; \
	  python3 tools/results_table.py $(TOML) $(RUNS)/crossings_ff_low "ff at 1.14 V and 85 C" "make crossings"; echo; \
	  python3 tools/results_table.py $(TOML) $(RUNS)/crossings_ff_cold "ff at 1.26 V and 0 C" "make crossings"; } > doc/crossings.rst

pytest:
	python3 -m pytest -q tests

signoff: netlist rtl layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff rules

# S1 on-resistance over the signal span at the cold corner, kept out of CI
s1-ron: netlist
	signoff sim $(TOML) s1_ron --corner cold

clean:
	rm -rf build
