Results at the corners
======================

Typed out by ``tools/results_table.py`` from one run of ``make test``, with the drawn op-amp core
extracted and the other cells on their schematics, as the configuration names them.
Where a row has several figures at a corner (sweeps, samples) the range is given.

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
     - 0.2318
     - 
     - 
     - 
     - met on the schematic
   * - function
     - at most 5 mV
     - 0.2318
     - 0.3903
     - 0.5094
     - 0.2875
     - met on the schematic
   * - hold_fraction
     - at least 0.5 and at most 1
     - 0.6966
     - 0.5921
     - 0.558
     - 0.7036
     - met on the schematic
   * - thd
     - at most -60 dBc
     - -74.5
     - -65.58
     - -64.71
     - -77.98
     - met on the schematic
   * - offset
     - at least -3 and at most 3 mV
     - -0.2519 to 0.4011
     - 
     - 
     - 
     - met on the schematic
   * - held_error
     - at most 5 mV
     - 0.1543 to 0.2859
     - 0.3836 to 0.4669
     - 0.3971 to 0.46
     - 0.2033 to 0.3309
     - met on the schematic
   * - wakeup
     - at most 1.5 us
     - 0.55
     - 0.55
     - 0.55
     - 0.55
     - met on the schematic
   * - startup
     - at most 2 us
     - 0.3501 to 0.8507
     - 0.2501 to 0.9507
     - 0.5501 to 0.9509
     - 0.3501 to 0.7505
     - met on the schematic
   * - pm_sample
     - at least 50 deg
     - 81.28
     - 78.81
     - 66.55
     - 75.95
     - met on the schematic
   * - pm_hold
     - at least 50 deg
     - 69.95
     - 69.15
     - 54.47
     - 67.57
     - met on the schematic
   * - pm_cm
     - at least 50 deg
     - 68.85 to 76.06
     - 71.14 to 77.49
     - 66.12 to 74.79
     - 67.76 to 72.52
     - met on the schematic
   * - power
     - at most 0.6 mW
     - 0.5123
     - 
     - 
     - 
     - met on the schematic
   * - readout
     - at most 1
     - 0.002567 to 0.1261
     - 
     - 
     - 
     - met on the schematic
   * - pd_current
     - at most 200 nA
     - 
     - 
     - 
     - 1456
     - missed on the schematic (stretch)
   * - thd_20msps
     - at most -60 dBc
     - -40.9
     - 
     - 
     - 
     - missed on the schematic (stretch)
   * - model_thd
     - at most 3 dB
     - 1.011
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
   * - clock_gap
     - at least 1 ns
     - 1.597 to 1.978
     - 2.084 to 2.633
     - 2.248 to 2.73
     - 1.169 to 1.492
     - met on the schematic
   * - phse_lead
     - at least 0.5 ns
     - 1.001
     - 1.321
     - 1.401
     - 0.7522
     - met on the schematic
   * - phhe_lead
     - at least 0.5 ns
     - 1.11
     - 1.437
     - 1.5
     - 0.8452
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
     - 7.836
     - 10.54
     - 11.37
     - 5.261
     - met on the schematic
   * - pd_current_all
     - at most 200 nA
     - 65.13
     - 111.9
     - 29.76
     - 
     - met on the schematic
