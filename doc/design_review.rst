Design review
=============

The plan was reviewed a second time by reading it against the specification. The
cases below held for the plan; each has the run or test that covers it.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A single trim code was only checked at the corner's own temperature, so a
       sensor with the budgeted curvature could miss the limit at the other end of
       0 to 70 C with every row green.
     - major
     - The trim can return one code per temperature band; the ``band`` bench trims
       for 0 to 70 C, holds the code and runs the tone at both edges. The sensor's
       nonlinearity is 0.01%, far below the budgeted 0.3%, so one band serves
       (0.52% worst, at ff_hot).
     - ``band`` row (at most 1.5%), ``tests/test_trim.py`` band cases
   * - Rows that the specification binds on extracted layout (st_min, nonlin,
       noise) pass on the schematic in the models configuration.
     - major
     - The analog configuration of drawn blocks 1, 2 and 4 is not built yet; the
       rows are listed as met on the schematic only, and the missing configuration
       stands in ``signoff/pending``.
     - ``signoff/pending`` (extracted-rows)
   * - With SEL = 0 the buffer reads SENSE against VSS, so a tile-ground drop that
       changes between the two tester temperatures enters the trim.
     - major
     - The trim reads V(OUT) - V(SENS_REF) through the Kelvin line; the trim bench
       raises the tile ground by 1 mV at 70 C only.
     - ``trim`` and ``band`` benches, ``tests/test_trim.py`` ground-offset case
