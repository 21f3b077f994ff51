Results at the crossings
========================

Typed out by ``tools/results_table.py`` from one run of ``make crossings``, with the drawn op-amp core
extracted and the other cells on their schematics, as the configuration names them.
Where a row has several figures at a corner (sweeps, samples) the range is given.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - cold
     - tt_wcs
     - tt_bcs
     - Status
   * - function_typ
     - at most 5 mV
     - 0.3306
     - 0.1549
     - 0.2022
     - met on the schematic
   * - function
     - at most 5 mV
     - 0.3306
     - 0.1549
     - 0.2022
     - met on the schematic
   * - hold_fraction
     - at least 0.5 and at most 1
     - 0.5676
     - 0.6477
     - 0.7097
     - met on the schematic
   * - pm_sample
     - at least 50 deg
     - 62.57
     - 78.62
     - 73.24
     - met on the schematic
   * - pm_hold
     - at least 50 deg
     - 52.18
     - 73.13
     - 62.92
     - met on the schematic
   * - pm_cm
     - at least 50 deg
     - 65.68 to 77.52
     - 70.45 to 80.87
     - 64.45 to 71.96
     - met on the schematic
   * - pd_current
     - at most 200 nA
     - 50.52
     - 93.81
     - 93.8
     - met on the schematic (stretch)
   * - clock_gap
     - at least 1 ns
     - 1.993 to 2.197
     - 1.559 to 1.687
     - 1.354 to 1.48
     - met on the schematic
   * - phse_lead
     - at least 0.5 ns
     - 1.017
     - 0.7419
     - 0.6753
     - met on the schematic
   * - phhe_lead
     - at least 0.5 ns
     - 1.151
     - 0.8382
     - 0.7714
     - met on the schematic
   * - stack_margin
     - at least 50 mV
     - 21.61
     - 20.32
     - 21.1
     - missed
   * - pd_current_all
     - at most 200 nA
     - 50.52
     - 93.81
     - 93.8
     - met on the schematic

ff at 1.14 V and 85 C
=====================

Typed out by ``tools/results_table.py`` from one run of ``make crossings``, with the drawn op-amp core
extracted and the other cells on their schematics, as the configuration names them.
Where a row has several figures at a corner (sweeps, samples) the range is given.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - fast
     - Status
   * - function_typ
     - at most 5 mV
     - 0.2689
     - met on the schematic
   * - function
     - at most 5 mV
     - 0.2689
     - met on the schematic
   * - hold_fraction
     - at least 0.5 and at most 1
     - 0.6957
     - met on the schematic
   * - pm_sample
     - at least 50 deg
     - 73.44
     - met on the schematic
   * - pm_hold
     - at least 50 deg
     - 65.73
     - met on the schematic
   * - pm_cm
     - at least 50 deg
     - 66 to 71.98
     - met on the schematic
   * - pd_current
     - at most 200 nA
     - 1366
     - missed on the schematic (stretch)
   * - clock_gap
     - at least 1 ns
     - 1.337 to 1.446
     - met on the schematic
   * - phse_lead
     - at least 0.5 ns
     - 0.641
     - met on the schematic
   * - phhe_lead
     - at least 0.5 ns
     - 0.7336
     - met on the schematic
   * - stack_margin
     - at least 50 mV
     - -1.625
     - missed
   * - pd_current_all
     - at most 200 nA
     - 1366
     - missed on the schematic

ff at 1.26 V and 0 C
====================

Typed out by ``tools/results_table.py`` from one run of ``make crossings``, with the drawn op-amp core
extracted and the other cells on their schematics, as the configuration names them.
Where a row has several figures at a corner (sweeps, samples) the range is given.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - fast
     - Status
   * - function_typ
     - at most 5 mV
     - 0.2848
     - met on the schematic
   * - function
     - at most 5 mV
     - 0.2848
     - met on the schematic
   * - hold_fraction
     - at least 0.5 and at most 1
     - 0.774
     - met on the schematic
   * - pm_sample
     - at least 50 deg
     - 76.42
     - met on the schematic
   * - pm_hold
     - at least 50 deg
     - 67.02
     - met on the schematic
   * - pm_cm
     - at least 50 deg
     - 64.98 to 73.73
     - met on the schematic
   * - pd_current
     - at most 200 nA
     - 143.9
     - met on the schematic (stretch)
   * - clock_gap
     - at least 1 ns
     - 1.022 to 1.113
     - met on the schematic
   * - phse_lead
     - at least 0.5 ns
     - 0.4825
     - missed on the schematic
   * - phhe_lead
     - at least 0.5 ns
     - 0.5536
     - met on the schematic
   * - stack_margin
     - at least 50 mV
     - -23.02
     - missed
   * - pd_current_all
     - at most 200 nA
     - 143.9
     - met on the schematic
