Design review
=============

Seven sets of failing cases were raised against the design. The first came from real ASAP7 R cells run through
ngspice 45, the second from reading the design and the specification alone, the third from building the
delay-function extraction, the fourth from fitting its points, including one case (V4) of a later review of the
fitted family, the fifth from the cases' glitch runs at transistor level, with two cases (W4, W5) of a review
of the testbench in a circuit's context, the sixth from sizing the delay-function runs to their pulses, and the
seventh from that review's other cases (W1 to W3) and from building the testbench in a circuit's context. Each row
gives the failing case, its severity, the fix, and the test or run that covers it. Where the part is not built yet,
the row says so and names its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two workers on two cores took 149.5 s each for five INVx2 runs that take 1.3 s alone. libngspice runs two
       OpenMP threads per run and ignores ``OMP_NUM_THREADS``.
     - Blocks CI within 60 minutes
     - Each worker sends ``set num_threads=1`` before its first circuit and writes it to the ``.spiceinit`` of its
       run folder.
     - ``cuvol check workers``: each of two workers under 1.5 times the time a run of one worker alone.
   * - R2
     - The exp channel's best worst error at four times the input capacitance was 2.94 ps (INVx2_R) and 3.02 ps
       (NOR2xp33_R), against 2 ps.
     - Blocks the bound on unseen points
     - Both involution families are fitted, and a family is written only where it passes every check.
     - ``cuvol check delayfn`` at every grid condition and at two off-grid conditions; the points of both
       families are in ``build/reports/delayfn.md``. Neither family passes any arc of the CI sample (table F1 below),
       and the three arcs stand in ``signoff/pending``.
   * - R3
     - The exp fit cancelled pulses up to 5.12 ps where the transistors cancel up to 5.92 ps, and a nine-stage
       replay gave 26 transitions against 24.
     - Wrong transition counts
     - The fixed point of each fit is checked against the measured cancellation edge within 1 ps, and the fits
       hold it as a residual of their own.
     - The ``fixed-point`` rows of ``cuvol check delayfn``; unit test ``DelayfnJudge.FixedPointJustPastOnePicosecondFails``.
       The replay is not built: ``brief:circuits``.
   * - R4
     - A linear load equal to the Liberty pin capacitance (1.174 fF) made an INVx2_R stage 15.7% slower than a real
       INVx2 load. The delay-equivalent load is 0.81 fF.
     - Blocks the chain bound and biases timed paths
     - Delay functions take their load in delay-equivalent capacitance, measured per pin. Liberty keeps the
       full-swing charge, which is the definition that signoff checks.
     - Liberty part built: signoff's ``arcs`` check compares the full-swing capacitance with its own ngspice runs
       (figures in the results). ``cuvol delayfn`` measures the delay-equivalent load of every pin (INVx2_R:
       0.81 and 0.82 fF). A test compares the INVx2_R driver's delay into that capacitor with its delay into a real
       INVx2_R in the ngspice program, within 0.1 ps.
   * - R5
     - The NAND2/NOR2 chain gives 10 to 18 ps slews at inner nets and its last stage has no load, both outside a
       delay-function grid that ends at 8.5 ps.
     - Blocks the circuits
     - Grids cover the cases, every primary output ends in a stated load, and lookups within 0.5% of an edge are
       clamped.
     - ``cuvol check cases`` holds every gate of a measured cell in ``tests/cases/circuits`` against its grid,
       with slews from a transistor-level run of the case. The replayed circuits are not built: ``brief:circuits``.
   * - R6
     - ``Timestep too small`` stopped pulse-train decks at PWL corners on a multiple of the maximum step, and
       settled decks at ``tstop``.
     - Jobs fail at random-looking points
     - Every PWL corner is placed off the grid of the step and of 0.97 times the step, ``tstop`` lies 20 steps
       after the settled window, and a simulation error is repeated once at 0.97 times the step, logged, under its
       own cache key.
     - Session tests: a deck that stops with ``Timestep too small`` is repeated once and then fails its job;
       ``measure::stimulus`` tests that every corner is off both grids.
   * - R7
     - Near the cancellation edge a 1 ps step moved the delay by 0.22 ps and cancelled a pulse that a 0.02 ps step
       kept, while a settled edge passed the step check.
     - Wrong points near the edge
     - Settled tables run at 1 ps and are checked at their fastest corner. Delay functions run at 0.25 ps and are
       checked on the narrowest surviving pulse.
     - ``cuvol check steps`` on the fastest corner of every settled arc and on the narrowest surviving pulses of
       every arc's heaviest condition. The pulse rows miss and stand in ``signoff/pending`` (row D3).
   * - R8
     - The CI sample had no Charlie pair and no device table, so those checks had nothing to judge and exited 0.
     - A gate that cannot fail in CI
     - A check with no item fails. The CI sample holds ``nmos_rvt`` and ``pmos_rvt``.
     - Judge tests: an empty item list fails. ``cuvol check devices`` in CI; device check tests: an empty point
       list fails, and a configuration without devices fails. The Charlie check is not built: ``charlie:*``.
   * - R9
     - Yosys refused one-cell libraries, and per-cell files under the kit's library name made OpenSTA warn.
     - Blocks mapping
     - Per-cell libraries are named ``cuvol_CELL_tt``. A merged library per flavour is to serve Yosys.
     - signoff's ``liberty`` check reads every written file in OpenSTA and Yosys. Merged libraries are not built:
       ``brief:merged-libraries``.
   * - R10
     - OpenSTA reports no side inputs, so the longest path of c17 had no sensitizing vector.
     - Blocks timed paths
     - Vectors are enumerated on the mapped netlist and applied with ``set_case_analysis`` and as DC levels.
     - Not built: ``brief:timed-paths``.
   * - R11
     - NOR2xp33 is nearly balanced, so swapping its rise and fall moved predicted delays by 0.78 ps only.
     - A fault caught by a weak design
     - The file's settled tables are checked against direct settled runs within 0.1 ps.
     - The ``table`` rows of ``cuvol check delayfn``, and signoff's fault ``nor2-rise-fall-swapped``. With no NOR2
       arc written in the CI sample, the fault is seen by the writer test ``DelayfnWriter.*`` on a synthetic file.
   * - R12
     - The involution residual of the exp formulas is zero for any parameters, so that check could not fail.
     - A gate that cannot fail
     - The fixed-point residual against the measured edge is added to the numerical one.
     - Unit tests ``DelayfnJudge.NonInvolutivePairFailsTheResidual`` and
       ``DelayfnJudge.FixedPointJustPastOnePicosecondFails``.
   * - R13
     - Budgets were three to four times low, and a run without ``destroy`` keeps about 1.75 MB of vectors.
     - CI time and memory
     - Budgets recomputed, only watched vectors are saved, ``destroy all`` follows every run, and ccache serves
       the rebuilds of faults.
     - ``.ci/run`` prints the time of every stage; the settled report gives runs and core-seconds per cell.

Second review
-------------

These cases came from reading the design. Each was worked through, by simulation where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A channel with a cancelled pulse pair loses its history if ``t_last`` falls back to the last transition
       that remains: a rise 1 ps after a cancelled pulse got the settled delay, 3 ps late.
     - Wrong replayed times
     - ``t_last`` is the last computed output time, even when that transition was removed.
     - Not built: ``brief:replayer``, which carries the rule and the case.
   * - S2
     - Check points drawn evenly in width almost never fall in the first picosecond above the cancellation edge,
       where most of the change in delay lies.
     - A fit wrong near the edge passes
     - Check points are to be drawn evenly in the logarithm of the width offset, at least one between each pair
       of neighbouring training points.
     - Placement tests of the offsets that the extraction draws: one held-out offset in every interval between
       training offsets and none equal to a training offset, with the draws fixed by their seed.
   * - S3
     - A ``paths:`` row let a timed-path miss stand on the list and CI pass.
     - An accuracy gate could be eased
     - The list reader refuses any ``paths:`` row, so a timed-path miss always fails CI.
     - Judge tests: a list holding a ``paths:`` row fails to load. Timed paths are not built:
       ``brief:timed-paths``.
   * - S4
     - ngspice keeps earlier alters, so a run that set only some of its variables could be simulated at an earlier
       run's load and cached as another. A run of the ngspice binary showed it: after ``alterparam`` of the slew
       alone and ``reset``, the load of the run before still applied.
     - Wrong cached results
     - Each deck declares what its runs alter, every run sends that whole set, and the engine refuses a job that
       does not. The cache key holds the whole set. The direct runs of the checks bypass the cache.
     - Session tests: a job with a partial set is refused, and a run after another load equals the same run alone.
   * - S5
     - The time-constant fault changes nothing in arcs written as the waveform family, which stores no time
       constant.
     - A named fault cannot be caught
     - The exp parameters of every written arc are in the file, and their settled delay is checked against the
       measured one in both families.
     - The ``settled-exp`` rows of ``cuvol check delayfn``, and signoff's fault ``tau-factor-1000``, seen by the
       writer test ``DelayfnWriter.*`` while the CI sample writes no arc.
   * - S6
     - The predicted pure delay, the time from VDD/2 to the switching threshold, has opposite signs on the two
       edges and averages to zero.
     - The device tables explain nothing
     - The pure delay is to come from the output integrated for a ramp on each edge, less the predicted
       ``tau ln 2``, averaged over both edges.
     - Not built: ``brief:prediction`` carries the rule.

Delay-function extraction
-------------------------

These cases were found while the extraction of INVx2_R and NOR2xp33_R was built, each by a run of cuvol or of the
ngspice program.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A pulse train of eight pulses in each direction sent its PWL by ``alter``. libngspice cut the command at
       1023 characters without a word, so the source started at the wrong rail and every later crossing was lost.
     - Wrong stimulus, with no error
     - The engine fails any run whose alter is longer than 1023 characters. The circuit cases write their
       stimulus into the deck text. A delay-function run now carries one pulse of at most five corners (P1) and
       alters it again.
     - Session test: a train alter of exactly 1023 characters runs whole, one of 1024 fails.
   * - D2
     - One shaping INVx2_R cannot give an INVx2_R input a slew of 3 ps: with no added capacitor the input slew is
       8.4 ps rising and 6.3 ps falling at a 0.2 fF load, because of the Miller charge of the input.
     - The grid cannot reach the cases' fastest inputs
     - The shaping stage is one to eight INVx2 of the DUT's flavour in parallel, the fewest that reach the slew, with a
       capacitor for the rest.
     - The points report gives the shaping count and capacitor of every condition.
   * - D3
     - Near the cancellation edge a 0.25 ps step does not resolve an output pulse much narrower than its step. At
       INVx2_R, 25 ps and 3.24 fF, the output pulse jumped from nothing to 0.24 ps wide between source widths
       0.0001 ps apart, and T at the same width differed by 0.19 ps between two trains. At 0.025 ps the narrowest
       survivors found at 0.25 ps are cancelled, and 0.006 ps above the edge at 3.3 fF the two steps differ by
       0.16 ps in T.
     - Points nearest the edge carry the step's error
     - The search ends when the width bracket, times the slope of T against width measured over the first training
       offset, spans under 0.05 ps. A survivor narrower than a cancelled pulse is counted as noise. A 0.1 ps step
       would take about 2.5 times the time points (reasoned, not run).
     - Search tests on a gate with a known edge. ``cuvol check steps`` misses on the pulse rows, which stand in
       ``signoff/pending``.

Involution fits
---------------

These cases were found while the two families were fitted to the points of INVx2_R and NOR2xp33_R, by runs of
``cuvol delayfn`` on the CI sample unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Neither family meets the held-out bound at the heaviest conditions. The waveform family's worst error is
       2.01 ps for INVx2_R (25 ps, 3.3 fF) and 3.6 to 4.3 ps for NOR2xp33_R (25 ps, 1.1 fF); exp's is 2.7 to
       4.1 ps, and its settled delays δ_p + τ ln 2 run up to 6.6 ps above the measured ones. With a 25 ps input the
       measured output leaves its rail about 4 ps after the input crossing, and that slow start is input-limited. A
       channel that resumes the waveform from the previous output level skips it: with δ_p at 0.6 to 1 ps, near the
       measured edges, pulses at T of 16 to 18 ps come out 2.7 to 3.3 ps early (INVx2_R at 25 ps and 3.3 fF,
       probed with a Python copy of the channel on the points file).
     - Arcs cannot be written
     - None in the method: the arcs are left out of the file and listed with the worst figures of both families.
     - ``cuvol check delayfn`` judges a fresh fit of every left-out arc, so a listed arc that starts to pass fails.
   * - F2
     - The involution residual taken through the delay as the replayer sees it cannot be computed: for any T above
       the edge, −δ↑(T) lies where the other direction's channel cancels.
     - A gate that cannot run
     - The residual uses the delay function without its cancellation rule. A T where the function itself is
       undefined is skipped and counted, and a range with no judged T fails.
     - Unit tests ``DelayfnJudge.NonInvolutivePairFailsTheResidual`` and ``FitExpChannel.InvolutionHoldsInBothOrders``.
   * - F3
     - Fitted to the training points alone, the waveform family of INVx2_R at 25 ps and 3.3 fF met the held-out
       bound (1.86 ps) with δ_p 1.72 ps, 1.13 ps from the measured falling edge.
     - The fixed point misses while the points pass
     - Both fits take (T_edge + δ_p) / 1 ps of each direction as residuals beside the points. The same condition
       then ends at 2.01 ps and 1.00 ps, with both constraints at their bound.
     - The ``fixed-point`` rows of ``cuvol check delayfn``.
   * - F4
     - With both families fixing the shape of the switching waveforms, no arc of the sample could be written (F1),
       and every later step reads the delay-function file. Built from the measured delay functions instead, with
       δ_p at the earlier measured edge, a channel met the held-out points of all 27 grid conditions within 0.01 to
       0.44 of the bound in the ``.ci/run`` of commit ``f8c52f5``. Its fixed-point figure is the distance
       between the two measured edges, 1.018 ps for NOR2xp33_R A at 25 ps and 0.5 fF (edges −0.931 and −1.950 ps).
     - Arcs cannot be written
     - The fitted family: monotone piecewise-cubic delay functions through the anchor and the training points,
       waveforms constructed from them at 200 levels shared by every condition, judged as the other two and taken
       where exp and waveform miss. NOR2xp33_R A stays listed on its fixed point.
     - ``cuvol check delayfn`` on the written INVx2_R A and NOR2xp33_R B arcs; unit tests ``FittedInterpolant.*``,
       ``FittedFamily.*`` and ``DelayfnCheck.RampChannelPointsGiveAFittedArcThatPassesEveryItem``.
   * - V4
     - The fitted family's window keeps pulses that the gate cancels: at the cases' INVx2_R condition (7.48 ps,
       0.81 fF) the measured edges are −0.937 and −0.599 ps, and a rough replay of ``inv_chain_r`` put a stage-2 T
       at −0.895 ps, inside it, so one net would carry two extra transitions against the equal-count rule.
     - Transition counts of the replayer
     - Both measured edges are written into the file beside δ_p and each condition's window is reported, so that the
       replayer can count the transitions that fall in a window. The channel keeps its single fixed point.
     - The window columns of ``build/reports/delayfn.md``; the reader test
       ``DelayFileErrors.FittedArcWhoseEdgesAreMissingOrMissThePureDelay``. The replayer's count is not built
       (``brief:replayer``).

Circuits at transistor level
----------------------------

These cases come from building ``cuvol circuits`` and from its run in ``.ci/run`` on a clean clone of commit
``c8afd4a``, unless a row says otherwise. W4 and W5 were raised by the review of the testbench in a circuit's context,
which read the design and ran the ngspice program.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W4
     - In the replayer's frame, which places a pulse's first output edge at the settled delay, a chain stage
       cancels pulses up to about +1.1 ps, while the channel's edge lies at −0.7 to −0.6 ps. Every pulse that a
       stage cancels between the two is kept by a replayer, so ``inv_chain_r`` cannot give equal transition counts
       by construction, and a listed miss there would hide the planted replayer fault.
     - A gate that cannot pass, and a fault that it would hide
     - ``cuvol circuits`` counts the cancelled pulses in that window per gate and case: 4 of the 9 pulses that
       the stages of ``inv_chain_r`` cancel, and 2 of 6 in ``nand_nor_chain_r``. ``inv_chain_clear_r`` keeps
       every pulse clear of the window (none of its 4 cancelled pulses is in it, the nearest 1.32 ps below the
       edge) and is the case that the replayer fault is to be judged on. A listed case's clean figures per net
       need the replayer.
     - The window table of ``build/reports/circuits.md``; ``CaseFiles.ClearChainKeepsItsPulsesApart``. The
       replayer, its fault and its per-net figures are not built (``brief:replayer``, ``brief:circuits``,
       ``fault:replayer-keeps-cancelled``).
   * - W5
     - Comparing a gate with the nearest grid condition measures grid distance: the NOR2xp33_R gates sit at 12.6
       to 14.5 ps and 0.22 to 0.27 fF, where the nearest grid condition's settled delays are 1.3 and 1.9 ps
       shorter. The case run brackets a stage's own edge only within 2 to 6 ps.
     - Figures that measure the grid, not the model
     - A gate is held against the written channel at its own condition, each edge at its own load, or, where the
       arc is left out (NOR2xp33_R A), against the fitted channel of the arc's cases condition with each edge moved
       by the difference of settled delays. The stage edges of ``inv_chain_r`` g5 and ``nand_nor_chain_r`` g4 are
       bisected on pulses alone until the replayer-frame bracket is under 0.02 ps.
     - ``GlitchReference.*`` (hand calculations on a linear table and on a cases condition), ``GlitchEdges.*``; the
       stage-edge table of the report.
   * - C1
     - At a 0.25 ps step the slice of ``nand_nor_chain_r`` moved a crossing of y by 0.113 ps against
       0.025 ps, while ``inv_chain_r``'s slice held within 0.015 ps.
     - Crossings off by more than the 0.05 ps the comparison needs
     - The step is chosen per case, coarsest first: ``nand_nor_chain_r`` runs at 0.125 ps (0.043 ps against
       0.0125 ps), the INVx2_R chains at 0.25 ps.
     - ``GlitchSteps.WorstDifferenceDecidesAndCountsMustAgree``; the step table of the report.
   * - C2
     - With one load inverter whose output was open, the last stage of ``inv_chain_r`` came out 2.35 ps faster
       than its channel at T of 3 to 3.6 ps, against 1.2 to 1.3 ps at the other stages (run of the working tree
       before the load rows, ``CUVOL_JOBS=4``).
     - A figure that measures the case's load, not the gate
     - Each output drives a row of ``load_stages`` load cells, two in every case, so the stated load cell is
       itself loaded. The same stage now gives 1.29 ps at T below 5 ps.
     - ``CaseFile.LoadStagesAreRequired``, ``CircuitDeck.InverterChainDeckAndJobs``.
   * - C3
     - No gate of the three cases passes a runt: every input pulse whose extreme stays within 20% of VDD of the
       threshold is cancelled by the gate it reaches, so the runt figure of the pairs is empty. The first output
       edge's delay beyond the settled delay shows at the stage edges instead.
     - A figure with nothing to measure in these trains
     - The stage-edge table gives the narrowest passed pulse's first output edge beyond the settled delay: 1.68 and 1.82
       ps (falling and rising) at ``inv_chain_r`` g5 and 3.79 and 2.98 ps at ``nand_nor_chain_r`` g4.
     - The stage-edge table of the report.
   * - C4
     - Near a stage's edge the narrowest passed pulse's measured T carries the step: at ``inv_chain_r`` g5,
       falling, its output pulse is 0.314 ps wide at 0.25 ps and its T lies 0.171 ps above the channel's
       edge, while the rising edge's narrowest passed pulse, 0.072 ps wide, lies within 0.001 ps.
     - Stage edges in measured T known only to about the step
     - The bisection closes on the replayer-frame T, which is smooth in the width, and the report gives the
       output width beside the measured T. Placing the edge at a step that holds is the subject of
       ``steps:`` rows.
     - The stage-edge table of the report.

Runs sized to their pulses
--------------------------

These cases come from rebuilding the delay-function runs and from the ``.ci/run`` of commit ``e418b48``, unless a
row says otherwise. P1 was raised by a review that timed one condition of the earlier pulse trains.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A train of eight pulses a direction, each ten settled delays after the last, spent 71 to 75% of its Newton
       iterations in the quiet gaps, lead-in and tail. INVx2_R at 8.7 ps and 0.8 fF took 11 runs, 56,551 time
       points and 16.5 core-seconds, 4.6 times the ngspice program run once per point (1.9 times with the
       search counted), while the testbench in a circuit's context costs 3 to 6 times more a time point.
     - CI budget of every later stage
     - Each run applies one pulse or one step from the operating point. Its window ends 20 maximum steps after
       the last crossing that calibration predicts, and stop rules end it 20 maximum steps after its actual last
       crossing. A pulse is cancelled only when the output is back within 1% of VDD of its rail and its extreme
       lies before the last sample; any other run is repeated once with a doubled window. The pool keeps its
       workers between rounds, so a worker only alters its deck.
     - ``bench/delayfn_points`` in every ``.ci/run``; ``RunMeasure.*`` for the window rule;
       ``DelayFunctionSpice.TrainingPointsMatchTheProgramOnOnePulse``.
   * - P2
     - From nothing, the operating point of each run needed dynamic gmin stepping: 243 Newton iterations in the
       ngspice program on INVx2_R's testbench at 8.7 ps and 0.8 fF, against 607 for a whole one-pulse run of 239
       time points there with the nodeset below, so one-pulse runs would have spent more than a quarter of their
       time on it.
     - Run time
     - The deck sets a ``.nodeset`` of the source, the DUT input and the output at the rails that the run starts
       from, which brings the operating point to 5 iterations. Each starting rail has its own deck. The program
       printed the same solution with and without it (7 digits).
     - The first edges of the widest training pulses in the ngspice program against the points file's settled
       delays, within 0.01 ps (``DelayFunctionSpice.TrainingPointsMatchTheProgramOnOnePulse``).
   * - P3
     - Started from the operating point, NOR2xp33_R A's rising output is slower than the trains' settled edges
       by 0.16 to 0.27 ps, and δ↑(T) creeps towards it over nanoseconds: at 8.7 ps and 0.2 fF it is 9.349 ps at
       T = 101 ps, 9.417 at 501 ps, 9.470 at 2,001 ps and 9.527 at 10,001 ps, against 9.579 ps settled (a run of
       ``cuvol delayfn --only NOR2xp33_ASAP7_75t_R/A/8.7x0.2`` on the working tree before ``e418b48``, allowed
       four extensions and printing each). The trains' settled edges of that direction had spread by 0.025 to
       0.068 ps, because ten settled delays did not settle it.
     - An arc whose training cannot end
     - Training extends at most twice. A direction that has not settled keeps its points, is marked
       ``settles: false`` and leaves its arc out with its figures. NOR2xp33_R A stands in ``signoff/pending`` on
       this; its widest points lie 0.061 to 0.151 ps short of settled at T of 1 to 5 ns.
     - The Unsettled directions table of ``build/reports/delayfn_points.md``;
       ``DelayfnCheck.UnsettledDirectionLeavesItsArcOut``.
   * - P4
     - libngspice reports the halt that ends a run at its stop rule as ``doAnalyses: pause requested``, which the
       engine took for a failed run.
     - Every stopped run failed
     - That line is not an error for a run that met its stop rule, and only for such a run.
     - ``Session.StopRuleEndsTheRunAfterItsCrossings``, which also runs a full job after a stopped one.
   * - P5
     - The first source corner kicked the output of a 6.14 ps negative pulse at INVx2_R (8.7 ps, 0.8 fF) across
       1% of VDD and back (at 1.23 and 2.36 ps). A rule that counted two crossings of that level ended the run
       5 ps after the input's second crossing, with the output still 0.057 V from its rail, and the repeat, ended
       by the same rule, failed its job.
     - A condition that cannot finish
     - The counts of a rule are ordered: each counts only crossings in its direction made after the one before it
       was reached, so the output must come back after the input's second crossing. A repeat runs its whole
       doubled window with no stop rule.
     - ``Session.StopRuleCountsInOrderAndInItsDirection``; ``RunMeasure.ExtremeAtTheWindowsEndIsRepeatedWithADoubledWindow``.

Testbench in a circuit's context
--------------------------------

W1 to W3 were raised by the review of the testbench in a circuit's context, which read the design and ran the
ngspice program. The other rows come from building the testbench and from its run in ``.ci/run`` on a clean clone
of commit ``0e4ed05``, unless a row says otherwise. The design itself is in the manual, Delay functions, Testbench
and Load.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Receivers cannot build the grid loads: one INVx2_R input is 0.808 and 0.819 fF, so a 0.8 fF point falls below
       one receiver and reads from a capacitor alone, the load that the probe disproved; four receivers give 3.233
       and 3.277 fF, 2% off 3.3 fF; and a NAND2xp33_R pin loads the two edges 17% apart (0.230 and 0.274 fF).
     - Grid loads that the testbench cannot build
     - The load axis is counted in receivers from one (``delayfn.load_receivers``). A testbench builds whole
       receivers up to ``delayfn.whole_receivers`` and tops up with a capacitor above the last. Each condition
       stores the load of each output edge, and the delay-function file, ``cuvol check cases`` and the circuits'
       reference look each edge up on its own axis.
     - ``DelayFunctionDeck.*``, ``LoadMakeup.*``, ``CaseGrid.EachEdgeIsHeldToItsOwnAxis``,
       ``DelayFileArcAt.WaveformLevelByLevel``, ``GlitchReference.WrittenChannelTakesEachEdgeAtItsOwnLoad``;
       ``cuvol check cases`` holds all 17 R gates on the first load line.
   * - W2
     - One INVx2 pre-driver cannot give the fastest slews (7.31, 5.81, 6.20, 6.92, 8.66 and 10.56 ps for 1, 2, 3,
       4, 6 and 8 drivers), and NOR2xp33_R is driven by a NAND2xp33_R in the NAND2/NOR2 chain, not by an INVx2 with a
       capacitor on its input.
     - Conditions that the testbench cannot reach, or reaches with the wrong input shape
     - Pre-drivers and drivers step together through rungs of 1 into 1, 2 into 2, 4 into 3 and 8 into 4, first of
       the cases' driving cell and then of INVx2. The NAND2xp33_R rungs reach 7.32 ps at best into NOR2xp33_R (in the
       ngspice program), so NOR2xp33_R takes INVx2 drivers at 3 ps and NAND2xp33_R drivers at 8.7 and 25 ps.
     - ``DriverRungs.EachDriversRungsInTurnWithPreDriversDoubling``; the testbench columns of
       ``build/reports/delayfn_points.md``.
   * - W3
     - A loaded receiver costs 0.58 to 0.70 ms a time point and four cost 1.49 to 1.59 ms, against 0.16 to 0.25 ms
       for a capacitor; scaled, the delay functions alone would take about 42 minutes on two cores.
     - CI budget
     - Runs are sized to their pulses (previous section). CI builds one receiver and a top-up capacitor, the
       release configuration whole receivers, and ``make check`` repeats INVx2_R A at 25 ps and four receivers with
       four whole receivers. There the whole receivers gave settled delays 0.32 and 0.36 ps longer, output slews
       7.3 and 6.7 ps longer and edges 0.50 and 0.80 ps later, and the fitted channel of the top-up condition missed
       the whole-receiver points by up to 3.37 ps, so the top-up capacitor does not stand in for receivers at
       heavy loads. This stands in ``signoff/pending`` as ``brief:whole-receivers``.
     - CI's stage times on two cores in the results; ``build/reports/whole_receivers.md``;
       ``WholeReceivers.*``.
   * - T1
     - The halt that ends a run at its stop rule was reported as ``doAnalyses: Too many iterations without
       convergence`` on the new testbench, where it landed inside a Newton iteration, and every calibration step of
       INVx2_R A at 8.7 ps and one receiver failed, also when repeated at 0.97 times the step.
     - Every condition failed
     - Nothing that ngspice prints after a run has passed its stop time is an error of the run, because every sample
       that it keeps lies before that time.
     - ``Session.ErrorAfterAMetStopRuleIsNoFailure``, whose source fails from 42 ps on, a few steps after the stop;
       with the earlier rule it failed 10 runs of 10.
   * - T2
     - Eight pre-drivers into four drivers couple the source's edge into the DUT input through the drivers' Miller
       capacitance, which lifted it above its 10% threshold (0.07 V) and back before it swung. In the ngspice
       program, slews from the first crossings of the thresholds gave INVx2_R's input 7.69 ps rising where it rose in
       3.23 ps, and −189.7 ps falling.
     - Wrong input slews and a calibration that cannot converge at 3 ps
     - A slew runs from the last crossing of the near threshold before VDD/2 to the first crossing of the far one
       after it.
     - ``RunMeasure.KickTowardsTheNearThresholdBeforeTheSwingIsNotItsStart``.
   * - T3
     - With the receivers' outputs left out of the nodeset the operating point fell back on dynamic gmin stepping:
       247 to 253 Newton iterations in the ngspice program on INVx2_R with one receiver, against 6 with them.
     - Run time: more than a short run's transient
     - The nodeset sets every receiver's output and its loaded copy's output at its rail.
     - ``DelayFunctionDeck.BuildsEveryReceiverAndTopsUpOnlyAboveTheLastWholeOne``.
   * - T4
     - A driver that cancels a pulse before the DUT sees it would let the search report the driver's edge as the
       DUT's, since the DUT cancels every pulse that never reaches it.
     - A wrong edge with no sign of it
     - A search fails when the widest cancelled pulse of its bracket never crossed VDD/2 at the DUT's input. No
       search of the CI sample failed on it.
     - ``EdgeSearch.EdgeOfADriverThatCancelsFirstFails``.
   * - T5
     - At INVx2_R A's cases condition (7.48 ps, one receiver) the measured rising edge, −0.689 ps, lies 0.071 ps
       below the fixed point that the fitted channel interpolates from the grid (−0.619 ps), so the channel cancels a
       held-out pulse that the gate passes, and the arc is left out of the file. With the linear load (``make check`` on
       ``f947f00``) the same stretch was 0.213 ps wide but held no held-out point.
     - An arc left out of the file
     - None here: the edge is measured at a step that does not hold it (the ``steps:`` rows), and the channel
       keeps it between grid points only where the grid is dense enough. Both are the subject of the next step of
       the build order.
     - ``delayfn:INVx2_ASAP7_75t_R/A`` in ``signoff/pending``; the held-out table of ``build/reports/delayfn.md``.
   * - T6
     - Inside a chain a runt input delays a gate's first output crossing beyond its settled delay by an amount set
       by the runt's own width, which a causal channel cannot know when it schedules that edge: 1.68 and 1.82 ps at
       ``inv_chain_r`` g5, 3.79 and 2.98 ps at ``nand_nor_chain_r`` g4. No testbench removes it.
     - Transition counts that the replayer cannot match on some cases
     - The stage-edge table reports it. With the new testbench the stages' measured edges lie within 0.034 ps of
       the reference's edge, so the window that it opens is the runt's first edge alone. A listed circuits miss is
       to record its clean figures per net, and ``inv_chain_clear_r`` keeps its pulses out of the window.
     - The stage-edge table of ``build/reports/circuits.md``. The replayer and its judgement are not built
       (``brief:replayer``, ``brief:circuits``).

   * - T7
     - Review of the documents: OpenSTA on the INVx2_R Liberty timed a five-stage chain over 10% slow at 80 ps
       ramps; a replay cancels pulses that NOR2xp33_R B passes at 3 ps.
     - Overstated documents
     - The manual says so.
     - ``brief:timed-paths``, ``brief:replayer``
