Mismatch at the corners
=======================

Typed out by ``tools/results_table.py`` from one run of ``make mismatch``, with the drawn op-amp core
extracted and the other cells on their schematics, as the configuration names them.
Where a row has several figures at a corner (sweeps, samples) the range is given.
The offset row gives its statistic over the samples instead: mean - 3 sigma to mean + 3 sigma.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow
     - cold
     - fast
     - Status
   * - readout
     - at most 1
     - 0.2213 to 0.9193
     - 0.2071 to 0.8214
     - 0.229 to 0.8985
     - met on the schematic
   * - offset
     - at least -3 and at most 3 mV
     - 
     - 
     - 
     - not measured
