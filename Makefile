# rideholdsampler
SHELL := bash
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := rhs_input_stage rhs_main_stage rhs_aux_stage rhs_cmfb rhs_switches rhs_clockgen
STAGES := rhs_input_stage rhs_main_stage rhs_aux_stage
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

BENCHES := function thd held wake startup stability power pd thd20 clockgen stack overload noise
TOML := signoff/rideholdsampler.toml
JOBS ?= $(shell nproc)
# Four runs at once cost a fifth to a third more CPU time each than one alone on an 8-core
# machine, and CI counts CPU minutes on a 2-core machine, so signoff run keeps to two.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))
RUNS := build/signoff

.PHONY: all netlist schematics rtl logic typ corners mismatch crossings datasheet test pytest signoff s1-ron model thd-long layout pex rules picture clean

all: netlist rtl

# schematics from their sources
schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch: xschem/src/%.spice tools/spice2sch.py
	python3 tools/spice2sch.py $< $@

xschem/src/rhs_clockgen.spice: tools/gen_clockgen.py
	python3 tools/gen_clockgen.py > $@

# netlists from the schematics, and the core's preset load that the clock generator bench copies
netlist: $(CELLS:%=build/netlist/%.spice) benches/clockgen_core_load.inc

benches/clockgen_core_load.inc: tools/make_core_preset_load.py $(STAGES:%=xschem/src/%.spice)
	python3 tools/make_core_preset_load.py

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o ../build/netlist $*.sch

# the drawn core's schematic in one file, without the stages' wire-load estimates
CORE := build/netlist/rhs_opamp_core.spice
MERGED := build/extracted/rhs_opamp_core.merged.spice

$(CORE): netlist/rhs_opamp_core.spice $(STAGES:%=build/netlist/%.spice)
	{ cat netlist/rhs_opamp_core.spice; for cell in $(STAGES); do \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' \
	      -e '/^C[^ ]* /d' -e '/^\.end$$/d' build/netlist/$$cell.spice; done; } > $@

# the core drawn in Magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/rhs_opamp_core.gds $(CORE) $(MERGED)

build/layout/rhs_opamp_core.gds: tools/layout/core.tcl tools/layout/resistors.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../tools/layout/core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep -q "core size" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) tools/layout/resistors.py $@ build/layout/rhigh.txt

# the extracted core with its parallel fingers merged, which the whole-sampler benches simulate
$(MERGED): build/layout/rhs_opamp_core.gds $(CORE) tools/layout/merge_fingers.py
	signoff extract signoff/rideholdsampler_core.toml rhs_opamp_core
	python3 tools/layout/merge_fingers.py build/extracted/rhs_opamp_core.spice $@

# picture of the drawn core for the documents, kept out of CI
picture: layout
	$(PYTHON_EXE) tools/layout/picture.py build/layout/rhs_opamp_core.gds doc/rhs_opamp_core.png

# own LU.b and wide-metal spacing checks on the drawn core, and its coupling onto the
# main stage's floating nets
rules: layout
	$(PYTHON_EXE) tools/layout/lu_b.py build/layout/rhs_opamp_core.gds
	$(PYTHON_EXE) tools/layout/wide_metal.py build/layout/rhs_opamp_core.gds
	python3 tools/layout/coupling.py $(MERGED)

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

# whole sampler on transistors at typical, nominal devices, benches side by side. signoff sim
# exits non-zero on any miss, stretch and pending rows too, so the closing line judges instead:
# it fails only for a miss that the pending list does not hold or a row that was not measured.
typ: netlist rtl layout
	@mkdir -p $(RUNS)
	-signoff sim $(TOML) $(BENCHES) --corner typ --samples 0 -j $(JOBS) --out $(RUNS)/typ 2>&1 | tee $(RUNS)/typ.log
	@python3 tools/run_summary.py $(TOML) $(RUNS)/typ.log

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

# datasheet from the last runs, with its own noise runs at the four corners and the
# oxide-stress run at fast, both redone only when their inputs change; kept out of CI
DOC_PYTHON ?= python3
SIM_INPUTS := $(CELLS:%=build/netlist/%.spice) build/layout/rhs_opamp_core.gds benches/fixture.inc \
  netlist/rhs_opamp_core.spice netlist/rhs_opamp.spice netlist/rhs_sampler.spice

$(RUNS)/noise/made: benches/noise.sp benches/noise_setup.inc benches/held_clock.inc benches/resistor_noise.sp $(SIM_INPUTS)
	-signoff sim $(TOML) noise resistor_noise --corner typ,slow,cold,fast --samples 0 -j $(JOBS) --out $(RUNS)/noise
	@mkdir -p $(@D) && touch $@

$(RUNS)/oxide/made: benches/oxide.sp measure/oxide.py measure/netlist.py $(SIM_INPUTS)
	-signoff sim $(TOML) oxide --corner fast --samples 0 --out $(RUNS)/oxide
	@mkdir -p $(@D) && touch $@

datasheet: netlist rtl layout $(RUNS)/noise/made $(RUNS)/oxide/made
	$(DOC_PYTHON) tools/datasheet.py $(foreach folder,$(RUN),--run $(folder))

pytest:
	python3 -m pytest -q tests

signoff: netlist rtl layout
	@for config in $(CONFIGS); do signoff run $$config -j $(SIGNOFF_JOBS) || exit 1; done

test: pytest signoff rules

# the real-number model fitted at each corner against its own transistor THD, kept out of CI;
# each corner leaves its parameters in build/model for thd-long. model_thd binds at typical
# only, so a miss at another corner is printed and does not stop thd-long.
model: netlist rtl layout
	-signoff sim $(TOML) model --corner typ,slow,cold,fast --samples 0 -j $(JOBS) --out $(RUNS)/model

# 4096-sample spectrum of the model at each corner, from the parameters of make model
thd-long:
	python3 -m measure.thd_long

# S1 on-resistance over the signal span at the cold corner, kept out of CI
s1-ron: netlist
	signoff sim $(TOML) s1_ron --corner cold

clean:
	rm -rf build
