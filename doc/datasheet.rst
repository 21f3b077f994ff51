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
     - 0.2318
     - 4.77
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - function
     - Held output equals each sampled input, random full-scale levels
     - at most 5 mV
     - 0.5094
     - 4.49
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - hold_fraction
     - Share of every period in which the output stays within 0.78 mV of the value it holds at the period's end
     - at least 0.5 and at most 1
     - 0.558
     - 0.058
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - thd
     - THD, 0.8 Vpp differential at 4.84 MHz (31 cycles in 64 samples), 10 MS/s, held value at the end of each period
     - at most -60 dBc
     - -64.71
     - 4.71
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - offset
     - Residual input-referred offset after cancellation, mean and 3 sigma, 30 mismatch samples
     - at least -3 and at most 3 mV
     - -1.311 to 1.46
     - 1.54
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - held_error
     - Held-value error, pedestal plus gain, across the input range and the input common-mode range VCM +- 50 mV (extracted core)
     - at most 5 mV
     - 0.4669
     - 4.53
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
     - 0.9509
     - 1.05
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pm_sample
     - Phase margin of the sampling loop (extracted core)
     - at least 50 deg
     - 66.55
     - 16.6
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pm_hold
     - Phase margin of the hold loop (extracted core)
     - at least 50 deg
     - 54.47
     - 4.47
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pm_cm
     - Phase margin of the common-mode loop in each phase (extracted core)
     - at least 50 deg
     - 66.12
     - 16.1
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - power
     - Active power at 10 MS/s, switch drivers and non-overlap generator included
     - at most 0.6 mW
     - 0.5123
     - 0.0877
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - readout
     - Test-mode offset readout against the DC offset bench, error over (10 % + 0.2 mV), every mismatch sample
     - at most 1
     - 0.1261
     - 0.874
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pd_current
     - Power-down current at fast, 1.26 V, 85 C
     - at most 200 nA
     - 1456
     - -1.26e+03
     - missed (stretch)
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - thd_20msps
     - THD at 20 MS/s, 0.8 Vpp differential, 31 cycles in 64 samples
     - at most -60 dBc
     - -40.9
     - -19.1
     - missed (stretch)
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - model_thd
     - Real-number model THD against the transistors, 1.2 V, 27 C
     - at most 3 dB
     - 1.011
     - 1.99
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
     - 1.169
     - 0.169
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - phse_lead
     - phi_se falls before phi_s (bottom-plate sampling)
     - at least 0.5 ns
     - 0.7522
     - 0.252
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - phhe_lead
     - The early hold phase opens S5 and the main refresh before S4
     - at least 0.5 ns
     - 0.8452
     - 0.345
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
     - 11.37
     - 3.63
     - met
     - ``signoff run signoff/rideholdsampler.toml``, extracted
   * - pd_current_all
     - Power-down current with every analog gate node started at each rail, VCM pin included
     - at most 200 nA
     - 111.9
     - 88.1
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
     - 0.2318 (4.77)
     -  
     -  
     -  
   * - function
     - at most 5 mV
     - 0.2318 (4.77)
     - 0.3903 (4.61)
     - 0.5094 (4.49)
     - 0.2875 (4.71)
   * - hold_fraction
     - at least 0.5 and at most 1
     - 0.6966 (0.197)
     - 0.5921 (0.0921)
     - 0.558 (0.058)
     - 0.7036 (0.204)
   * - thd
     - at most -60 dBc
     - -74.5 (14.5)
     - -65.58 (5.58)
     - -64.71 (4.71)
     - -77.98 (18)
   * - offset
     - at least -3 and at most 3 mV
     - -1.311 to 1.46 (1.54)
     -  
     -  
     -  
   * - held_error
     - at most 5 mV
     - 0.2859 (4.71)
     - 0.4669 (4.53)
     - 0.46 (4.54)
     - 0.3309 (4.67)
   * - wakeup
     - at most 1.5 us
     - 0.55 (0.95)
     - 0.55 (0.95)
     - 0.55 (0.95)
     - 0.55 (0.95)
   * - startup
     - at most 2 us
     - 0.8507 (1.15)
     - 0.9507 (1.05)
     - 0.9509 (1.05)
     - 0.7505 (1.25)
   * - pm_sample
     - at least 50 deg
     - 81.28 (31.3)
     - 78.81 (28.8)
     - 66.55 (16.6)
     - 75.95 (25.9)
   * - pm_hold
     - at least 50 deg
     - 69.95 (20)
     - 69.15 (19.1)
     - 54.47 (4.47)
     - 67.57 (17.6)
   * - pm_cm
     - at least 50 deg
     - 68.85 (18.8)
     - 71.14 (21.1)
     - 66.12 (16.1)
     - 67.76 (17.8)
   * - power
     - at most 0.6 mW
     - 0.5123 (0.0877)
     -  
     -  
     -  
   * - readout
     - at most 1
     - 0.1261 (0.874)
     -  
     -  
     -  
   * - pd_current
     - at most 200 nA
     -  
     -  
     -  
     - 1456 (-1.26e+03)
   * - thd_20msps
     - at most -60 dBc
     - -40.9 (-19.1)
     -  
     -  
     -  
   * - model_thd
     - at most 3 dB
     - 1.011 (1.99)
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
     - 1.597 (0.597)
     - 2.084 (1.08)
     - 2.248 (1.25)
     - 1.169 (0.169)
   * - phse_lead
     - at least 0.5 ns
     - 1.001 (0.501)
     - 1.321 (0.821)
     - 1.401 (0.901)
     - 0.7522 (0.252)
   * - phhe_lead
     - at least 0.5 ns
     - 1.11 (0.61)
     - 1.437 (0.937)
     - 1.5 (1)
     - 0.8452 (0.345)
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
     - 7.836 (7.16)
     - 10.54 (4.46)
     - 11.37 (3.63)
     - 5.261 (9.74)
   * - pd_current_all
     - at most 200 nA
     - 65.13 (135)
     - 111.9 (88.1)
     - 29.76 (170)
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
     - 142.3
     - 172.6
     - 223.7
     - 1
     - 1
     - 5.84
   * - slow
     - 152
     - 195.6
     - 247.7
     - 1
     - 1
     - 6.377
   * - cold
     - 135.7
     - 202.6
     - 243.9
     - 1
     - 1
     - 7.761
   * - fast
     - 163.1
     - 183.4
     - 245.4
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
     - 1.35
     - 2.03
     - 2.03
     - 6

At fast:

* largest VGS 1.364 V on xdut.xswitch.xkickp at 402.5 ns
* largest VGD 1.346 V on xdut.xswitch.xs5na at 10.7 ns
* largest VGB 2.025 V on xdut.xswitch.xs1n at 650.5 ns
* over 1.65 V: VGB 2.025 V on xdut.xswitch.xs1p
* over 1.65 V: VGB 2.025 V on xdut.xswitch.xfollowp
* over 1.65 V: VGB 2.025 V on xdut.xswitch.xtrackp
* over 1.65 V: VGB 2.025 V on xdut.xswitch.xs1n
* over 1.65 V: VGB 2.025 V on xdut.xswitch.xfollown
* over 1.65 V: VGB 2.025 V on xdut.xswitch.xtrackn

From ``make datasheet``, extracted.

Model
-----

Row model_thd: 1.011 dB, from ``signoff run signoff/rideholdsampler.toml``, extracted.

.. list-table::
   :header-rows: 1

   * - File
     - Figure
     - Value
   * - thd_long.txt
     - typ thd_dbc
     - -75.53
   * - thd_long.txt
     - typ sfdr_db
     - 75.54
   * - thd_long.txt
     - slow thd_dbc
     - -61.4
   * - thd_long.txt
     - slow sfdr_db
     - 61.79
   * - thd_long.txt
     - cold thd_dbc
     - -62.38
   * - thd_long.txt
     - cold sfdr_db
     - 62.75
   * - thd_long.txt
     - fast thd_dbc
     - -79.61
   * - thd_long.txt
     - fast sfdr_db
     - 79.64

From ``make model`` and ``make thd-long`` (model, ``build/model``).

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

   Residual offset over the mismatch samples (typ, signoff run signoff/rideholdsampler.toml; slow, make mismatch; cold, make mismatch; fast, make mismatch).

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
