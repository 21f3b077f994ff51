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

Every figure below comes from the transistor schematic (the xschem netlists of the leaf
cells with estimated wire loads) in one run of `signoff run signoff/rideholdsampler.toml`
over the four corners: typ (tt, 1.20 V, 27 C), slow (ss, 1.14 V, 85 C), cold (ss, 1.14 V,
0 C) and fast (ff, 1.26 V, 85 C). Since that run the op-amp core has been drawn, and the
sampler's configuration now simulates its extracted netlist in place of the three stages,
so the next whole run will differ. The drawn core alone passes
`signoff run signoff/rideholdsampler_core.toml` (see doc/design_notes.rst). There is no
model yet. The sampler meets its rows at typical and fast; at ss it falls
into a latched state after the preset (see doc/design_notes.rst). `signoff/pending` lists
every row that is unmet or not yet built.

| row | what | limit | figure | status |
|---|---|---|---|---|
| function_typ | sample error at typical | <= 5 mV | 0.65 mV | met |
| function | sample error, every corner | <= 5 mV | 0.65 typ, 1.1 fast, 400 slow and cold | pending |
| hold_fraction | share of the period within 0.78 mV | >= 0.5 | 0.66 typ, 0.43 fast, 0.05 slow | pending |
| thd | THD at 4.84 MHz, 10 MS/s | <= -60 dBc | -80.3 typ, -83.2 fast, -13.7 slow and cold | pending |
| offset | residual offset, mean and 3 sigma, 30 samples | <= 3 mV | 0.64 mV | met |
| held_error | held error at incm_mv -50, 0, 50 | <= 5 mV | 0.55 typ, 0.77 fast, 400 slow and cold | pending |
| wakeup | wake-up to within 1 mV | <= 1.5 us | 0.55 at every corner | met |
| startup | start-up, both counter states | <= 2 us | 0.65 typ, 0.85 worst (slow) | met |
| pm_sample | sampling-loop phase margin | >= 50 deg | 74.6 typ, 20.6 fast | pending |
| pm_hold | hold-loop phase margin | >= 50 deg | 55.8 typ, 38.5 cold | pending |
| pm_cm | CM-loop phase margin, both phases | >= 50 deg | 63.4 typ, 56.7 worst (fast) | met |
| power | active power at typical | <= 0.6 mW | 0.48 mW | met |
| readout | test-mode readout error ratio, 30 samples | <= 1 | up to 0.45 in 18 samples; 12 give no figure | pending |
| pd_current_all | power-down current at typical, slow and cold, both start states, VCM pin counted | <= 200 nA | 79 typ, 104 slow, 43 cold | met |
| pd_current | power-down current at fast (stretch) | <= 200 nA | 1254 nA | stretch, missed |
| thd_20msps | THD at 20 MS/s, typical (stretch) | <= -60 dBc | -14.3 dBc | stretch, missed |
| model_thd | model THD against transistors | <= 3 dB | no model yet | pending |
| logic_bench, logic_reset | sequencer bench and reset test | 0 failures, 0 unknowns | not built | pending |
| flow_violations, flow_setup, flow_hold | sequencer through OpenROAD | 0, slack >= 0 | not built | pending |

## Use

Two commands set everything up on a fresh machine:

```
make typ     # the whole sampler on transistors at typical, every bench, printing its figures
make test    # the measurement code's tests, signoff run on each configuration, our own layout rules
```

`make layout` draws the op-amp core into build/layout/, and `make pex` runs the stability and
held benches at typical on its extracted netlist.

The project needs ngspice, xschem, Icarus Verilog, Python 3 with numpy, scipy and pytest,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the
machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list. A whole run takes
about 36 minutes on 8 cores (245 CPU minutes), and the THD bench alone about 8 CPU minutes.

`make s1-ron` runs the S1 on-resistance sweep at the cold corner, which is kept out of CI.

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
| `tools/layout/` | the core's Magic script, its resistor-layer repair, our own LU.b and wide-metal spacing checks, the layout picture |
| `rtl/rhs_test_seq.sv` | test sequencer |
| `benches/` | ngspice decks; `function_levels.inc` and `overload_levels.inc` are typed out by `tools/make_levels.py` and `tools/make_overload_levels.py` |
| `measure/` | THD, sample error, settling and loop-gain figures computed from the decks' output |
| `tests/` | tests of the measurement code; `tests/cases/` holds our own inputs |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |
