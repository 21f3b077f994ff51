# rideholdsampler

rideholdsampler is a fully differential true sample-and-hold for IHP SG13G2 at 1.2 V. It
samples at 10 MS/s into 2 pF per side and holds its output for the whole clock period in
front of a 10-bit column ADC. A Miller op-amp with a telescopic NMOS input stage drives a
class-AB main output stage that is never reset. During sampling a small class-A auxiliary
stage closes the unity-gain offset-storing loop and keeps that correction on its own Miller
capacitors during hold, so the main output only ever moves from one sample to the next.

```
            S1 (bootstrapped)  C 1.15 pF        input stage       S2    auxiliary stage
  INP --500R--o/o--+----||----+-- RP --+-- (telescopic, --+--o/o-- (class A) --+
  INN --500R--o/o--+----||----+-- RN --+    CM pair)      |                     |
                   |          |                           |   S5     main stage |
                   |          +-- S6 (phi_p)              +--o/o-- (class AB) --+-- OUTP, OUTN
                   +------------------ S4 (phi_h) --------------------------------+   2 pF each
  S3 (phi_se): auxiliary outputs back to RP, RN;  test mux: auxiliary outputs to ATBP, ATBN
  switched-capacitor CMFB: main outputs in phi_h, auxiliary outputs in phi_s, onto the CM pair
  clock generator: phi_s, phi_p, phi_se, phi_h, wake preset and power-on reset from CLK, PD, PARK
```

## Results

Every figure below comes from `.ci/run` on a clean clone (RUN_NAME), which runs
`signoff run` on both configurations. The whole-sampler benches simulate the drawn op-amp
core's extraction and the other cells on their schematics, so every analog row is on
transistors and held_error and the phase margins are on the extracted core, as the
specification asks. Corners are typ (tt, 1.20 V, 27 C), slow (ss, 1.14 V, 85 C), cold (ss,
1.14 V, 0 C) and fast (ff, 1.26 V, 85 C). The model and logic rows come from the same run.
`signoff/pending` lists every figure that is still unmet.

RESULTS_TABLE

## Use

Two commands set everything up on a fresh machine:

```
make typ     # the whole sampler on transistors at typical, every bench side by side, printing every figure
make test    # the measurement code's tests, signoff run on each configuration, our own layout rules
```

Both build the leaf netlists, the sequencer and the drawn core first. Outside CI:

| command | what it does |
|---|---|
| `make corners` | every bench at the four corners, written to doc/corners.rst |
| `make mismatch` | offset and readout over 30 samples at slow, cold and fast, written to doc/mismatch.rst |
| `make crossings` | each block's shortest bench at the crossings of the ranges (ss at 1.14 V and 0 C, ff at 1.14 V and 85 C, ff at 1.26 V and 0 C, tt against wcs and bcs passives), written to doc/crossings.rst |
| `make model` | fits the real-number model at the four corners against its own transistor THD, leaving the parameters in build/model |
| `make thd-long` | a 4096-sample coherent spectrum of the model at each corner, with THD, SFDR and doc/thd_long.png |
| `make logic` | the sequencer's self-checking testbench around the model, its reset test in Icarus and its OpenROAD flow |
| `make datasheet` | doc/datasheet.rst and its plots from the last runs, with the noise estimate and the oxide-stress run |
| `make layout`, `make pex`, `make picture` | draws the op-amp core, reruns stability and held on its extraction at typical, renders doc/rhs_opamp_core.png |
| `make s1-ron` | S1's on-resistance over the signal span at the cold corner |

The project needs ngspice, xschem, Magic, KLayout's Python module (under `$PYTHON_EXE`),
Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, Python 3 with numpy,
scipy, matplotlib and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the machine. `signoff run` ends with one verdict line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which CI prints first.

The whole-sampler benches simulate the drawn core's extraction with its parallel fingers
merged into multi-finger devices (`tools/layout/merge_fingers.py`, run by `make layout`).
signoff matches that netlist against the schematic and its own extraction. The flow's DRC
count leaves out the kit's global density rules, which the chip's fill meets and which a
block of this size can't.

BENCH_TIME_PLACEHOLDER

## Ports of rhs_sampler

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| INP, INN | in | 0.8 Vpp differential full scale, common mode VCM +- 50 mV, from 500 ohm per side |
| OUTP, OUTN | out | held sample into 2 pF per side, OUTP - OUTN = INP - INN |
| VCM | in | mid-supply reference, VDD/2 |
| IBIAS | in | 10 uA sunk, from a PMOS mirror output |
| CLK | in | sample clock, low samples and high holds |
| PD | in | power-down, active high |
| PARK | in | from the test sequencer, forces the hold phase |
| TCON | in | from the test sequencer, connects the auxiliary outputs to the test bus |
| ATBP, ATBN | inout | analog test bus, 5 pF per line, precharged to VCM |

## Files

| path | contents |
|---|---|
| `xschem/src/*.spice` | leaf cells as SPICE sources, with the reason for each size beside the device |
| `xschem/*.sch` | the leaf-cell schematics, typed out from the sources by `tools/spice2sch.py` |
| `netlist/` | hand-written levels above: `rhs_opamp_core.spice` (the drawn core), `rhs_opamp.spice`, `rhs_sampler.spice` |
| `tools/gen_clockgen.py` | types out the clock generator's source |
| `tools/layout/` | the core's Magic script, its resistor-layer repair, the finger merge of its extraction, our own LU.b and wide-metal spacing checks, the layout picture |
| `rtl/rhs_test_seq.sv` | test sequencer |
| `rtl/rhs_sampler_model.sv` | real-number model of the sampler |
| `benches/` | ngspice decks, the sequencer's testbench and reset test; `function_levels.inc` and `overload_levels.inc` are typed out by `tools/make_levels.py` and `tools/make_overload_levels.py` |
| `measure/` | THD, sample error, settling, loop-gain, oxide-stress and model-fit figures computed from the decks' output; the readout, model and logic command benches |
| `tools/flow/` | the sequencer's OpenROAD flow script, constraints and timing script |
| `tools/datasheet.py`, `tools/results_table.py` | the datasheet and the results tables from signoff's run folders |
| `tests/` | tests of the measurement code; `tests/cases/` holds our own inputs, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes, the design review, the datasheet, the results tables and the plots |
| `tools/crossings.toml` | the crossing corners, added to the sampler's configuration for `make crossings` |
