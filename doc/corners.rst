Results at the corners
======================

Typed out by ``tools/results_table.py`` from one run of ``make test``, with the drawn op-amp core
extracted and the other cells on their schematics, as the configuration names them.
Where a row has several figures at a corner (sweeps, samples) the range is given.
The offset row gives its statistic over the samples instead: mean - 3 sigma to mean + 3 sigma.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - cold
     - fast
     - Status
   * - function_typ
     - at most 5 mV
     - 0.2129
     - 
     - 
     - 
     - met on the schematic
   * - function
     - at most 5 mV
     - 0.2129
     - 0.5362
     - 0.6312
     - 0.2977
     - met on the schematic
   * - hold_fraction
     - at least 0.5 and at most 1
     - 0.7218
     - 0.652
     - 0.6575
     - 0.7347
     - met on the schematic
   * - thd
     - at most -60 dBc
     - -75.64
     - -64.93
     - -63.36
     - -78.13
     - met on the schematic
   * - offset
     - at least -3 and at most 3 mV
     - -0.4049 to 0.1554
     - 
     - 
     - 
     - met on the schematic
   * - held_error
     - at most 5 mV
     - 0.208 to 0.2336
     - 0.358 to 0.3703
     - 0.4085 to 0.4215
     - 0.2772 to 0.3215
     - met on the schematic
   * - wakeup
     - at most 1.5 us
     - 0.55
     - 0.55
     - 0.45
     - 0.55
     - met on the schematic
   * - startup
     - at most 2 us
     - 0.3501 to 0.8507
     - 0.3501 to 0.9506
     - 0.5501 to 0.8502
     - 0.3501 to 0.7504
     - met on the schematic
   * - pm_sample
     - at least 50 deg
     - 82.72
     - 80.2
     - 68.17
     - 77.42
     - met on the schematic
   * - pm_hold
     - at least 50 deg
     - 72.41
     - 72.32
     - 60.28
     - 68.84
     - met on the schematic
   * - pm_cm
     - at least 50 deg
     - 69.33 to 77.48
     - 71.59 to 78.68
     - 66.67 to 76.29
     - 68.16 to 73.97
     - met on the schematic
   * - power
     - at most 0.6 mW
     - 0.5117
     - 
     - 
     - 
     - met on the schematic
   * - readout
     - at most 1
     - 0.1625 to 0.554
     - 
     - 
     - 
     - met on the schematic
   * - pd_current
     - at most 200 nA
     - 
     - 
     - 
     - 1463
     - missed on the schematic (stretch)
   * - thd_20msps
     - at most -60 dBc
     - -43.62
     - 
     - 
     - 
     - missed on the schematic (stretch)
   * - model_thd
     - at most 3 dB
     - 0.1244
     - 
     - 
     - 
     - met on the schematic
   * - logic_bench
     - at most 0
     - 0
     - 
     - 
     - 
     - met
   * - logic_reset
     - at most 0
     - 0
     - 
     - 
     - 
     - met
   * - flow_violations
     - at most 0
     - 0
     - 
     - 
     - 
     - met
   * - flow_setup
     - at least 0 ns
     - 23.22
     - 
     - 
     - 
     - met
   * - flow_hold
     - at least 0 ns
     - 0.206
     - 
     - 
     - 
     - met
   * - sample_phase_excursion
     - at most 0.39 mV
     - 0.1945
     - 0.1839
     - 0.1676
     - 0.2805
     - met on the schematic
   * - clock_gap
     - at least 1 ns
     - 1.667 to 1.74
     - 2.169 to 2.296
     - 2.334 to 2.4
     - 1.22 to 1.309
     - met on the schematic
   * - phse_lead
     - at least 0.5 ns
     - 0.9405
     - 1.227
     - 1.306
     - 0.7134
     - met on the schematic
   * - phhe_lead
     - at least 0.5 ns
     - 0.9788
     - 1.251
     - 1.3
     - 0.7632
     - met on the schematic
   * - stack_margin
     - at least 50 mV
     - 20.72
     - -24.09
     - 21.6
     - -16.71
     - missed
   * - overload_recovery
     - at least 1 and at most 2
     - 1
     - 1
     - 2
     - 1
     - met on the schematic
   * - s1_ron_variation
     - at most 15 ohm
     - 7.821
     - 10.53
     - 11.35
     - 5.26
     - met on the schematic
   * - noise_total
     - at most 225 uV
     - 294.6
     - 328.3
     - 320.9
     - 313.2
     - missed on the schematic
   * - pd_current_all
     - at most 200 nA
     - 68.22
     - 114.6
     - 34.35
     - 
     - met on the schematic
