Design notes
============

Each design failure met so far, with its cause and the fix or the reason it is still open.
Figures are from the schematic at the typical corner unless a corner is named.

Bias block resting at zero current
----------------------------------

The first run of the whole sampler showed VICM at 24 mV and the IBIAS pin at VDD. The
reference and PMOS-mirror cascodes of ``rhs_input_stage`` take their gate from VICM so that
they copy the tail's drain voltage, but VICM is made from those same mirrors. With VICM low
the reference carries no current and the block stays off. The fix is a weak always-on PMOS
(0.15/10 um, gated off by PDI) into VICM, which lifts it out of the zero state. It adds
well under 1 uA to the VICM line.

Preset fighting the live stages
-------------------------------

The preset first parked the auxiliary outputs and the op-amp inputs at VICM. The live
auxiliary stage pulled that weak line down and stalled the bias start-up. The main-output
park switches (2/4 um) also lost against the class-AB stage, so the outputs sat at 0.44 V
under the preset. At release the hold loop then ran into the latched state described
below, with both outputs at 0 V. The auxiliary outputs and op-amp inputs now park at VCM,
which lies within 30 mV of VICM at typical, and the main-output park switches are 10/20 um
(about 200 ohm). After that the function bench passed at typical.

Latched operating point of the op-amp
-------------------------------------

Both feedback configurations have a second DC solution: op-amp inputs near 0 V, input pair
off, first-stage outputs at VDD, outputs at 0 V. While the pair is off nothing pulls the
first-stage outputs down, because the fixed half of the PMOS loads keeps them high and the
CMFB only acts on the other half, so the state holds. It is what the sampler fell into at
ss (see below).

A latch breaker now removes that state. Two NMOS devices (``XMBREAKP``, ``XMBREAKN``, half
the pair's size) sit on the pair's tail with their drains on the cascode sources and their
gates on ``breakgate``, about 120 mV under VICM. In normal operation they take a few
percent of the tail current, equally into both sides, which only the CM balance sees. When
both inputs fall well below VICM the tail current moves to them, pulls the first-stage
outputs down and turns the second stages back on. ``breakgate`` is the drain of the VICM
replica pair, one 28 kohm rppd drop under VICM, so it follows VICM over the corners (118 to
128 mV under it) and adds no load to VICM.

A first version made ``breakgate`` with a 2.5 uA sink hung off VICM through a resistor. In
the sampler that sink ran at full strength while the reference was still off, held VICM at
20 mV, and the bias never started, because VICM gates the reference cascode. Feeding the
breaker from the replica's own current fixed it.

In a hand DC run of the input and main stages (schematic) with both inputs forced to 0 V,
the first-stage outputs come back to 0.58 V at cold with the breaker carrying 25 uA a side.
With a weaker breaker (gates 220 mV under VICM) they stayed at 1.04 V. The start-up bench now also
starts from the latched state (see below), and with the breaker gates grounded that run
(a hand run at cold, schematic) stays latched: outputs at 0 V and op-amp inputs at -0.35 V
from 0.7 us to the end at 2 us.

The ngspice operating point finds the latched state readily, which is why the stability
bench sets its DC through chokes, the stack bench uses a nodeset and the readout bench
measures the offset after the preset has run.

Stability bench operating point
-------------------------------

The switched-capacitor nodes have no DC path, and off-switch leakage outweighs any DC path we could add
above a few megohm. The bench therefore sets the op-amp input common mode, the stored
differential charge and the CMFB control charge through 100 H chokes from bench sources
that follow the outputs, and drives the phases from DC sources.

Two parts of that set-up were wrong in the sampling configuration, and both are fixed. The
boot capacitors of S1 held no charge at DC, so S1 sat at its DC gate voltage (about 0.45 V
over the input). That is near threshold at typical and off at cold, so C dropped out of the
auxiliary stage's load there. A choke now holds each S1 gate at VDD above its input in
sampling, which is the charge the boot capacitor carries in operation. The chokes also
pinned the op-amp inputs to VICM in sampling, where S3 is closed. The auxiliary stage's
current mismatch then flowed through S3 into the choke instead of moving the first-stage
outputs. At fast that was 17 uA, so the auxiliary PMOS ran at 14 uA instead of 31 uA with
half its gm, and ``pm_sample`` read 20.6 degrees. In sampling the input chokes now follow
the auxiliary outputs, so S3 carries no DC current. Following them alone let the operating
point fall into the latched state described above, so the reference has a floor at
VICM - 0.15 V, which the working point never reaches.

The table gives ``pm_sample`` in degrees from the old bench to the new one, before any
change to the circuit (schematic, stability deck run by hand with the same cells).

.. list-table::
   :header-rows: 1

   * - Bench set-up
     - typ
     - slow
     - cold
     - fast
   * - S1 unboosted, inputs pinned to VICM
     - 74.6
     - 84.1
     - 63.1
     - 20.6
   * - S1 boosted, inputs pinned to VICM
     - 56.5
     - 50.6
     - 43.7
     - 19.1
   * - S1 boosted, inputs following the auxiliary outputs
     - 69.0
     - 53.4
     - 49.8
     - 59.6

Sampling loop at the ss corners
-------------------------------

With the bench corrected, ``pm_sample`` was 49.8 degrees at cold and 53.4 at slow. The
cause was S3. VICM sits at 0.61 V at cold, so the 14 um NMOS had 0.53 V of gate drive
with 0.6 V of source-bulk bias and measured 6.3 kohm from its operating point (3.6 kohm at
slow, 420 ohm at typical). With C that put a pole near 22 MHz, inside the loop. A 56 um
NMOS brought cold to 61 degrees. We chose a transmission gate instead (28 um NMOS and 28 um
PMOS, half-size dummies of both types), because at mid-rail the PMOS carries what the NMOS
cannot. It gave 63 degrees at cold for the same gate area, and its injected charges partly
cancel. S3 is now 173 ohm at typical, 490 ohm at slow and 1.07 kohm at cold.

The auxiliary stage's nulling resistor then went from 5.2 to 7.3 kohm (rppd 0.5/14 um), which
puts its zero below the pole of the C load and lifts every corner by 8 to 19 degrees.

Hold loop at cold
-----------------

``pm_hold`` was 38.5 degrees at cold against 55.8 at typical. S5 is the first cause. Its 1/2
um transmission gate passes about 0.57 V at cold, where both devices are near threshold, and
it measured 27 kohm (4.2 kohm at typical). It sits between the high-impedance first-stage
output and the main Miller node, so with the first-stage output capacitance it adds a pole
near 100 MHz. The following were run at cold by hand (stability deck, schematic):

* S5 at 4/8 um (5.9 kohm at cold) gave 47.0 degrees.
* S5 at 40/80 um gave only 45.9 degrees and cost ``pm_sample`` 13 degrees, because the
  open switch loads the first-stage output in sampling. So S5 alone could not close it.
* S5 at 4/8 um with the main nulling resistor doubled to 1.6 kohm (rppd 1/6 um) gave 57.2
  degrees, with a gain margin of 9 dB.
* Adding a 1.2 pF main Miller capacitor (from 1.0 pF) gave 67.3 degrees.

The design now has S5 at 4/8 um with 2/4 um dummies, a 1.6 kohm nulling resistor and a
1.2 pF Miller capacitor. The hold loop crosses at 46 MHz at slow and 65 MHz at cold. The
slew rate falls by a sixth with the larger capacitor. With the early hold phase for S5 in
place, the function bench gives a sample error of 0.62 mV at typical and 1.00 mV at fast,
the THD bench -77.9 dBc at typical (-80.3 dBc in the last whole run) and the power bench
0.487 mW (schematic, committed benches).

The offset bench at typical now gives -1.13 to 1.08 mV (mean and 3 sigma over 30 samples),
against 0.64 mV in the last whole run and 3 mV allowed. The wider S3 and S5 inject more
charge, and the clock generator changed in between, so the share of each is not known.

The remaining loss at cold comes from the battery capacitor's switch in the main stage. The
2/4 um transmission gate that connects the battery to IA outside the preset is 11.8 kohm at
cold, in series with the 0.5 pF battery. In a hand run with S5 at 8/16 um, making that switch
four times wider raised ``pm_hold`` at cold from 58.4 to 65.3 degrees. That switch belongs
to the preset, so it is left as it is.

Hold fraction at fast
---------------------

With S5 on the early hold phase the function bench at fast still gave a hold fraction of
0.45 to 0.47 against 0.5. The output was flat through the hold phase, kicked by about 3 mV
as S5 and S4 opened, and then drifted by 0.5 to 0.9 mV towards its final value over the
whole sample phase, with the sign of the last step. The drift was the class-AB battery node
X relaxing towards VBN through its bias resistor. That resistor was rhigh 0.5/40 um with
eight bends, which its comment gave as 1.1 Mohm, but at 1360 ohm per square it is 0.11 Mohm,
so with the 0.5 pF battery the time constant was 54 ns, about half a period. Hand runs of
the function deck at fast (same netlist, one change each) gave:

.. list-table::
   :header-rows: 1

   * - Change
     - Sample error
     - Hold fraction
   * - none
     - 0.99 mV
     - 0.467
   * - S5 back to 1/2 um
     - 1.02 mV
     - 0.467
   * - battery switches four times wider
     - 1.00 mV
     - 0.453
   * - bias resistor 0.5/120 um (0.33 Mohm)
     - 0.38 mV
     - 0.765
   * - bias resistor 0.5/200 um (0.54 Mohm)
     - 0.27 mV
     - 0.731

The resistor is now 0.5/200 um. At typical the same change took the sample error from 0.65
to 0.18 mV. The core grew from 39 500 to 56 500 um2, since the two resistors are the
longest devices in it. The output still moves 1.1 mV at fast and 0.49 mV at typical after
S5 opens, over the 0.39 mV of half an LSB, mostly the kick at the switch edges.

Op-amp core bench
-----------------

The core bench measures the hold loop of ``rhs_opamp_core`` alone, so that it can run on the
extracted core. It contains the core and kit devices only. The hold-phase network is written
out in the bench: the sampling capacitors as cap_cmim, S4 and S5 closed, S1, S2, S3, S6 and
the park switches open, the 2 pF loads and the main CMFB sense capacitors. The CMFB itself is
replaced by a choke that sets the control node at DC, as in the stability bench. On the
schematic it agrees with the stability bench to within 0.4 degrees.

Floating switch nodes
---------------------

Runs stopped with 'timestep too small' (reported at the bench's bias reference node) in the
held bench at ``incm_mv = -50`` and in the start-up bench, and the stability bench's
operating point did not converge. The internal nodes of open switches, the boot
capacitors and the SC CMFB have no DC path. Every simulation now runs with
``rshunt=1e10``, 10 Gohm from each node to ground, which is far below any leakage that
matters here.

Readout offset reference
------------------------

The readout bench first took its reference offset from the same transient, at the end of a
600 ns phase with CLK held low. An error in the auxiliary loop's state then moved the
reference and the reading alike. The reference now comes from its own DC deck
(``benches/readout_dc.sp``), which the command bench ``measure/readout.py`` runs beside the
test-mode deck with the same seed. Both decks instantiate the fixture and the sampler first
and in the same order, so ngspice draws the same mismatch sample in both. Three samples at
typical gave DC offsets of -2.08, -1.40 and 2.01 mV and readings within 0.25 to 0.61 of the
bound, which a different draw would not.

Two things needed care in the DC deck. The preset counter has two stable DC states and a
nodeset did not hold it, so 100 ohm from each output of its last stage forces the finished
state. The CMFB control node has no DC path, so a choke gives it its switched-capacitor
level (VBCM plus the auxiliary CM error), and 1 Mohm ties each main-stage input to its
first-stage output as S5 would. The deck also refuses a point with the preset on, outside
the sample phase, or with the input CM more than 50 mV from VICM. With the first input
stage the DC point fell into the latched state at every sample; with the latch breaker
it converges to the working point.

Readout common mode with mismatch
---------------------------------

In 12 of the 30 mismatch samples of the readout bench the op-amp input common mode sits
about 176 mV above VICM at the end of the long sample phase in which the offset is taken,
so the bench refuses the sample rather than compare offsets taken off the working point.
The auxiliary CM loop runs out of range with mismatch: its control node cannot move far
enough to pull the auxiliary outputs back. The 18 samples that read give error ratios up
to 0.45. Not yet fixed.

Simulation time and solver settings
-----------------------------------

About 90 % of ngspice's time goes into evaluating the PSP devices, so the run time of a
bench is set by its device count and its time points. A whole-sampler period cost about 5
CPU seconds at typical, and the THD bench (73 periods) over 6 minutes.

The clock generator held 220 of about 400 devices. A first cut brought it to 166, with
three-inverter phase drivers, one-inverter non-overlap delays and transmission-gate
flip-flops in the preset counter, and the function bench fell from 157 to 96 CPU seconds.
It now has 129 (see "Clock generator cut to 129 devices" below).

Solver settings were compared on the function bench at typical (18.7 periods) and on the
THD bench at typical:

.. list-table::
   :header-rows: 1

   * - Setting
     - Iterations (function)
     - Sample error, hold fraction
     - THD
   * - ``reltol=1e-4`` (reference)
     - 48 852
     - 0.658 mV, 0.668
     - -80.15 dBc, 374 s
   * - ``trtol=20``
     - 37 844
     - 0.657 mV, 0.667
     - -79.83 dBc, 318 s
   * - ``reltol=3e-4``
     - 36 501
     - 0.657 mV, 0.668
     - -80.00 dBc, 285 s
   * - ``chgtol=1e-13``
     - 29 091
     - 0.657 mV, 0.668
     - stopped, 'timestep too small'
   * - ``.tran`` step 2 ns
     - 44 897
     - 0.636 mV, 0.613
     - -81.11 dBc, 344 s

``reltol=3e-4`` moved one readout sample from 1.77 mV to 8.04 mV against a DC reference of
2.01 mV. The test mode holds the auxiliary stage's input floating for a microsecond, and the
looser Newton tolerance lets charge errors build up there, so every bench keeps
``reltol=1e-4``. ``trtol=20`` loosens only the truncation error, moved no readout or offset
figure by more than 4 uV, and is used everywhere. A coarser print step moves the hold
fraction through the interpolation of the output and is kept at 0.5 ns where that figure
is measured.

Runs that stopped with 'timestep too small' named the bench's reference node ``ibref`` or
the IBIAS pin. The mirror's diode node now has 10 pF, as a bias line would, and the THD
bench at ``reltol=3e-4`` with a 2 ns step, which had stopped, ran through.

The readout bench costs about 80 CPU seconds a sample, twice what the same length of plain
transient costs. Any XSPICE element in the deck (one ``adc_bridge`` on a constant node is
enough) raised the accepted time points of the first 600 ns from 1 758 to 4 697, and the
sequencer needs six and a half periods after reset before PARK rises.

Bench time
----------

The whole of ``make test`` took 318 CPU minutes against 100. Four changes cut it, each
measured on single runs at typical on this machine (CPU seconds vary by about a quarter with
the load from other runs).

The drawn core's extraction has one device a gate finger, 296 MOS devices where the
schematic has 91. ``tools/layout/merge_fingers.py`` joins the fingers that share every net,
length and finger width into one device with ``ng`` fingers and summed width, areas and
perimeters, which the kit's model takes as given. signoff matches the merged netlist against
the schematic and against its own extraction (``extracted`` in the configuration). The
function bench fell from 159 to 104 CPU seconds. Its errors moved by at most 10 uV, the hold
fraction by 0.005 and the output CM by 0.2 mV. The stability bench moved by 1.5 deg (pm_sample 78.5 against 77.0, pm_hold 69.7
against 68.2 at typical), which we put down to the junction and gate-edge terms that the
model computes once for a multi-finger device.

In the readout bench the wake preset and the first samples run at ``reltol=1e-3``, and
``reltol=1e-4`` takes over at 400 ns (``stop when``, ``option``, ``resume``). This removes
most of the time points that the XSPICE bridges add in the first 600 ns, and a sample fell
from 83 to 43 CPU seconds with its reading within 0.4 uV. Two mismatch samples read 2.4254
and -3.3317 mV against 2.4258 and -3.3323 mV. The same switch in the function, held and
offset benches moved their figures by under 1 uV, but one held run (slow, incm_mv = -50)
stopped with 'timestep too small' at 252 ns, so those benches run at ``reltol=1e-4`` from the
start. A readout sample that stops this way fails alone and shows in the readout row.

The held bench has five warm-up periods and holds each level for one period instead of two
(10.7 periods instead of 14.7). With four warm-up periods the first level read 3.86 mV at
cold with incm_mv = 50, since the first sample after the preset has not settled there (see
the wake-up notes). The offset bench runs 7.7 periods and averages the last three. At cold
its held values still move by about 0.03 mV a period at the end of the run, which biases the
residual there by a few tens of uV; CI runs the offset samples at typical, where they have
settled. The wake bench sleeps 0.6 us after the
supply ramp instead of 2 us (every park level was still within 0.3 mV, and wake_us did not
move), the overload bench has four normal periods after each burst instead of six, and the
power-down bench lets its step grow to 20 ns.

The wake bench runs at ``reltol=1e-3``, since its figure is a settling time against 1 mV,
and it ran through at all four corners in every run. The startup bench did too until the
clock generator lost its 77 devices, after which its fast run stopped with 'timestep too
small' at ``ibref`` in the clean-clone run, so it is back at ``reltol=1e-4``. At that
tolerance it ran through at all four corners (``signoff sim signoff/rideholdsampler.toml
startup --corner typ,slow,cold,fast``), settling in 0.25 to 0.95 us over the three start
states. THD at ``reltol=1e-3``
came within 0.7 dB of ``reltol=1e-4`` at typical for half the time, but two of four corners
stopped with 'timestep too small' at the bench's bias nodes (``ibref``, ``ibias_m``), as did
the overload bench at slow and fast and the power bench at typical, so those keep
``reltol=1e-4``. Any change to the deck or the options moved or removed such a stop, so it is
not traced. The IBIAS line now has 1 pF, as a bias line would.

Six concurrent runs of the same deck took 54 to 56 CPU seconds each where one alone took 43.
The THD bench at typical took 236 CPU seconds alone and 313 as one of four runs at once in
a clean-clone run, so ``signoff run`` now keeps to two runs at once, as a 2-core machine
would. With that, the clean-clone run of ``.ci/run`` took 88.5 CPU minutes of user time
(45 minutes wall), against 115 with four runs at once, the readout's longer test window
and the design before the output common-mode change.
A clean-clone run with three runs at once took 91.8 CPU minutes and 32 minutes wall, but
the model bench's own runs then took 5.4 CPU minutes (4.8 with two at once) against the
5 minutes that a bench may take, so ``signoff run`` stays at two runs at once and CI takes
about 45 minutes on 8 cores.

The clean-clone run with the 129-device clock generator still took 115 CPU minutes. The
THD bench spent 83 % of its time loading the matrix, at 3.7 Newton iterations a time point
and a fifth of the time points rejected. On 15 periods of the THD deck at typical,
``chgtol=1e-13`` cut the time points from 7 709 to 4 680 and the CPU time by a quarter, and
single runs of THD (typical, slow), offset, held, start-up and overload gave the same
figures within 0.8 dB and 20 uV for 30 % less time. With 1 pF added on the mirror's side of
the IBIAS ammeter it was tried on every bench, but the function bench at fast then stopped
at 152 ns and the start-up bench at slow at 2.2 us with 'timestep too small' at ``ibref``,
and wake at cold and a bootstrapped S4 (see "Output kick as the hold phase ends") stopped
the same way. Moving the reference diode's 10 pF from VSS to the mirror's supply let both
of the first two through, but such changes moved the stops elsewhere, so ``chgtol`` and the
fixture are back as they were. We suspect the step control at the clock edges rather than
the bias node, because every change at the bias node moved a stop instead of removing it.

The readout bench now lets TCON close for four periods instead of eight and ends at
1.25 us. Three samples at typical gave error ratios of 0.021, 0.017 and 0.0049 against
0.019, 0.018 and 0.0043 with eight periods. A sample takes 42 CPU seconds alone. In the
clean-clone run of ae91d8c the test bus at typical was at most 14.4 uV (median 2.1 uV) from
the bench's read 200 ns after TCON closes, over the 30 samples, against a bound of at least
200 uV; at cold the 200 ns read is not enough (datasheet, Offset readout).

With the bootstrapped S4, the redrawn core, the three-term noise bench, the readout's noise
deck and the clock generator bench on the switch array, a clean-clone ``.ci/run`` took 95.1
CPU minutes of user time before it stopped, and it had not yet run the core's configuration
or the layout rules. The startup bench's latched start at cold had stopped with 'timestep
too small' at 753 ns, 3 ns after a rising CLK edge, where S4's bootstrap lifts its gate. A
hand run of that start alone stopped at the same instant. Either 3 fF more on S4's gate and
top-plate nodes or a breakpoint source 0.8 to 1.6 ns after each rising CLK edge let it
through. The bench now has the breakpoints in the latched start only (the other two starts
get a single one, so their time steps are as in the run that passed), because a change of
the circuit would move the time steps of every other bench as well. All four corners then
settled in 0.35 to 0.95 us.

The offset bench now runs 6.7 periods instead of 7.7 and averages its last two held values
instead of three, which saves a period in each of its 30 runs. Over the 30 samples of that
clean-clone run the two averages differ by at most 8 uV, the last two held values by at
most 10 uV, and their 3 sigma moves from 0.279 to 0.280 mV and their mean by 0.3 uV.

The clean-clone run of 04b477f, with both changes, took 97.8 CPU minutes of user time (50
minutes wall), so ``make test`` fits its 100 minutes with little to spare. The model bench
then ran for about 5.5 minutes by its run folder's times, over the 5 that a bench may take:
its own transistor THD deck is as long as the THD bench's, and the bootstrapped S4 made that
a tenth slower. It is on the pending list and not mended yet. ``make mismatch`` on the same
design stopped one of 30 offset runs at cold with 'timestep too small' at 503 ns (reported at
``ibref``), 3 ns after a falling CLK edge, where S1's bootstrap lifts its gate. We did not
trace it, so the offset row reads not measured at cold in doc/mismatch.rst.

Output common mode with mismatch
--------------------------------

Four mismatch samples of the function bench at cold (``signoff sim
signoff/rideholdsampler.toml function --corner cold --samples 4``) held the output common
mode at -16.5 to 14.9 mV from VCM, against 4.6 mV without mismatch and the plan's 10 mV. The
same runs kept the sample-phase excursion at 0.168 to 0.208 mV. The CM loop regulates the
average of the outputs through the sense capacitors, so a mismatch in the main stage's halves
or the sense and refresh capacitors is a likely cause, but no run has separated them. It is
on the pending list.

Battery capacitors charged under the preset
-------------------------------------------

The power bench first gave 0.81 mW at typical against 0.6 mW. An ammeter in each cell's
supply put 475 uA in the main stage against a planned 200 uA, and the figure was the same
with the tone at zero amplitude, so it was no class-AB dynamic current. Under the preset
the park switches hold the outputs, the main stage's input IA sits at 0.37 V with its PMOS
fully on, and the preset ties X to VBN. The battery capacitor thus stored 0.37 - 0.40 V,
and when PRE fell and IA moved to about 0.53 V, X rose 0.12 V above VBN and relaxed only
over microseconds, with the main stage drawing up to 300 uA a side meanwhile. The same
offset on X is what held the output common mode high after wake-up. The battery's lower
plate now switches to a replica of the quiescent PMOS gate (a 1/20 copy of the main stage
on VBN) during the preset and to IA outside it, so the battery starts at its working
charge. Power fell to 0.48 mW, THD to -80 dBc and wake-up to 0.85 us at typical, and
``pm_hold`` moved from 58 to 56 degrees.

Wake-up
-------

The wake bench first gave 1.85 to 1.95 us against 1.5 us. The held value came within 1 mV
of its final value only after the output and input common modes had settled, about 1.5 us
after the preset released. At release the output common mode stepped up by about 0.17 V
and then decayed through the switched-capacitor CMFB, and the differential held value
drifted by 2 mV on the way. Two smaller causes were fixed first. VBN was still rising and
was dragged by the battery capacitors under the preset, so it now has 10 uA and a 1 pF
bypass. The bias also started late from VICM at 0 V, so VICM now waits at VCM in
power-down. The main cause was the battery charge stored under the preset, described
above, and with that fixed the wake bench gives 0.85 us at typical.

That left 2.05 us at the cold corner, with X still 32 mV off. The next section covers the
preset rework that closed it.

Preset with the first-stage CM loop open
----------------------------------------

Under the preset the CMFB control node is tied to VBCM, so the first stage has no CM loop,
while both second stages stayed live. A short wake deck (the wake bench with 2 us of sleep
and probes on every preset node, schematic, typical) showed what this did. The preset
released 150 ns after PD fell. VBCM was then at 0.45 V against its 0.62 V level, because
its 2.5 uA source slews about 0.6 pF of control nodes and sense capacitors. The main-stage
gate replica sat at 0.98 V against 0.68 V, because VBN was still rising. The sense
capacitors therefore stored the wrong charge, the output common mode stepped 180 mV at
release and lost only a fifth of it per period, and X started 0.1 V low. The first-stage
outputs, with no CM loop, drifted between the rails during the preset and dragged both
second stages with them.

The fix has three parts.

* Both second stages idle under the preset. The main stage inputs IA and IB join its
  quiescent gate replica (now a quarter-size copy, on only under the preset), and the
  auxiliary stage gets a replica of its own (half size, also on only under the preset)
  that holds XIA and XIB. The output park switches then carry only the mismatch between a
  stage and its replica. Through S5 and S2 the replicas also hold the first-stage outputs
  at their working level while the CM loop is open.
* VBCM comes from 10 uA with a replica scaled to match, so it reaches its level within
  about 100 ns.
* The preset counts four rising CLK edges instead of two, so it releases 300 to 400 ns
  after PD falls (334 ns in the clock generator bench at typical, which now runs six
  periods to see the release). With three edges the cold corner still released with VBN 15 mV short and
  the main replica at 0.60 V against 0.57 V.

One attempt that failed parked the auxiliary outputs and the op-amp inputs at VICM instead
of VCM, so that the auxiliary sense capacitors would start at VBCM - VICM. VICM collapsed
to 0.25 V under the preset (at typical), because it is part of the bias loop and the
auxiliary stage's replica needs that bias, and the sampler latched after release at typical
and at cold. It was reverted, and the auxiliary CM error of VCM - VICM (about 25 mV at
typical, 50 mV at cold) is still stored at release. It decays at a fifth per period and
does not reach the differential held value in the wake runs.

With the three parts in, the wake bench (schematic, ``signoff sim
signoff/rideholdsampler.toml wake --corner CORNER``) gives these figures. The CM errors are
read at the first valid hold against the end of the run.

======  =======  ===========  ===============  =============
corner  wake_us  x_error_mv   out_cm_error_mv  in_cm_error_mv
======  =======  ===========  ===============  =============
typ     0.55     0.2          7.0              17
slow    0.55     -2.7         -16.6            -59
cold    0.55     -2.7         -94              -70
fast    0.55     1.1          15.0             66
======  =======  ===========  ===============  =============

The held difference settles well ahead of the common modes. At cold the output CM is still
94 mV off at the first valid hold, from the first hold after release, and it does not reach
the differential figure in this bench. Note that the ss corners still sit close to the
latched state of the input stage, and one earlier version of this fix latched at cold.

The wake bench now sleeps 2 us after the supply ramp instead of 10 us and runs 5 us in all.
It prints every park level as PD falls (outputs, auxiliary outputs and op-amp inputs against
VCM, X against VBN, the control node against VBCM, both second-stage gates against VDD), and
every one was within 0.3 mV at all four corners.

Power-down current
------------------

Run at typical, the pd bench gave 544 uA. In power-down S2 is open and nothing drove the
auxiliary gates XIA and XIB, which the operating point left at 0.28 V, so the auxiliary
PMOS ran fully on into the park switches on its outputs. The bench ran only at the fast
corner, where the same nodes happened to land high. The auxiliary replica node is now
pulled to VDD in power-down, and since PRE is high in power-down the idle switches carry
that level to XIA and XIB. A second path appeared once the VCM pin was counted: VICM waits
at VCM in power-down, and the VICM replica drew about 5 uA from the VCM pin through it.
The replica's foot is now opened in power-down.

The pd bench now starts every analog gate node at VSS and then at VDD (two runs), prints
the worse of the two, and counts the VCM pin with the supply and the IBIAS pin. On the
schematic (``signoff sim signoff/rideholdsampler.toml pd --corner CORNER``) it gives 79 nA at
typical, 104 nA at slow and 43 nA at cold, against 200 nA in the project's own row. At fast
it gives 1.25 uA, of which 0.48 uA flows from the VCM pin. Both start states give the same
figure there, so it is leakage of the off devices at ff and 85 C rather than a floating
gate. "Power-down leakage at the fast corner" traces it by device, and the stretch row
stays missed.

Output common mode
------------------

The output common mode sat about 40 mV below VCM in the function bench. The function bench
now writes the output CM and prints ``output_cm_mv``, the worst held value against VCM. No
run of the old design was made with that figure, so the 40 mV is put down to the same
mechanism that the wake deck showed (sense capacitors charged while VBCM and the replicas
were still settling, decaying by a fifth per period) rather than to a direct measurement.
With the preset rework the function bench (schematic) gives -3.9 mV at typical and 11.0 mV
at fast. At fast the worst value is the first judged period after the preset, and the CM
then settles to about -4 mV, as at typical. The ss corners latch in this bench and give no
meaningful figure. The 10 mV aim is therefore still missed at fast by the settling after
the preset, and it is open.

The longer preset also moved the function bench's first judged period. Released at the
fourth rising edge, the preset's last sample (taken with the op-amp inputs parked) fell into
the first judged period and gave 5.2 mV at typical. The bench now judges from the period
after the fourth rising edge, which gives 0.66 mV at typical and 0.97 mV at fast. The
start-up row covers the periods before it.

Start-up drift in the THD bench
-------------------------------

The THD record is the 64 held samples after 8 warm-up periods, and the same wake-up
transient was in it. Fitted against a sine, the residual was an exponential of about 7 mV
decaying with a 2 us time constant, so the low harmonic bins read the drift and not
distortion. The figure moved between -77 dBc and -51 dBc with changes that only moved the
starting operating point (solver options). With the battery charged correctly under the
preset it reads -80 dBc.

Slow and cold corners
---------------------

At ss (slow and cold) the sampler latched in the first hold after the preset: the outputs
went to 0 V and the op-amp inputs below ground. The stack bench (below) on the first input
stage showed why. At slow the NMOS cascode sat 41 to 52 mV inside triode, because its gate
came from a long diode to ground whose VGS rises with temperature while the cascode's
falls. At cold the tail had 18 mV left with the inputs parked at VCM, 50 mV under VICM, and
the CM-controlled loads had 12 mV. At release the pair starved through its tail, and the
latched state described above took over.

One earlier attempt made the preset force the hold phase (as PD and PARK do) and parked the
op-amp inputs at VICM, which the open S3 allows. At cold the sampler then ran without
latching, but with a 97 mV sample error (87 mV at the op-amp inputs at the phi_se edge).
At typical it broke the function row (59 mV): with the control node tied to VBCM the
first stage has no CM loop under the preset, its outputs drift to 0.9 V, and at release
the battery nodes X are kicked 90 mV low through the battery capacitors. It was reverted.

The input stage was then reworked:

* The tail, the reference and every nbias mirror are three times wider (0.67 uA per
  square), and the fixed loads and every pbias mirror twice as wide.
* The NMOS cascode gate comes from a PMOS source follower on the replica's tail node
  (``replica``), so the pair's VDS follows the tail drain over the corners rather than
  ground.
* The PMOS cascode diode is shorter (0.55/1.75 um), which moves margin from the PMOS
  cascodes to the loads.
* The latch breaker described above.

Wider cascodes (24 um) gave 20 to 30 mV more stack margin, but the stability bench at cold
(schematic, before the stages were recompensated) lost 8 degrees of ``pm_sample`` and 5 of
``pm_hold`` with them, and ``pm_cm`` fell to 48.5 degrees with CM loads of twice the width.
The cascodes and CM loads therefore keep their first sizes. Hand runs of the same bench then
gave 65.1 degrees for ``pm_sample`` and 38.7 for ``pm_hold``, as with the first stage, and
grounding the breaker gates changed them by under a degree. Active power at typical is
0.49 mW (power bench, after the merge).

The figures below are from ``signoff sim`` runs of the committed benches on the schematic,
one bench and corner at a time (``--samples 0``). The upper rows were run after the merge of
the recompensated second stages (S3 now a transmission gate), the lower ones before it.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - cold
     - fast
   * - function sample error (mV), after the merge
     -
     - 1.86
     - 46.9
     -
   * - hold fraction, after the merge
     -
     - 0.63
     - 0.48
     -
   * - THD (dBc), after the merge
     -
     - -66.6
     - -67.2
     -
   * - overload recovery (periods), after the merge
     - 1
     -
     -
     - 1
   * - stack_margin_mv, after the merge
     - 20.9
     - -22.8
     - 21.8
     - -18.7
   * - function sample error (mV), before the merge
     - 0.66
     - 2.82
     - 3.93
     - 2.22
   * - hold fraction, before the merge
     - 0.67
     - 0.59
     - 0.62
     - 0.44
   * - THD (dBc), before the merge
     - -79.2
     - -44.5
     - -40.7
     - -83.4
   * - held error, worst of incm_mv -50, 0, 50 (mV), before the merge
     - 0.58
     - 0.77
     - 0.58
     - 1.42
   * - start-up, armed / finished / latched (us), before the merge
     - 0.65 / 0.65 / 0.75
     - 0.75 / 0.75 / 0.85
     - 0.75 / 0.75 / 0.85
     - 0.55 / 0.55 / 0.55
   * - overload recovery (periods), before the merge
     -
     - 2
     - 5
     -

After the merge the cold function run misses only in its first two judged samples, 47 and
28 mV off, which follow the preset's release. Every later sample is within 1.5 mV, and the
op-amp input error at the phi_se edge stays under 5 mV, so the error is in the hold loop's
wake-up rather than in sampling. Before the merge the same samples were 1.1 and 0.0 mV off.
This is not traced yet. After the later merge of the transmission-gate preset counter, the
typical function run (``signoff sim``, schematic) gave 288 mV, again only in the first six
samples after the preset release, against 0.66 mV before that merge. The start-up bench at
cold after that merge gives 0.75, 0.75 and 0.95 us for the armed, finished and latched starts. The fast hold fraction (0.44) comes from the output moving 1.6 mV
after S5 opens, and the input stage plays no part in it.

THD at the ss corners
---------------------

Before the merge of the recompensated second stages, with the latch gone, THD at ss was
-44.5 dBc at slow and -40.7 dBc at cold. The held samples
carry a memory of the previous one: fitted against the tone, the cold residual is up to
13 mV and changes sign with every sample, and the fitted amplitude is 4 % high. The function
bench shows the same at its late full-scale alternations, with 3.9 mV of sample error at cold
and 3 mV still across the op-amp inputs when phi_se falls.

In a hand run of the function bench at cold (schematic), S6 left 67 mV of a 253 mV step
across the right plates at the end of phi_p. The first-stage outputs rail meanwhile, since
S2 is open, and the sampling loop then rings through phi_se. S6 and S3 are NMOS switches on
the op-amp inputs, and at ss with VICM at 0.62 V they get only about 0.5 V of gate drive.
The error also grows as the input CM settles up towards VICM after the preset, which points
the same way. The same hand run with S6 five times wider (60 um) gave 1.7 mV instead of
3.9 mV. So the fix belongs in the switch array. After the merge, with S3 a 28/28 um
transmission gate and the stages recompensated, THD is -66.6 dBc at slow and -67.2 dBc at
cold, and the function bench's alternation errors at cold are under 1.5 mV. S6 is still
the NMOS switch of the plan.

Overload recovery
-----------------

The overload bench drives 1.2 V differential for five periods with the input CM 0.2 V
above VCM, six normal levels, then five more periods with the CM 0.2 V below VCM and six
normal levels. ``recovery_periods`` counts, for the worse burst, the periods until every
later sample is within 5 mV of its input. Neither burst latches the sampler at any corner.
After the upper burst every corner is valid from the first normal sample.

The lower burst is the hard one: in hold it lifts the op-amp input CM about 170 mV over
VICM, where the pair and NMOS cascode are in triode, and INN goes 0.23 V below ground. At
cold the samples after it are 17, -139, -5, 51, -3 and 1 mV off, so the figure is 5
periods against 2. The error moves over several periods, which suggests that the CM loops
recover slowly from the charge the burst left on the CMFB capacitors. That run was before
the merge of the recompensated stages, and typical and fast after it recover in one period.
It is not traced further yet and has not been rerun at slow and cold after the merge, so
``overload_recovery`` stays pending at cold.

Stack margins
-------------

The stack bench runs the input stage into the main stage (hold) and into the auxiliary
stage (sample) at DC, sweeps both inputs together around VICM, and prints VDS - VDSAT of
the tail, the pair, the cascodes, the fixed and CM-controlled loads, the CM pair and the CM
tail, with the model's own saturation voltage (PSP ``vdss``). The switched-capacitor CMFB
has no DC path, so the bench writes its steady state (control node at VBCM plus the sensed
CM error) with a behavioural source. ``stack_margin_mv`` takes the least margin over VICM
+- 45 mV widened to reach VCM, where the preset parks the inputs, and
``operating_margin_mv`` leaves the park level out. The bench reads device operating points
by name, so it runs on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Window (mV)
     - First stage (mV)
     - Reworked (mV)
     - Reworked, VICM +- 45 mV (mV)
     - Least device, reworked
   * - typ
     - -45 to 45
     - 23.8
     - 20.9
     - 20.9
     - pair
   * - slow
     - -68 to 45
     - -53.3
     - -22.8
     - -22.5
     - NMOS cascode
   * - cold
     - -50 to 45
     - 11.9
     - 21.8
     - 21.8
     - pair
   * - fast
     - -45 to 75
     - -8.0
     - -18.7
     - -15.6
     - pair (PMOS cascode without the park level)

The margin is short at slow and fast, and the sum is what is missing. At slow the
first-stage output sits at 0.59 V, the gate level of the second stages' PMOS, and the tail
drain 0.25 V, which leaves 0.34 V for the pair and the NMOS cascode. Their saturation
voltages near 0.13 V at 85 C, 100 mV of margin and the 45 mV CM window need about 0.40 V.
At fast the window reaches VCM, 75 mV over VICM, and the PMOS loads and cascodes share
only the 0.46 V between VDD and the first-stage output. Reaching 50 mV at every corner
needs a first-stage output level 60 mV higher at ss (wider second-stage PMOS), or the
inputs parked at VICM rather than VCM, which shrinks the window to +-45 mV, and most likely
both.

Three attempts are recorded:

1. Lower densities, the follower bias for the NMOS cascode and 24 um cascodes: -27 mV at
   fast, with the phase margins lost as above.
2. A grid of hand runs of the stack bench over the follower width, the replica tail and
   the PMOS cascode diode: at best -22.6 mV. The bias moves the miss between the tail, the
   pair, the NMOS cascode and the PMOS side, but the sum at slow stays short.
3. Cascodes back to their first sizes, biases retuned: the committed figures above.

The reworked figures come from the ``signoff sim`` runs of the stack bench, and the first
stage's from a hand run of the same bench on its first netlist (schematic). At the first
stage the least devices were the CM-controlled loads at typical and cold, the NMOS cascode
at slow and the PMOS cascode at fast. ``stack_margin`` stays pending with its best figure.

Drawn op-amp core
-----------------

``rhs_opamp_core`` is drawn by ``tools/layout/core.tcl`` in Magic (``make layout``). The
script places the kit's generated devices in rows and wires them itself. Under every row
runs a channel in which each net gets one Metal3 track, every terminal drops a Metal2 line
onto its track, and a net found in more than one channel gets one Metal4 spine across its
tracks. The sizes and the connections sit in one table at the top of the script, and the
rows list the devices from left to right, so a size change is one edited row. The script
stops when a device is placed with the wrong number of fingers or in a row whose well is
not its bulk. The capacitors sit above the transistors, with their plates brought down
beside the bottom plate through a stack of vias. The picture is ``doc/rhs_opamp_core.png``.

The input pair is split into halves in two rows (dummy, A, B, dummy over dummy, B, A,
dummy). The dummies have every terminal on VSS, so LVS drops them and the schematic needs
none. The tail is split into two halves about the axis, the loads are interdigitated in
two-finger units with the CM-controlled loads and the CM mirror between them, and the
second stages, switches, resistors and capacitors of half B mirror those of half A. Every
transistor row has a tap strip on top of it, P+ on VSS or N+ in the row's well. The follower
PMOS of the NMOS cascode bias has its bulk on ``ncascode``, so it gets a row and a well of
its own. From the bottom up the rows hold the input stage and its bias (the VICM breaker
resistor among them), the auxiliary stage's idle switches, the output devices of both
second stages, the main stage's switches, the nulling resistors, the two bias resistors
(201 um tall) and the capacitors. The routing around the main stage's floating nets is
described in the next section.

The extracted core passes ``signoff run signoff/rideholdsampler_core.toml`` with zero DRC
errors, an LVS match and these hold-loop margins (``core`` bench):

======  ==================  ===========================
corner  extracted core      schematic, no wire loads
======  ==================  ===========================
typ     69.4 deg            73.8 deg
slow    68.5 deg            73.4 deg
cold    52.8 deg            60.3 deg
fast    67.6 deg            70.8 deg
======  ==================  ===========================

The extracted column is from ``signoff run signoff/rideholdsampler_core.toml``, the other
from ``signoff sim signoff/rideholdsampler_core.toml core --schematic`` over the four
corners, both on the current stages and on the routing of the next section. Magic finds
1.75 pF of wiring and plate capacitance in all, and the layout costs 7.5 degrees at cold. With
the bootstrapped S4 in the core bench (a 4 um NMOS whose gate sits VDD above the plate side)
the clean-clone run of 04b477f gives 70.6, 70.3, 57.6 and 68.2 degrees (typ, slow, cold,
fast). When the core was first drawn and the sampler's configuration began to simulate its
extraction, the stability bench at typical gave
``pm_hold`` 73.1, ``pm_sample`` 77.3 and ``pm_cm`` 68.6 degrees, and its function bench
a sample error of 0.44 mV with a hold fraction of 0.69. The held bench gives 20.9
to 26.1 mV on the extracted core and 20.3 to 25.4 mV with the core's schematic, so that miss
comes from the merged stages and not from the layout.

``rules`` runs our own LU.b and wide-metal spacing checks (``tools/layout/lu_b.py`` and
``tools/layout/wide_metal.py``) on the core's GDS and the coupling check of the next section
on its extracted netlist. None of them finds anything on the core.

What the drawn core ran into:

* The auxiliary Miller capacitor is 31.6 um square in the schematic, above the 30 um side
  that the kit's generator draws. It is drawn as two 22.35 um squares in parallel, which LVS
  merges by area (0.05 % apart). A 22.35 um pair in the schematic would match it exactly.
* An rhigh with bends is drawn from the schematic's ``l`` per segment and ``b + 1``
  segments. Magic's generator draws a bent rhigh offset by the cursor position, so it is
  drawn at the origin and moved.
* Magic's GDS left out EXTBlock on every resistor and nSD on rhigh, so LVS saw no
  resistors. It also left 0.13 um of poly out between the last segment of a bent rhigh and
  its far head, so that resistor came out with one end. ``tools/layout/resistors.py`` adds
  the two layers, closes the gap on GatPoly, keeps the salicide block 0.2 um off the heads'
  contacts (Sal.e) and merges the implants (pSD.b, Rhi.c). The rhigh's own guard ring
  stood too close to its EXTBlock (EXTB.c), so it is drawn without one and the row's tap
  strip ties the substrate.
* The tail, reference and CM tail devices came out at 2 um a finger instead of 2.5 um
  (LVS sizes), from an integer division in Tcl. Widths are now divided as real numbers.
* Two identical generated devices placed at the same spot are refused by Magic, so each row
  is first placed apart from the others and then moved into place.
* The generator put vias on the gate contacts, 0.2 um from the Metal2 lines of the sources
  and drains (M2.b, M2.d). Gates are now joined by the generator on Metal1 along their
  contact row and tapped beside the device.
* Our own vias on top of the generator's source and drain vias gave Via1 cuts of odd size
  and spacing (V1.a, V1.b). The Metal2 lines now land on the generator's Metal2 instead.
* The generator's joined gate row of the 0.15 um start-up PMOS ran 0.12 um under its contact
  heads (M1.b), and its heads were under the Metal1 area (M1.d). Such a device gets its gate
  tapped under the middle of the gate, a shorter contact row and Metal1 patches on its
  heads.
* Single short tracks, spines and Metal2 drops were under the minimum areas (M2.d, M3.d,
  M4.d). They now have minimum lengths.

Coupling onto the floating main stage
-------------------------------------

Once S5 opens, the gate side of the main stage floats until the next hold phase: MIA and
MIB, the battery plates (``xmain_batterya/b``), the NMOS gates (``xmain_xa/xb``) and the
Miller nodes behind the nulling resistors (``xmain_millera/b``). Any charge coupled onto
them moves the held output. When phi_se rises, S2 and S3 close, and the first-stage
outputs, the auxiliary stage's inputs (``XIA/XIB``), its Miller nodes and its outputs
(``AUXP/AUXN``) swing by a few hundred millivolts for about 10 ns. In the first drawing the
function bench showed the output leaving its end-of-period value by up to 4.4 mV at cold
and 2.5 mV at slow after phi_se rose, against half an LSB (0.39 mV).

The extracted core coupled those nets onto the floating ones with 20.3 fF on half A and
11.0 fF on half B. Most of it came from Metal4 spines laid side by side over tens to
hundreds of micrometres (``XIA`` beside ``xmain_xa``, ``xaux_millera`` beside
``xmain_batterya``) and from auxiliary spines running under the battery capacitors'
bottom plates. The spine search placed the two halves differently, hence the imbalance.
Deleting only these capacitors from the extracted netlist of a cold function run took the
excursion after phi_se from 4.4 mV to 0.38 mV, which pinned the cause on the layout.

``tools/layout/core.tcl`` now keeps the two groups apart:

* The auxiliary nets (``AUXP/N``, ``XIA/B``, ``x_millera/b``) put their spines outside
  every row they pass, about 42 um from the axis. The floating nets start their spine
  search at their terminal nearest the axis and keep 0.6 um clear of other spines. No track
  of one group then crosses a spine of the other. Each such crossing costs about 0.06 fF
  in Magic's extraction, so crossings, and not parallel runs, set what is left.
* In every channel the floating tracks lie at the bottom under a VSS track, and a channel
  over a row with floating terminals (the Miller capacitors) starts with a VSS track. The
  VSS spine is placed first, so it takes the middle.
* No spine comes within 5 um of a battery capacitor's bottom plate.
* The auxiliary stage's idle switches moved from above the main-stage switches to rows of
  their own below the output stages, and the VICM breaker resistor moved down among the
  bias rows. ``XIA/B``, ``x_gatequiet``, ``VICM`` and ``breakgate`` no longer reach the
  main-stage rows. ``x_gatequiet`` floats in operation and follows the common mode of
  ``XIA/B`` through the idle switches, so it counts as swinging.
* The auxiliary output devices of half B are drawn with drain and source exchanged
  (``swap/`` in the row list), so the main stage's gate taps face a rail finger and not the
  ``AUXN`` drain.

The largest pairs before and after, in fF (``python3 tools/layout/coupling.py`` on the
merged extracted netlist):

======================================  ======  =====
pair                                    before  after
======================================  ======  =====
``xmain_xa`` to ``XIA``                 8.85    0.007
``xmain_batterya`` to ``xaux_millera``  8.41    0.009
``xmain_batterya`` to ``AUXP``          1.98    0.038
``xmain_millera`` to ``xaux_millera``   0.09    0.063
``xmain_xb`` to ``AUXN``                2.37    0.012
``xmain_batteryb`` to ``AUXN``          2.12    0.038
``xmain_batteryb`` to ``xaux_millerb``  1.90    0.004
``xmain_xb`` to ``XIB``                 1.75    0.059
``MIB`` to ``xinput_breakgate``         0.62    0
half A in all                           20.33   0.178
half B in all                           11.02   0.280
======================================  ======  =====

``make rules`` runs that check. It counts as swinging every net on a device that is not
floating, a rail, a bias, PRE, PREB, PDI, PDIB or a main output, so a renamed quiet net
fails rather than passes, and it fails above 0.3 fF for one pair or 0.5 fF for a half.

The table gives the benches before and after, each from ``signoff sim
signoff/rideholdsampler.toml BENCH --corner CORNER --samples 0``. The excursion is the
largest distance of the output from its end-of-period value over the 16 judged periods,
taken from the fall of PHH to the rise of phi_se (S4) and from the rise of phi_se to the
end of the period.

=============================  ===========  ==========  ===========  ==========
figure                         cold before  cold after  slow before  slow after
=============================  ===========  ==========  ===========  ==========
excursion after phi_se         4.43 mV      0.092 mV    2.49 mV      0.106 mV
excursion before phi_se (S4)   0.88 mV      0.86 mV     1.31 mV      1.26 mV
``sample_error_mv``            0.51         0.63        0.39         0.55
``hold_fraction``              0.558        0.656       0.592        0.643
``s5_output_error_mv``         0.74         0.64        0.57         0.41
``opamp_input_error_mv``       0.59         0.67        0.59         0.66
``pm_hold`` (stability)        54.5 deg     55.5 deg
``pm_sample`` (stability)      66.6 deg     68.2 deg
=============================  ===========  ==========  ===========  ==========

The same bench after the change gives 0.097 mV after phi_se at typical and 0.156 mV at
fast. ``core_pm_hold`` went from 51.8 to 52.8 degrees at cold. The sample error grew because the
end-of-period value no longer carries the drift after phi_se, which had partly offset the
error that the hold phase leaves (up to +0.5 mV after a full step up and -0.6 mV after a
full step down at cold). What is left of the excursion comes before phi_se, from S4.

Two attempts were dropped. VSS lines on both sides of every floating spine cut the coupling
to 4.9 and 6.3 fF per half at first, but they added 60 to 80 fF to VSS on ``xmain_xa`` and
``xmain_batterya``, which loads MIA through the battery capacitor, and ``core_pm_hold`` fell
to 46.3 degrees at cold. With the auxiliary spines outside the rows the shields changed
nothing, so they are gone. Putting the bias resistors above the capacitors, to shorten the
floating spines, ran ``xmain_xa`` under the Miller capacitors' OUTP plates (8 fF) and past
the auxiliary capacitors (2.8 fF per half), so they stay below.

Misses against the plan's budgets
---------------------------------

* Main Miller capacitor is 1.2 pF, not 0.7 pF. With an input-pair gm of about 550 uS the
  0.7 pF capacitor gave an 87 MHz hold loop, and 1.0 pF left only 38.5 degrees at cold
  (see the hold loop at cold above).
* Auxiliary Miller capacitor is 1.5 pF with 7.3 kohm, not a quarter of the main one. A
  quarter-size capacitor would cross near 280 MHz, above the auxiliary stage's second pole.
* Telescopic stack: short of 50 mV over the input CM window at slow and fast; see the
  stack margins above.
* VICM is 0.56 V at typical and 0.61 V at cold (body effect of the pair), not 0.5 V, which
  moves S3 and S6 to a worse gate drive.
* S3 is a transmission gate of 173 ohm at typical but 1.07 kohm at the cold corner, against
  300 ohm. Its pole with C sits about twice the sampling loop's crossing at cold, not four
  times, and the loop still has 71 degrees there.
* S4 reaches 1.1 kohm at mid-rail at the cold corner, where both of its devices are near
  threshold.
* Bootstrap overstress: 1.27 V across the gate-discharge cascode and 1.28 V gate to drain on
  the boost kick device for a few tens of picoseconds at the phase edges, from the boot
  capacitor's bottom plate undershooting. Junctions and wells reach about 1.9 V, which the
  oxide does not see.
* The output common mode sits at about 0.56 V against VCM at 0.6 V, and the CMFB control
  nodes 1.5 to 3 mV off their ideal level, from switch injection and charge sharing in the
  control mux. Not yet traced.
* The output still moves by about 0.6 to 0.8 mV after S5 opens at typical
  (``s5_output_error_mv``), against half an LSB. See the early hold phase above.


Benches on the drawn core
-------------------------

Since the sampler's configuration simulates the extracted core, nets inside the core lose
their hierarchy (``xcore.xmain.xa`` becomes ``xcore.xmain_xa``), so the power-down and wake
benches probe the flat names, and those two benches no longer run with ``--schematic``. The
stack bench judges the leaf schematics, which the configuration no longer lists, so it
includes the core's combined schematic itself.

Every bench that starts from an operating point now holds PD for its first 10 ns. With the
transmission-gate counter the operating point at t = 0 could land with the counter
finished, so no preset ran and the first samples were up to 290 mV off. Starting parked
gives one defined wake-up in every run, and the function, held and power windows start
after the four-edge preset.


Crossings
---------

``make crossings`` ran the clock generator, stack, stability, power-down and function
benches at ss 1.14 V 0 C, tt with wcs and with bcs passives, ff 1.14 V 85 C and ff 1.26 V
0 C, with the extracted core. Every row held at the tt crossings and at ss 1.14 V 0 C except
the stack margin, which misses everywhere. At ff 1.26 V 0 C phi_se leads phi_s by only
0.48 ns against 0.5 ns, since the cold fast devices shorten the one-inverter delay into its
MIM load. The clock generator of 129 devices takes its delays from rppd and MIM RCs, and
``signoff sim signoff/rideholdsampler.toml clockgen --corner fast --at temp=0`` now gives
0.77 ns; doc/crossings.rst still holds the earlier run. At ff 1.14 V 85 C the power-down
current is 1.37 uA, the off-device leakage that also misses the fast stretch row, and it is
listed as open.

Readout reference on the extracted core
---------------------------------------

In the whole run on the extracted core the readout bench's DC deck stopped with 'timestep
too small' in its operating point in 2 of the 30 mismatch samples, and one sample read 1.67
of its bound (DC offset -0.72 mV, reading -1.17 mV).

The DC deck has no single answer. With the clock held in sampling, the main stage is out of
the loop and free to rail, and the CM loop (the choke that stands for the switched-capacitor
CMFB) has a second, unstable equilibrium tens of mV off VICM that only a DC solver finds. Of
30 samples run on their own at typical (merged extraction), one failed gmin and source
stepping, and two converged with the op-amp inputs 43 and 46 mV under VICM. Those two
offsets disagreed with their test-mode readings by 0.35 and 0.57 mV (0.77 and 1.36 of the
bound), while the other start, with or without the main stage set near its working point,
gave about 1 mV of input CM and offsets within 0.07 and 0.11 mV of the readings. A sample whose inputs sat
23 mV off read within 0.02 mV, so the CM error alone is no test.

The bench now runs the DC deck from both starts (``benches/readout_dc.sp`` and
``benches/readout_dc_main.inc``) and takes the point nearest VICM, printed as ``dc_start``.
A sample fails only when neither start converges with its inputs within 50 mV of VICM. In
the clean-clone run of ``.ci/run`` every one of the 30 samples read, with error ratios of
0.006 to 0.85; the worst (DC offset -0.48 mV, reading -0.27 mV) is a true readout error of
0.21 mV.

Noise estimate and bootstrap oxide stress
-----------------------------------------

The noise bench estimates 223 uV rms differential at typical and up to 247 uV at the other
corners (extracted core, ``benches/noise.sp``), against the plan's budget of 150 uV. The
sampled part is 137 to 166 uV. kT/C of 1.15 pF gives only 85 uV of it, and the rest is the
op-amp's own noise, which the sampling loop puts onto the capacitors over its 38 to 54 MHz
bandwidth. The hold part is 171 to 201 uV, a flat 12 to 13 nV/sqrt(Hz) at the output up
to about 100 MHz, where the hold loop peaks. Both parts count the low-frequency noise that the
offset storing removes, but below 1 MHz that adds only 16 to 18 uV to each. The estimate
therefore sits at the quantization noise of a 0.78 mV LSB (0.23 mV rms). It is not mended.
Less noise needs more input-pair gm or less loop bandwidth, which moves the stability and
settling rows.

The oxide bench (fast, full-scale steps, input CM at VCM + 50 mV) finds VGB of 1.99 V on
S1, ``XFOLLOW`` and ``XTRACK`` of both sides, whose gates ride at the input plus VDD over a
bulk at VSS. The kit's model counts VGB in its safe operating area, and 1.99 V is over the
1.65 V that the process specification allows for VGS. While these devices conduct, their
channel sits at the input, so the oxide itself sees their VGS, at most 1.13 V. The largest
VGS and VGD are on ``XKICK`` at the start of each boost (1.49 and 1.40 V), where the bottom
plate of the boot capacitor undershoots to -0.23 V as the pass device shares its charge with
the S1 gate. Both break the plan's rule of at most VDD across any two terminals of the bootstrap.
They are not mended yet.

The main-stage battery resistor (rhigh 0.5/200 um with eight bends) is 5.8 Mohm at typical
in the kit's model, which counts ``l`` per segment, not the 0.54 Mohm that its comment gives.
Its time constant with the 0.5 pF battery is therefore about 2.9 us. The resistor noise
bench prints its value at each corner (3.8 to 7.8 Mohm) and shows that it and the rppd make
exactly 4kTR in .noise.

Noise of the free main stage
----------------------------

The estimate above counts the sampled noise and the hold loop's noise, but not the third
term of the plan's budget. Once S5 opens, the main stage holds the output on its own gates
(MIA and MIB through the Miller capacitors, XA and XB through the battery capacitors) with
no loop around it, and its own noise goes onto the 2 pF loads until the converter reads the
value at the period's end, about 50 ns later. The noise bench now runs a third .noise in the
sampling configuration. A DC servo sets MIA and MIB so that each output rests at VCM, through
1 Mohm from a node held by 1 F, so at signal frequencies the gates float as they do in
operation. XA and XB keep their own bias resistors.

The hold loop had set the output when S5 opened, so what counts is the change of the free
stage's output over the time T to the read. Its density is the free density times
4 sin²(πfT), with T = 50 ns, integrated exactly over each frequency bin. This weight removes
what the loop had cancelled (below about 1/(2πT), 3 MHz), but above the hold loop's bandwidth
it counts the free stage's own value at the opening a second time, where the hold term
already holds it. The term therefore errs high there, by at most a factor of 2 in power. At
typical the same spectrum integrated from 100 kHz without the weight gives 144 uV.

``signoff sim signoff/rideholdsampler.toml noise --corner typ,slow,cold,fast --samples 0``
(extracted core) gives, in uV rms differential:

======  =======  ====  ====  =====
corner  sampled  hold  free  total
======  =======  ====  ====  =====
typ     142      173   181   288
slow    152      196   204   321
cold    136      203   202   317
fast    163      183   184   307
======  =======  ====  ====  =====

The row noise_total (at most 225 uV at every corner) misses everywhere. The bench costs 6.0
to 6.5 CPU seconds at typical and 2.5 to 3.8 s at the other corners, against 4.5 to 5.4 s at
typical before.

We found the sources with ``noise ... dec 20 100k 10g 1``, which keeps each device's density
in the first noise plot. The integrated totals that ngspice prints for each device are wrong
for the kit's OSDI devices (0.5 V for the rhigh battery resistor, against 144 uV for the whole
output), so we integrated the per-device densities with the bench's own weights instead. At
typical on the schematic core (299 uV in all), per side:

* free term (194 uV): main nulling resistor XRZA/XRZB 88 uV (41 % of the power), battery
  switch PMOS XMCONPA/XMCONPB 64 uV (21 %), main PMOS 62 uV (21 %), main NMOS 51 uV (14 %).
* hold term (178 uV): main nulling resistor 56 uV (19 %), input pair 55 uV (19 %), PMOS loads
  48 uV (14 %), CM loads 43 uV (12 %), battery switch PMOS 42 uV (11 %), main PMOS 41 uV (11 %).
* sampled term (141 uV): input pair 43 uV, auxiliary nulling resistor 40 uV, auxiliary PMOS
  38 uV, PMOS loads 37 uV, the 500 ohm source 35 uV, CM loads 33 uV, auxiliary NMOS 31 uV.

Note that a resistor in series with the main stage's gate (the nulling resistor to Cc, the
battery switch to Cbat) acts like a gate resistance in a stage that is closed on itself at
high frequency, so its thermal noise reaches the output over the free stage's whole
bandwidth, a few hundred megahertz.

Three attempts were run as hand edits of the schematic core (``signoff sim --schematic`` on a
copy of the project). None is in the design, since the core's sizes must stay as drawn, and
none meets the row. Phase margins are the worst over the four corners (both at cold), and the
sample error and the output common mode are from the function bench at cold.

.. list-table::
   :header-rows: 1

   * - Case
     - Total noise, typ / slow / cold / fast (uV)
     - pm_sample, pm_hold (deg)
     - Sample error, output CM at cold (mV)
   * - Schematic core as drawn
     - 299 / 338 / 349 / 314
     - 73.8, 60.9
     - 0.56, 4.7
   * - 1: battery switches four times as wide (16 um PMOS, 8 um NMOS), main nulling resistor
       halved to 0.8 kohm
     - 262 / 287 / 282 / 289
     - 73.8, 56.2
     - 0.56, 4.7
   * - 2: as 1, with the first stage 1.5 times as wide at 1.5 times the current (tail, pair,
       breaker, cascodes, loads, CM pair and loads) and both Miller capacitors 1.5 times as large
     - 247 / 273 / 276 / 269
     - 62.6, 56.6
     - 0.99, 36
   * - 3: as 2, with the sampling capacitors 1.5 times as large (1.72 pF)
     - 235 / 261 / 267 / 255
     - 71.9, 55.0
     - 3.25, 35

Attempt 1 works at the cause of the free term but leaves 262 uV at typical, and pm_hold at
cold falls by 4.7 degrees, which on the extraction (about 6 degrees under the schematic) would
leave about 50. A nulling resistor of 0.4 kohm took the free term to 136 uV but pm_hold to
41 degrees at cold. Attempt 2 raises the active power from 0.512 to 0.590 mW at typical and
moves the output common mode 36 mV off VCM at cold, against the plan's 10 mV. Attempt 3 takes
kT/C and the sampling loop's share down (sampled term 99 to 124 uV), but the sample error at
cold grows to 3.25 mV. The hold term at cold (180 uV) and the free term (150 to 170 uV) are
what is left. The free stage's own drain noise on 2 pF is about 100 uV under this weight
whatever its current, so the sampled and hold terms together would have to stay under about
190 uV at the worst corner. That needs a new noise budget (larger sampling and Miller
capacitors with more current behind them), not a resize, and it is not mended.

Readout with its frozen noise
-----------------------------

When S2 and S3 open at the last phi_se edge, the auxiliary stage's input nodes float and hold
the sampling loop's noise at that instant, so each test-mode read carries one frozen noise
sample that the noiseless transient does not show. The readout bench now runs a small .noise
deck (``benches/readout_noise.sp``) beside its two decks and judges the sample by
(\|error\| + 3 sigma / sqrt(N)) over the bound, where N = 25 is the number of reads that the
test procedure averages. Each read re-triggers TEST and so takes a fresh noise sample.

Sigma is not the noise of the auxiliary outputs themselves. Once S2 and S3 open, each
auxiliary stage settles to the output that the charge on its floating input node allows, and
that charge sits mostly on the Miller capacitor. The deck therefore takes the output minus the
Miller node, less 5 % of the gate (its own capacitance over Cc). The outputs themselves carry
255 uV at typical, mostly S3's and the stage's own fast noise, which is not kept. The frozen
level gives 156 uV at typical without mismatch, and 174, 153 and 195 uV at slow, cold and fast.
The deck costs about 1.2 CPU seconds a sample, against about 46 for the rest of the bench.

N was first set to 16. ``signoff sim signoff/rideholdsampler.toml readout --corner typ
--samples 30`` then read every sample, with sigma of 159 to 168 uV and error ratios of 0.24 to
0.70 (at most 0.13 without the noise). The worst sample has an offset of only -0.02 mV, so
the bound sits at its 0.2 mV floor. At fast (``--corner fast --samples 30``) sigma is 191 to
201 uV, and one sample failed at 1.10 (offset 0.23 mV, reading 0.33 mV, 0.44 without the
noise). That sample needs at least 23 reads, and we take N = 25 (five squared, so the noise
term is 3 sigma / 5). The same readings then give 0.20 to
0.57 at typical and 0.25 to 0.97 at fast, and ``--corner slow,cold --samples 30`` read every
sample, with 0.20 to 0.90 at slow (sigma 170 to 179 uV) and 0.16 to 0.77 at cold (149 to
158 uV). With N = 4, five samples at typical alone would fail (up to 1.30).

Real-number model against the transistors
-----------------------------------------

The first model took its parameters from DC levels (static held error), from S1 and C over
the signal span (on-resistance against the level) and from the hold steps (slew rate and time
constant). On the thd bench's tone it gave -107 dBc at typical, where the transistors give
-75.2 dBc. None of those blocks reaches -90 dBc there: S1 is 54 ohm and moves by 8 ohm over
the span, the hold steps settle to within 10 uV by 30 ns into the hold phase, and the DC
levels are linear to about 30 uV.

In a run of the thd deck by hand with the op-amp inputs saved, the held sample carries the op-amp input
difference at the phi_se edge, and that difference holds 62 uV of the 69 uV third harmonic.
The auxiliary loop keeps the op-amp inputs only to within about 7 mV at 4.84 MHz. The error
follows the curvature of the input (about 11 mV per volt of tone, in phase with the input)
and its slope, and it grows with the product of curvature and squared slope, which is what
puts the third harmonic nearly in phase with a compression. A ramp of constant slope shows
almost none of it, so the ramp-based tracking figure alone underestimates the THD.

The model therefore subtracts an auxiliary error
``aux_slope*s + aux_curve*c + aux_curve_slope2*c*s^2 + aux_slope3*s^3`` from each sample,
with s and c the slope and curvature of the differential input, fitted to the op-amp input at
16 sampling edges of a burst at 15/32 of the sample rate. Fits on eight edges of the tone
itself scattered by a factor of four in the cubic terms (the fit leaves about 11 uV rms), and
the 16 edges of the burst came within 10 % (curvature term) and 20 % (slope term) of the fit
on all 64 edges of the tone. At typical the model then gives -75.7 dBc against -75.2 dBc.

The output also moves by up to 0.5 mV during the sample phase after a hold, by an amount
that follows the held value and the next input. A linear fit on the tone leaves 5 uV rms of
it, so the model leaves the shift out, and the static fit takes the held value 5 ns after S5
opens, before the next sample phase begins.

At the other corners the model is less close. The model bench at slow gave -69.5 dBc against
-66.6 dBc, at cold -76.9 dBc against -65.4 dBc and at fast -75.3 dBc against -79.1 dBc. There the transistors also carry fifth to
ninth harmonics of 20 to 60 uV, which a third-order term cannot give. At cold the op-amp
inputs start the sample phase up to 285 mV apart after phi_p (59 mV at typical), and the hold
step rings with a period of about 15 ns that is not over when the hold phase ends, so the held
value still moves by about 100 uV with the size of the step. The model's hold step has a
single time constant after the slew, so ``make thd-long`` is optimistic at slow and cold and
pessimistic at fast by the figures above.

Clock generator cut to 129 devices
----------------------------------

Every whole-sampler bench simulated the clock generator's 206 MOS devices beside about 200
in the rest of the sampler, and ngspice spends nearly all of its time in the PSP devices.
The clock generator now does the same job with 129, six rppd resistors instead of one and
seven MIM capacitors instead of six. In two paired runs, with both decks started together
on the same loaded machine, the function bench at typical took 76 and 89 CPU seconds
against 102 and 123 before. The clock generator bench alone fell from 24 to 11 s.

The preset counter was the largest part, four master-slave flip-flops with clear at 20
devices each, plus their clock and clear gates. Its input is tied high and it starts
cleared, so each of its eight latches only ever goes from cleared to set, in order. Each
latch is now a cross-coupled pair with two more paths, seven devices in all. An NMOS stack
of its data and clock sets it against a weak pull-up (0.15/0.5 um), and a PMOS on
``clear_n`` clears it against a weak pull-down of the same size. The state is static and the
clear needs no clock. The slave latches keep the old node names (``first_q`` to
``fourth_q`` and ``fourth_qb``), so the start-up and readout decks still force the right
nodes.

One attempt that failed used six devices a latch and cleared them through rails on the
latch itself. A PMOS pulls its node down only to its threshold, so at the cold corner the
clear was slow or incomplete. After a second PD pulse of 200 ns the next preset lasted one
CLK edge, and with a second rail the clear still took 57 ns, so a 20 ns PD pulse left the
counter set.

Each pair of phase lines is now driven by its logic gate, sized as the old output stage,
and one inverter for the other line, instead of a gate and three inverters. Each
non-overlap delay is an rppd and a MIM capacitor fed from the later line of the pair before
it, where it was a long-channel inverter into a MIM capacitor, so every gap includes both
lines of that pair. CLK, PD and PARK meet in one NOR without input buffers, and PDIB and
TMB are the first inverters of PD and TCON.

The power-on reset keeps its slow node, charge PMOS and discharge diode. Its Schmitt
trigger became an inverter with a weak NMOS (0.15/4 um) and a PMOS that snaps the node to
VDD once it trips. The weak NMOS puts the trip near VDD less a PMOS threshold, which is lower
where the charge path is slower. On a 1 us ramp the reset ends at 1.19, 1.29 and 1.42 us at
fast, typical and cold, against 1.19, 1.30 and 1.39 us before, and the preset ends at the
same CLK edge as before. The node's capacitor is now a 12 um MIM instead of a 5/5 um NMOS.

The phase rows from ``signoff sim`` on the schematic, before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - clock_gap (ns)
     - phse_lead (ns)
     - phhe_lead (ns)
   * - typ
     - 1.46 to 1.59, now 1.60 to 1.98
     - 0.71, now 1.00
     - 0.80, now 1.11
   * - slow
     - 2.16 to 2.36, now 2.08 to 2.63
     - 1.12, now 1.32
     - 1.26, now 1.44
   * - cold
     - 1.99 to 2.20, now 2.25 to 2.73
     - 1.02, now 1.40
     - 1.15, now 1.50
   * - fast
     - 1.15 to 1.24, now 1.17 to 1.49
     - 0.56, now 0.75
     - 0.64, now 0.85
   * - ff, 1.26 V, 0 C
     - 1.02 to 1.11, now 1.22 to 1.49
     - 0.48, now 0.77
     - 0.55, now 0.86

So the short phi_se lead at ff 1.26 V 0 C (see Crossings) is mended. The preset is still
released 333 to 337 ns after PD falls. Hand runs of the same deck with PD released in the
sample phase, in hold and 5 ns before a sample phase, with PARK high across the count and
with a 3 ns PD pulse after the count release the preset at the same CLK edge as before at
cold and fast.

The cost is slower edges where a line ends a non-overlap wait, because the gate that
drives it now sees the RC edge directly. At slow the 20 to 80 % times of those edges grew
from 80 to 230 ps to 330 to 540 ps (PHHE rising is the slowest). The edges that follow a
CLK edge directly, among them PHSEB rising and PHSE falling at the end of the sample, are
within 20 % of what they were. The benches show no loss from it:

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
   * - function, typ
     - 0.185 mV, 0.699
     - 0.133 mV, 0.693
   * - function, cold
     - 0.365 mV, 0.574
     - 0.369 mV, 0.579
   * - function, fast
     - 0.320 mV, 0.716
     - 0.171 mV, 0.708
   * - startup, cold
     - 0.95, 0.95 and 1.05 us
     - 0.95, 0.95 and 0.45 us
   * - startup, fast
     - 0.75, 0.75 and 0.75 us
     - 0.75, 0.75 and 0.35 us
   * - wake, cold
     - 0.55 us
     - 0.55 us
   * - power, typ
     - 0.489 mW
     - 0.489 mW
   * - pd, typ and fast
     - 83 and 1454 nA
     - 64 and 1401 nA

The start-up figures are for the start from 0 V, the start with the counter tipped to
finished and the latched start. The latched start is meant to run without a preset, but it
never did. Under uic the MOS capacitor's inner gate node started at 0 V and took charge
from the reset node, so the power-on reset fired and a full preset ran (PRE high until
1 us). The MIM capacitor has an inner node too, so the deck now also sets it, VDD and
``clear_n``, and the latched start runs with PRE low. The op-amp leaves its latched point
within 100 ns, and it settles earlier than with a preset.

The function bench's sample error at typical now sits far enough under its 5 mV bound that
signoff took it for a misprinted unit, so the bench lists it in ``as_printed``. Its
``output_cm_mv`` moved from -5.0 to 5.8 mV at typical and from 10.1 to 15.6 mV at fast.
That figure is the worst held output CM, which comes from the first judged periods after
the preset.

Clock generator bench loads
---------------------------

The clock generator bench loaded each line with a capacitor from before S3 and S5 grew,
for example 100 fF on PHSE where the switches present about 240 fF, and 25 fF on PHHE
against 60. The bench now drives the switch array and the CMFB themselves, with every
signal node held by a source at its level in operation: outputs, inputs, VCM and the test
bus at VDD/2, auxiliary outputs, op-amp inputs and VICM at 0.48 VDD, and the first-stage
outputs with the main and auxiliary stage inputs 0.45 V under VDD. The op-amp core's own
devices on PRE and PREB (26 um of gate on PRE and 16 um on PREB, about as much as the
park switches) are copied into the bench with drain and source at VDD/2.
``tools/make_core_preset_load.py`` types them out from the stages' sources into
``benches/clockgen_core_load.inc``, and must be rerun when those devices change. Each line
also keeps 15 fF of wire.

``signoff sim signoff/rideholdsampler.toml clockgen --corner typ,slow,cold,fast`` gave, in
ns, with the old capacitors, then the real loads with the S4 transmission gate, then the
real loads with the bootstrapped S4 of the design:

.. list-table::
   :header-rows: 1

   * - Corner
     - clock_gap
     - phse_lead
     - phhe_lead
   * - typ
     - 1.60 to 1.98, 1.67 to 1.80, 1.67 to 1.74
     - 1.00, 0.94, 0.94
     - 1.11, 1.05, 0.98
   * - slow
     - 2.08 to 2.63, 2.17 to 2.38, 2.17 to 2.30
     - 1.32, 1.23, 1.23
     - 1.44, 1.34, 1.25
   * - cold
     - 2.25 to 2.73, 2.33 to 2.48, 2.33 to 2.40
     - 1.40, 1.31, 1.31
     - 1.50, 1.40, 1.30
   * - fast
     - 1.17 to 1.49, 1.22 to 1.36, 1.22 to 1.31
     - 0.75, 0.71, 0.71
     - 0.85, 0.81, 0.76

PHSE now carries its real load and falls later, so the phi_se lead at fast shrank from 0.75
to 0.71 ns. The bootstrapped S4 puts two 0.5 um kick devices on PHH and its ground, lift and
discharge devices on PHHB, where the transmission gate had 32 um of NMOS gate on PHH and
64 um of PMOS gate on PHHB. PHH therefore falls sooner after PHHE, and the PHHE lead at fast
shrank from 0.81 to 0.76 ns. Every row keeps its limit at every corner, and at ff, 1.26 V
and 0 C the bench gives 1.27, 0.73 and 0.77 ns, so the generator is unchanged. The bench now
takes about 30 CPU seconds a corner against 11.

Output common mode after the preset
-----------------------------------

The function bench printed a held output CM of 6.7 mV at typical, -23.4 mV at slow,
-49.7 mV at cold and 15.8 mV at fast against the 10 mV aim. Printed period by period, the
slow and cold figures are no offset but the decay of an error left by the wake preset. At
cold the CM started at -49.7 mV and lost about a fifth per period, to -0.7 mV after 16
periods.

Two levels are stored wrongly under the preset at cold, and probed function runs show
both. The main stage has not reached its idle point, so its outputs sit 46 to 70 mV under
VCM against the park switches, and the main sense capacitors store that error. The op-amp
inputs and the auxiliary outputs are parked at VCM, which at cold lies 50 mV under VICM,
and in the preset's sample phases they sat a further 40 to 70 mV lower. The auxiliary
sense capacitors store that level, so after release the op-amp input CM starts about
0.1 V under VICM. Both CMFBs had refresh capacitors of a quarter of the sense capacitors
and removed a fifth of such an error per period.

The input CM error reaches the output through the first stage. A DC run of the input stage
into the main stage, with the control node written as VBCM plus the output CM error (as
in the stack bench), gives 17 to 18 mV of output CM per 100 mV of input CM at every corner.
The tail runs at about 0.2 V VDS, and its current moves by 4.2 uA per 100 mV, which the CM
pair has to make up. The same run put the output CM 1.4 to 4.7 mV low with the inputs at
VICM, which is the CM pair's own imbalance. That static part was small at every corner.

The fix has four parts, all of them sizes:

* The main sense and refresh capacitors are both 100 fF, so a main CM error halves every
  period.
* The auxiliary sense capacitors are 25 fF and their refresh capacitors 200 fF. In every
  sample phase the sense capacitors then take almost all their charge from the refresh
  capacitors, so about a tenth of the input CM error is left after one period.
* VBN comes from 20 uA and the main-stage gate replica is half the stage instead of a
  quarter, so the main stage is closer to idle when the preset releases. At cold the
  outputs sat 32 mV under VCM in the last preset period, against 46 mV without it.
* The fixed loads are 2.5 % light, so the CM pair balances with the inputs at VICM. This
  moves the held output CM up by 4.4 to 5.6 mV.

The figures below are from ``signoff sim signoff/rideholdsampler.toml function --corner
CORNER --samples 0`` on the extracted core. The output CM is the worst held value, and the
last column is the value of the last judged period.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (mV)
     - After (mV)
     - After, last period (mV)
   * - typ
     - 6.7
     - 5.8
     - 5.8
   * - slow
     - -23.4
     - 6.3
     - 6.3
   * - cold
     - -49.7
     - 4.6
     - 4.6
   * - fast
     - 15.8
     - 5.9
     - 5.9

The worst value is now the steady one at every corner. At cold the first judged period
gives -4.3 mV. Each part was run on its own first. The capacitors alone left -16.1 mV at
cold, the auxiliary sense capacitors at 25 fF instead of 100 fF gave -14.3 mV, the main
stage changes brought that to -9.9 mV, and the light loads centred the whole set.

An earlier version took the input CM out of the tail current with a replica of the input
pair and breaker under the tail reference. It needed 17 more devices, and in its earlier
runs the solver stopped ('timestep too small') in the start-up, THD and overload benches,
so it was dropped.

The other rows moved little, except THD at cold. The table compares runs of the same
benches on this design and on the one before it (``signoff sim``, one corner at a time,
extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - pm_cm (deg), typ, slow, cold, fast
     - 69.5, 71.9, 67.8, 68.2
     - 68.8, 71.1, 66.1, 67.8
   * - pm_sample (deg)
     - 78.4, 76.1, 64.5, 75.5
     - 81.3, 78.8, 66.6, 75.9
   * - pm_hold (deg)
     - 69.7, 68.8, 54.3, 67.7
     - 70.0, 69.1, 54.5, 67.6
   * - core_pm_hold (deg)
     - 68.4, 67.5, 52.2, 67.1
     - 68.1, 67.1, 51.8, 66.9
   * - stack_margin (mV)
     - 20.73, -23.92, 21.61, -16.70
     - 20.72, -24.09, 21.60, -16.71
   * - sample error (mV)
     - 0.133, 0.229, 0.348, 0.168
     - 0.232, 0.390, 0.509, 0.288
   * - pd (nA)
     - 64, 108, 30, 1401
     - 65, 112, 30, 1456
   * - held_error, cold (mV)
     - 0.70
     - 0.46
   * - startup, cold and fast (us)
     - 0.95, 0.75
     - 0.95, 0.75
   * - active power, typ (mW)
     - 0.497
     - 0.512
   * - THD, cold (dBc)
     - -68.2
     - -64.7
   * - wake, cold: wake-up (us), output and input CM error (mV)
     - 0.55, -17.8, -49.7
     - 0.55, 1.3, -16.8

THD at cold lost 3.5 dB and is not traced. With only the capacitor changes it gave
-64.9 dBc, with the main CMFB capacitors back at 150 and 40 fF -64.2 dBc, and with the
auxiliary refresh capacitors at 100 fF -65.4 dBc, so no single capacitor pair accounts for
it. The slow loss in the stack margin (0.17 mV, NMOS cascode) comes with the lighter fixed
loads.

Output kick as the hold phase ends
----------------------------------

The output must stay within half an LSB of its end-of-period value from the fall of PHH to
the end of the period. We read the worst distance from that value over the window in two
parts, from the function bench's waveforms at every judged period: event 1 from the fall of
PHH to the rise of PHSE, and event 2 from there to the period end. Event 2 comes from
coupling inside the drawn core, from the auxiliary stage's input and Miller nodes onto the
main stage's battery node and plate, which S2 and S3 set off as they close. It is not
treated here. The bench's own ``s5_output_error_mv`` reads the output at the PHH crossing,
partway into event 1. With S4 as a 16/32 um transmission gate, event 1 was 1.88 mV at
typical, 1.31 slow, 0.88 cold and 3.60 fast.

We first traced it period by period in a hand run of the function deck at fast. Before S5
opens, the output sits 0.15 mV (at +0.4 V held) and 0.07 mV (at -0.4 V) away from its value
at the period end. The S5 edge moves it by about 0.1 mV more, in the direction of the
signal, and the main-stage inputs move together by 0.7 mV, so the charge of S5 and its
half-size dummies is nearly common mode. Then S4 opens and the output jumps by up to 3.6 mV,
in proportion to the held value (0.9 %), and comes back within 0.2 mV in 5 ns.

The jump is the channel charge of S4, a 16/32 um transmission gate. Both of its halves carry
more charge the higher the output, so the complementary pair cancels only the part that is
equal on both sides, and the output takes most of the rest because the plate side is light.
The main stage, with its input floating on the Miller capacitor, pulls the output back
within a few ns, so the held value itself hardly moves. Hand runs at fast (same deck, one
change each) gave:

.. list-table::
   :header-rows: 1

   * - S4
     - ``s5_output_error_mv``
     - Peak of the jump
     - ``pm_hold``, cold, schematic
   * - 16/32 um transmission gate
     - 1.05 mV
     - 3.6 mV
     - 60.3 degrees
   * - 8/16 um transmission gate
     - 0.56 mV
     - 1.7 mV
     - 56.8 degrees
   * - 4/8 um transmission gate
     - 0.36 mV
     - 0.8 mV
     - 50.7 degrees
   * - ideal 300 ohm switch without charge
     - 0.21 mV
     - 0.3 mV
     - 65.0 degrees
   * - bootstrapped 4 um NMOS
     - 0.25 mV
     - 0.3 mV
     - 65.1 degrees

A smaller gate cannot go far, because the extracted core has only 2.2 degrees of
``pm_hold`` in hand at cold. Dummies on the output side do not help either, since the two
halves open on edges one inverter apart and each dummy sits on the other edge.

S4 is now a 4 um NMOS on each side with a bootstrap built as the one of S1, on the hold
phase (``XS4P`` to ``XDISC4P`` and their N-side twins). Its gate rides about 85 % of VDD
above the plate side, so its channel charge no longer follows the output and cancels
between the two sides. The bootstrap's bottom plate follows the plate side (LP, LN), not the
output, so the charge that it drops as it opens lands on the plate, which S1 overwrites next.
A first version with the bottom plate on the output kicked the output common mode by 9 mV
and the difference by 1.4 mV. In a hand run of the function deck at fast with the first
sizes below and the switch gates saved, S4 is off (gate less than 0.35 V above either terminal) 0.1 ns after PHH falls,
and S1 conducts 1.3 ns after that. At the start of the hold phase S1 is off 1.4 ns before S4
conducts.

The bootstrap's sizes were set by its oxide stress, which must stay below that of S1's own
bootstrap (largest VGS or VGD 1.364 V, on ``XKICKP`` at fast). Hand runs of the oxide deck
and the function deck at fast, one change each from the first sizes, gave:

.. list-table::
   :header-rows: 1

   * - Ground, pass, cut-off, discharge (um)
     - Largest VGS or VGD in the S4 bootstrap
     - Event 1 at fast
   * - 0.5, 1, 0.5, 1 (first sizes)
     - 1.380 V, ``XGROUND4P`` gate to drain, end of hold
     - 0.29 mV
   * - 2, 1, 0.5, 1
     - 1.383 V, ``XKICK4P`` gate to source, start of hold
     -
   * - 1, 1, 0.5, 1, boot capacitor 294 fF
     - 1.376 V, ``XKICK4P``
     -
   * - 0.5, 1, 0.5, 0.5
     - 1.336 V, ``XGROUND4P``
     - 0.75 mV
   * - 0.5, 0.5, 0.5, 1
     - 1.317 V, ``XGROUND4P``
     - 0.25 mV
   * - 0.5, 0.5, 1, 1 (in the design)
     - 1.306 V, ``XGROUND4P``
     - 0.25 mV

At the end of the hold phase the cascode pulls the gate down, and the pass device, whose gate
the tracking device holds at the bottom plate, lets the top plate follow. The bottom plate,
no longer held by the follower, goes below VSS (-0.12 V at fast), and the ground device sees
1.38 V from gate to drain once PHHB is high. A wider ground device held the bottom plate, but
PHHB's falling edge then coupled through it onto the floating bottom plate at the start of
the boost, and the stress moved to the kick device. A slower discharge kept the stress down
but left S4 and the follower conducting while the top plate fell, so the boot capacitor's
charge reached the output and event 1 rose to 0.75 mV. A narrow pass device with a wider
cut-off device lets the top plate lag the falling gate, so the cut-off device turns on and
stops it.

Runs of the design (``signoff sim signoff/rideholdsampler.toml function --corner CORNER
--samples 0``) gave, with the transmission gate first where we ran it:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - cold
     - fast
   * - event 1 (mV)
     - 1.88 to 0.25
     - 1.31 to 0.25
     - 0.88 to 0.27
     - 3.60 to 0.25
   * - event 2 (mV)
     - 0.98 to 0.95
     - 2.55
     - 4.43 to 4.63
     - 0.55 to 0.76
   * - ``s5_output_error_mv``
     - 0.22 to 0.13
     - 0.14
     - 0.74 to 0.16
     - 1.11 to 0.21
   * - sample error (mV)
     - 0.232 to 0.221
     - 0.397
     - 0.509 to 0.523
     - 0.288 to 0.290
   * - hold fraction
     - 0.697 to 0.709
     - 0.599
     - 0.558 to 0.558
     - 0.704 to 0.731

Event 1 is now what S5's own kick and the end-of-period offset left by event 2 add up to. At
fast S5 moves the output by 0.12 mV at a held value of 0.4 V, S4 by about 0.1 mV, and the
output ends the period 0.07 to 0.09 mV from where it stood before S5 opened. Event 2 grew by
0.2 mV at cold and fast, and ``opamp_input_error_mv`` reads 0.26 to 0.79 mV against 0.05 to
0.59 before, because the charge of the transmission gate on the plates happened to offset
part of the sampling loop's unsettled residue (see "THD at the ss corners").

Every run listed here went through with the configuration's own solver options: function,
held (each at incm_mv -50, 0 and 50), stability, power, power-down, stack, overload, wake
and clockgen at all four corners, thd at slow and cold, startup at fast and cold, offset at
typical over three samples and oxide at fast. ``signoff run
signoff/rideholdsampler_core.toml`` passed. The figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - cold
     - fast
   * - held error (mV), worst of the three input CMs
     - 0.272
     - 0.468
     - 0.464
     - 0.322
   * - THD (dBc)
     -
     - -65.6
     - -64.5
     -
   * - ``pm_sample``, ``pm_hold``, ``pm_cm`` (deg)
     - 81.3, 71.0, 69.0
     - 78.8, 70.8, 71.2
     - 66.6, 59.0, 66.1
     - 75.9, 68.0, 68.0
   * - ``core_pm_hold`` (deg)
     - 69.3
     - 68.8
     - 56.5
     - 67.5
   * - start-up (us)
     -
     -
     - 0.85
     - 0.75
   * - wake-up (us)
     - 0.55
     - 0.45
     - 0.45
     - 0.55
   * - power (mW)
     - 0.512
     - 0.468
     - 0.455
     - 0.602
   * - power-down current (nA)
     - 68
     - 114
     - 34
     - 1463
   * - overload recovery (periods)
     - 1
     - 1
     - 2
     - 1

Against the clean-clone run with the transmission gate, ``pm_hold`` at cold rose from 54.5
to 59.0 degrees and ``core_pm_hold`` at cold from 51.8 to 56.5, as the hand runs in the
first table showed for a switch with low resistance and little capacitance. THD at slow is
-65.6 dBc in both designs (our own run of each). Wake-up at slow and cold came one CLK edge
earlier, at 0.45 us against 0.55. The power-down current at typical rose from 65 to 68 nA.
Power at fast, which no row binds, is 0.602 mW in both designs, and the noise bench at
typical gives 223 uV rms as before. Three offset samples at typical gave 0.207, 0.258 and
0.120 mV. The largest VGS or VGD in S4's bootstrap is 1.302 V at fast, on its ground device
at the end of hold, against 1.365 V in S1's. S4, its follower and its tracking device reach
1.84 V gate to bulk, which is over the 1.65 V of the process specification as S1's 2.03 V
is, and for the same reason.

Before the discharge nodes (MID4P, MID4N) and the cut-off nodes (CONTROL4P, CONTROL4N) got
their wire loads, the overload bench stopped at slow with 'timestep too small' at 601.6 ns,
reported at ``ibref`` as the earlier stops were. That time is the fall of PHH after the
first overload burst, while the outputs sit at 0.16 and 0.97 V, so the N-side S4 gate is
1.92 V above VSS. In the last accepted steps PHHB rises, the discharge node is kicked 26 mV
above VDD through the overlap of the lift and discharge devices and starts to fall, and the
cascode begins to pull the gate down. Both nodes had only their devices' own capacitance.
With 2 fF on each discharge node and 1 fF on each cut-off node, which their wiring will
have, the run went through (69 CPU seconds, against 68 with the transmission gate, which ran
through too). Breakpoints 1.0 to 1.8 ns after each CLK fall, from a pulse source in the
deck, also let it through in 71 s, so they remain a cheap option if a stop comes back at a
phase edge. One run cannot tell whether those nodes were the cause or the change only moved
the step sequence, but every run listed above has the wire loads. The first bootstrap of
this kind, whose sizes were not kept, had stopped the held bench at cold with
incm_mv = 50. This one ran the held bench through at every corner.

The bootstrap adds 20 MOS devices to about 330 in the sampler. In runs started in pairs,
one of the design with the transmission gate and one of this design, the function bench at
typical took 64.0 and 69.3 CPU seconds (8 % more) and the THD bench at slow 218.0 and
244.8 s (12 % more). Single runs on the loaded machine took 62 to 68 s for the function
bench at each corner and 228 and 239 s for the THD bench at slow and cold, so the THD bench
stays under the 5 minutes that a bench may take.

The core bench now writes S4 as the 4 um NMOS with a source of VDD from plate to gate, and the
stability and noise benches hold S4's gates VDD above the plates in hold through chokes, as
they do for S1 in sampling. The oxide bench saves the bootstrap's nodes and the power-down
bench starts S4's gate and cut-off nodes at a rail with the others.

Power-down leakage at the fast corner
-------------------------------------

The pd bench gave 1401 nA at fast (ff, 1.26 V, 85 C) on the schematic with the drawn core.
We traced it on the bench's own netlist with an ``.op`` in power-down in place of the
transient. The operating point gives 1389 nA, within 1 % of the bench, and it is the same
from either start state. Every MOS device's terminal, gate, junction and GIDL currents came
from the PSP operating-point outputs (``ide``, ``ige``, ``ise``, ``ibe``, ``ids``, ``igs``,
``igd``, ``igb``, ``ijs``, ``ijd``, ``igidl``, ``igisl``). Summed over the devices on each pin
they match the supply, VCM and IBIAS currents to within 0.5, 11 and 0.1 nA. Note that PSP
reports drain and source in its own frame, where the drain is the higher terminal of an
NMOS and the lower one of a PMOS, so the netlist's terminals must be mapped by their
voltages before the currents are summed.

Nearly all of it is subthreshold channel current. Summed over every device, gate tunnelling
gives 36 nA, junction leakage 3 nA and GIDL 0.2 nA. The simulator's ``rshunt`` (10 Gohm from
every node to ground) adds 32 nA at fast and 31 nA at typical, which silicon does not draw,
so at typical it is about half of the figure.

The kit's NMOS leaks more as its channel gets longer. At VGS = 0 with 1.26 V across it at
fast, a 0.6 um wide NMOS leaks 1.0 nA at L = 0.13 um, 5.9 nA at 0.3 um and 8.2 nA at 0.5 um,
while the PMOS goes the usual way (2.7, 0.37 and 0.22 nA). The op-amp's wide mirror and
output NMOS are 0.5 to 1 um long with their gates at VSS in power-down, and they set most of
the current. The paths, from the operating point:

.. list-table::
   :header-rows: 1

   * - Path
     - Device that sets it
     - W/L (um)
     - Current (nA)
   * - main outputs parked at VCM
     - XMNA and XMNB in rhs_main_stage, VGS = 0, VDS = 0.63 V
     - 17/0.5
     - 2 x 154, mostly from the VCM pin
   * - first-stage outputs held at VDD by XMOFFOP and XMOFFON
     - NMOS cascodes XMNCP and XMNCN (VGS = -0.02 V) over XMTAIL (VGS = 0, VDS = 24 mV)
     - 16/0.5 and 90/1
     - 311 from VDD, 52 of it through S5 into XMNQ of the main quiet replica (4.25/0.5)
   * - auxiliary outputs parked at VCM
     - XMNA and XMNB in rhs_aux_stage, VGS = 0, VDS = 0.63 V
     - 10/1
     - 2 x 89 from the VCM pin
   * - clock generator
     - off devices of every gate, listed below
     - 0.15 to 7.2 wide
     - 257
   * - PMOS mirror gate at VDD
     - XMNPREF under XMNPREFC, whose gate VICM waits at VCM
     - 7.5/1
     - 66
   * - auxiliary quiet replica, pulled up by XMPDQ through XMQON
     - XMNQ in rhs_aux_stage
     - 5/1
     - 57
   * - PMOS cascode gate at VDD
     - XMNPCAS, VDS = 1.26 V
     - 3.75/1
     - 53
   * - CM load gate at VDD
     - XMCMTAIL under XMCMC
     - 30/1
     - 50
   * - switch array, supply side
     - XPASSP and XPASSN (2 x 14), XLIFTP and XLIFTN (2 x 4), S1 followers from the inputs
       (2 x 5)
     - 4/0.13, 1/0.13
     - 47
   * - IBIAS pin
     - XMBLOCK, VDS = 1.26 V
     - 2/0.5
     - 27

In the clock generator the seven lines that are low in power-down leak through their PMOS
(PHS 26, PHHB 19, PHP 16, ``s_enable`` 10, PHSE 9, PHHEB 8 and ``s_core`` 8 nA). The rest was
the counter's eight weak NMOS (5.5 nA each at 0.15/0.5 um), the eight latch PMOS and the
``count_clk`` PMOS (2.7 nA each), the ``clear_n`` pull-up (15.5 nA) and the PDIB, TM and PREB
drivers (4.7 nA each).

A change of the clock generator and the switch array alone was tried on a branch. The
counter's weak NMOS became 0.15/0.13 um and its latch PMOS 0.6/0.3 um, the ``clear_n``
pull-up and the PDIB driver got long PMOS, and in power-down the auxiliary outputs and the
op-amp inputs were pulled to VSS, with their VCM park switches on a PRE that is low in
power-down. The pd bench went from 64.3, 108.5, 29.7 and 1401 nA to 58.5, 95.0, 30.3 and
1176 nA (typ, slow, cold, fast), the clock rows stayed within 0.01 ns and the wake-up time
at 0.55 us, but the latched start at fast settled in 0.55 us instead of 0.35 us. It is not
in the design. It saves a sixth of the fast figure against a stretch limit six times lower,
and its runs, made at ``chgtol=1e-13``, had the solver stops described under "Bench time".

Most of the current lies in the op-amp core. On scratch copies of the fast deck (``.op``,
not committed, with the clock generator and switch change above, about 1160 nA) four more
changes were tried:

.. list-table::
   :header-rows: 1

   * - Change
     - Blocks
     - Saving at fast (nA)
   * - main outputs to VSS in power-down, their park switches and the CMFB's XPRESETR
       switches off in power-down
     - rhs_switches, rhs_cmfb
     - 196
   * - VICM parked at VSS instead of VCM
     - rhs_input_stage
     - 169
   * - XMQON of both quiet replicas off in power-down
     - rhs_main_stage, rhs_aux_stage
     - 99
   * - a 0.13 um NMOS on PDIB under XMTAIL, XMCMTAIL, XMNPREF and XMNPCAS
     - rhs_input_stage
     - 392

The first three together leave 695 nA and all four 463 nA. With the main outputs at VSS, S1
draws 2 x 25 nA from the inputs into LP, which follows OUTP through S4. VICM waits at VCM so
that the reference cascodes conduct as soon as PD falls, so the second change needs a wake
run. The foot under XMTAIL takes VDS from a stack whose margin is already short. None of the
four was checked on the wake or function benches, and even all four leave the fast corner
above 200 nA.

Build and document flow
-----------------------

Three failures of our own flow came up with the output common-mode work.

* ``make layout`` now ends with the merged extraction, and ``signoff extract`` refuses a
  layout that does not match its schematic. The layout fault's build called ``make layout``,
  so the fault's build failed before signoff's LVS could catch it, and the core's
  configuration ended SIGNOFF FAIL in CI. The fault now builds only the drawing and the
  core's schematic.
* ``make model`` stopped after its four corners whenever model_thd missed at a corner where
  the row does not bind (4.18 dB at slow), so ``make thd-long`` never ran after it. The
  target now records the miss and goes on, as ``make corners`` does.
* ``make datasheet`` read only ``name = value`` lines, and ``make thd-long`` writes a corner
  and then its figures on one line, so the model section said "not run" after both had run.
  The reader now takes those lines too, and its tests cover both forms and a garbled line.

Two more came up with the sample-phase and noise work.

* ``make typ`` ended in a make error on every fresh clone, because ``signoff sim`` exits
  non-zero for a stretch or pending row that misses. It now closes with
  ``tools/run_summary.py``, which counts the misses, names the pending and stretch ones, and
  fails only for a miss off the pending list or a row that was not measured.
* ``tools/results_table.py`` took its rows from signoff's values.csv, which has no line for a
  row that was not measured, so the offset row vanished from doc/mismatch.rst when one run
  stopped. It now lists every row of signoff's table with its status.
