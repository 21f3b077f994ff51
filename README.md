# rideholdsampler

rideholdsampler is a fully differential true sample-and-hold for IHP SG13G2 at 1.2 V. It
samples at 10 MS/s into 2 pF per side and holds its output for the whole clock period in
front of a 10-bit column ADC. A Miller op-amp with a telescopic NMOS input stage drives a
class-AB main output stage that is never reset. During sampling a small class-A auxiliary
stage closes the unity-gain offset-storing loop and keeps that correction on its own Miller
capacitors during hold, so the main output only ever moves from one sample to the next.

```
             S1 (boot)   C 1.15 pF              S2          aux stage     S3
  INP --500R--o/o---+----||----+ RP ---+-- input stage --o/o--[ class A ]--o/o--> RP (phi_se)
  INN --500R--o/o---+----||----+ RN ---+   (telescopic)  --o/o--[ class A ]--o/o--> RN
                    |          |       |        |   S5
                    |          +--S6---+        +--o/o--[ class AB main ]---+--> OUTP, OUTN
                    +--------------S4 (phi_h) ------------------------------+    2 pF each
  CLK, PD, PARK, TCON --> clock generator: phi_s, phi_p, phi_se, phi_h, preset, power-on reset
  switched-capacitor CMFB: main outputs in phi_h, auxiliary outputs in phi_s --> CM pair
  test mux: auxiliary outputs --> ATBP, ATBN while TCON is high
```

## Results

All figures are from the transistor schematic (xschem netlists of the leaf cells with
estimated wire loads) at the typical corner (tt, 1.20 V, 27 C), from
`signoff sim signoff/rideholdsampler.toml BENCH --corner typ`, unless the row says
otherwise. No layout has been drawn yet, so nothing here is extracted, and there is no
model yet. `signoff/pending` lists every row that is unmet or not yet run at all its
corners.

| row | limit | figure | run |
|---|---|---|---|
RESULTS_TABLE

## Use

Two commands set everything up on a fresh machine:

```
make typ     # the whole sampler on transistors at typical, every bench, printing its figures
make test    # the measurement code's tests, then signoff run on each configuration in signoff/
```

The project needs ngspice, xschem, Icarus Verilog, Python 3 with numpy, scipy and pytest,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the
machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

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
| `netlist/` | hand-written levels above: `rhs_opamp.spice`, `rhs_sampler.spice` |
| `rtl/rhs_test_seq.sv` | test sequencer |
| `benches/` | ngspice decks; `function_levels.inc` is typed out by `tools/make_levels.py` |
| `measure/` | THD, sample error, settling and loop-gain figures computed from the decks' output |
| `tests/` | tests of the measurement code; `tests/cases/` holds our own inputs |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |
