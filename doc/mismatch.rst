Mismatch at the corners
=======================

Typed out by ``tools/results_table.py`` from one run of ``make mismatch``, with the drawn op-amp core
extracted and the other cells on their schematics, as the configuration names them.
Where a row has several figures at a corner (sweeps, samples) the range is given.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow
     - cold
     - fast
     - Status
   * - offset
     - at least -3 and at most 3 mV
     - -0.1779 to 0.4259
     - -0.1014 to 0.2967
     - -0.62 to 0.713
     - met on the schematic
   * - readout
     - at most 1
     - 0.005404 to 0.3838
     - 0.0004342 to 0.3265
     - 0.009963 to 0.44
     - met on the schematic
