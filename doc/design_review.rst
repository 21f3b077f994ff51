Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan, and a second set of cases came from a later reading of the plan. Each finding is
kept below with the case that fails, its severity, what was done about it and the run that
covers it. "Typical only" means the covering bench has run at the typical corner on the
schematic; figures are from one whole run over the four corners on the schematic, and the
extracted core comes later.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - A passive SC CMFB acting on the PMOS loads closes a positive loop through the inverting
       second stage, and the output CM runs to a rail.
     - fatal
     - The CMFB acts through a separate CM pair whose control-side current is mirrored into
       the loads, so a rising control node lifts the first-stage outputs (see R14).
     - ``stability``: the CM loop gain is broken at the outputs of the stage that closes the
       loop and its sign at low frequency is printed (``dc_sign_*_cm``, +1 is negative
       feedback). Both phases give +1 at typical.
   * - R2
     - At the start of sampling the left plates step by up to 0.4 V per side, and a 20 uA
       class-A stage would slew for about 16 ns to move that charge.
     - serious
     - Pre-phase of about 5 ns with S2 and S3 open and S6 shorting the right plates, so the
       source moves the charge.
     - ``function`` prints ``opamp_input_error_mv`` at the phi_se edge: 0.04 mV at typical,
       0.55 mV at fast. At the slow corner the sampler latches, so the figure says nothing
       yet.
   * - R3
     - The sampling loop has too little phase margin with the planned auxiliary current and
       a 1 kohm S3.
     - serious
     - Auxiliary stage 30 uA per side, S3 a transmission gate of 173 ohm at typical.
     - ``stability`` (``pm_sample_deg``, with C, the boosted S1, S3 and the 500 ohm source in
       the loop): 82.5 degrees at typical and 71.3 at cold, the worst corner (see V2). S3 is
       1.07 kohm at the cold corner, over its 300 ohm budget; see the design notes.
   * - R4
     - The hold loop cannot slew and settle within phi_h at the slow corner.
     - serious
     - Hold-loop unity gain near 60 MHz, first stage about 80 uA, main stage 100 uA per side.
     - ``function`` prints ``s5_output_error_mv`` (output at the S5 edge against the held
       value): 3.4 mV at typical and 4.5 mV at fast, a step during the following sample
       phase rather than settling. ``thd`` at the slow corner fails with the latch.
   * - R5
     - A transmission-gate S1 distorts at the cold corner (RON from 300 ohm down to 60 ohm).
     - serious
     - S1 is a bootstrapped NMOS, budgeted on RON variation.
     - ``make s1-ron`` at the cold corner: 54.5 to 63.3 ohm over 0.32 to 0.82 V, a spread of
       8.8 ohm against 15 ohm.
   * - R6
     - Coherent THD terms were summed as random.
     - serious
     - Terms budgeted by amplitude at their own worst corner.
     - ``thd``: -80.3 dBc at typical and -83.2 dBc at fast; the ss corners latch. There is
       no model yet to split the mechanisms.
   * - R7
     - The input CM moves the op-amp inputs in hold beyond the stack's margins.
     - serious
     - Input CM limited to VCM +- 50 mV and VICM from a replica bias.
     - ``held`` at ``incm_mv`` -50, 0 and 50. The tail has 47 mV over VDSAT at the cold
       corner at nominal VICM, short of the 50 mV budget; see the design notes.
   * - R8
     - The class-AB battery node X discharges in a long power-down and droops the output
       after wake.
     - serious
     - PD parks X at VBN through the preset switch; the preset holds it until the second
       rising CLK edge.
     - ``wake`` logs ``x_error_mv`` at the first valid hold: -78 mV at typical, where the
       main-stage battery is now charged against a quiescent replica under the preset.
   * - R9
     - The SC CMFB wakes with about 0.6 V of error on its sense capacitors.
     - serious
     - The preset ties the control nodes to VBCM while the outputs sit at VCM.
     - ``wake`` logs ``out_cm_error_mv`` and ``in_cm_error_mv`` at the first valid hold:
       56 and 49 mV at typical, read at 0.85 us, against 10 mV in the finding. Still open.
   * - R10
     - The test sequencer ignored PD.
     - serious
     - PD clears PARK, TCON and the count and gates the sequencer clock.
     - ``wake`` runs with TEST high across PD through the sequencer in d_cosim. The
       sequencer's own self-checking bench is not in the project yet.
   * - R11
     - The flip-around equation gave OUTP - OUTN = -(INP - INN).
     - minor
     - Cross-wired so that OUTP - OUTN = INP - INN.
     - ``function`` and ``held`` compare with sign; a swapped sign gives an 800 mV error in
       the measurement tests.
   * - R12
     - The noise budget was low.
     - note
     - Restated as 150 uV rms differential, an estimate from .noise.
     - No noise estimate has run yet.
   * - R13
     - Power-up with PD low was not covered.
     - serious
     - The preset is armed at power-up as at a PD release (see R15).
     - ``startup``: 0.65 us at typical, 0.85 us at worst (slow).
   * - R14
     - With a CM steering pair sharing the input pair's tail, the input CM is compared with
       the control node, so in sampling the CM loop through the input pair is positive and
       in hold the net feedback is near zero.
     - fatal
     - A separate CM pair with its own tail compares the control node with VBCM, and only
       its current reaches the loads. The input pair's own CM path remains, about a seventh
       of the CMFB path.
     - ``stability`` breaks the CM loop at the outputs, where every CM path passes, and
       gives 79 degrees (sampling) and 72 degrees (hold) at typical, 71 at worst (cold, hold),
       with negative feedback at low frequency at every corner.
   * - R15
     - With PD low through the supply ramp nothing armed the preset counter, and flip-flops
       that power up 'finished' would skip the preset.
     - serious
     - A power-on reset in the clock generator (slow RC node and a snap-back inverter) clears the
       counter while VDD rises.
     - ``startup`` runs twice, once from all nodes at 0 V and once with the counter tipped
       to 'finished', and prints ``settle_us`` for each: equal at every corner, 0.55 to
       0.85 us.
   * - V1
     - At ss (slow and cold) the sampler latched in the first hold after the preset, with
       the outputs at 0 V, the op-amp inputs below ground and the first-stage outputs at
       VDD. The NMOS cascode sat in triode at slow and the tail had 18 mV left at cold with
       the inputs parked at VCM. Once the pair was off, nothing pulled the first-stage
       outputs down.
     - serious
     - Input stage reworked: lower-density tail, loads and mirrors, the NMOS cascode gate
       from a follower on the replica's tail node, and a latch breaker pair on the tail
       with its gates about 120 mV under VICM.
     - ``function``, ``held`` and ``thd`` at every corner, ``startup`` from a latched start
       state, ``overload`` (``recovery_periods``) and ``stack`` (``stack_margin_mv``). The
       latch is gone in every run. Held passed at every corner and THD at slow and cold
       gives -66.6 and -67.2 dBc. The latched start state first ran with a preset, because
       the power-on reset fired in it; it now runs without one and settles in 0.45 us at
       cold and 0.35 us at fast (single runs of ``startup``). The first samples after the
       preset at cold and the stack margin at slow and fast are still short; see the design
       notes.
   * - V2
     - ``pm_sample`` was 20.6 degrees at fast with S1 unboosted in the AC bench, and
       ``pm_hold`` 38.5 degrees at cold with the on-resistance of S5 in series with the main
       Miller capacitor.
     - serious
     - The stability bench now charges the boot capacitors and lets S3 carry no DC current,
       which showed the fast figure to be a bench error and the ss corners to be short. S3
       became a 28/28 um transmission gate, the auxiliary nulling resistor 7.3 kohm, S5 4/8
       um, the main nulling resistor 1.6 kohm and the main Miller capacitor 1.2 pF.
     - ``stability`` at every corner: ``pm_sample`` 71 to 82, ``pm_hold`` 67 to 77 and
       ``pm_cm`` 71 to 82 degrees, with ``dc_sign_*_cm`` at +1. ``core`` (the hold loop of
       the op-amp core alone, for the extracted core) gives 67 to 77 degrees.
   * - V3
     - Under the preset the CMFB control node is tied to VBCM, so the first stage has no CM
       loop while both second stages stay live. They pull the outputs off VCM through the
       park switches, and the sense capacitors store that error, which decays by a fifth
       per period: slow wake-up at cold and readout samples off the working point.
     - serious
     - Both second stages idle on replicas of their quiescent PMOS gate under the preset,
       which through S5 and S2 also hold the first-stage outputs. VBCM comes from 10 uA,
       and the preset counts four rising CLK edges, so the bias has settled at release.
     - ``wake`` at every corner, with the park levels printed as PD falls: 0.55 us at all four corners (0.85 to 2.05 us before), with every park level within 0.3 mV.
       ``readout`` in CI reads every one of its 30 mismatch samples, with error ratios of
       0.003 to 0.13 against 1 in the clean-clone run.
   * - V4
     - The main output moved 3.4 mV at typical and 4.5 mV at fast just after the hold phase
       ended, because S4 and S5 opened on the same edge and S4 opened first on one side.
     - serious
     - An early hold phase phi_he, made as phi_se is, opens S5 and the main refresh switches
       0.85 ns (fast) to 1.50 ns (cold) before S4 (``clockgen`` prints ``phhe_lead_ns``, a
       row of our own). The remaining drift after S5 opened was the class-AB battery node X
       relaxing through its bias resistor, which was 0.11 Mohm (not the 1.1 Mohm its
       comment gave), a 54 ns time constant. At 0.54 Mohm the drift is a fifth as fast.
       What is left is the turn-off kick of the S4 transmission gate, which the figure
       reads at the PHH edge (design notes, "Output kick as the hold phase ends").
     - ``function`` printed ``s5_output_error_mv``: 0.22 mV typical, 0.57 slow, 0.74 cold
       and 1.11 fast in the clean-clone run, against 0.39 mV. That figure read the S4 kick
       mid-edge and missed most of it; X1 below replaces it with the whole sample phase.
       Hold fraction at fast 0.70 (0.45 before).
   * - V5
     - The output common mode sat about 40 mV below VCM.
     - minor
     - Traced to the error stored under the wake preset, which the CMFB removed by only a
       fifth a period. The refresh capacitors are now as large as the sense capacitors or
       larger, the main stage idles closer under the preset, and the fixed loads are 2.5 %
       light (design notes, "Output common mode after the preset").
     - ``function`` prints ``output_cm_mv``, the worst held output CM against VCM: 5.8 mV
       typical, 6.3 slow, 4.6 cold and 5.9 fast in the clean-clone run, against 10 mV.
   * - V6
     - The readout's reference offset was read in the same transient as the readout, so an
       error of the auxiliary loop's state moved both alike.
     - serious
     - The readout bench is a command bench that runs a DC deck of the same mismatch sample
       (the same devices in the same order and seed) in the sample configuration, and the
       test-mode deck, and compares them.
     - ``readout`` in CI, 30 samples at typical: every sample read, error ratios 0.003 to
       0.13 in the clean-clone run. The DC deck runs from two starts and takes the point nearest VICM, because it
       can also land on an unstable equilibrium of the CM loop (see the design notes).
   * - V7
     - In power-down S2 is open and nothing drove the auxiliary gates XIA and XIB. At
       typical they sat at 0.28 V and the sampler drew 544 uA; the pd row ran only at fast.
     - serious
     - The auxiliary replica node is pulled to VDD in power-down and the idle switches
       (closed while PRE is high, as it is in power-down) carry it to XIA and XIB. The VICM
       replica's foot opens in power-down, since it drew 5 uA from the VCM pin.
     - ``pd`` starts every analog gate node at VSS and at VDD and counts the VCM pin; the
       row ``pd_current_all`` holds it to 200 nA at typical, slow and cold: 79 nA typical, 104 nA slow, 43 nA cold. At fast the off devices leak 1.25 uA, so the stretch row stays missed.

Review of the changed plan
--------------------------

The changes since the plan's review (the early hold phase, the latch breaker and the
follower cascode bias, the preset that idles both second stages and counts four edges, the
transmission-gate counter, S3 as a transmission gate and the new compensation) were given to
one fresh reviewer with only the specification and the changed plan. The reviewer worked
the cases by hand and ran nothing. Its findings, with what the runs show:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - W1
     - On a supply ramp the preset is timed from the power-on reset, not from the bias, so
       at cold it may release while VBCM is still moving.
     - serious
     - None yet. A bias-good condition on the release is the candidate.
     - ``startup`` at cold settles in 0.95 to 1.05 us from all three start states, inside
       2 us, so the case does not show in the bench. Open as a design question.
   * - W2
     - S3 at 1.07 kohm at ss 0 C puts a pole near 75 MHz in the sampling loop and could
       cost 8 to 12 degrees.
     - serious
     - None needed so far.
     - ``stability`` at cold: ``pm_sample`` 70.6 degrees with S3 and C in the loop.
   * - W3
     - Every bench now starts inside the four-edge preset, so a slow settling after release
       would leak into the THD record and the function and power windows.
     - serious
     - The function bench judges from the fourth rising edge and runs 20.7 periods; THD
       keeps its 8 warm-up periods.
     - ``thd`` at slow gives -67.5 dBc from that start; the other corners are in the
       results table.
   * - W4
     - The PMOS-follower cascode bias leaves the input pair 60 to 110 mV of VDS at ss 0 C
       at the low end of the hold common mode.
     - serious
     - None yet.
     - ``stack`` prints the pair's margin: 5 to 22 mV above VDSAT at the window edges, and
       ``stack_margin`` stays pending.
   * - W5
     - The 1.2 pF main Miller capacitor slows the hold loop to about 35 MHz and 50 V/us.
     - minor
     - None.
     - ``stability``: hold-loop crossing 45 to 65 MHz over the corners; ``function`` and
       ``thd`` meet their rows at every corner run.
   * - W6
     - If PD falls while CLK is high the first counted edge follows within a nanosecond, so
       the preset can be one period short.
     - minor
     - None. PD forces the hold phase, so the counter sees the first rising CLK edge after
       PD falls, not PD itself.
     - ``clockgen`` prints ``preset_release_ns`` (333 to 336 ns from a PD release in the
       sample phase). The PD-in-hold case is not run.
   * - W7
     - A readout started within about 0.2 us of PD falling parks the switches while the
       preset still holds, and reads the preset state.
     - minor
     - In the readout bench TEST rises after the preset. The sequencer itself does not wait
       for the preset, which is noted for its own bench.
     - ``readout``: PARK rises at about 650 ns, three sample phases after the release.
   * - W8
     - Under the preset's hold S5 and S2 tie both replicas and both first-stage outputs
       together, so replica mismatch and the free first-stage CM current still move the
       outputs.
     - minor
     - None yet.
     - ``wake`` prints every park level as PD falls (within 0.3 mV) and settles in 0.55 us;
       the offset and readout samples show no CM fault.

Review of the landed design
---------------------------

With every row of the specification met at every corner on the extracted core, the waveforms
of a clean-clone run were read, and one fresh reviewer read the whole design and ran two
noise analyses. The findings that concern the held output, the noise and the clock bench
are below, each with what the runs show now. X4 to X6 (THD margin at the ss corners, the
stack margin and the datasheet's labels) are entered as found and are not worked on yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - X1
     - The output left its end-of-period value in every sample phase, by up to 1.88 mV at
       typical, 2.49 slow, 4.43 cold and 3.60 fast (single runs of the function bench), for
       10 to 30 ns. A converter reading the output early in the period would see it.
     - serious
     - Two causes, each traced in a hand run (design notes, "Output kick as the hold phase
       ends" and "Coupling onto the floating main stage"). As PHH fell, the channel charge
       of the S4 transmission gate, which grows with the signal in both devices, landed on
       the output: S4 is now a bootstrapped 4 um NMOS whose bootstrap follows the plate
       side. As phi_se rose, the auxiliary stage's input, Miller node and output coupled up
       to 20 fF in the drawn core onto the main stage's floating battery plates and NMOS
       gates: the core's routing now keeps the two groups apart, and ``make rules`` fails
       above 0.3 fF for a pair or 0.5 fF for a half.
     - ``function`` prints ``sample_phase_excursion_mv``, the largest distance of the
       output from its end-of-period value between the fall of PHH and the period end, and
       the row ``sample_phase_excursion`` holds it to 0.39 mV (half an LSB): 0.194 typical,
       0.184 slow, 0.168 cold and 0.281 fast in single runs of the merged design. The
       datasheet plots the output through two periods at cold.
   * - X2
     - The noise estimate left out the main stage's own noise after S5 opens, which goes
       onto the loads until the held value is read. With it the total is well over the
       225 uV rms quantization noise of a 0.78 mV LSB.
     - serious
     - The noise bench counts three terms (sampled, hold, and the free main stage weighted
       for a read 50 ns after S5 opens). Three attempts at the core (wider battery
       switches with a smaller nulling resistor, a 1.5 times first stage and Miller
       capacitors, 1.5 times sampling capacitors) reached 235 to 267 uV on the schematic
       and each broke another figure (design notes, "Noise of the free main stage").
     - ``noise`` prints each term and ``total_uv``, and the row ``noise_total`` holds it to
       225 uV: 295, 328, 321 and 313 uV (typ, slow, cold, fast). Open, on the pending list;
       it needs a new noise budget.
   * - X3
     - A test-mode read freezes one sample of the sampling loop's noise on the auxiliary
       stage, about 160 uV rms, which the noiseless readout bench could not see, so on
       silicon a third of single reads would miss.
     - serious
     - The test procedure averages 25 reads, each started by its own rising TEST, and the
       readout bench judges the error plus 3 sigma over the square root of 25, with sigma
       from a .noise run of the sampling configuration (``benches/readout_noise.sp``).
     - ``readout`` prints ``sigma_uv``, ``reads`` and the judged ``error_ratio``: 0.16 to
       0.55 over 30 samples at typical in the clean-clone run, and up to 0.92 (slow), 0.82
       (cold) and 0.90 (fast) over 30 samples each in ``make mismatch``. With 16 reads one
       sample at fast had failed in hand runs of the earlier design.
   * - X4
     - THD at the ss corners has about 5 dB to spare against 14.5 dB at typical, and the
       op-amp inputs carry 15 mV of signal at the sampling instant at slow.
     - serious
     - Not worked on yet.
     - ``thd`` at every corner: -65.6 dBc at slow and -64.5 at cold in single runs with the
       bootstrapped S4.
   * - X5
     - ``stack_margin`` is negative at slow and fast, and two levers of the design notes'
       analysis were never tried.
     - serious
     - Not worked on yet.
     - ``stack``; on the pending list.
   * - X6
     - The datasheet labelled every row of the sampler's configuration "extracted",
       including the logic, model and schematic-only rows.
     - minor
     - Not worked on yet.
     - ``make datasheet``.
   * - X7
     - The clock generator bench loaded its lines with the switch widths of an earlier
       design (PHSE 100 fF against about 240 fF).
     - minor
     - The bench instantiates the switch array and the CMFB, and copies the core's preset
       devices in through ``benches/clockgen_core_load.inc``, typed out by
       ``tools/make_core_preset_load.py``.
     - ``clockgen`` at every corner: least ``clock_gap`` 1.22 ns, ``phse_lead`` 0.71 ns and
       ``phhe_lead`` 0.76 ns, all at fast (1.27, 0.73 and 0.77 ns at ff, 1.26 V, 0 C).
   * - X8
     - ``make typ``, the first command of the README, ended in a make error on a fresh
       clone whenever a stretch row or a pending row missed, as it always does.
     - minor
     - ``make typ`` closes with one line from ``tools/run_summary.py`` that counts the
       misses and names the pending and stretch ones, and fails only for a miss that the
       pending list does not hold or a row that was not measured.
     - ``tests/test_run_summary.py``, and ``make typ`` on this design.

Review of the changed plan after the landed-design review
---------------------------------------------------------

The plan with the bootstrapped S4, the coupling rule for the core, the sample-phase and
noise rows, the averaged readout and the clock bench on its real loads was given to one
fresh reviewer with only the specification and the changed plan. The reviewer worked the
cases by hand and ran nothing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - Y1
     - Lower bounds by hand for the three noise terms give at least 239 uV at fast, with
       the frozen sampling-loop noise (195 uV) as the first term, so the 225 uV row cannot
       be met with this budget.
     - serious
     - None in this design. The lever named is a larger auxiliary Miller capacitor or a
       narrower sampling loop as phi_se falls, with a new budget.
     - ``noise`` (295 to 328 uV); ``noise_total`` on the pending list, as X2.
   * - Y2
     - The function bench has no mismatch, so the swings as phi_p and phi_se start are
       common mode. With an input offset the first stage amplifies it open loop during
       phi_p, and the halves swing apart, so the coupling that remains could still move the
       output by 0.26 to 0.5 mV.
     - minor
     - The coupling per half is 0.18 and 0.28 fF after the layout change, under the 0.5 fF
       that the estimate assumed.
     - ``function`` at cold over four mismatch samples (``signoff sim ... function --corner
       cold --samples 4``): 0.168 to 0.208 mV against 0.39. The same run shows the held output
       common mode 16.5 mV off VCM in one sample, which is on the pending list.
   * - Y3
     - An AC operating point leaves a bootstrapped gate at VDD instead of the plate plus
       0.85 VDD, so the stability bench would see S4 four times too resistive or off.
     - minor
     - The stability and noise benches hold S4's gate VDD above the plate side with a 100 H
       choke in hold, as they do for S1; the core bench uses a source of VDD from plate to
       gate. This is a little stronger than the real 0.85 VDD boost.
     - ``stability`` at every corner: ``pm_hold`` 59.0 to 71.0 degrees.
   * - Y4
     - With the count at 0 the test mode parks the switches for 25.8 us, over which leakage
       on the floating auxiliary inputs and S4's gate eats into the readout margin at fast.
     - note
     - None yet.
     - Not run. The readout bench parks for four periods.
   * - Y5
     - The plan's rule of at most VDD across any two terminals of the bootstrap is broken as
       written: the gates of S1 and S4 reach about 1.95 V against the bulk at fast, while
       the oxide itself sees at most about 1.1 V.
     - note
     - The recharge PMOS of each bootstrap has its well on the top plate. The wording of
       the rule is left to the plan.
     - ``oxide`` at fast; the VGB figures stay on the pending list (``oxide-vgb``).
   * - Y6
     - Simulating 25 reads a sample would cost about 10 CPU minutes a sample.
     - note
     - Transients are noiseless, so the bench simulates one read and adds 3 sigma over the
       square root of N from .noise.
     - ``readout``: about 1.2 CPU seconds of .noise a sample on top of the read.

