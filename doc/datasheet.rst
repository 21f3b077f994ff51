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
     - 0.1794
     - 4.82
     - met
     - ``signoff sim of function, offset, thd, wake at typ (build/signoff/sheet)``, extracted
   * - function
     - Held output equals each sampled input, random full-scale levels
     - at most 5 mV
     - 0.1794
     - 4.82
     - met
     - ``signoff sim of function, offset, thd, wake at typ (build/signoff/sheet)``, extracted
   * - hold_fraction
     - Share of every period in which the output stays within 0.78 mV of the value it holds at the period's end
     - at least 0.5 and at most 1
     - 0.7039
     - 0.204
     - met
     - ``signoff sim of function, offset, thd, wake at typ (build/signoff/sheet)``, extracted
   * - thd
     - THD, 0.8 Vpp differential at 4.84 MHz (31 cycles in 64 samples), 10 MS/s, held value at the end of each period
     - at most -60 dBc
     - -75.23
     - 15.2
     - met
     - ``signoff sim of function, offset, thd, wake at typ (build/signoff/sheet)``, extracted
   * - offset
     - Residual input-referred offset after cancellation, mean and 3 sigma, 30 mismatch samples
     - at least -3 and at most 3 mV
     -  
     -  
     - not run
     - not run
   * - held_error
     - Held-value error, pedestal plus gain, across the input range and the input common-mode range VCM +- 50 mV (extracted core)
     - at most 5 mV
     -  
     -  
     - not run
     - not run
   * - wakeup
     - Wake-up from power-down to a held sample within 1 mV of final
     - at most 1.5 us
     - 0.55
     - 0.95
     - met
     - ``signoff sim of function, offset, thd, wake at typ (build/signoff/sheet)``, extracted
   * - startup
     - Start-up from a supply ramp with PD low to a held sample within 1 mV of final
     - at most 2 us
     -  
     -  
     - not run
     - not run
   * - pm_sample
     - Phase margin of the sampling loop (extracted core)
     - at least 50 deg
     - 62.57
     - 12.6
     - met
     - ``signoff sim of stability at typ, slow, cold, fast (build/signoff/sheet_stab)``, extracted
   * - pm_hold
     - Phase margin of the hold loop (extracted core)
     - at least 50 deg
     - 52.18
     - 2.18
     - met
     - ``signoff sim of stability at typ, slow, cold, fast (build/signoff/sheet_stab)``, extracted
   * - pm_cm
     - Phase margin of the common-mode loop in each phase (extracted core)
     - at least 50 deg
     - 65.68
     - 15.7
     - met
     - ``signoff sim of stability at typ, slow, cold, fast (build/signoff/sheet_stab)``, extracted
   * - power
     - Active power at 10 MS/s, switch drivers and non-overlap generator included
     - at most 0.6 mW
     -  
     -  
     - not run
     - not run
   * - readout
     - Test-mode offset readout against the DC offset bench, error over (10 % + 0.2 mV), every mismatch sample
     - at most 1
     -  
     -  
     - not run
     - not run
   * - pd_current
     - Power-down current at fast, 1.26 V, 85 C
     - at most 200 nA
     -  
     -  
     - not run
     - not run
   * - thd_20msps
     - THD at 20 MS/s, 0.8 Vpp differential, 31 cycles in 64 samples
     - at most -60 dBc
     -  
     -  
     - not run
     - not run
   * - model_thd
     - Real-number model THD against the transistors, 1.2 V, 27 C
     - at most 3 dB
     -  
     -  
     - not run
     - not run
   * - logic_bench
     - Sequencer self-checking bench around the model
     - at most 0
     -  
     -  
     - not run
     - not run
   * - logic_reset
     - Sequencer reset test in Icarus, unknown outputs after reset
     - at most 0
     -  
     -  
     - not run
     - not run
   * - flow_violations
     - Sequencer through the stock OpenROAD flow, routing and DRC violations
     - at most 0
     -  
     -  
     - not run
     - not run
   * - flow_setup
     - Sequencer worst setup slack at the slow corner with a 5 % derate
     - at least 0 ns
     -  
     -  
     - not run
     - not run
   * - flow_hold
     - Sequencer worst hold slack at the fast corner with a 5 % derate
     - at least 0 ns
     -  
     -  
     - not run
     - not run
   * - clock_gap
     - Non-overlap gaps between the hold and sample phase lines, both edges
     - at least 1 ns
     -  
     -  
     - not run
     - not run
   * - phse_lead
     - phi_se falls before phi_s (bottom-plate sampling)
     - at least 0.5 ns
     -  
     -  
     - not run
     - not run
   * - phhe_lead
     - The early hold phase opens S5 and the main refresh before S4
     - at least 0.5 ns
     -  
     -  
     - not run
     - not run
   * - stack_margin
     - Least VDS over VDSAT of the telescopic stack over VICM +- 45 mV and the park level VCM, both phases (schematic)
     - at least 50 mV
     -  
     -  
     - not run
     - not run
   * - overload_recovery
     - Periods after five periods of 1.2 V differential with the input CM 0.2 V off VCM until every held sample is within 5 mV again
     - at least 1 and at most 2
     -  
     -  
     - not run
     - not run
   * - pd_current_all
     - Power-down current with every analog gate node started at each rail, VCM pin included
     - at most 200 nA
     -  
     -  
     - not run
     - not run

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
     - 0.1794 (4.82)
     -  
     -  
     -  
   * - function
     - at most 5 mV
     - 0.1794 (4.82)
     -  
     -  
     -  
   * - hold_fraction
     - at least 0.5 and at most 1
     - 0.7039 (0.204)
     -  
     -  
     -  
   * - thd
     - at most -60 dBc
     - -75.23 (15.2)
     -  
     -  
     -  
   * - wakeup
     - at most 1.5 us
     - 0.55 (0.95)
     -  
     -  
     -  
   * - pm_sample
     - at least 50 deg
     - 77.04 (27)
     - 74.72 (24.7)
     - 62.57 (12.6)
     - 74.38 (24.4)
   * - pm_hold
     - at least 50 deg
     - 68.16 (18.2)
     - 67.23 (17.2)
     - 52.18 (2.18)
     - 66.76 (16.8)
   * - pm_cm
     - at least 50 deg
     - 67.63 (17.6)
     - 70.22 (20.2)
     - 65.68 (15.7)
     - 66.38 (16.4)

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
     - 143.4
     - 170.8
     - 223.1
     - 1
     - 1
     - 5.84
   * - slow
     - 153.4
     - 193.5
     - 246.9
     - 1
     - 1
     - 6.377
   * - cold
     - 137.4
     - 200.8
     - 243.3
     - 1
     - 1
     - 7.761
   * - fast
     - 165.7
     - 182.8
     - 246.7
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
     - 1.49
     - 1.40
     - 1.99
     - 1.99
     - 6

At fast:

* largest VGS 1.489 V on xdut.xswitch.xkickp at 102.2 ns
* largest VGD 1.401 V on xdut.xswitch.xkickp at 402.2 ns
* largest VGB 1.986 V on xdut.xswitch.xs1p at 507.4 ns
* over 1.65 V: VGB 1.986 V on xdut.xswitch.xs1p
* over 1.65 V: VGB 1.986 V on xdut.xswitch.xfollowp
* over 1.65 V: VGB 1.986 V on xdut.xswitch.xtrackp
* over 1.65 V: VGB 1.986 V on xdut.xswitch.xs1n
* over 1.65 V: VGB 1.986 V on xdut.xswitch.xfollown
* over 1.65 V: VGB 1.986 V on xdut.xswitch.xtrackn

From ``make datasheet``, extracted.

Model
-----

Row model_thd: not run.

``make model`` and ``make thd-long``: not run (nothing in ``build/model``).

Plots
-----

.. figure:: datasheet_held.png
   :width: 90 %

   Held output over four periods after the wake preset, with the sampling-end (phi_se) and hold (phi_h) phases (typ; ``signoff sim of function, offset, thd, wake at typ (build/signoff/sheet)``, extracted).

.. figure:: datasheet_thd.png
   :width: 90 %

   Output spectrum of the held samples with 0.8 Vpp differential at 4.84 MHz, 64 from the transistors and the model's long record where there is one (typ; ``signoff sim of function, offset, thd, wake at typ (build/signoff/sheet)``, extracted).

.. figure:: datasheet_loops.png
   :width: 90 %

   Loop gains of the sampling, hold and common-mode loops (typ, slow, cold, fast; ``signoff sim of stability at typ, slow, cold, fast (build/signoff/sheet_stab)``, extracted).

*Residual offset over the mismatch samples* Not run: no run holds more than one offset sample at a corner.

.. figure:: datasheet_wake.png
   :width: 90 %

   Wake-up from power-down with 0.3 V differential in, and the held error at each period end (typ; ``signoff sim of function, offset, thd, wake at typ (build/signoff/sheet)``, extracted).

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
     - not run
     -  
     -  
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
   * - ``build/signoff/sheet``
     - ``signoff sim of function, offset, thd, wake at typ (build/signoff/sheet)``
     - extracted
     -  
   * - ``build/signoff/sheet_stab``
     - ``signoff sim of stability at typ, slow, cold, fast (build/signoff/sheet_stab)``
     - extracted
     -
