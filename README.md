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
                   +------------------ S4 (phi_h, bootstrapped) ------------------+   2 pF each
  S3 (phi_se): auxiliary outputs back to RP, RN;  test mux: auxiliary outputs to ATBP, ATBN
  switched-capacitor CMFB: main outputs in phi_h, auxiliary outputs in phi_s, onto the CM pair
  clock generator: phi_s, phi_p, phi_se, phi_h, wake preset and power-on reset from CLK, PD, PARK
```

## Results

Every figure below comes from `make test` as `.ci/run` ran it on a clean clone of commit
04b477f, with an empty HOME. There `signoff run` ended SIGNOFF OPEN for the whole sampler,
with stack_margin and noise_total as its only failing rows (both on the pending list), and
SIGNOFF PASS for the drawn core. doc/corners.rst has every row at every corner from the same
run. doc/mismatch.rst has the readout over 30 samples at slow, cold and fast from
`make mismatch` on this design (every sample read, error ratios up to 0.92 at slow). In the
same run the offset bench gave -0.52 to 0.29 mV a sample at slow and fast, but one of its 30
runs at cold stopped with 'timestep too small', so that row reads not measured there (on the
pending list). doc/datasheet.rst is typed out by `make datasheet` from these runs, its own
noise and oxide-stress runs, and `make model` and `make thd-long`, all of this design in a
clean clone of 04b477f. doc/crossings.rst is from the design before the bootstrapped S4 and
the redrawn core routing, and was not run again.

The whole-sampler benches simulate the drawn op-amp core's extraction and the other cells on
their schematics, so every analog row is on transistors, and held_error and the phase
margins are on the extracted core, as the specification asks. Corners are typ (tt, 1.20 V,
27 C), slow (ss, 1.14 V, 85 C), cold (ss, 1.14 V, 0 C) and fast (ff, 1.26 V, 85 C). The
model and logic rows come from the same run. `signoff/pending` lists every figure that is
still unmet.

| row | what | limit | figure | status |
| --- | --- | --- | --- | --- |
| function | sample error, random full-scale levels | <= 5 mV | 0.213 typ, 0.536 slow, 0.631 cold, 0.298 fast | met |
| sample_phase_excursion (own row) | largest distance of the output from its end-of-period value, from the fall of PHH to the period end | <= 0.39 mV | 0.194 typ, 0.184 slow, 0.168 cold, 0.281 fast | met |
| output CM (function bench, own figure) | worst held output common mode against VCM | +-10 mV (plan) | 6.34 typ, 6.47 slow, 4.63 cold, 6.80 fast | met without mismatch; 16.5 mV in one of four mismatch samples at cold (pending) |
| hold_fraction | least share of a period within 0.78 mV of the held value | >= 0.5 | 0.722 typ, 0.652 slow, 0.658 cold, 0.735 fast | met |
| thd | THD at 4.84 MHz, 10 MS/s, 0.8 Vpp | <= -60 dBc | -75.6 typ, -64.9 slow, -63.4 cold, -78.1 fast | met |
| held_error | held error, incm_mv -50, 0, 50 (extracted core) | <= 5 mV | 0.234 typ, 0.370 slow, 0.422 cold, 0.322 fast | met |
| offset | residual offset, mean - 3 sigma to mean + 3 sigma over 30 samples at typ | <= 3 mV | -0.405 to 0.155 mV (mean -0.125, sigma 0.093) | met |
| readout | readout against the DC offset plus 3 sigma of the frozen noise over the square root of 25 reads, over its bound, 30 samples at typ | <= 1 | 0.163 to 0.554, every sample read | met |
| noise_total (own row) | .noise estimate of the sampled, hold and free-stage noise, differential | <= 225 uV | 295 typ, 328 slow, 321 cold, 313 fast | missed, pending |
| wakeup | wake-up to a held sample within 1 mV, with 0.3 V differential in | <= 1.5 us | 0.55 typ, 0.55 slow, 0.45 cold, 0.55 fast | met |
| startup | start-up from a 1 us ramp, worst of three start states | <= 2 us | 0.851 typ, 0.951 slow, 0.850 cold, 0.750 fast | met |
| pm_sample | sampling-loop phase margin (extracted core) | >= 50 deg | 82.7 typ, 80.2 slow, 68.2 cold, 77.4 fast | met |
| pm_hold | hold-loop phase margin (extracted core) | >= 50 deg | 72.4 typ, 72.3 slow, 60.3 cold, 68.8 fast | met |
| pm_cm | CM-loop phase margin, worst phase (extracted core) | >= 50 deg | 69.3 typ, 71.6 slow, 66.7 cold, 68.2 fast | met |
| power | active power at typ | <= 0.6 mW | 0.512 typ | met |
| core_pm_hold | hold loop of the drawn core alone, with DRC and LVS | >= 50 deg | 70.6 typ, 70.3 slow, 57.6 cold, 68.2 fast | met |
| model_thd | model's THD against the transistors at typ | <= 3 dB | 0.124 typ | met |
| logic_bench, logic_reset | sequencer testbench failures, unknown outputs after reset | 0, 0 | 0 and 0 | met |
| flow_violations, flow_setup, flow_hold | sequencer flow: violations, worst setup (slow) and hold (fast) slack with 5 % derate | 0, >= 0, >= 0 ns | 0, 23.2 ns, 0.206 ns | met |
| clock_gap, phse_lead, phhe_lead | phase gaps and leads on the switch array's own loads, least over corners | >= 1, 0.5, 0.5 ns | 1.22, 0.713, 0.763 (fast) | met |
| overload_recovery | periods to valid samples after an overload | 1 to 2 | 1 typ, 1 slow, 2 cold, 1 fast | met |
| s1_ron_variation | S1's on-resistance spread over the signal, as the model fits it | <= 15 ohm | 7.82 typ, 10.5 slow, 11.4 cold, 5.26 fast | met |
| pd_current_all | power-down current, every gate node from each rail | <= 200 nA | 68 typ, 115 slow, 34 cold | met |
| stack_margin | least VDS over VDSAT in the telescopic stack (schematic) | >= 50 mV | 20.7 typ, -24.1 slow, 21.6 cold, -16.7 fast | missed, pending |
| pd_current | power-down current at fast (stretch) | <= 200 nA | 1463 fast | stretch, missed |
| thd_20msps | THD at 20 MS/s at typ (stretch) | <= -60 dBc | -43.6 typ | stretch, missed |

## Use

Two commands set everything up on a fresh machine:

```
make typ     # the whole sampler on transistors at typical, every bench side by side, printing every figure
             # and closing with one line that counts the misses and names the pending and stretch ones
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

Bench time is the user CPU time of every process that `.ci/run` starts, taken with
`/usr/bin/time -v bash .ci/run` on a clean clone with an empty HOME. `signoff run` keeps to
two runs at once, as a 2-core machine would. The run above took 97.8 CPU minutes of user
time and 0.9 of system time, 50 minutes wall, on an 8-core machine with nothing else
running, which leaves little of the 100 minutes that `make test` may take. A clean-clone
run of ae91d8c, the same circuits and benches with changes to documents and the datasheet
generator only, took 108.2 CPU minutes of user time and 1.1 of system time (55 minutes wall,
8 cores), over the 100 minutes; this is on the pending list and not traced. Read from the
run folders' times (wall time of single-threaded runs, two at once), the readout, THD,
start-up and offset benches cost the most (18, 17, 14 and 12 minutes over their runs). The
longest single run is the model bench at about 5.5 minutes (its own transistor THD run
takes 4), over the 5 minutes that a bench may take, which is on the pending list; then the
THD bench at 4.5 minutes at cold. The bootstrapped S4 made every transient about a tenth
slower. The design notes give the measurements behind the solver settings and deck lengths.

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
| `tools/layout/` | the core's Magic script, its resistor-layer repair, the finger merge of its extraction, our own LU.b and wide-metal spacing checks, the coupling check onto the main stage's floating nets, the layout picture |
| `rtl/rhs_test_seq.sv` | test sequencer |
| `rtl/rhs_sampler_model.sv` | real-number model of the sampler |
| `benches/` | ngspice decks, the sequencer's testbench and reset test; `function_levels.inc` and `overload_levels.inc` are typed out by `tools/make_levels.py` and `tools/make_overload_levels.py` |
| `measure/` | THD, sample error, settling, loop-gain, oxide-stress and model-fit figures computed from the decks' output; the readout, model and logic command benches |
| `tools/flow/` | the sequencer's OpenROAD flow script, constraints and timing script |
| `tools/datasheet.py`, `tools/results_table.py` | the datasheet and the results tables from signoff's run folders |
| `tools/run_summary.py` | the closing line of `make typ`, which fails only for a miss that `signoff/pending` does not hold or a row that was not measured |
| `tools/make_core_preset_load.py` | types out `benches/clockgen_core_load.inc`, the core's preset devices that load the clock lines in the clock generator bench |
| `tests/` | tests of the measurement code; `tests/cases/` holds our own inputs, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes, the design review, the datasheet, the results tables and the plots |
| `tools/crossings.toml` | the crossing corners, added to the sampler's configuration for `make crossings` |
