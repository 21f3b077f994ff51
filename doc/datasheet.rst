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
as the row states (mean and 3 sigma for the offset).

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
     - 0.1888
     - 4.81
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - function
     - Held output equals each sampled input, random full-scale levels
     - at most 5 mV
     - 0.3476
     - 4.65
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - hold_fraction
     - Share of every period in which the output stays within 0.78 mV of the value it holds at the period's end
     - at least 0.5 and at most 1
     - 0.5667
     - 0.0667
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - thd
     - THD, 0.8 Vpp differential at 4.84 MHz (31 cycles in 64 samples), 10 MS/s, held value at the end of each period
     - at most -60 dBc
     - -65.56
     - 5.56
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - offset
     - Residual input-referred offset after cancellation, mean and 3 sigma, 30 mismatch samples
     - at least -3 and at most 3 mV
     - -1.578 to 1.44
     - 1.42
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - held_error
     - Held-value error, pedestal plus gain, across the input range and the input common-mode range VCM +- 50 mV (extracted core)
     - at most 5 mV
     - 0.6367
     - 4.36
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - wakeup
     - Wake-up from power-down to a held sample within 1 mV of final
     - at most 1.5 us
     - 0.55
     - 0.95
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - startup
     - Start-up from a supply ramp with PD low to a held sample within 1 mV of final
     - at most 2 us
     - 1.05
     - 0.95
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pm_sample
     - Phase margin of the sampling loop (extracted core)
     - at least 50 deg
     - 64.49
     - 14.5
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pm_hold
     - Phase margin of the hold loop (extracted core)
     - at least 50 deg
     - 54.27
     - 4.27
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pm_cm
     - Phase margin of the common-mode loop in each phase (extracted core)
     - at least 50 deg
     - 67.78
     - 17.8
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - power
     - Active power at 10 MS/s, switch drivers and non-overlap generator included
     - at most 0.6 mW
     - 0.4973
     - 0.103
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - readout
     - Test-mode offset readout against the DC offset bench, error over (10 % + 0.2 mV), every mismatch sample
     - at most 1
     - 0.8478
     - 0.152
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pd_current
     - Power-down current at fast, 1.26 V, 85 C
     - at most 200 nA
     - 1454
     - -1.25e+03
     - missed (stretch)
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - thd_20msps
     - THD at 20 MS/s, 0.8 Vpp differential, 31 cycles in 64 samples
     - at most -60 dBc
     - -40.07
     - -19.9
     - missed (stretch)
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - model_thd
     - Real-number model THD against the transistors, 1.2 V, 27 C
     - at most 3 dB
     - 0.3753
     - 2.62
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
   * - clock_gap
     - Non-overlap gaps between the hold and sample phase lines, both edges
     - at least 1 ns
     - 1.147
     - 0.147
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - phse_lead
     - phi_se falls before phi_s (bottom-plate sampling)
     - at least 0.5 ns
     - 0.5573
     - 0.0573
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - phhe_lead
     - The early hold phase opens S5 and the main refresh before S4
     - at least 0.5 ns
     - 0.6395
     - 0.139
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - stack_margin
     - Least VDS over VDSAT of the telescopic stack over VICM +- 45 mV and the park level VCM, both phases (schematic)
     - at least 50 mV
     - -23.92
     - -73.9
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
     - 11.9
     - 3.1
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pd_current_all
     - Power-down current with every analog gate node started at each rail, VCM pin included
     - at most 200 nA
     - 120.1
     - 79.9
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
     - 0.1888 (4.81)
     -  
     -  
     -  
   * - function
     - at most 5 mV
     - 0.1888 (4.81)
     - 0.3467 (4.65)
     - 0.3476 (4.65)
     - 0.321 (4.68)
   * - hold_fraction
     - at least 0.5 and at most 1
     - 0.6932 (0.193)
     - 0.5923 (0.0923)
     - 0.5667 (0.0667)
     - 0.7159 (0.216)
   * - thd
     - at most -60 dBc
     - -75.76 (15.8)
     - -66.84 (6.84)
     - -65.56 (5.56)
     - -79.71 (19.7)
   * - offset
     - at least -3 and at most 3 mV
     - -1.578 to 1.44 (1.42)
     -  
     -  
     -  
   * - held_error
     - at most 5 mV
     - 0.2432 (4.76)
     - 0.4425 (4.56)
     - 0.6367 (4.36)
     - 0.3458 (4.65)
   * - wakeup
     - at most 1.5 us
     - 0.55 (0.95)
     - 0.55 (0.95)
     - 0.55 (0.95)
     - 0.55 (0.95)
   * - startup
     - at most 2 us
     - 0.8509 (1.15)
     - 0.9506 (1.05)
     - 1.05 (0.95)
     - 0.751 (1.25)
   * - pm_sample
     - at least 50 deg
     - 78.45 (28.4)
     - 76.11 (26.1)
     - 64.49 (14.5)
     - 75.51 (25.5)
   * - pm_hold
     - at least 50 deg
     - 69.72 (19.7)
     - 68.81 (18.8)
     - 54.27 (4.27)
     - 67.71 (17.7)
   * - pm_cm
     - at least 50 deg
     - 69.5 (19.5)
     - 71.94 (21.9)
     - 67.78 (17.8)
     - 68.22 (18.2)
   * - power
     - at most 0.6 mW
     - 0.4973 (0.103)
     -  
     -  
     -  
   * - readout
     - at most 1
     - 0.8478 (0.152)
     -  
     -  
     -  
   * - pd_current
     - at most 200 nA
     -  
     -  
     -  
     - 1454 (-1.25e+03)
   * - thd_20msps
     - at most -60 dBc
     - -40.07 (-19.9)
     -  
     -  
     -  
   * - model_thd
     - at most 3 dB
     - 0.3753 (2.62)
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
   * - clock_gap
     - at least 1 ns
     - 1.458 (0.458)
     - 2.164 (1.16)
     - 1.993 (0.993)
     - 1.147 (0.147)
   * - phse_lead
     - at least 0.5 ns
     - 0.7086 (0.209)
     - 1.117 (0.617)
     - 1.017 (0.517)
     - 0.5573 (0.0573)
   * - phhe_lead
     - at least 0.5 ns
     - 0.8043 (0.304)
     - 1.261 (0.761)
     - 1.151 (0.651)
     - 0.6395 (0.139)
   * - stack_margin
     - at least 50 mV
     - 20.73 (-29.3)
     - -23.92 (-73.9)
     - 21.61 (-28.4)
     - -16.7 (-66.7)
   * - overload_recovery
     - at least 1 and at most 2
     - 1 (0)
     - 1 (0)
     - 2 (0)
     - 1 (0)
   * - s1_ron_variation
     - at most 15 ohm
     - 8.216 (6.78)
     - 11 (4)
     - 11.9 (3.1)
     - 5.529 (9.47)
   * - pd_current_all
     - at most 200 nA
     - 82.79 (117)
     - 120.1 (79.9)
     - 39.85 (160)
     -  

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
is an estimate from two .noise runs of the sampler with its clock held. In sampling it integrates
the density of the voltage across both sampling capacitors, which holds the kT/C noise and the
op-amp noise that the offset-storing loop puts onto them. In hold it integrates the differential
output density through the flip-around loop. Both integrals run from 100 kHz to 10 GHz and are
added as uncorrelated, so the low-frequency noise that the offset storing takes out is counted
twice and the estimate errs high. For scale, kT/C of 1.15 pF is 85 uV rms differential and the
quantization noise of a 0.78 mV LSB is 0.23 mV rms.

The resistor noise bench checks at each corner that the kit's poly resistors make noise in
.noise. It compares the density of an rppd (0.5/14 um) and an rhigh (0.5/200 um, eight bends)
at 1 kHz with a plain resistor of the same value, so a ratio of 1 means exactly 4kTR.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sampled (uV rms)
     - Hold (uV rms)
     - Total (uV rms)
     - rppd ratio
     - rhigh ratio
     - rhigh (Mohm)
   * - typ
     - 142.7
     - 171.9
     - 223.4
     - 1
     - 1
     - 5.84
   * - slow
     - 152.7
     - 194.5
     - 247.3
     - 1
     - 1
     - 6.377
   * - cold
     - 136.3
     - 200.6
     - 242.5
     - 1
     - 1
     - 7.761
   * - fast
     - 165
     - 183.1
     - 246.5
     - 1
     - 1
     - 3.828

From ``make datasheet``, extracted.

.. figure:: datasheet_noise.png
   :width: 90 %

   Noise densities, sampling (solid) and hold (dashed).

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
     - 1.36
     - 1.34
     - 2.03
     - 2.03
     - 6

At fast:

* largest VGS 1.363 V on xdut.xswitch.xkickp at 402.5 ns
* largest VGD 1.337 V on xdut.xswitch.xs5na at 10.7 ns
* largest VGB 2.026 V on xdut.xswitch.xs1p at 550.5 ns
* over 1.65 V: VGB 2.026 V on xdut.xswitch.xs1p
* over 1.65 V: VGB 2.026 V on xdut.xswitch.xfollowp
* over 1.65 V: VGB 2.026 V on xdut.xswitch.xtrackp
* over 1.65 V: VGB 2.025 V on xdut.xswitch.xs1n
* over 1.65 V: VGB 2.025 V on xdut.xswitch.xfollown
* over 1.65 V: VGB 2.025 V on xdut.xswitch.xtrackn

From ``make datasheet``, extracted.

Model
-----

Row model_thd: 0.3753 dB, from ``signoff run signoff/rideholdsampler.toml``, extracted.

``make model`` and ``make thd-long``: not run (nothing in ``build/model``).

Plots
-----

.. figure:: datasheet_held.png
   :width: 90 %

   Held output over four periods after the wake preset, with the sampling-end (phi_se) and hold (phi_h) phases (typ; ``signoff run signoff/rideholdsampler.toml``, extracted).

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
     - SIGNOFF FAIL
   * - ``build/signoff/corners``
     - not run
     -  
     -  
   * - ``build/signoff/mismatch``
     - not run
     -  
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
