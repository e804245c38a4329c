Results
=======

All figures below come from one run: ``.ci/run`` on a clean clone of commit ``29d2bd0``, on 2026-12-20, with
``CUVOL_JOBS=2`` on two cores. signoff's figures are read from ``build/signoff/cuvol/report.json`` of that run.

Settled tables against ngspice
------------------------------

signoff's ``arcs`` check simulates each table again at one grid point and one point between grid points. All 24
delay and slew items passed against the bound of 5% or 2 ps.

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst error on the grid
     - Worst error between points
   * - INVx2_ASAP7_75t_R
     - −0.68% (rise slew, 5 ps, 2.88 fF)
     - −3.08% (rise slew, 240 ps, 8.64 fF)
   * - NAND2xp33_ASAP7_75t_R
     - −0.91% (A fall slew, 160 ps, 5.76 fF)
     - −2.53% (A rise delay, 240 ps, 2.16 fF)

No point was added to the kit's grids.

Against the kit's tables
------------------------

signoff's ``reference`` check gives a median error of 2.71% over 588 delay and slew entries of both cells, against
the specification's 25% for plain netlists. NAND2xp33_ASAP7_75t_R lies furthest, at 2.77%.

Pin capacitance
---------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Rise (fF)
     - Fall (fF)
     - signoff's ngspice (fF)
   * - INVx2_ASAP7_75t_R
     - A
     - 1.1738
     - 1.1737
     - 1.172 to 1.173
   * - NAND2xp33_ASAP7_75t_R
     - A
     - 0.3324
     - 0.3230
     - 0.263 to 0.3317
   * - NAND2xp33_ASAP7_75t_R
     - B
     - 0.3542
     - 0.3543
     - 0.2009 to 0.354

signoff's range spans the states of the other input. A unit test integrates the pin current of INVx2_ASAP7_75t_R in
the ngspice program over the same full rise and fall, and must agree within 2%.

Own checks
----------

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Bound
   * - Worst crossing shift at 0.1 ps against 1 ps, INVx2_ASAP7_75t_R A
     - 0.026 ps
     - 0.05 ps
   * - Worst crossing shift at 0.1 ps against 1 ps, NAND2xp33_ASAP7_75t_R A and B
     - 0.027 ps
     - 0.05 ps
   * - Time a run of two workers on two cores, against one alone (0.459 s a run)
     - 1.23 and 1.19 times
     - 1.5 times

The worker figure varies from run to run: the same check on commit ``f753cca`` gave 0.83 and 0.96 times, against
0.495 s a run alone.

Run time
--------

.. list-table::
   :header-rows: 1

   * - Stage
     - Seconds
   * - Package install
     - 5
   * - Build from clean
     - 157
   * - Characterisation (147 table points, 217 runs, 32 core-seconds)
     - 17
   * - Unit tests
     - 8
   * - ``cuvol check workers`` and ``cuvol check steps``
     - 8
   * - ``signoff run``
     - 3
   * - Whole of ``.ci/run``
     - 198
