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
     - 0.5094
     - 0.1953
     - 0.2813
     - met on the schematic
   * - function
     - at most 5 mV
     - 0.5094
     - 0.1953
     - 0.2813
     - met on the schematic
   * - hold_fraction
     - at least 0.5 and at most 1
     - 0.558
     - 0.64
     - 0.7065
     - met on the schematic
   * - pm_sample
     - at least 50 deg
     - 66.55
     - 83.09
     - 77.09
     - met on the schematic
   * - pm_hold
     - at least 50 deg
     - 54.47
     - 75.26
     - 64.36
     - met on the schematic
   * - pm_cm
     - at least 50 deg
     - 66.12 to 74.79
     - 71.72 to 80.69
     - 65.59 to 71.08
     - met on the schematic
   * - pd_current
     - at most 200 nA
     - 29.76
     - 65.14
     - 65.13
     - met on the schematic (stretch)
   * - clock_gap
     - at least 1 ns
     - 2.248 to 2.73
     - 1.834 to 2.196
     - 1.377 to 1.776
     - met on the schematic
   * - phse_lead
     - at least 0.5 ns
     - 1.401
     - 1.12
     - 0.8937
     - met on the schematic
   * - phhe_lead
     - at least 0.5 ns
     - 1.5
     - 1.238
     - 0.9897
     - met on the schematic
   * - stack_margin
     - at least 50 mV
     - 21.6
     - 20.31
     - 21.09
     - missed
   * - pd_current_all
     - at most 200 nA
     - 29.76
     - 65.14
     - 65.13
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
     - 0.3226
     - met on the schematic
   * - function
     - at most 5 mV
     - 0.3226
     - met on the schematic
   * - hold_fraction
     - at least 0.5 and at most 1
     - 0.6961
     - met on the schematic
   * - pm_sample
     - at least 50 deg
     - 75.64
     - met on the schematic
   * - pm_hold
     - at least 50 deg
     - 66.61
     - met on the schematic
   * - pm_cm
     - at least 50 deg
     - 67.24 to 71.81
     - met on the schematic
   * - pd_current
     - at most 200 nA
     - 1375
     - missed on the schematic (stretch)
   * - clock_gap
     - at least 1 ns
     - 1.238 to 1.644
     - met on the schematic
   * - phse_lead
     - at least 0.5 ns
     - 0.8157
     - met on the schematic
   * - phhe_lead
     - at least 0.5 ns
     - 0.9222
     - met on the schematic
   * - stack_margin
     - at least 50 mV
     - -1.458
     - missed
   * - pd_current_all
     - at most 200 nA
     - 1375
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
     - 0.223
     - met on the schematic
   * - function
     - at most 5 mV
     - 0.223
     - met on the schematic
   * - hold_fraction
     - at least 0.5 and at most 1
     - 0.7745
     - met on the schematic
   * - pm_sample
     - at least 50 deg
     - 79.64
     - met on the schematic
   * - pm_hold
     - at least 50 deg
     - 68.27
     - met on the schematic
   * - pm_cm
     - at least 50 deg
     - 66.44 to 73.71
     - met on the schematic
   * - pd_current
     - at most 200 nA
     - 91.88
     - met on the schematic (stretch)
   * - clock_gap
     - at least 1 ns
     - 1.219 to 1.493
     - met on the schematic
   * - phse_lead
     - at least 0.5 ns
     - 0.7694
     - met on the schematic
   * - phhe_lead
     - at least 0.5 ns
     - 0.8573
     - met on the schematic
   * - stack_margin
     - at least 50 mV
     - -23.02
     - missed
   * - pd_current_all
     - at most 200 nA
     - 91.88
     - met on the schematic
