Results
=======

Each section names the run that made its figures. The settled tables, their checks and the run time come from
``.ci/run`` on a clean clone of commit ``29d2bd0``, on 2026-12-20, with ``CUVOL_JOBS=2`` on two cores. signoff's
figures are read from ``build/signoff/cuvol/report.json`` of that run. The device tables come from commit
``fa40f55``. The delay-function points, the case grid check and the run time come from ``.ci/run`` on a clean clone
of commit ``83d731b``, on 2026-12-20, with ``CUVOL_JOBS=2`` on two cores, and are read from
``build/reports/delayfn_points.md`` and ``build/delayfn/points/tt/CELL.json`` of that run. The involution fits of
all three families, the off-grid conditions, the second simulations of the delay functions and the planted faults of
the delay-function writer come from ``.ci/run`` on a clean clone of commit ``f8c52f5``, on 2026-12-20, with
``CUVOL_JOBS=2`` on two cores, and are read from ``build/reports/delayfn.md``, the output of ``cuvol check delayfn``
and of the unit tests, and the fault logs under ``build/signoff/cuvol/faults/`` of that run. The circuits at
transistor level come from ``.ci/run`` on a clean clone of commit ``c8afd4a``, on 2026-12-20, with
``CUVOL_JOBS=2`` on two cores, read from ``build/reports/circuits.md`` of that run. The runs sized to their pulses
and their benchmark come from ``.ci/run`` on a clean clone of commit ``e418b48``, on 2026-12-20, with
``CUVOL_JOBS=2`` on two cores, read from ``build/reports/delayfn_points.md``, ``build/reports/bench_delayfn.md``
and the points files of that run, and compared with the points and delay-function files of the ``.ci/run`` of
commit ``4f02371``. The section on the testbench in a circuit's context names its own runs.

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

Device tables
-------------

The figures below come from ``cuvol devices`` and ``cuvol check devices`` with ``--config config/release.toml``,
run on 2026-12-20 in the build folder of ``.ci/run`` on a clean clone of commit ``fa40f55``. The CI run of the same
commit judged ``nmos_rvt`` and ``pmos_rvt`` and gave the same figures for them. Each figure is the worst error of the
table against a direct ngspice operating point or AC run. The grid is the one in the reference manual: 71 points of
\|Vgs\| and 191 of \|Vds\| for the drain current, and the same 71 points of \|Vgs\| at \|Vds\| = 0 and VDD for Cgg.

.. list-table::
   :header-rows: 1

   * - Device
     - Id, 190 points (bound 2%)
     - Id at Vds = 0, 10 points (bound 1 pA)
     - Id with 2 to 4 fins, 10 points (bound 2%)
     - Cgg, 20 points (bound 2%)
   * - ``nmos_rvt``
     - 0.92%
     - 0.00003 pA
     - 0.20%
     - 0.038%
   * - ``pmos_rvt``
     - 0.68%
     - 0.0003 pA
     - 0.17%
     - 0.090%
   * - ``nmos_lvt``
     - 0.67%
     - 0.00002 pA
     - 0.17%
     - 0.059%
   * - ``pmos_lvt``
     - 0.66%
     - 0.0003 pA
     - 0.12%
     - 0.029%
   * - ``nmos_slvt``
     - 0.56%
     - 0.00002 pA
     - 0.093%
     - 0.082%
   * - ``pmos_slvt``
     - 0.45%
     - 0.0003 pA
     - 0.14%
     - 0.11%

The worst drain-current error of every device lies in the first Vds interval (below 0.5 mV), between 0.09 and
0.19 V of \|Vgs\|, where the subthreshold current bends fastest. The gate leakage at Vds = 0 is itself below 1 pA
everywhere in the written tables (at most 0.51 pA, ``nmos_slvt`` at Vgs = VDD), so the 1 pA bound of that row would be
met by a table of zeros. The note of each row gives the relative
error too, at most 0.23% (``pmos_rvt``). Currents scale with the fin count within 0.2%, and that error includes the
interpolation.

Two properties of the kit's model shaped the testbench. The test
``DeviceTestbench.DrainAtZeroVoltsResolvesTheOffCurrent`` shows the first: with the source at ground and the drain at
0.5255 V, every off current of ``nmos_rvt`` between 0 and 20 mV of Vgs came out as a whole number of 2\ :sup:`-43` A
(0.114 pA, 1% of the 11.5 pA at Vgs = 0), while the testbench's drain at 0 V gave a smooth exponential rise that agrees
within two such steps. The second showed when the test ``DeviceSpice.SweptCurrentAgreesWithDirectOperatingPoints``
was first run with ngspice's default ``reltol`` of 1e-3: the swept currents at Vgs = 0.5 V lay 4e-5 to 1e-4 from
direct operating points, against the test's bound of 1e-6, because the model's inner nodes converge only to
``reltol`` and a sweep starts each point from the one before. The deck sets ``reltol=1e-6``, and the test passes.

The unit tests of the same CI run compare the tables with second simulations in the ngspice program, for
``nmos_rvt`` and ``pmos_rvt``. At Vgs = 0.5 V and Vds = 0.3 V the table's current agrees within 0.1% with the
value that the test parses from the raw file of a DC sweep in the conventional arrangement. At Vgs = 0.4 V and Vds = 0.7 V the table's Cgg
agrees within 3% with the charge that a 10 mV gate step draws in a transient, divided by the step.

Delay-function points
---------------------

``cuvol delayfn`` measured INVx2_ASAP7_75t_R (pin A) and NOR2xp33_ASAP7_75t_R (pins A and B) on 3 × 3 grids:
27 conditions, 322 runs and 701 core-seconds, 374 s on two cores. Each condition took 11 to 14 runs and 10
to 47 core-seconds.

Delay-equivalent pin loads, with an INVx2_R driver whose input is a 10 ps ramp:

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Rising input (fF)
     - Falling input (fF)
     - Full-swing charge (fF)
   * - INVx2_ASAP7_75t_R
     - A
     - 0.808
     - 0.819
     - 1.174
   * - NOR2xp33_ASAP7_75t_R
     - A
     - 0.273
     - 0.232
     - 0.327 and 0.335
   * - NOR2xp33_ASAP7_75t_R
     - B
     - 0.239
     - 0.219
     - 0.356
   * - NAND2xp33_ASAP7_75t_R
     - A
     - 0.230
     - 0.274
     - 0.325
   * - NAND2xp33_ASAP7_75t_R
     - B
     - 0.218
     - 0.241
     - 0.354

The heaviest and the lightest condition of each arc, in ps (slew in ps, load in fF):

.. list-table::
   :header-rows: 1

   * - Arc
     - Slew, load
     - δ∞↑
     - δ∞↓
     - δ_min↑, δ_min↓
     - T_edge↑, T_edge↓
     - Training and held-out points a direction
   * - INVx2_R A
     - 25, 3.3
     - 16.160
     - 16.170
     - 1.025, 0.856
     - −1.020, −0.592
     - 12 to 13
   * - INVx2_R A
     - 3, 0.2
     - 3.105
     - 3.119
     - 0.685, 0.797
     - −0.681, −0.379
     - 10
   * - NOR2xp33_R A
     - 25, 1.1
     - 24.058
     - 26.512
     - 1.165, 2.021
     - −1.117, −1.992
     - 14 to 15
   * - NOR2xp33_R A
     - 3, 0.2
     - 8.042
     - 8.256
     - 1.203, 1.084
     - −1.189, −1.054
     - 12 to 13
   * - NOR2xp33_R B
     - 25, 1.1
     - 25.181
     - 25.786
     - 1.144, 1.677
     - −0.984, −1.656
     - 13 to 14
   * - NOR2xp33_R B
     - 3, 0.2
     - 8.202
     - 7.797
     - 1.043, 1.004
     - −1.015, −0.985
     - 12

All 54 edge searches converged: 4 in 3 runs, 32 in 4, 13 in 5, 3 in 6 and 2 in 7, against the limit of 8. Five
searches, all on the falling edge of NOR2xp33_R pin A, saw one survivor narrower than a cancelled pulse. At 20 of the
54 edges the narrowest survivor's output pulse is under 0.01 ps wide, and its least delay equals −T_edge within that
width, as an involution's fixed point requires. The settled edges of a condition agree within 0.0001 ps for
INVx2_R and 0.01 ps for NOR2xp33_R pin B. For pin A they differ by up to 0.068 ps (3 ps, 1.1 fF, rising output)
although every pulse starts at a rail. Runs from the operating point later traced this to a rising delay that
settles over nanoseconds (Runs sized to their pulses, below).

``cuvol check steps`` misses on all three arcs. At 0.025 ps the narrowest survivors that the 0.25 ps search found
are cancelled, both of them on INVx2_R and on NOR2xp33_R pin B and one on pin A. The three rows stand in
``signoff/pending``. A separate train through cuvol's session layer gave T at the INVx2_R heaviest condition 0.006 ps
above the edge as −0.571 ps at 0.25 ps and −0.730 ps at 0.025 ps. From 0.06 ps above the edge the two steps agreed
within 0.05 ps.

``cuvol check cases`` held all 10 gates of measured cells in the R cases inside their grids. The INVx2_R gates of
``inv_chain_r`` see 5.0 to 7.5 ps and 0.81 to 0.82 fF, and the NOR2xp33_R gates of ``nand_nor_chain_r`` 12.6 to
14.5 ps and 0.22 to 0.27 fF. The 18 gates of the L and SL chains and of NAND2xp33_R are not measured yet.

Second simulations in the unit tests of the same run, each in the ngspice program on a deck of the test's own:

* the settled rising and falling delays of NOR2xp33_R pin A (1 shaping INVx2, 1.3 fF at its input, 0.9 fF load)
  against the same deck, within 0.05 ps, with the edges more than 0.1 ps apart;
* the INVx2_R driver's delay into the delay-equivalent capacitor against its delay into a real INVx2_R driving its
  copy, within 0.1 ps on each edge, while the full-swing charge as a capacitor is more than 0.5 ps slower;
* the delay-equivalent load of INVx2_R within 10% of 0.81 fF.

Runs sized to their pulses
--------------------------

Every delay-function run now applies one pulse or one step from the operating point and ends 20 maximum steps
after its last crossing. On two cores the delay-function stage of ``.ci/run`` took 278 s, against 459 s on commit
``4f02371``:

.. list-table::
   :header-rows: 1

   * - Arc
     - Runs, before and after
     - Accepted time points, before and after
     - Seconds in ngspice, before and after
   * - INVx2_R A
     - 136, 1,471
     - 911,842, 234,814
     - 232.5, 110.6
   * - NOR2xp33_R A
     - 127, 1,554
     - 1,465,059, 787,515
     - 324.9, 254.9
   * - NOR2xp33_R B
     - 131, 1,466
     - 1,457,911, 336,414
     - 309.4, 136.7
   * - All 33 conditions
     - 394, 4,491
     - 3,834,812, 1,358,743
     - 866.8, 502.1

The seconds are each run's time in its worker, summed. Time points fell by 3.9 and 4.3 times on the arcs that
settle, and the time by 2.1 and 2.3 times. NOR2xp33_R A took more than half of the time points, because its rising
delay does not settle and its training runs to two extensions, with pulses of 1 to 5 ns. One run of the 4,491 was
repeated with a doubled window, a calibration step of INVx2_R at 25 ps and 0.2 fF.

``bench/delayfn_points`` on INVx2_R A at 8.7 ps and 0.8 fF, three rounds on one core:

.. list-table::
   :header-rows: 1

   * - Method
     - Runs
     - Accepted time points
     - Core-seconds, median (range)
   * - cuvol from an empty cache, calibration included
     - 122
     - 15,759
     - 6.57 (6.01 to 6.71)
   * - ngspice program, one deck a point, to cuvol's windows
     - 116
     - 19,824
     - 6.93 (6.82 to 7.29)
   * - ngspice program, decks cut 20 maximum steps after their last crossing
     - 116
     - 14,333
     - 6.68 (5.23 to 7.50)

cuvol took 0.95 times the program's time, against a target of 0.5 or less, which it misses. Its time points are
1.10 times those of the cut decks, within the target of 1.5. The program's decks carry cuvol's nodeset, which took
the operating point from 243 Newton iterations to 5 (design review P2), so they no longer pay the operating point
that made up part of the target's baseline. How the program's remaining time splits between process start, parsing
and the transient was not measured. The same condition had cost cuvol 56,551 time points and 16.5 core-seconds in
the review that set the targets. The missed time target stands in ``signoff/pending`` as
``bench:delayfn-points/time``.

The settled edges of every direction, 12 to 32 of them (the last calibration step and the first edges of the pulses
that cross before their source turns back), agree within 0.00015 ps (NOR2xp33_R A at 3 ps and 1.1 fF, rising).

Points and fits against those of commit ``4f02371``, compared at equal offsets above the narrowest survivor:

.. list-table::
   :header-rows: 1

   * - Arc
     - Settled delay
     - T_edge
     - T of a point
     - δ of a point
     - Written channel
   * - INVx2_R A
     - 0.0000
     - 0.0020
     - 0.0255
     - 0.0229
     - δ_p 0.0020, τ 0.0013, fitted waveforms 0.0061
   * - NOR2xp33_R B
     - 0.0000
     - 0.0082
     - 0.0082
     - 0.0072
     - δ_p 0.0082, τ 0.0027, fitted waveforms 0.0233
   * - NOR2xp33_R A, rising
     - +0.163 to +0.274
     - 0.0530
     - 0.0491
     - 0.0390
     - left out
   * - NOR2xp33_R A, falling
     - 0.0089
     - 0.1816
     - 0.1541
     - 0.2020
     - left out

Figures are the largest differences in ps. On the two arcs that settle every figure is within 0.05 ps; the largest
is 0.0255 ps in T (INVx2_R at 25 ps and 0.8 fF, 0.005 ps above the edge). NOR2xp33_R A changes because its pulses
now start settled: from the operating point its rising output is 0.16 to 0.27 ps slower than the trains' settled
edges, whose ten settled delays had not settled it, and its falling points move with the state that their first
(rising) edge starts from. Its rising delay stays short of settled at the widest training point, by 0.061 to
0.151 ps at T of 1 to 5 ns, so the arc is left out and stands in ``signoff/pending`` on that (design review P3).

Second simulation in the unit tests of the same run: the first edges of the widest training pulses of INVx2_R A at
3 ps and 3.3 fF, each a single pulse in the ngspice program, gave 9.94763 ps rising and 8.97964 ps falling, against
the points file's settled delays of 9.94764 and 8.97960 ps. The training points 2 ps above the edge agreed with the
program within 0.0001 ps in T and δ.

Involution fits
---------------

``cuvol delayfn`` built all three families at the 27 grid conditions of the three arcs and judged them there and at
the two off-grid conditions of each arc. The fitted family passes every check of INVx2_R A and NOR2xp33_R B, which
are written with it. NOR2xp33_R A is left out and stands in ``signoff/pending``: its fitted channel meets every
held-out point, but at 25 ps and 0.5 fF its measured edges lie 1.018 ps apart (−0.931 and −1.950 ps), and that
distance is the fixed-point figure. No arc passes with exp or waveform. Worst figures of each family over the 33
conditions, in ps, with the held-out error's share of its bound in brackets:

.. list-table::
   :header-rows: 1

   * - Arc
     - Family
     - Held-out error
     - Settled error
     - Involution residual
     - Fixed point
   * - INVx2_R A
     - exp
     - 2.68 (1.34)
     - 5.73
     - 1.4e-13
     - 1.27
   * -
     - waveform
     - 2.01 (1.00)
     - 0.48
     - 1.7e-11
     - 1.00
   * -
     - fitted (written)
     - 0.53 (0.27)
     - 0.48
     - 1.7e-11
     - 0.43
   * - NOR2xp33_R A
     - exp
     - 3.99 (1.99)
     - 4.02
     - 6.2e-12
     - 1.99
   * -
     - waveform
     - 3.61 (1.80)
     - 0.26
     - 1.2e-8
     - 1.62
   * -
     - fitted
     - 0.89 (0.44)
     - 0.26
     - 6.9e-11
     - 1.02
   * - NOR2xp33_R B
     - exp
     - 4.12 (2.06)
     - 6.59
     - 1.6e-13
     - 1.95
   * -
     - waveform
     - 4.32 (2.16)
     - 0.29
     - 1.4e-11
     - 2.07
   * -
     - fitted (written)
     - 0.80 (0.40)
     - 0.29
     - 3.8e-11
     - 0.78

The bounds are 2 ps (held-out and settled, 5% above 40 ps) and 1 ps (both residuals). On the grid the fitted
family's held-out error is 0.01 to 0.44 of its bound, its settled delays equal the measured ones, and its fixed-point
figure is the distance between the two measured edges. Its worst held-out errors lie off the grid, at the centres of
the last grid cells (INVx2_R 0.53 ps, NOR2xp33_R B 0.50 ps), where its tables are read bilinearly. The settled error
off the grid is that of the bilinearly read settled delay, the same for the waveform and fitted families.

exp misses its settled limit at most conditions and the held-out bound at the heavier ones. Its minimax fit takes
long time constants that follow the near-linear rise of δ(T) with slow inputs, and δ_p + τ ln 2 then lies 0.99 to
6.59 ps from the measured δ∞ (INVx2_R at 25 ps and 0.2 fF: 12.05 against 6.32 ps). The waveform family keeps the
settled delays by construction and misses on points well past the edge, where the next edge resumes the waveform
from the previous output level and skips its input-limited start (design review F1). So the first-order switching
waveform explains INVx2_R and NOR2xp33_R within the held-out bound only at light loads and fast inputs, and the
written arcs carry the delay functions as measured.

The window between the two measured edges, in which the fitted channel keeps pulses that the gate cancels in measured
T, is 0.007 to 0.428 ps wide for INVx2_R A, always on the falling output, and 0.030 to 0.777 ps for NOR2xp33_R B, on
the falling output at 3 ps and on the rising output at 8.7 and 25 ps. Read from the file at the cases' conditions it
runs up to 0.123 ps above δ_p for INVx2_R (7.48 ps, 0.81 fF) and 0.255 ps for NOR2xp33_R B (14.5 ps, 0.25 fF). There
the other measured edge lies 0.215 ps (INVx2_R) and 0.083 ps (NOR2xp33_R B) below the interpolated −δ_p, so a pulse
in that stretch, which the gate passes, is cancelled by the channel. No held-out point fell there: the worst fitted
held-out errors at those conditions are 0.21 and 0.27 ps. Every condition's window is in
``build/reports/delayfn.md``.

The off-grid conditions are the centres of the last grid cells (16.85 ps with 2.05 fF for INVx2_R and 0.8 fF for
NOR2xp33_R) and where the cases operate the arcs: INVx2_R A at 7.48 ps and 0.81 fF, NOR2xp33_R A at 13.36 ps and
0.23 fF, and B at 14.46 ps and 0.25 fF. Read bilinearly from the grid, the settled delays at the cell centres lie 0.14
to 0.48 ps below the direct runs and the slews within 0.22 ps. At the cases' conditions the delays lie 0.001 to
0.23 ps below. All are within 5% or 2 ps.

Second simulations in the unit tests of the same run, in the ngspice program:

* one training point of each output edge of INVx2_R A at 3 ps and 3.3 fF, the grid condition whose settled edges
  differ most, each a single pulse of the point's source width in the testbench's deck, measured by the program's
  ``.meas``: T 1.4697 and δ↑ 3.9411 ps against 1.46968 and 3.94106 ps in the points file, T 1.589 and δ↓ 3.317 ps
  against 1.58881 and 3.31727 ps, within the test's 0.05 ps, with the two δ 0.62 ps apart;
* the time constants of the exp fit of NOR2xp33_R pin A at 25 ps and 0.2 fF, the grid condition of the sample whose
  settled edges differ most (12.20 against 15.10 ps): 18.00 and 22.42 ps, against 14.53 and 18.70 ps from
  (δ∞ − δ_p) / ln 2 with the program's settled edges, 24% and 20% apart, within the test's 25%, with τ↑ < τ↓ as
  δ∞↑ < δ∞↓.

signoff's ``faults`` check passed both planted writer faults, each now caught on the sample's written arcs by
``cuvol check delayfn``, which ``make fault-check`` prints beside the clean build's figures:

* ``tau-factor-1000``: ``exp-parameters`` of every grid condition of INVx2_R A and NOR2xp33_R B, at 6638 to
  41570 ps against 1e-6 ps (clean: 0 ps). The writer test's exp arc also fails ``settled-exp`` (up to 9971 ps) and
  ``held-out`` (up to 23.7 ps).
* ``nor2-rise-fall-swapped``: ``table`` of every grid condition of NOR2xp33_R B, at 1.669 to 7.092 ps against 0.1 ps
  (clean: 0 ps), and of both off-grid conditions (4.97 ps against 2 ps at the cell centre, clean 0.29 ps).
  ``held-out`` fails at two conditions (3.18 ps at 3 ps and 1.1 fF, clean 0.37 ps), and ``exp-parameters``, whose
  time constants the patch exchanges too, at every grid condition. The writer test's fitted NOR2xp33_R arc fails
  ``table`` and ``held-out`` as well.

Circuits at transistor level
----------------------------

``cuvol circuits`` ran the three R cases of ``config/ci.toml``. Each case ran at the coarsest step whose slice held
every crossing within 0.05 ps of a ten times finer step.

.. list-table::
   :header-rows: 1

   * - Case
     - Slice pulses (ps)
     - Worst difference on the slice (ps)
     - Step (ps)
     - Time points
     - Core-seconds
   * - ``inv_chain_r``
     - +12.5, +11, −13.5, −12.5
     - 0.015 at 0.25 ps
     - 0.25
     - 154,994
     - 154
   * - ``inv_chain_clear_r``
     - +20, +2.5, −20, −2.5
     - 0.005 at 0.25 ps
     - 0.25
     - 93,735
     - 91
   * - ``nand_nor_chain_r``
     - +19, +15, −38, −34
     - 0.113 at 0.25 ps, 0.043 at 0.125 ps
     - 0.125
     - 457,413
     - 586

Every gate of a measured cell is held against its reference below. The error is the reference's delay less the
gate's, so the written channels are slower than the gates in a chain, by up to 1.33 ps at T below 5 ps and 1.27 ps
above in ``inv_chain_r``. The review's probe of the same chain put it at 1.41 and 1.19 ps. The NOR2xp33_R A gates are
held against the cases condition (13.36 ps, 0.230 fF), moved to their own settled delays, since the file leaves
that arc out. No gate of the three cases passed a runt, so the runt figure is empty. A probe with the ngspice
program put about three quarters of the error on the testbench's linear load and the rest on its input's shape,
which the testbench in a circuit's context is to remove; cuvol has not measured that split.

.. list-table::
   :header-rows: 1

   * - Case
     - Gates
     - Reference
     - T < 5 ps: pairs, worst, rms
     - T ≥ 5 ps: pairs, worst, rms
     - Cancelled, in the window
   * - ``inv_chain_r``
     - g1 to g7, INVx2_R A
     - written channel (fitted)
     - 26, 1.332, 1.01 to 1.25
     - 263, 1.270, 0.27 to 0.51
     - 9, 4
   * - ``inv_chain_clear_r``
     - g1 to g7, INVx2_R A
     - written channel (fitted)
     - none
     - 105, 0.571, 0.05 to 0.38
     - 4, 0
   * - ``nand_nor_chain_r``
     - g4, NOR2xp33_R B
     - written channel (fitted)
     - none
     - 33, 1.313, 0.458
     - 2, 1
   * - ``nand_nor_chain_r``
     - g2 and g6, NOR2xp33_R A
     - cases condition, shifted (fitted)
     - 2, 1.493, 0.97 to 1.49
     - 70, 2.439, 0.78 to 0.81
     - 4, 1

The worst figure of each row is the largest over its gates, and the rms the range of the gates' own. In
``inv_chain_clear_r`` every pulse that a stage cancels dies at g1 with a replayer-frame T 1.32 ps or more below the
channel's edge, and no kept pulse lies below it. The NAND2xp33_R gates of ``nand_nor_chain_r`` are not measured in
this configuration.

The stage edges were bisected on pulses alone at the case's step, until the replayer-frame T of the narrowest passed
and the widest cancelled pulse lay within 0.02 ps.

.. list-table::
   :header-rows: 1

   * - Stage
     - Edge
     - Measured T (ps)
     - Output width (ps)
     - Channel's edge (ps)
     - Replayer frame (ps)
     - First edge beyond settled (ps)
   * - ``inv_chain_r`` g5, INVx2_R A
     - rise
     - −0.724
     - 0.072
     - −0.722
     - 1.090 to 1.095
     - 1.82
   * -
     - fall
     - −0.410
     - 0.314
     - −0.581
     - 1.260 to 1.267
     - 1.68
   * - ``nand_nor_chain_r`` g4, NOR2xp33_R B
     - rise
     - −1.040
     - 0.246
     - −1.060
     - 1.938 to 1.941
     - 2.98
   * -
     - fall
     - −0.828
     - 0.189
     - −1.411
     - 2.955 to 2.957
     - 3.79

In measured T the circuit's rising edges lie within 0.021 ps of the channel's. The falling edges' narrowest passed
pulses left output pulses of 0.19 to 0.31 ps, so their measured T still carries the step, and lies 0.17 and 0.58 ps
above the channel's edge. In the replayer's frame the stages cancel up to +1.1 to +3.0 ps, because the first output
edge of a pulse near the edge comes 1.7 to 3.8 ps after the settled delay.

Testbench in a circuit's context
--------------------------------

The delay functions are now measured with the DUT behind pre-drivers and drivers and in front of real loaded
receivers. The figures of this section come from ``.ci/run`` on a clean clone of commit ``0e4ed05``, on 2026-12-21,
with ``CUVOL_JOBS=2`` on two cores, read from ``build/reports/delayfn_points.md``, ``delayfn.md``, ``circuits.md``,
``whole_receivers.md`` and the points files of that run. The figures of the earlier testbench (one or more shaping
INVx2 and a linear load) come from ``make check`` on a clean clone of commit ``f947f00`` with ``CUVOL_JOBS=4`` on
eight cores, and the column "linear load, cases condition" of the pairs below from ``cuvol circuits`` of that commit
on a copy of its build from which INVx2_R's delay-function file was removed, so that its gates, as now, are held
against the fitted channel of their cases condition. The tables were compared by a script outside the repository.

Every gate of the three R cases sits on the first load line of its arc, one receiver of the pin that it drives:
INVx2_R A for INVx2_R, NAND2xp33_R B (0.218 and 0.241 fF) for NOR2xp33_R pin A and NAND2xp33_R A (0.230 and
0.274 fF) for pin B. The calibration took 8 INVx2_R pre-drivers into 4 INVx2_R drivers for INVx2_R at 3 ps, 4 into 3
for NOR2xp33_R at 3 ps, and one into one at 25 ps and at every off-grid condition. At 8.7 ps INVx2_R took one into
one, NOR2xp33_R pin A 4 NAND2xp33_R into 3 and pin B 2 into 2. ``cuvol check cases`` held all 17 gates inside their
grids, each edge on its own axis.

Pairs of the cases' gates, worst error and, in brackets, rms, in ps (reference less gate):

.. list-table::
   :header-rows: 1

   * - Gate
     - T < 5 ps: linear load, written channel
     - linear load, cases condition
     - receivers, cases condition
     - T ≥ 5 ps: linear load, written channel
     - linear load, cases condition
     - receivers, cases condition
   * - ``inv_chain_r`` g1
     - 1.292 (1.095)
     - 0.660 (0.519)
     - −0.864 (0.580)
     - 1.270 (0.512)
     - 0.649 (0.195)
     - −0.401 (0.122)
   * - ``inv_chain_r`` g2
     - 1.243 (1.132)
     - 1.073 (0.994)
     - −0.089 (0.051)
     - 0.971 (0.269)
     - 0.948 (0.258)
     - 0.258 (0.084)
   * - ``inv_chain_r`` g3
     - 1.211 (1.009)
     - 1.100 (0.929)
     - 0.064 (0.039)
     - 1.134 (0.346)
     - 1.035 (0.299)
     - 0.383 (0.117)
   * - ``inv_chain_r`` g4
     - 1.306 (1.037)
     - 1.195 (0.964)
     - 0.100 (0.060)
     - 1.097 (0.359)
     - 0.973 (0.300)
     - 0.399 (0.120)
   * - ``inv_chain_r`` g5
     - 1.313 (1.252)
     - 1.199 (1.176)
     - 0.110 (0.083)
     - 1.223 (0.399)
     - 1.107 (0.343)
     - 0.319 (0.113)
   * - ``inv_chain_r`` g6
     - 1.332 (1.082)
     - 1.220 (1.007)
     - 0.125 (0.087)
     - 1.074 (0.358)
     - 0.943 (0.301)
     - 0.328 (0.116)
   * - ``inv_chain_r`` g7
     - 1.286 (1.221)
     - 1.170 (1.122)
     - 0.111 (0.087)
     - 0.751 (0.299)
     - 0.689 (0.243)
     - 0.290 (0.108)
   * - ``inv_chain_clear_r`` g1
     - –
     - –
     - –
     - 0.571 (0.380)
     - 0.066 (0.022)
     - −0.086 (0.029)
   * - ``inv_chain_clear_r`` g2
     - –
     - –
     - –
     - 0.146 (0.047)
     - 0.114 (0.035)
     - −0.063 (0.022)
   * - ``inv_chain_clear_r`` g3
     - –
     - –
     - –
     - 0.203 (0.092)
     - 0.110 (0.039)
     - −0.061 (0.021)
   * - ``inv_chain_clear_r`` g4
     - –
     - –
     - –
     - 0.202 (0.111)
     - 0.126 (0.040)
     - −0.061 (0.021)
   * - ``inv_chain_clear_r`` g5
     - –
     - –
     - –
     - 0.234 (0.111)
     - 0.116 (0.041)
     - −0.064 (0.022)
   * - ``inv_chain_clear_r`` g6
     - –
     - –
     - –
     - 0.204 (0.110)
     - 0.116 (0.039)
     - −0.075 (0.029)
   * - ``inv_chain_clear_r`` g7
     - –
     - –
     - –
     - 0.289 (0.119)
     - 0.173 (0.055)
     - −0.044 (0.015)
   * - ``nand_nor_chain_r`` g2 (cases condition in every column)
     - 1.497 (1.497)
     - 1.497 (1.497)
     - −0.121 (0.121)
     - 2.400 (0.721)
     - 2.400 (0.721)
     - 0.213 (0.088)
   * - ``nand_nor_chain_r`` g4 (written channel in every column)
     - –
     - –
     - –
     - 1.313 (0.458)
     - 1.313 (0.458)
     - 0.493 (0.212)
   * - ``nand_nor_chain_r`` g6 (cases condition in every column)
     - 0.730 (0.730)
     - 0.730 (0.730)
     - 0.589 (0.589)
     - 2.442 (0.740)
     - 2.442 (0.740)
     - −0.558 (0.176)

On the same reference, the cases condition, the INVx2_R stages g2 to g7 of ``inv_chain_r`` went from 1.07 to
1.22 ps to 0.06 to 0.13 ps at T below 5 ps, and from 0.69 to 1.11 ps to 0.26 to 0.40 ps at 5 ps or more. g1, driven
straight from the case's 5 ps ramp, is the one INVx2_R gate whose error grew in magnitude at small T (0.66 to
−0.86 ps), because the testbench now gives its input a gate's shape. NOR2xp33_R pin A came from 2.40 and 2.44 ps to
0.21 and 0.56 ps, and pin B's written channel from 1.31 to 0.49 ps. Every gate is within the 2 ps of its
``circuits:`` item, so no gate stands in ``signoff/pending``.

The stage edges of the cases moved onto the reference's edge. Measured T less the reference's edge, in ps:

.. list-table::
   :header-rows: 1

   * - Stage and edge
     - Linear load, written channel
     - Receivers, cases condition or written channel
   * - ``inv_chain_r`` g5, fall
     - 0.171
     - 0.007
   * - ``inv_chain_r`` g5, rise
     - 0.000
     - −0.034
   * - ``nand_nor_chain_r`` g4, fall
     - 0.583
     - −0.015
   * - ``nand_nor_chain_r`` g4, rise
     - 0.021
     - −0.006

The window in the replayer's frame stays: 4 of the 9 pulses that the stages of ``inv_chain_r`` cancel lie in it, as
before, and 1 of 6 in ``nand_nor_chain_r`` (2 before), the nearest 1.13 and 0.79 ps above the reference's edge.
``inv_chain_clear_r`` keeps its 4 cancelled pulses out of it, the nearest 1.32 ps below. The window comes from the
first output edge of a runt, which lies beyond the settled delay by 1.68 and 1.82 ps at g5 and 3.79 and 2.98 ps at
g4, unchanged: it belongs to the chain, not to the testbench.

Every condition, before and now, in ps. Held-out figures are shares of the bound with the error in brackets. The
loads now run over one, two and four receivers; at 3 ps and the heaviest load, where the capacitor dominates both
testbenches, the settled delays of INVx2_R agree within 0.11 ps. NOR2xp33_R pin A is not judged in either run, because its
rising delay does not settle.

.. list-table::
   :header-rows: 1

   * - Arc
     - Condition, before
     - Condition, now
     - δ∞↑
     - δ∞↓
     - T_edge↑
     - T_edge↓
     - exp held-out
     - waveform held-out
     - fitted held-out
   * - INVx2_R A
     - 3 ps, 0.2 fF
     - 3 ps, 0.814 fF
     - 3.105, 4.625
     - 3.119, 4.418
     - −0.680, −0.701
     - −0.379, −0.560
     - 0.35 (0.69), 0.20 (0.39)
     - 0.48 (0.97), 0.41 (0.81)
     - 0.01 (0.01), 0.04 (0.08)
   * - INVx2_R A
     - 3 ps, 0.8 fF
     - 3 ps, 1.63 fF
     - 4.665, 6.489
     - 4.508, 5.991
     - −0.665, −0.608
     - −0.571, −0.439
     - 0.44 (0.88), 0.28 (0.55)
     - 0.44 (0.89), 0.58 (1.16)
     - 0.06 (0.12), 0.04 (0.08)
   * - INVx2_R A
     - 3 ps, 3.3 fF
     - 3 ps, 3.25 fF
     - 9.948, 9.933
     - 8.980, 8.874
     - −0.670, −0.674
     - −0.637, −0.630
     - 0.58 (1.17), 0.40 (0.79)
     - 0.58 (1.15), 0.56 (1.12)
     - 0.14 (0.28), 0.07 (0.14)
   * - INVx2_R A
     - 8.7 ps, 0.2 fF
     - 8.7 ps, 0.814 fF
     - 3.979, 5.830
     - 4.085, 5.832
     - −0.809, −0.596
     - −0.643, −0.453
     - 0.31 (0.62), 0.29 (0.58)
     - 0.47 (0.93), 0.50 (1.00)
     - 0.07 (0.13), 0.04 (0.08)
   * - INVx2_R A
     - 8.7 ps, 0.8 fF
     - 8.7 ps, 1.63 fF
     - 5.831, 8.016
     - 5.880, 7.863
     - −0.739, −0.741
     - −0.582, −0.495
     - 0.58 (1.16), 0.38 (0.76)
     - 0.50 (1.01), 0.65 (1.30)
     - 0.09 (0.19), 0.09 (0.19)
   * - INVx2_R A
     - 8.7 ps, 3.3 fF
     - 8.7 ps, 3.25 fF
     - 11.783, 11.720
     - 11.306, 11.147
     - −0.780, −0.845
     - −0.774, −0.496
     - 0.87 (1.74), 0.67 (1.34)
     - 0.79 (1.58), 0.80 (1.61)
     - 0.07 (0.15), 0.06 (0.13)
   * - INVx2_R A
     - 25 ps, 0.2 fF
     - 25 ps, 0.814 fF
     - 6.317, 9.010
     - 6.314, 9.101
     - −1.009, −0.508
     - −0.667, −0.340
     - 0.40 (0.80), 0.47 (0.94)
     - 0.28 (0.57), 0.68 (1.36)
     - 0.11 (0.22), 0.08 (0.16)
   * - INVx2_R A
     - 25 ps, 0.8 fF
     - 25 ps, 1.63 fF
     - 8.894, 11.698
     - 8.968, 11.797
     - −0.940, −0.720
     - −0.656, −0.455
     - 0.70 (1.40), 0.72 (1.45)
     - 0.49 (0.98), 0.81 (1.63)
     - 0.10 (0.19), 0.10 (0.21)
   * - INVx2_R A
     - 25 ps, 3.3 fF
     - 25 ps, 3.25 fF
     - 16.160, 16.132
     - 16.170, 16.112
     - −1.020, −0.703
     - −0.592, −0.473
     - 1.34 (2.68), 1.19 (2.37)
     - 1.00 (2.01), 1.04 (2.09)
     - 0.04 (0.08), 0.04 (0.09)
   * - INVx2_R A
     - last cell centre 16.9 ps, 2.05 fF
     - last cell centre 16.9 ps, 2.44 fF
     - 11.040, 12.076
     - 11.064, 12.015
     - −0.921, −0.627
     - −0.615, −0.414
     - 1.02 (2.04), 0.81 (1.61)
     - 0.94 (1.88), 0.94 (1.88)
     - 0.27 (0.53), 0.19 (0.38)
   * - INVx2_R A
     - cases 7.48 ps, 0.814 fF
     - cases 7.48 ps, 0.814 fF
     - 5.613, 5.573
     - 5.640, 5.544
     - −0.937, −0.689
     - −0.599, −0.417
     - 0.58 (1.15), 0.27 (0.54)
     - 0.52 (1.04), 0.60 (1.21)
     - 0.10 (0.21), inf (inf)
   * - NOR2xp33_R A
     - 3 ps, 0.2 fF
     - 3 ps, 0.23 fF
     - 8.228, 8.492
     - 8.250, 8.736
     - −1.198, −1.105
     - −1.069, −0.848
     - not judged
     - not judged
     - not judged
   * - NOR2xp33_R A
     - 3 ps, 0.5 fF
     - 3 ps, 0.459 fF
     - 11.838, 11.327
     - 11.394, 11.193
     - −1.159, −1.278
     - −1.026, −0.949
     - not judged
     - not judged
     - not judged
   * - NOR2xp33_R A
     - 3 ps, 1.1 fF
     - 3 ps, 0.919 fF
     - 19.002, 16.892
     - 17.579, 15.993
     - −1.398, −1.185
     - −1.012, −1.042
     - not judged
     - not judged
     - not judged
   * - NOR2xp33_R A
     - 8.7 ps, 0.2 fF
     - 8.7 ps, 0.23 fF
     - 9.579, 9.752
     - 10.354, 10.996
     - −1.150, −1.167
     - −1.414, −1.177
     - not judged
     - not judged
     - not judged
   * - NOR2xp33_R A
     - 8.7 ps, 0.5 fF
     - 8.7 ps, 0.459 fF
     - 13.298, 12.653
     - 13.697, 13.593
     - −1.354, −1.142
     - −1.302, −1.326
     - not judged
     - not judged
     - not judged
   * - NOR2xp33_R A
     - 8.7 ps, 1.1 fF
     - 8.7 ps, 0.919 fF
     - 20.533, 18.270
     - 20.007, 18.523
     - −1.376, −1.416
     - −1.432, −1.230
     - not judged
     - not judged
     - not judged
   * - NOR2xp33_R A
     - 25 ps, 0.2 fF
     - 25 ps, 0.23 fF
     - 12.477, 12.619
     - 15.093, 16.084
     - −0.985, −0.727
     - −1.822, −1.441
     - not judged
     - not judged
     - not judged
   * - NOR2xp33_R A
     - 25 ps, 0.5 fF
     - 25 ps, 0.459 fF
     - 16.646, 15.896
     - 19.293, 19.352
     - −0.934, −0.806
     - −1.887, −1.691
     - not judged
     - not judged
     - not judged
   * - NOR2xp33_R A
     - 25 ps, 1.1 fF
     - 25 ps, 0.919 fF
     - 24.275, 21.933
     - 26.507, 25.114
     - −1.133, −1.053
     - −1.960, −1.714
     - not judged
     - not judged
     - not judged
   * - NOR2xp33_R A
     - last cell centre 16.9 ps, 0.8 fF
     - last cell centre 16.9 ps, 0.689 fF
     - 18.829, 17.442
     - 20.134, 19.382
     - −1.213, −1.032
     - −1.758, −1.383
     - not judged
     - not judged
     - not judged
   * - NOR2xp33_R A
     - cases 13.4 ps, 0.23 fF
     - cases 13.4 ps, 0.23 fF
     - 10.920, 10.808
     - 12.268, 12.605
     - −1.277, −1.088
     - −1.334, −1.244
     - not judged
     - not judged
     - not judged
   * - NOR2xp33_R B
     - 3 ps, 0.2 fF
     - 3 ps, 0.252 fF
     - 8.202, 8.585
     - 7.797, 8.482
     - −1.015, −1.091
     - −0.986, −0.701
     - 0.55 (1.10), 0.56 (1.12)
     - 0.82 (1.63), 0.92 (1.85)
     - 0.05 (0.11), 0.06 (0.11)
   * - NOR2xp33_R B
     - 3 ps, 0.5 fF
     - 3 ps, 0.503 fF
     - 11.886, 11.741
     - 11.026, 11.185
     - −1.159, −1.077
     - −0.889, −0.735
     - 0.75 (1.51), 0.71 (1.43)
     - 0.83 (1.66), 0.96 (1.93)
     - 0.40 (0.80), 0.14 (0.27)
   * - NOR2xp33_R B
     - 3 ps, 1.1 fF
     - 3 ps, 1.01 fF
     - 19.073, 17.863
     - 17.212, 16.405
     - −1.096, −1.161
     - −0.852, −0.827
     - 0.91 (1.81), 0.84 (1.67)
     - 0.87 (1.73), 0.74 (1.48)
     - 0.18 (0.37), 0.17 (0.35)
   * - NOR2xp33_R B
     - 8.7 ps, 0.2 fF
     - 8.7 ps, 0.252 fF
     - 9.403, 9.986
     - 9.588, 10.737
     - −1.073, −1.117
     - −1.248, −0.937
     - 0.66 (1.32), 0.75 (1.51)
     - 0.97 (1.94), 1.18 (2.36)
     - 0.09 (0.19), 0.07 (0.15)
   * - NOR2xp33_R B
     - 8.7 ps, 0.5 fF
     - 8.7 ps, 0.503 fF
     - 13.286, 13.334
     - 13.147, 13.718
     - −1.200, −1.009
     - −1.328, −0.977
     - 0.91 (1.83), 0.90 (1.80)
     - 1.22 (2.44), 1.22 (2.43)
     - 0.06 (0.12), 0.11 (0.22)
   * - NOR2xp33_R B
     - 8.7 ps, 1.1 fF
     - 8.7 ps, 1.01 fF
     - 20.624, 19.610
     - 19.580, 19.168
     - −1.133, −1.056
     - −1.312, −0.847
     - 1.16 (2.33), 1.09 (2.18)
     - 1.31 (2.62), 1.53 (3.05)
     - 0.12 (0.24), 0.09 (0.18)
   * - NOR2xp33_R B
     - 25 ps, 0.2 fF
     - 25 ps, 0.252 fF
     - 12.561, 12.629
     - 13.623, 14.857
     - −1.025, −0.881
     - −1.665, −0.586
     - 1.00 (2.00), 1.13 (2.25)
     - 1.26 (2.52), 1.49 (2.99)
     - 0.29 (0.59), 0.07 (0.15)
   * - NOR2xp33_R B
     - 25 ps, 0.5 fF
     - 25 ps, 0.503 fF
     - 17.195, 16.646
     - 18.236, 18.812
     - −0.916, −1.048
     - −1.693, −0.714
     - 1.52 (3.05), 1.28 (2.56)
     - 1.65 (3.31), 1.62 (3.24)
     - 0.24 (0.48), 0.15 (0.29)
   * - NOR2xp33_R B
     - 25 ps, 1.1 fF
     - 25 ps, 1.01 fF
     - 25.181, 23.712
     - 25.786, 25.514
     - −0.984, −1.052
     - −1.656, −0.818
     - 2.06 (4.12), 1.86 (3.72)
     - 2.16 (4.32), 2.12 (4.25)
     - 0.26 (0.51), 0.17 (0.34)
   * - NOR2xp33_R B
     - last cell centre 16.9 ps, 0.8 fF
     - last cell centre 16.9 ps, 0.755 fF
     - 19.223, 18.478
     - 19.475, 19.655
     - −1.126, −1.079
     - −1.407, −0.923
     - 1.48 (2.96), 1.39 (2.79)
     - 1.77 (3.55), 1.85 (3.70)
     - 0.25 (0.50), 0.29 (0.57)
   * - NOR2xp33_R B
     - cases 14.5 ps, 0.252 fF
     - cases 14.5 ps, 0.252 fF
     - 11.397, 10.957
     - 11.926, 12.388
     - −1.152, −0.985
     - −1.489, −0.749
     - 0.96 (1.92), 0.89 (1.77)
     - 1.31 (2.61), 1.30 (2.60)
     - 0.14 (0.27), 0.11 (0.23)

At 8.7 ps, where the old linear load of 0.8 fF and one receiver (0.814 fF) are nearly the same load, the settled
delays of INVx2_R agree within 0.05 ps (5.831 and 5.880 before, 5.830 and 5.832 now), while the edges moved from
−0.739 and −0.582 ps to −0.596 and −0.453 ps. So the receiver changes the delay function near its edge, where a
glitch does not complete the receiver's own switching, far more than its settled delay.

INVx2_R A is left out of the file now. At its cases condition the measured rising edge, −0.689 ps, lies 0.071 ps
below the fixed point that the fitted channel interpolates from the grid, −0.619 ps, so the channel cancels a
held-out pulse that the gate passes. The exp and waveform families miss at 25 ps and four receivers (2.37 and
2.09 ps against 2 ps). Its row in ``signoff/pending`` says so. NOR2xp33_R pin B is written with the fitted family,
worst held-out error 0.29 of its bound (0.57 ps, last cell centre).

Whole receivers at one heavy condition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI builds one receiver and a top-up capacitor. ``make check`` repeats INVx2_R A at 25 ps and four receivers with
four whole receivers (``build/reports/whole_receivers.md``):

.. list-table::
   :header-rows: 1

   * - Figure
     - One receiver and 2.441 fF
     - Four receivers
     - Difference
   * - Load of a rising and a falling output (fF)
     - 3.249, 3.260
     - 3.233, 3.277
     - −0.016, +0.016
   * - δ∞↑, δ∞↓
     - 16.132, 16.112
     - 16.455, 16.472
     - +0.324, +0.360
   * - Output slew ↑, ↓
     - 22.095, 18.990
     - 29.406, 25.699
     - +7.311, +6.710
   * - T_edge↑, T_edge↓
     - −0.703, −0.473
     - −0.207, +0.328
     - +0.495, +0.802
   * - Accepted time points
     - 37,313
     - 42,913
     - +5,600

The fitted channel of the top-up condition misses the 52 points of the whole-receiver run by up to 3.37 ps at T of
12.1 ps on the falling output, against a bound of 2 ps. The capacitor matches the receivers' settled delay at 50%
by construction, but three receivers that switch with the output slow its tail, and a glitch that they only partly
follow cancels later. CI's heavy conditions therefore describe one receiver and a capacitor, not a fanout of four.
The release configuration builds whole receivers and has not been run. ``brief:whole-receivers`` keeps this open.

Second simulations
~~~~~~~~~~~~~~~~~~

``DelayFunctionSpice.TrainingPointMatchesTheProgramOnAnOwnDeck`` writes its own deck of INVx2_R at 3 ps and four
receivers' load (8 pre-drivers into 4 drivers, 0.130 fF at the input, one receiver and 2.441 fF), runs the widths of
the first training points at least 2 ps above each edge in the ngspice program and measures T and δ with
``.meas``:

.. list-table::
   :header-rows: 1

   * - Direction
     - Points file T, δ
     - Program T, δ
   * - rise
     - 1.80822, 3.82786
     - 1.8082, 3.8279
   * - fall
     - 1.72224, 3.07800
     - 1.7223, 3.0780

The two directions' δ lie 0.75 ps apart. ``SettledDelayMatchesTheProgramOnTheSameDeck`` gave NOR2xp33_R pin A's
settled falling and rising delays behind one NAND2xp33_R driver, 1.3 fF at the input and a two-receiver load, as
24.3051 and 18.5151 ps in both the session and the program.

Cost
~~~~

The delay-function stage of ``.ci/run`` took 942 s on two cores, against 306 s on commit ``f947f00``:

.. list-table::
   :header-rows: 1

   * - Arc
     - Runs, before and now
     - Accepted time points, before and now
     - Seconds in ngspice, before and now
     - A condition, before and now
   * - INVx2_R A
     - 1,471, 1,424
     - 234,814, 273,740
     - 108.0, 331.2
     - 6.9 to 14.4, 16.2 to 52.4
   * - NOR2xp33_R A
     - 1,554, 1,640
     - 787,515, 847,135
     - 224.1, 1,010.6
     - 10.1 to 30.6, 44.6 to 155.0
   * - NOR2xp33_R B
     - 1,466, 1,594
     - 336,414, 388,252
     - 124.2, 495.4
     - 6.8 to 16.0, 29.4 to 64.7

A time point costs 1.2 to 1.3 ms now against 0.28 to 0.46 ms. The costliest conditions are those at 3 ps, with 8
pre-drivers into 4 drivers for INVx2_R (38.9 to 52.4 s), and those of NOR2xp33_R pin A, whose training runs to
pulses of 1 to 5 ns. Eight runs of the 4,658 were repeated with a doubled window. ``bench/delayfn_points`` on INVx2_R
A at 8.7 ps and one receiver gave cuvol 18.46 core-seconds for 18,538 time points against 18.29 for the ngspice
program once per point (ratio 1.01, target 0.5) and 11.04 for the decks cut after their last crossing (time points
1.13 times theirs, target 1.5). The condition took 6.57 core-seconds on the earlier testbench.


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

On commit ``fa40f55`` the whole of ``.ci/run`` took 243 s on two cores (build 201 s). The device tables of
``nmos_rvt`` and ``pmos_rvt`` took 1 s (290 runs, 0.9 core-seconds) and their check under 1 s.

On commit ``83d731b`` the whole of ``.ci/run`` took 792 s on two cores: build 333 s, characterisation 17 s, delay
functions 374 s, unit tests 25 s (209 tests), ``cuvol check workers`` 7 s, ``cuvol check steps`` 22 s,
``cuvol check devices`` under 1 s, ``cuvol check cases`` 5 s and ``signoff run`` 4 s.

On commit ``757f2c6`` ``.ci/run`` took 5 s to install and 966 s for ``make check`` on two cores, with another run on
other cores of the machine: build 433 s, characterisation 19 s, delay functions 406 s (33 conditions, 394 runs, 765 core-seconds, the
fits included), unit tests 27 s (265 tests), ``cuvol check workers`` 7 s, ``cuvol check steps`` 19 s,
``cuvol check cases`` 2 s, ``cuvol check delayfn`` under 1 s and ``signoff run`` 52 s, of which 48 s were the two
faults.

On commit ``f8c52f5`` ``.ci/run`` took 6 s to install and 1235 s for ``make check`` on two cores: build 507 s,
characterisation 22 s, delay functions 569 s (33 conditions, 394 runs, 1081 core-seconds, against 765 for the same
runs on commit ``757f2c6``), unit tests 34 s (264 tests) and 19 writer tests, ``cuvol check workers`` 8 s,
``cuvol check steps`` 26 s, ``cuvol check devices`` 2 s, ``cuvol check cases`` 2 s, ``cuvol check delayfn`` under
1 s and ``signoff run`` 64 s, of which 59 s were the two faults (each fault build 28 s from the copied ccache). The
runs are the same 394 decks as on ``757f2c6``. Why each took longer was not traced.

On commit ``c8afd4a`` ``.ci/run`` took 1778 s for ``make check`` on two cores: build 486 s, characterisation 24 s,
delay functions 574 s, unit tests 116 s (of which about 83 s are the second simulation of the ``inv_chain_r``
train), ``cuvol check workers`` 8 s, ``cuvol check steps`` 28 s, ``cuvol circuits`` 477 s (831 core-seconds, three
cases, the slices and four stage-edge searches) and ``signoff run`` 61 s.

On commit ``4f02371`` ``.ci/run`` took 1439 s for ``make check`` on two cores: build 437 s, delay functions 459 s,
unit tests 84 s, ``cuvol circuits`` 360 s and ``signoff run`` 53 s. On commit ``e418b48`` it took 1470 s: build 508 s,
characterisation 22 s, delay functions 278 s, unit tests 106 s (310 tests) and 20 writer tests, ``cuvol check
workers`` 6 s, ``cuvol check steps`` 5 s, ``cuvol check devices`` 1 s, ``cuvol check cases`` 2 s, ``cuvol check
delayfn`` under 1 s, ``cuvol circuits`` 397 s, ``bench/delayfn_points`` 65 s and ``signoff run`` 78 s.

On commit ``0e4ed05``, with the testbench in a circuit's context, ``.ci/run`` took 5 s to install and 2431 s for
``make check`` on two cores: build 581 s, characterisation 19 s, delay functions 942 s (33 conditions, 4,658 runs,
1,837 core-seconds in ngspice), unit tests 146 s (324 tests) and 23 writer tests, ``cuvol check workers`` 7 s,
``cuvol check steps`` 13 s, ``cuvol check cases`` 2 s, ``cuvol check delayfn`` under 1 s, ``cuvol circuits`` 435 s,
the whole-receiver repeat 45 s, ``bench/delayfn_points`` 151 s and ``signoff run`` 88 s, of which 84 s were the two
faults. The run ended in SIGNOFF PASS.

