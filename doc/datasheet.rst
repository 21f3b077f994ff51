rideholdsampler datasheet
=========================

rideholdsampler is a fully differential true sample-and-hold for IHP SG13G2 at 1.2 V. It samples at
10 MS/s onto 1.15 pF per side and holds its output into 2 pF per side for the whole clock period. A
Miller op-amp with a telescopic input stage drives a class-AB main output stage that is never reset,
and a class-A auxiliary stage closes the offset-storing loop during sampling.

This page is typed out by ``tools/datasheet.py`` (``make datasheet``) from the runs that
``build/signoff`` held when it ran. Every figure names the run that made it and its netlist:
*extracted* means the drawn op-amp core from its extracted layout with the other cells on their
schematics, *schematic* means every cell on its schematic, and *model* means the real-number model.
A figure that no run holds is marked not run.

Ports of rhs_sampler
--------------------

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.14 to 1.26 V
   * - VSS
     - supply
     - ground
   * - INP
     - in
     - positive input, 0.8 Vpp differential full scale, common mode VCM +- 50 mV, from 500 ohm
   * - INN
     - in
     - negative input, as INP
   * - OUTP
     - out
     - held sample into 2 pF, OUTP - OUTN = INP - INN
   * - OUTN
     - out
     - held sample into 2 pF
   * - VCM
     - in
     - mid-supply reference, VDD/2
   * - IBIAS
     - in
     - 10 uA sunk, from a PMOS mirror output
   * - CLK
     - in
     - sample clock, low samples and high holds
   * - PD
     - in
     - power-down, active high
   * - PARK
     - in
     - from the test sequencer, forces the hold phase
   * - TCON
     - in
     - from the test sequencer, connects the auxiliary outputs to the test bus
   * - ATBP
     - inout
     - analog test bus, 5 pF, precharged to VCM
   * - ATBN
     - inout
     - analog test bus, 5 pF, precharged to VCM

Operating conditions
--------------------

The sampler is specified over the four corners of the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Passives
   * - typ
     - tt
     - 1.20
     - 27
     - typical
   * - slow
     - ss
     - 1.14
     - 85
     - wcs
   * - cold
     - ss
     - 1.14
     - 0
     - wcs
   * - fast
     - ff
     - 1.26
     - 85
     - bcs

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - sample rate
     - 10 MS/s, 50 % duty, 200 ps edges from 50 ohm
   * - input
     - 0.8 Vpp differential full scale, common mode VCM +- 50 mV, 500 ohm per side
   * - load
     - 2 pF per side
   * - bias
     - 10 uA into IBIAS from a kit PMOS mirror
   * - test bus
     - 5 pF per line, precharged to VCM

Results against the specification
---------------------------------

Each row of the specification, with its worst figure over the corners that its run reached. The
margin is the distance to the nearer limit, positive inside. Rows of a mismatch run are judged
as the row states.
The offset row gives its statistic over the samples instead: mean - 3 sigma to mean + 3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 10 30 10 9 7 10 24

   * - Row
     - About
     - Limit
     - Worst
     - Margin
     - Status
     - Run
   * - function_typ
     - Held output equals each sampled input, random full-scale levels, typical
     - at most 5 mV
     - 0.2129
     - 4.79
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - function
     - Held output equals each sampled input, random full-scale levels
     - at most 5 mV
     - 0.6312
     - 4.37
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - hold_fraction
     - Share of every period in which the output stays within 0.78 mV of the value it holds at the period's end
     - at least 0.5 and at most 1
     - 0.652
     - 0.152
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - thd
     - THD, 0.8 Vpp differential at 4.84 MHz (31 cycles in 64 samples), 10 MS/s, held value at the end of each period
     - at most -60 dBc
     - -63.36
     - 3.36
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - offset
     - Residual input-referred offset after cancellation, mean and 3 sigma, 30 mismatch samples
     - at least -3 and at most 3 mV
     - -0.4049 to 0.1554
     - 2.6
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - held_error
     - Held-value error, pedestal plus gain, across the input range and the input common-mode range VCM +- 50 mV (extracted core)
     - at most 5 mV
     - 0.4215
     - 4.58
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - wakeup
     - Wake-up from power-down to a held sample within 1 mV of final, with 0.3 V differential in
     - at most 1.5 us
     - 0.55
     - 0.95
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - startup
     - Start-up from a supply ramp with PD low to a held sample within 1 mV of final
     - at most 2 us
     - 0.9506
     - 1.05
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pm_sample
     - Phase margin of the sampling loop (extracted core)
     - at least 50 deg
     - 68.17
     - 18.2
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pm_hold
     - Phase margin of the hold loop (extracted core)
     - at least 50 deg
     - 60.28
     - 10.3
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pm_cm
     - Phase margin of the common-mode loop in each phase (extracted core)
     - at least 50 deg
     - 66.67
     - 16.7
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - power
     - Active power at 10 MS/s, switch drivers and non-overlap generator included
     - at most 0.6 mW
     - 0.5117
     - 0.0883
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - readout
     - Test-mode offset readout against the DC offset bench, error over (10 % + 0.2 mV), every mismatch sample
     - at most 1
     - 0.554
     - 0.446
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pd_current
     - Power-down current at fast, 1.26 V, 85 C
     - at most 200 nA
     - 1463
     - -1.26e+03
     - missed (stretch)
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - thd_20msps
     - THD at 20 MS/s, 0.8 Vpp differential, 31 cycles in 64 samples
     - at most -60 dBc
     - -43.62
     - -16.4
     - missed (stretch)
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - model_thd
     - Real-number model THD against the transistors, 1.2 V, 27 C
     - at most 3 dB
     - 0.1244
     - 2.88
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - logic_bench
     - Sequencer self-checking bench around the model
     - at most 0
     - 0
     - 0
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - logic_reset
     - Sequencer reset test in Icarus, unknown outputs after reset
     - at most 0
     - 0
     - 0
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - flow_violations
     - Sequencer through the stock OpenROAD flow, routing and DRC violations
     - at most 0
     - 0
     - 0
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - flow_setup
     - Sequencer worst setup slack at the slow corner with a 5 % derate
     - at least 0 ns
     - 23.22
     - 23.2
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - flow_hold
     - Sequencer worst hold slack at the fast corner with a 5 % derate
     - at least 0 ns
     - 0.206
     - 0.206
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - sample_phase_excursion
     - Largest distance of the differential output from its end-of-period value between the fall of PHH and the period end (half an LSB)
     - at most 0.39 mV
     - 0.2805
     - 0.109
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - clock_gap
     - Non-overlap gaps between the hold and sample phase lines, both edges
     - at least 1 ns
     - 1.22
     - 0.22
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - phse_lead
     - phi_se falls before phi_s (bottom-plate sampling)
     - at least 0.5 ns
     - 0.7134
     - 0.213
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - phhe_lead
     - The early hold phase opens S5 and the main refresh before S4
     - at least 0.5 ns
     - 0.7632
     - 0.263
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - stack_margin
     - Least VDS over VDSAT of the telescopic stack over VICM +- 45 mV and the park level VCM, both phases (schematic)
     - at least 50 mV
     - -24.09
     - -74.1
     - missed
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - overload_recovery
     - Periods after five periods of 1.2 V differential with the input CM 0.2 V off VCM until every held sample is within 5 mV again
     - at least 1 and at most 2
     - 1
     - 0
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - s1_ron_variation
     - S1 on-resistance spread over the signal span (VCM +- 0.25 V a side), as the model fits it
     - at most 15 ohm
     - 11.35
     - 3.65
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - noise_total
     - Output noise, differential rms, from .noise with the clock held: the sampled noise, the hold loop's noise and the free main stage's noise over the 50 ns to the period's end, added as uncorrelated
     - at most 225 uV
     - 328.3
     - -103
     - missed
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pd_current_all
     - Power-down current with every analog gate node started at each rail, VCM pin included
     - at most 200 nA
     - 114.6
     - 85.4
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted

Figures at every corner
-----------------------

Each cell gives the judged figure and, in parentheses, its margin to the limit, from the same run
as in the table above. An empty cell is a corner that the row or its run does not reach.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - cold
     - fast
   * - function_typ
     - at most 5 mV
     - 0.2129 (4.79)
     -  
     -  
     -  
   * - function
     - at most 5 mV
     - 0.2129 (4.79)
     - 0.5362 (4.46)
     - 0.6312 (4.37)
     - 0.2977 (4.7)
   * - hold_fraction
     - at least 0.5 and at most 1
     - 0.7218 (0.222)
     - 0.652 (0.152)
     - 0.6575 (0.157)
     - 0.7347 (0.235)
   * - thd
     - at most -60 dBc
     - -75.64 (15.6)
     - -64.93 (4.93)
     - -63.36 (3.36)
     - -78.13 (18.1)
   * - offset
     - at least -3 and at most 3 mV
     - -0.4049 to 0.1554 (2.6)
     -  
     -  
     -  
   * - held_error
     - at most 5 mV
     - 0.2336 (4.77)
     - 0.3703 (4.63)
     - 0.4215 (4.58)
     - 0.3215 (4.68)
   * - wakeup
     - at most 1.5 us
     - 0.55 (0.95)
     - 0.55 (0.95)
     - 0.45 (1.05)
     - 0.55 (0.95)
   * - startup
     - at most 2 us
     - 0.8507 (1.15)
     - 0.9506 (1.05)
     - 0.8502 (1.15)
     - 0.7504 (1.25)
   * - pm_sample
     - at least 50 deg
     - 82.72 (32.7)
     - 80.2 (30.2)
     - 68.17 (18.2)
     - 77.42 (27.4)
   * - pm_hold
     - at least 50 deg
     - 72.41 (22.4)
     - 72.32 (22.3)
     - 60.28 (10.3)
     - 68.84 (18.8)
   * - pm_cm
     - at least 50 deg
     - 69.33 (19.3)
     - 71.59 (21.6)
     - 66.67 (16.7)
     - 68.16 (18.2)
   * - power
     - at most 0.6 mW
     - 0.5117 (0.0883)
     -  
     -  
     -  
   * - readout
     - at most 1
     - 0.554 (0.446)
     -  
     -  
     -  
   * - pd_current
     - at most 200 nA
     -  
     -  
     -  
     - 1463 (-1.26e+03)
   * - thd_20msps
     - at most -60 dBc
     - -43.62 (-16.4)
     -  
     -  
     -  
   * - model_thd
     - at most 3 dB
     - 0.1244 (2.88)
     -  
     -  
     -  
   * - logic_bench
     - at most 0
     - 0 (0)
     -  
     -  
     -  
   * - logic_reset
     - at most 0
     - 0 (0)
     -  
     -  
     -  
   * - flow_violations
     - at most 0
     - 0 (0)
     -  
     -  
     -  
   * - flow_setup
     - at least 0 ns
     - 23.22 (23.2)
     -  
     -  
     -  
   * - flow_hold
     - at least 0 ns
     - 0.206 (0.206)
     -  
     -  
     -  
   * - sample_phase_excursion
     - at most 0.39 mV
     - 0.1945 (0.196)
     - 0.1839 (0.206)
     - 0.1676 (0.222)
     - 0.2805 (0.109)
   * - clock_gap
     - at least 1 ns
     - 1.667 (0.667)
     - 2.169 (1.17)
     - 2.334 (1.33)
     - 1.22 (0.22)
   * - phse_lead
     - at least 0.5 ns
     - 0.9405 (0.441)
     - 1.227 (0.727)
     - 1.306 (0.806)
     - 0.7134 (0.213)
   * - phhe_lead
     - at least 0.5 ns
     - 0.9788 (0.479)
     - 1.251 (0.751)
     - 1.3 (0.8)
     - 0.7632 (0.263)
   * - stack_margin
     - at least 50 mV
     - 20.72 (-29.3)
     - -24.09 (-74.1)
     - 21.6 (-28.4)
     - -16.71 (-66.7)
   * - overload_recovery
     - at least 1 and at most 2
     - 1 (0)
     - 1 (0)
     - 2 (0)
     - 1 (0)
   * - s1_ron_variation
     - at most 15 ohm
     - 7.821 (7.18)
     - 10.53 (4.47)
     - 11.35 (3.65)
     - 5.26 (9.74)
   * - noise_total
     - at most 225 uV
     - 294.6 (-69.6)
     - 328.3 (-103)
     - 320.9 (-95.9)
     - 313.2 (-88.2)
   * - pd_current_all
     - at most 200 nA
     - 68.22 (132)
     - 114.6 (85.4)
     - 34.35 (166)
     -  

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
is an estimate from three .noise runs of the sampler with its clock held, one for each way the
noise reaches a held value. The sampled term is the density of the voltage across both
sampling capacitors in the sampling configuration, which holds kT/C and the op-amp noise that
the offset-storing loop puts onto them. The hold term is the differential output density
through the flip-around loop, which S5 freezes onto the main stage's gates as the hold phase
ends. The free term is the main stage's own noise on the loads after S5 opens, with its gates
floating, weighted by 4 sin^2(pi f T) for a value read T = 50 ns later, at the period's end.
Each integral runs from 100 kHz to 10 GHz and the three are added as uncorrelated. The
estimate errs high, since the low-frequency op-amp noise that the offset storing takes out is
counted in two terms, and the free term counts its value at the S5 edge again above the hold
loop's bandwidth (at most twice in power). For scale, kT/C of 1.15 pF is 85 uV rms
differential and the quantization noise of a 0.78 mV LSB is 225 uV rms, which is the
row's limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sampled (uV rms)
     - Hold (uV rms)
     - Free stage (uV rms)
     - Total (uV rms)
   * - typ
     - 142.1
     - 175
     - 189.6
     - 294.6
   * - slow
     - 151.6
     - 196.3
     - 215.1
     - 328.3
   * - cold
     - 134.9
     - 193.2
     - 217.9
     - 320.9
   * - fast
     - 163
     - 187.6
     - 190.7
     - 313.2

From ``signoff run signoff/rideholdsampler.toml``, extracted.

.. figure:: datasheet_noise.png
   :width: 90 %

   Noise densities: sampled (solid), hold (dashed) and the free stage's weighted density (dotted).

Offset readout
--------------

In test mode the sequencer parks the switches in hold and connects the auxiliary outputs to the
test bus, where the tester reads the op-amp's input offset as V(ATBP) - V(ATBN). When S2 and
S3 open at the last phi_se edge, the auxiliary stage keeps the sampling loop's noise of that
instant along with the offset, so a single read carries one frozen noise sample. The test
procedure therefore averages N = 25 reads, each started by a new rising TEST so that it
takes a fresh sample, and reads just before TCON opens, with a count of 4 (TCON closed for
400 ns at 10 MS/s), as the readout bench does. A read 200 ns after TCON closes fails the
readout row at cold; longer counts were not run.
The readout row judges each mismatch sample by its error against a separate DC
offset bench of the same sample plus 3 sigma / sqrt(N) of the frozen noise, where sigma comes
from a .noise run of the sampling configuration at the run's corner (an estimate).

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Largest sigma (uV rms)
     - Reads N
     - Worst error ratio
   * - typ
     - 30
     - 165.9
     - 25
     - 0.554

From ``signoff run signoff/rideholdsampler.toml``, extracted.

Gate-oxide stress
-----------------

The bootstrap lifts the gate of S1 to about VDD above its input, so its devices see more than
the supply. The oxide bench runs full-scale steps every period with the input common mode at
VCM + 50 mV and takes the largest magnitude of VGS, VGD and VGB of every MOS device in the
switch array and the CMFB. The kit's model checks all three against its safe operating area,
and the SG13G2 process specification (section 2.1) allows VGS up to 1.65 V at 125 C for
thin-oxide devices. Note that while S1 conducts its channel sits at the input, so the oxide
itself sees VGS and most of VGB falls across the depletion layer under the channel. The kit's
check counts VGB all the same, and so does this table.

.. list-table::
   :header-rows: 1

   * - Corner
     - VGS (V)
     - VGD (V)
     - VGB (V)
     - Largest (V)
     - Devices over 1.65 V
   * - fast
     - 1.37
     - 1.33
     - 2.03
     - 2.03
     - 12

At fast:

* largest VGS 1.365 V on xdut.xswitch.xkickp at 402.3 ns
* largest VGD 1.334 V on xdut.xswitch.xs5nb at 10.7 ns
* largest VGB 2.031 V on xdut.xswitch.xs1p at 550.5 ns
* over 1.65 V: VGB 2.031 V on xdut.xswitch.xs1p
* over 1.65 V: VGB 2.031 V on xdut.xswitch.xfollowp
* over 1.65 V: VGB 2.031 V on xdut.xswitch.xtrackp
* over 1.65 V: VGB 2.030 V on xdut.xswitch.xs1n
* over 1.65 V: VGB 2.030 V on xdut.xswitch.xfollown
* over 1.65 V: VGB 2.030 V on xdut.xswitch.xtrackn
* over 1.65 V: VGB 1.840 V on xdut.xswitch.xs4p
* over 1.65 V: VGB 1.840 V on xdut.xswitch.xfollow4p
* over 1.65 V: VGB 1.840 V on xdut.xswitch.xtrack4p
* over 1.65 V: VGB 1.839 V on xdut.xswitch.xs4n
* over 1.65 V: VGB 1.839 V on xdut.xswitch.xfollow4n
* over 1.65 V: VGB 1.839 V on xdut.xswitch.xtrack4n

From ``make datasheet``, extracted.

Model
-----

Row model_thd: 0.1244 dB, from ``signoff run signoff/rideholdsampler.toml``, extracted.

.. list-table::
   :header-rows: 1

   * - File
     - Figure
     - Value
   * - thd_long.txt
     - typ thd_dbc
     - -75.54
   * - thd_long.txt
     - typ sfdr_db
     - 75.54
   * - thd_long.txt
     - slow thd_dbc
     - -60.21
   * - thd_long.txt
     - slow sfdr_db
     - 60.51
   * - thd_long.txt
     - cold thd_dbc
     - -60.99
   * - thd_long.txt
     - cold sfdr_db
     - 61.16
   * - thd_long.txt
     - fast thd_dbc
     - -82.05
   * - thd_long.txt
     - fast sfdr_db
     - 82.11

From ``make model`` and ``make thd-long`` (model, ``build/model``).

Plots
-----

.. figure:: datasheet_held.png
   :width: 90 %

   Held output over four periods after the wake preset, with the sampling-end (phi_se) and hold (PHH) phases (typ; ``signoff run signoff/rideholdsampler.toml``, extracted).

.. figure:: datasheet_sample_phase.png
   :width: 90 %

   Output over the two periods at cold that leave their held values the most, against each period's end value, with the half-LSB band and the hold (PHH) and sampling-end (phi_se) phases (cold, periods from 550 ns, worst 0.17 mV; ``signoff run signoff/rideholdsampler.toml``, extracted).

.. figure:: datasheet_thd.png
   :width: 90 %

   Output spectrum of the held samples with 0.8 Vpp differential at 4.84 MHz, 64 from the transistors and the model's long record where there is one (typ, slow, cold, fast; ``signoff run signoff/rideholdsampler.toml``, extracted).

.. figure:: datasheet_loops.png
   :width: 90 %

   Loop gains of the sampling, hold and common-mode loops (typ, slow, cold, fast; ``signoff run signoff/rideholdsampler.toml``, extracted).

.. figure:: datasheet_offset.png
   :width: 90 %

   Residual offset over the mismatch samples (typ, signoff run signoff/rideholdsampler.toml).

.. figure:: datasheet_wake.png
   :width: 90 %

   Wake-up from power-down with 0.3 V differential in, and the held error at each period end (typ; ``signoff run signoff/rideholdsampler.toml``, extracted).

.. figure:: rhs_opamp_core.png
   :width: 60 %

   Layout of the drawn op-amp core (``make picture``).

Runs read
---------

.. list-table::
   :header-rows: 1

   * - Folder
     - Command
     - Netlist
     - Verdict
   * - ``build/signoff/rideholdsampler``
     - ``signoff run signoff/rideholdsampler.toml``
     - extracted
     - SIGNOFF OPEN
   * - ``build/signoff/corners``
     - not run
     -  
     -  
   * - ``build/signoff/mismatch``
     - ``make mismatch``
     - extracted
     -  
   * - ``build/signoff/typ``
     - not run
     -  
     -  
   * - ``build/signoff/noise``
     - ``make datasheet``
     - extracted
     -  
   * - ``build/signoff/oxide``
     - ``make datasheet``
     - extracted
     -
