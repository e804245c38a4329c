cuvol reference manual
======================

cuvol characterises ASAP7 standard cells in ngspice, loaded as libngspice, with the kit's BSIM-CMG models at the
typical corner (0.7 V, 25 °C). Cells are simulated from the kit's own SPICE netlists with their extracted
parasitics. All crossings are taken at the thresholds of the kit's Liberty (50% for delay, 10% and 90% for slew).
Times are in ps, capacitances in fF and voltages in V throughout.

Simulation sessions
-------------------

A characterisation is a list of jobs. The parent process hands them to workers over pipes and collects the
results in job order, so the output never depends on scheduling. Each worker is a process of its own that holds one
libngspice instance, because libngspice keeps global state.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
   * - Workers
     - ``CUVOL_JOBS``, default one per core
   * - Threads per run
     - one: ``set num_threads=1`` is sent before the first circuit and written to the run folder's ``.spiceinit``
   * - Run folder
     - ``build/runs/wN/`` for worker N, holding the last deck, ``runs.log``, ``failed.log`` and ngspice's own output
   * - Run limit
     - 200,000 accepted time points, counted as they arrive; the run is then halted with ``bg_halt`` and fails
   * - Circuit limit
     - a worker is restarted after 500 circuits
   * - Models
     - ``bsimcmg.osdi`` is loaded once per worker; decks include ``7nm_TT.pm`` and set ``.temp 25`` and
       ``.options tnom=25``

A deck is loaded once with ``ngSpice_Circ`` and run many times. The second line of every deck template lists
what each run changes (``* alters: cload @vpin[pwl]``). ngspice keeps every alter of earlier runs, so each run must
send that whole set and the engine refuses a job that does not. Only the watched vectors are saved, and
``destroy all`` follows every run. A command that runs several rounds of jobs keeps its workers from one round to
the next, so a worker only reloads its deck when the next job's deck differs.

Waveforms arrive through the SendData callback at every accepted time point. A crossing detector per watched
vector and threshold records each crossing with its direction, by linear interpolation. A sample that lies exactly
on the threshold starts a crossing only when the next sample leaves on the other side. Between crossings the
detector keeps the least and greatest value, so a pulse that never reached the threshold is still seen with its
height, and the time of each. The last sample's time and value are kept too. Integrals of a vector, and its
value, are taken at given times (marks).

A transient job may carry stop rules. A rule is a sequence of crossing counts, each on a watched vector and
threshold, in a direction or either; each count only takes crossings made after the one before it was reached. Once
every count of a rule is reached, the run ends a given time later: samples past that time are dropped and the run is
halted with ``bg_halt``. Because the dropped samples never reach a detector, the result does not depend on when the
halt lands. ngspice reports that halt as ``doAnalyses: pause requested``, or as ``Too many iterations without
convergence`` where it lands inside a Newton iteration, which the delay-function testbench with its receivers met on
most runs. Nothing that ngspice prints after the run has passed its stop time is an error of the run, because every
sample that the run keeps lies before it.

A job may run a DC sweep, an AC analysis or an operating point in place of the transient. Such a job watches no
crossings. It names the vectors that it records, and each arrives through the same callback, sample by sample, with
its real and imaginary parts.

A run fails when ngspice reports an error or a convergence failure (``Error``, ``Timestep too small``,
``singular matrix``, ``doAnalyses``), when it calls ControlledExit, when a watched vector is missing, or at the run
limit. A failed run gives no data and no default. A simulation error is repeated once at 0.97 times the maximum
step, which is logged in ``runs.log``. A run that fails twice fails its job, and the message names the deck. A DC,
AC or operating-point run has no step to change and fails at its first error.

Results are cached in ``build/cache/`` under the XXH3-128 hash of the deck text (with every included file replaced
by the hash of its contents), the alters of the run, the analysis command with its step, the watched vectors and
marks, the recorded vectors, the stop rules, the run limit, the ngspice version string, the OSDI library and the
result format. An entry carries the hash
of its own body and is written under a temporary name and renamed. An entry that does not parse or match is removed
and the run is repeated. Failures are never cached, and the checks' own runs bypass the cache.

Netlists
--------

``cuvol netlist CELL`` writes ``build/netlists/CELL.sp`` from the kit SPICE of the cell's flavour: the cell's
``.subckt`` and every ``PM_`` subcircuit that it instantiates. Transistor lines are renamed from ``M...`` to
``NM...``, because BSIM-CMG is an OSDI device in ngspice, and their ``W=`` is dropped, because ``nfin`` sets the
width. A missing subcircuit, or a kit other than ``asap7``, is an error.

Settled tables
--------------

The arcs of a cell follow from its output function in the kit's Liberty. For each input pin, every state of the
other inputs under which the output follows the pin is one arc. NAND2 and INV have one arc per pin and no ``when``.

Each table point is one run of ``decks/settled.sp``. A straight ramp between the rails, whose 10 to 90% time is
the slew, drives the pin up and, once the output has settled, down again. The other inputs sit at the arc's state
and the output drives a capacitor. One run gives both output edges.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
   * - Grid
     - the kit cell's own ``index_1`` and ``index_2`` of the same arc; points added in ``config`` under
       ``[settled.added.CELL]`` are merged in and listed in the report
   * - Maximum step
     - 1 ps (``settled.max_step_ps``)
   * - PWL corners
     - 5 ps and more into the run, off the grid of the step and of 0.97 times the step
   * - Window
     - first 30 ps plus 25 ps per fF of load after each ramp; the output must lie within 0.5% of VDD of its rail
       before the next edge and at the end, or the window is doubled, at most three times
   * - ``tstop``
     - 20 maximum steps after the second window
   * - Delay
     - 50% of the input to 50% of the output
   * - Slew
     - 10% to 90% of the output, times ``slew_derate_from_library``

Pin capacitance is the charge drawn through the pin's source over a full rise, and over a full fall, divided by VDD,
at the first slew and load of the pin's first arc. ``capacitance`` is the mean of the two. Most of that charge is
Miller charge that flows after the input has crossed VDD/2, so an NLDM stage that drives the pin through this
capacitance is slower than one that drives the real gate, enough that a review's run of OpenSTA on the written
INVx2_R Liberty timed a five-stage INVx2_R chain at fanout one more than 10% slower than its transistor-level run
behind input ramps of 80 ps and slower.

Liberty
-------

``cuvol liberty --config config/ci.toml`` characterises every cell of ``settled.cells`` and writes one library per
cell and corner, ``build/lib/tt/CELL.lib``, named ``cuvol_CELL_tt``, and the report
``build/reports/settled.md``.

The header comes from the kit library that holds the cell: units, delay and slew thresholds,
``slew_derate_from_library``, ``nom_process``, ``nom_voltage``, ``nom_temperature``, ``voltage_map``, the operating
conditions, ``input_voltage``, ``output_voltage`` and the ``lu_table_template`` that the cell's tables name. A
missing header attribute is an error. No value table and no driver waveform of the kit is written, so the straight
ramp of the testbench is the input waveform of the file. Area is the cell's ``SIZE`` in the kit's LEF, and
``max_capacitance`` is the last load index of the kit's grid.

A cell whose library misses signoff's ``arcs`` or ``reference`` is characterised and reported but not written. It
stands in ``signoff/pending`` as ``cuvol:liberty:CELL/tt/present`` with its measured error.

Device tables
-------------

``cuvol devices --config config/ci.toml`` sweeps every device of ``devices.names`` at the corner of the
configuration and writes ``build/devices/DEVICE.json`` and the report ``build/reports/devices.md``. The devices are
the kit's ``nmos`` and ``pmos`` in the ``rvt``, ``lvt`` and ``slvt`` flavours, at L = 20 nm and one fin, simulated
from ``decks/device.sp`` with the kit's model card of the corner.

The testbench holds the drain at 0 V and moves the source and bulk together, with the gate source referred to the
source node. The model places 1 mΩ resistors in series with drain and source, so the current of a terminal that
sits near 0.5 V is resolved only in steps of 2\ :sup:`-43` A (about 0.11 pA), close to 1% of an ``rvt`` off
current (the results give the run). At a terminal held at 0 V the step is far below any current of interest. The pfet is swept with its own
signs (gate and drain below the source) and stored by magnitude.

.. list-table::
   :header-rows: 1

   * - Table
     - Analysis
     - Axes
     - Interpolation
   * - ``drain_current`` (mA per fin)
     - nested DC sweeps of the drain and gate sources, one run per span of the drain axis
     - \|Vgs\| 0 to VDD in 10 mV steps; \|Vds\| 0 to 10 mV in 0.5 mV, to 50 mV in 1 mV, to VDD in 5 mV steps
     - logarithmic in \|Id\| along Vgs, linear along Vds
   * - ``gate_capacitance`` (fF per fin)
     - one AC run at 1 MHz per point, Cgg = −Im(I\ :sub:`gate`) / (2π f), with the gate source's current
       flowing into its positive node
     - \|Vgs\| as the drain current; \|Vds\| at 0 and VDD only
     - linear along both axes

The drain axis is refined toward 0 V because the subthreshold current rises there as 1 − exp(−Vds/vt), and the
error of a straight line across the first interval grows in proportion to its width. At Vds = 0 only gate leakage flows, of either sign and
at most about 0.5 pA, so where two neighbouring values along Vgs differ in sign or one is zero, the reading is
linear. The Cgg table is read between its two rows linearly, and only the rows themselves are checked.

A reading outside the table is refused, with no extrapolation. Currents and capacitances are per fin and are
multiplied by the fin count of the device that is read. A table file that does not parse, lacks a key, holds a row
of the wrong length or units other than ``1V``, ``1mA``, ``1ff`` and ``1Hz`` fails to load.

Delay functions
---------------

``cuvol delayfn --config config/ci.toml`` measures the delay functions of every cell of ``delayfn.cells``. For each
arc and condition it writes the training and held-out points of δ↑(T) and δ↓(T), the settled and least delays,
and the cancellation edge, to ``build/delayfn/points/tt/CELL.json`` (format ``cuvol-delayfn-points 3``). The
delay-equivalent pin loads go to the same file and, for the cells of ``delayfn.receivers`` too, to
``build/delayfn/pins/tt.json``, with those of every arc's receiver. The report is ``build/reports/delayfn_points.md``. T is the time from an output
crossing to the next input crossing, negative when the input turns back before the output has crossed, and the
delay runs from that input crossing to the output crossing it causes.

Pin loads
~~~~~~~~~

A gate input loads its driver less than its full-swing charge while the driver crosses VDD/2, so the delay
functions take loads in delay-equivalent capacitance. ``decks/pin_load.sp`` drives the pin from an INVx2 of the
cell's flavour whose input is a straight ramp of ``delayfn.driver_slew_ps`` (10 ps). The pin's cell drives a copy of
itself, through the same pin, and the other inputs sit at the state of the pin's first arc. A secant search then
finds, for each input edge, the linear capacitor that gives the driver the same delay, within 0.002 ps, in at most
12 runs. The full-swing charge drawn by the pin is reported beside it. Pin loads are measured for every cell of
``delayfn.cells`` and ``delayfn.receivers`` and for every cell that receives an arc in its testbench.

Testbench
~~~~~~~~~

``decks/delay_function.sp`` places the DUT where a circuit places it. An ideal PWL source with 1 ps ramps drives a
row of pre-drivers in parallel, which drive the drivers in parallel, which drive the DUT's pin. The DUT's output
drives real receivers, and each receiver's output drives one more input of its own cell, whose output is left open.
Capacitors at the DUT's input (``cin``) and output (``cload``) make up the rest of the slew and the load. The other
inputs of the DUT sit at the arc's state, and the other inputs of every driver and receiver at the state of the
first arc of the pin it uses. The maximum step is 0.25 ps (``delayfn.max_step_ps``).

.. list-table::
   :header-rows: 1

   * - Stage
     - Cell
   * - pre-driver
     - INVx2 of the DUT's flavour, pin A
   * - driver
     - the cell and pin that most often drive the arc's pin in the circuit cases (NAND2xp33_R pin A for NOR2xp33_R
       pin A, NAND2xp33_R pin B for pin B); INVx2 A of the flavour where no case drives the cell, or where the cases'
       driver cannot reach the condition's slew
   * - receiver
     - the pin that the outputs of the arc's gates most often drive in the cases (INVx2_R A for INVx2_R, NAND2xp33_R
       B for NOR2xp33_R pin A, NAND2xp33_R A for pin B); INVx2 A of the flavour for a cell that no case uses

A pin that no gate of the cases uses takes the driver and receiver of the cell's other gates. A primary input drives
no arc here, and a stated load cell of a case counts as a receiver.

The driver stage is sized with its pre-drivers. One INVx2 pre-driver cannot bring the DUT's input under 5.8 ps,
whatever the number of drivers, because the drivers' own input then slows. The calibration therefore steps through
rungs of 1 pre-driver into 1 driver, 2 into 2, 4 into 3 and 8 into 4, first of the cases' driving cell and then of
INVx2, and takes the first rung that is as fast as the condition or faster; the capacitor ``cin`` then makes up the
rest. In the ngspice program on INVx2_R, these rungs gave the DUT's input 7.31, 4.56, 3.57 and 2.96 ps with INVx2
drivers, and 12.63, 9.06, 7.90 and 7.32 ps with NAND2xp33_R drivers into NOR2xp33_R. The slew of a condition is the
mean of the measured 10 to 90% rising and falling input slews, within 1% of the grid value, and both are recorded.
A strong pre-driver kicks the DUT's input towards its near slew threshold through the drivers' Miller coupling
before it swings, so each slew runs from the last crossing of the near threshold before VDD/2 to the first crossing
of the far threshold after it.

The pre-driver inverts and so, in these cells, does the driver, so the source moves as the DUT's input does. The
source is one pulse or one step of at most five corners, sent as an alter of ``@vsource[pwl]``. The deck sets a
``.nodeset`` of the source, the node between pre-drivers and drivers, the DUT's input and output, and every
receiver's and loaded copy's output, at the rails that the run starts from, so a worker holds one deck per testbench
and starting rail. The nodeset is a first guess only. In the ngspice program, on INVx2_R with one receiver, the
operating point took 6 Newton iterations (``rusage totiter``) with it, and 247 to 253 with dynamic gmin stepping
where the receivers' outputs were left out of it or it was dropped.

A search for the cancellation edge fails when the widest cancelled pulse of its bracket never crossed VDD/2 at the
DUT's input, because the edge would then be the driver's.

Load
~~~~

The load of a condition is counted in receivers. One receiver's load is the mean of its pin's delay-equivalent
loads for a rising and a falling input, so a grid point of ``n`` receivers is ``n`` times that in fF. A testbench
builds whole receivers up to ``delayfn.whole_receivers`` and makes up the rest with the top-up capacitor
``cload``, which is therefore zero for a whole count within the limit. A load below one receiver is refused, because
it would be a capacitor alone, which drew more Miller charge than a receiver that does not complete its own switching
on a glitch and set δ up to 1.45 ps too long at small T.

Each condition stores the load of each output edge: the receivers' delay-equivalent loads of that edge plus the
top-up capacitor. They differ because one pin loads the two edges differently (NAND2xp33_R A: 0.230 fF for a rising
output and 0.274 fF for a falling one). The load of a condition, and ``index_2``, is their mean. The delay-function
file keeps both per-edge axes, and every reader looks each edge up on its own.

The top-up capacitor adds the same linear load to both edges. It matches the settled delay of the receivers that
it replaces, but not their slew or their partial swings, so CI's heavy conditions describe a fanout of one receiver
and a capacitor rather than of several receivers (results, Testbench in a circuit's context). CI builds one receiver
and tops the load up with the capacitor (``whole_receivers = 1``), and the release configuration builds up to
eight. ``make check`` measures INVx2_R A at 25 ps and four receivers both ways and writes
the difference to ``build/reports/whole_receivers.md`` (see One condition).

Conditions
~~~~~~~~~~

Each arc has a grid of input slew (``delayfn.slews_ps``) and load (``delayfn.load_receivers.CELL``, in receivers). The
grid must hold every gate of the circuit cases. Loads run from one receiver, the lightest fanout, to four times the
heaviest fanout of the cell in the cases.

.. list-table::
   :header-rows: 1

   * - Cell
     - Slews (ps)
     - Loads (receivers)
     - Heaviest fanout in the cases
   * - INVx2_ASAP7_75t_R
     - 3, 8.7, 25
     - 1, 2, 4 of INVx2_R A (0.814, 1.63 and 3.25 fF)
     - one INVx2_R input
   * - NOR2xp33_ASAP7_75t_R
     - 3, 8.7, 25
     - 1, 2, 4 of NAND2xp33_R B for pin A and of NAND2xp33_R A for pin B
     - one NAND2xp33_R input

Runs
~~~~

Each run applies one pulse or one step to the pre-drivers, starting from the operating point, so every pulse
starts from a settled state. The source leaves its rail 1 ps after time zero, at an offset that keeps every corner
off the grids of the maximum step and of a tenth of it. A positive pulse at the DUT input gives a point of the
output edge that its second input edge causes, and a negative pulse gives the other edge.

A run's window is the time from the source's last turn to the end of the run. For a pulse it is the lag from the
source's turn to the DUT input crossing of that edge, plus the time from that crossing to 99% of the output swing
on the settled waveform, plus 20 maximum steps, all taken from the condition's calibration. A run also ends 20
maximum steps after its last crossing, by stop rules: a pulse once the DUT input has crossed twice and the output
has then come back across VDD/2 or to within 1% of VDD of its rail, a step once the input has passed its far slew
threshold and the output 99% of its swing.

.. list-table::
   :header-rows: 1

   * - Outcome of a pulse
     - Rule
   * - survivor
     - two output crossings, away and back
   * - cancelled
     - no output crossing, the output within 1% of VDD of its rail at the end of the run, and its extreme towards
       the other rail before the last sample
   * - incomplete
     - anything else that is not an error: one output crossing, an output away from its rail, or an extreme at the
       last sample

An incomplete run, step or pulse, is repeated once with a doubled window and no stop rule. The repeat has its own
label, cache key and line in ``runs.log``, and each condition counts its repeats (``doubled``). A repeat that is
still incomplete fails its job. The output must be within 0.5% of VDD of its rail before the source moves, or the
run fails.

The settled edges of an output edge are the step of that edge in the condition's last calibration round and the
first edge of every surviving pulse whose first output crossing comes before its source turns back. All of them
start from the operating point. The settled delay is their median, and the points file gives their count and
spread. The settled output slew, input slew and waveform come from the step. The least delay is the least delay of
any surviving pulse of that edge. Both selections sort their inputs and do not depend on their order.

A condition first calibrates its slew with a rising and a falling step a round, then searches the cancellation
edge of both directions together, then places its points; all runs of a round go to the pool at once. The first
calibration round has a window of 40 ps plus three times the slew plus 25 ps per fF of load; each later round has
twice the time from the source's turn to 99% of the output swing in the round before, plus 20 maximum steps.

Cancellation edge
~~~~~~~~~~~~~~~~~

For each direction the search tests eight source widths a round, each in a run of its own. The first round spreads
them up to three times the settled delay plus the input slew, and fails if none survives. Each later round spreads
them over the bracket between the widest cancelled and the narrowest surviving width or, where the squared output
widths of the two narrowest survivors predict the edge inside the bracket, over a ninth of the bracket around that
prediction.

The search ends when the width bracket, times the slope of T against width from the narrowest survivor to the
first survivor at least 0.005 ps wider, spans less than 0.05 ps, and fails after eight rounds. T_edge is the measured
T of the narrowest survivor. At a 0.25 ps step a survivor narrower than a cancelled pulse can occur within about
0.0001 ps of the edge. It is counted as noise, and the bracket keeps the widest cancelled width and the narrowest
survivor above it.

Points
~~~~~~

Training points are placed at source-width offsets of 0.005, 0.01, 0.02, 0.05 ps and on in 1, 2, 5 steps above the
narrowest survivor, first up to six settled delays. While no point lies within 0.05 ps of the settled delay, the
offsets are extended to four times the widest, at most twice. Training ends at the first point within 0.05 ps. A
direction that has not settled after two extensions keeps every point and is marked ``settles: false``; its arc is
left out of the delay-function file with the widest point's delay, its T and its distance from the settled delay,
and the points report lists it under Unsettled directions. One held-out width is drawn in every interval between
neighbouring training offsets, and one below the first, evenly in the logarithm of the offset, from a generator
seeded with ``delayfn.held_out_seed`` (2 unless set) and the condition and direction. Held-out points are stored
apart and are never training widths. Another seed draws a fresh held-out set for the same training points, so the
written arcs can be scored on it, and the points file records the seed it was drawn with. ``cuvol check delayfn`` refuses points whose seed is not the configuration's.

Settled waveforms
~~~~~~~~~~~~~~~~~

The output is also watched at 27 levels of its swing, from 1% to 99%, and each settled step gives the time of every
level after its input crossing. A level before the 50% crossing takes its last crossing ahead of it and a later
level its first crossing after it, so a Miller kick the wrong way at the start still gives one time per level. The
waveform of an output edge is that of its step in the last calibration round, kept strictly increasing.
These waveforms stay in the points file under ``build/`` and are not committed.

Off-grid conditions
~~~~~~~~~~~~~~~~~~~

Each arc is also extracted at two conditions off its grid, which judge the interpolation of the written models:
the centre of the grid's last cell, and the median input slew and delay-equivalent load of the arc's gates in the
circuit cases (of the cell's gates where no case uses the pin). They are listed under ``off_grid`` in the points
file and never enter a fit.

One condition
~~~~~~~~~~~~~

``cuvol delayfn --only CELL/PIN/SLEWxLOAD`` measures one arc at one condition and nothing else: no fits, points
files or delay-function files. The cell must be one of ``delayfn.cells`` and the pin must have one arc; the
condition is a grid condition or the centre of the grid's last cell, with the load in receivers as the grid writes
it (``INVx2_ASAP7_75t_R/A/8.7x1``). The receiver's pin load is read from ``build/delayfn/pins/tt.json`` and measured
where that file lacks it. The cases condition needs the cases' operation and is not taken alone. An unknown cell,
pin or condition fails with its name and what the configuration has. The held-out widths are drawn with the
condition's own seed, so they are those of the whole extraction.

The result is ``build/delayfn/only/tt/CELL_PIN_SLEWxLOAD.json`` (format ``cuvol-delayfn-condition 2``): the
condition as the points file holds it, the testbench deck of each starting rail, and every run with its cache key,
kind, polarity, width, window, stop, source PWL, accepted time points, seconds in ngspice, whether it was a repeat
and whether it was complete, and its last crossing at the DUT.

With ``--whole-receivers N`` the condition is built with up to ``N`` whole receivers in place of the
configuration's count, and written as ``CELL_PIN_SLEWxLOAD_wN.json``. It is then compared with the same grid
condition of the points file in ``build/reports/whole_receivers.md``: both testbenches, their per-edge loads,
settled delays and slews, least delays and edges, and their cost, with the differences (whole receivers less top-up),
and the worst error of the written channel at that grid point against every training and held-out point of the
whole-receiver run. The channel was fitted on the top-up condition, so all of those points are unseen by it. The
figure is a score and gates nothing. ``make check`` runs it at INVx2_R A, 25 ps and four receivers.

Benchmark
~~~~~~~~~

``bench/delayfn_points`` (Python 3, standard library) times one condition, INVx2_R A at 8.7 ps and one receiver unless
``--only`` names another, on one core. Each of three rounds runs ``cuvol delayfn --only`` from an empty cache with
one worker and the build's pin loads, then the ngspice program once per complete pulse run of that condition, on a deck of the same
testbench with the same source: once to the run's window and once cut 20 maximum steps after the run's last
crossing at the DUT. It reports the median core-seconds of each method, their ratio, and cuvol's accepted time
points against the cut decks', in ``build/reports/bench_delayfn.md``. ``make check`` runs it once. A time on a
shared machine is a benchmark figure: the targets (cuvol at half the program's time or less, and within 1.5 times
the cut decks' time points) gate nothing, but a benchmark that cannot run fails. A missed target stands in
``signoff/pending`` with its figure and the run that measured it. ``bench/test_delayfn_points.py``
tests its decks and its summary, and ``make check`` runs it with the unit tests.

Involution fits
---------------

Three channel families are built for every arc and condition. Each is an involution for any of its parameters:
after an input crossing the output leaves the switching waveform that it was on, δ_p later, and continues on the
other from the level it had reached. The families differ in where the waveforms come from.

.. list-table::
   :header-rows: 1

   * - Family
     - Switching waveforms
     - Fitted
   * - ``exp``
     - first order, with time constants τ↑ and τ↓; the settled delays are δ_p + τ ln 2
     - τ↑, τ↓ and δ_p
   * - ``waveform``
     - the measured settled waveforms of the condition, started at the input crossing plus δ_p
     - δ_p
   * - ``fitted``
     - constructed from the measured delay functions themselves
     - nothing: δ_p is set by the measured edges

The waveform family drops levels that the measured output reaches before δ_p and starts its table at progress 0 at
time 0, so its settled delays equal the measured ones for any δ_p. Past the last level the approach to the rail is
exponential with the time constant of the last table segment.

The exp family fits τ↑, τ↓ and δ_p, and the waveform family δ_p alone, to the training points of both directions
of one condition with Eigen's Levenberg-Marquardt. Residuals are the errors divided by their bound (5% of the delay
or 2 ps, whichever is larger), and the measured edge of each direction adds the residual (T_edge + δ_p) / 1 ps, so
the fixed point is held to the edge. The weights move toward the worst point over 25 rounds, and the fit keeps the
round with the least worst residual. A solve that takes more than 200 iterations, or stops without converging, fails
its condition and the arc, and no parameter is written for it.

Fitted family
~~~~~~~~~~~~~

Any delay function that rises from δ_p at T = −δ_p to its settled value is produced by some pair of monotone
switching waveforms, because δ↑ reads only the lower halves of the rising and falling waveforms and δ↓ only their
upper halves. The fitted family builds that pair from the points.

Its pure delay is δ_p = −min(T_edge↑, T_edge↓), so that, with T measured from the gate's own first output edge, the
channel passes every pulse that the gate passes in either direction. Each direction's delay function is the monotone
piecewise-cubic interpolant (Fritsch–Carlson, from Boost.Math's ``pchip``) through the anchor (−δ_p, δ_p) and the
training points. Each point is held at the running maximum of the points before it and at most at δ∞. The last
training point, the first within 0.05 ps of the settled delay, is taken at δ∞, and the function stays at δ∞ beyond
it. Boost's interpolant needs four knots, so the family needs three training points in each direction.

With a = δ∞↑ − δ_p and b = δ∞↓ − δ_p, the rising waveform rises in a straight line to ½ at time a and the falling
waveform falls in a straight line to ½ at time b, counted from the start of the switch. The other halves follow
from the two delay functions: the falling waveform below ½ at time x ≥ b is the rising waveform's level at
δ_p + a − δ↑(x − δ_p − b), and the rising waveform above ½ follows from δ↓ in the same way. Both are written as the
time of each of 200 levels from ½ to 0.9975 in steps of 0.0025, the same levels for every condition, so that the
file's reader blends them across conditions level by level as it blends the waveform family. Below ½ the reader
draws the straight line from the start of the switch.

A level step is 0.005 (δ∞ − δ_p) of delay, so the tables, read as the reader reads them, follow the interpolant
within that: 0.02 ps for δ∞ − δ_p of 4 ps, 0.1 ps for 20 ps. Where a direction's data lie below δ_p just above its
own edge, the running maximum holds its delay at δ_p, and the constructed waveform sits at ½ for that stretch.

In measured T, between the two measured edges the channel keeps pulses that the gate cancels: for the direction whose
edge lies later, at T from −δ_p up to that edge. Both measured edges are written into the file beside δ_p, so that
the replayer can count the transitions that fall in this window. A replay places the first output edge at δ∞ instead,
so where the gate's first edge comes early, as behind the strong drivers of the fastest slews, the replayed channel
can cancel a pulse that the gate passes.

Judgement
~~~~~~~~~

Each family is then judged from its tables as the file's reader interpolates them, at every grid condition and at
both off-grid conditions.

.. list-table::
   :header-rows: 1

   * - Check
     - Figure
     - Bound
   * - held-out
     - worst error of the model against the held-out points of both directions; a held-out pulse that the channel
       cancels is a miss
     - 5% of the direct delay or 2 ps, whichever is larger
   * - settled
     - the model's settled delays against the measured δ∞
     - 5% or 2 ps
   * - involution
     - worst \|−δ↓(−δ↑(T)) − T\| over 400 T from the measured edge to the last training T of each direction, in
       both orders, on the delay function without its cancellation rule; T where the delay lies within 1e-6 ps of
       its settled value are skipped, because the way back then returns only rounding
     - 1 ps
   * - fixed point
     - \|T_edge + δ_p\| of each direction; for the fitted family this is the distance between the two measured
       edges on the grid
     - 1 ps

An arc takes the first family that passes every check at every condition, in the order exp, waveform, fitted. The
exp family is preferred because it is the one whose parameters the transistors explain. An arc where no family
passes is left out of the file and listed as ``delayfn:CELL/ARC`` with the worst figures of each family. The report
``build/reports/delayfn.md`` gives the written family of each arc, then every condition's held-out error of all
three families side by side with the fitted δ_p, both measured edges and the window, then the checks of every family
at the heaviest and lightest conditions, the off-grid conditions and every grid condition, and the fitted
parameters. The exp figures are reported in full for every arc, because they measure how far the first-order
switching waveform explains the gate.

Delay-function file
-------------------

``cuvol delayfn`` writes ``build/delayfn/tt/CELL.json`` for every cell of ``delayfn.cells``. Tables are rows over
``index_1`` (input slew, ps) and columns over ``index_2`` (delay-equivalent load, fF), as in Liberty. A column's
load differs between a rising and a falling output, so each arc also gives the load of each column for either
edge, and ``index_2`` is their mean.

.. list-table::
   :header-rows: 1

   * - Key
     - Content
   * - ``format``, ``generator``
     - ``cuvol-delayfn 2``, and the command that wrote the file
   * - ``cell``, ``corner``, ``threshold``, ``units``
     - cell name; name, process, voltage and temperature; 0.5 of VDD; ``1ps`` and ``1ff``
   * - ``pins``
     - per input pin, the delay-equivalent capacitance for a rising and a falling input
   * - ``arcs[]``
     - ``pin``, ``output``, ``when``, ``timing_sense``, ``family`` (``exp``, ``waveform`` or ``fitted``),
       ``index_1``, ``index_2``
   * -
     - ``load_rise``, ``load_fall``: the load of each ``index_2`` column for a rising and for a falling output
   * -
     - ``settled_rise``, ``settled_fall``, ``slew_rise``, ``slew_fall``: settled delay and output slew per edge
   * -
     - ``delay_pure``: δ_p of the written family
   * -
     - ``tau_rise``, ``tau_fall``, ``exp_delay_pure``: the exp parameters of every written arc, and
       ``exp_for_replay``, false where exp missed
   * -
     - ``waveform_levels``, ``waveform_rise``, ``waveform_fall`` (per condition, the time of each level after the
       input crossing) and ``waveform_delay_pure``
   * -
     - ``fitted_levels``, ``fitted_rise``, ``fitted_fall`` and ``fitted_delay_pure``: the fitted family's levels from
       ½ upward, the time of each after the input crossing, and its δ_p
   * -
     - ``edge_rise``, ``edge_fall``: the measured cancellation edge of each direction
   * -
     - ``worst_error_ps`` (held-out, written family) and ``points`` (training and held-out points)

Every arc carries the tables of all three families, whichever is written. The reader refuses a missing key, a wrong
type, a non-finite number and a table whose shape does not match its indexes, naming the file. It also refuses
fitted levels that do not start at ½ and rise strictly below 1, fitted times that do not rise strictly from after
``fitted_delay_pure``, a condition whose earlier edge is not −``fitted_delay_pure``, and per-edge loads that do not
rise strictly or do not average to ``index_2``. Between grid points every table, and each level of a waveform, is
interpolated bilinearly: the tables of a rising output (``settled_rise``, ``slew_rise``, ``tau_rise``,
``waveform_rise``, ``fitted_rise`` and ``edge_rise``) along ``load_rise`` at the load of that edge, those of a falling
output along ``load_fall``, and the pure delays, which both edges share, along ``index_2`` at the mean of the two
loads. A condition outside an axis by up to 0.5% of its span is clamped onto the edge, and anything further out is
refused.

Circuit cases
-------------

``tests/cases/circuits`` holds each circuit as structural Verilog over the kit's cell names and a TOML file with its
stimulus and output loads.

.. list-table::
   :header-rows: 1

   * - Case
     - Circuit
     - Output load
   * - ``inv_chain_r``, ``inv_chain_l``, ``inv_chain_sl``
     - seven INVx2 of one flavour
     - two INVx2 of the same flavour in a row
   * - ``inv_chain_clear_r``
     - seven INVx2_R, with pulses that every stage passes or that the first stage cancels well below its edge
     - two INVx2_R in a row
   * - ``nand_nor_chain_r``
     - NAND2xp33_R and NOR2xp33_R in turn, the signal on pin A and pin B in turn, sides at the non-controlling level
     - two NAND2xp33_R in a row, each on pin A

Every input of a decaying train makes a settled edge pair and then positive and negative pulses that shrink from
100 ps to below the width that the chain cancels, 300 ps apart, with 5 ps slews. ``inv_chain_clear_r`` has pulses of
100, 40 and 20 ps, which reach the output, and of 2.5 and 1.5 ps, which the first stage cancels with a T in the
replayer's frame more than 1 ps below the channel's edge (see Glitch runs). The TOML keys are ``verilog``, ``top``,
``[inputs.NET]`` with ``slew_ps``, ``initial`` and ``edges`` (pairs of 50% time and level), and ``[outputs.NET]``
with ``load_cell``, ``load_pin`` and ``load_stages``. Every primary output needs a load cell, and a key, statement or
connection that the reader does not know is an error.

An output drives a row of ``load_stages`` load cells, at least two: the first on the output through ``load_pin``, each
next one on the output of the one before through the same pin, and the last one's output left open. A receiver
whose own output is open draws less Miller charge and makes its driver up to 1.1 ps faster at T of 2 to 3 ps, so the
load cell that the output drives is itself loaded.

At transistor level (``decks/circuit.sp``) each input is a PWL source with the stimulus in the deck text. Each edge
is a straight ramp from rail to rail over the slew divided by 0.8, centred on its 50% time. Where the ramps of two
neighbouring edges of one input overlap, both are cut halfway between their 50% times, so every crossing stays on
its time and a narrow pulse turns back short of the rail. Edges must strictly increase in time and alternate in
level, and no ramp may start before 5 ps. For the settled run each input in turn makes one rise and one fall, in a
window of 40 ps plus 20 ps per logic level, doubled up to four times until every net lies within 0.5% of VDD of its
rail before each edge.

Glitch runs
-----------

``cuvol circuits --config config/ci.toml`` runs every case of ``circuits.cases`` at transistor level through the
session layer and holds what each gate of a measured cell does against the delay-function file. It writes:

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - ``build/circuits/CASE.csv``
     - every VDD/2 crossing of every net: ``net``, ``time_ps``, ``direction`` (``rise`` or ``fall``)
   * - ``build/circuits/CASE_pairs.csv``
     - every input crossing of every measured gate, with its T, delay, the reference's delay and the error, the
       input's extreme after it, and whether it is a runt or cancelled
   * - ``build/reports/circuits.md``
     - the steps, the figures of every gate, the cancelled pulses in the window and the stage edges

Each gate is one item, ``circuits:CASE/GATE/pairs``: the worst error of its pairs over both T ranges against 2 ps.
A gate also misses where the reference cancels a pulse that the gate passes, and where it has no pair to judge. A
missed gate stays in the cases and on the list with its figures, so the command exits non-zero only on an unlisted
miss or a row that no longer misses. The command fails when a run fails, when a crossing cannot be paired, and when
a gate has no arc, condition or settled delay to be held against.

Step
~~~~

A case runs at the largest step of ``circuits.steps_ps`` (0.25, 0.125 and 0.0625 ps) at which its slice holds every
crossing within 0.05 ps of a ten times finer step, in count and direction too. The slice holds, for each input and
pulse direction, the narrowest pulse that reaches every primary output and the widest that does not, each alone
after a settled start. A whole run at the coarsest step finds them, and a case whose step is finer runs whole again
at that step. A case with no pulse that reaches the outputs fails. PWL corners are kept off the step grid of every
run.

Pairs
~~~~~

For every input crossing of a gate, T runs from the gate's previous output crossing and the delay to the output
crossing that the input crossing caused. An output crossing of the right direction belongs to the earliest unpaired
input crossing before it, as long as it comes before the input crossing after next; otherwise that input crossing
and the next one form a cancelled pulse. An output crossing that no input crossing caused, an input crossing left
with neither, and crossings out of order or of the wrong direction fail. The first input crossing of a gate has no
T. Each pair keeps the input's extreme between its crossing and the next, and an extreme within 20% of VDD of the
threshold marks a runt.

Reference
~~~~~~~~~

A gate is held against the written channel of its arc at its own condition: the input slew of its net in the case's
settled run (as ``cuvol check cases`` takes it, at the delay functions' step), and for each output edge the sum of
its fanout pins' delay-equivalent loads of that edge. Where the file leaves the arc out, the gate is held against
the fitted channel of the arc's measured cases condition (see Off-grid conditions), with the delays of each edge
moved by the gate's own settled delay less the condition's; the edges stay where they were measured. The nearest
grid condition is never used: at the NOR2xp33_R gates its settled delays are 1.3 and 1.9 ps shorter than the gates',
more than the errors to be measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken over
   * - error for T below 5 ps and at 5 ps or more: count, worst and rms
     - pairs that the gate passed, with a T and no runt; the error is the reference's delay less the gate's
   * - reference cancels
     - pairs that the gate passed where the reference cancels
   * - runts
     - runt pairs that the gate passed, and the largest of their delays beyond the gate's settled delay
   * - cancelled, in window
     - pulses that the gate cancelled, and those whose T in the replayer's frame is at or above the reference's edge
   * - kept below the edge
     - pulses that the gate kept, whose second crossing comes within three settled delays of the first one's output
       crossing, with a replayer-frame T below the reference's edge

The replayer's frame places the first output edge of a pulse at the gate's settled delay, as a channel does for a
pulse that follows a settled state: T = t(second input crossing) − t(first input crossing) − δ∞. A replayer keeps
every pulse above the reference's edge in that frame, so the pulses in the window are those that it cannot count
right.

Stage edges
~~~~~~~~~~~

For each stage of ``circuits.edges`` and each output edge, the case's own pulses give a bracket of source widths, the
widest pulse that the stage cancels and the narrowest it passes. Runs of eight pulses of that polarity alone, one
settle window apart, at the case's step, then narrow the bracket until the replayer-frame T of the widest cancelled
and the narrowest passed pulse lie within 0.02 ps, in at most eight runs. A pulse that passes below a cancelled one
is counted as noise. The report gives the narrowest passed pulse's measured T, its output width and input extreme,
its first output edge beyond the settled delay, and the reference's edge. Its measured T approaches the edge as the
square root of the width offset and carries the step's error there, so the output width says how near it came.

Checks
------

signoff's checks are not repeated here. The project's own checks print every item with its figure and bound, and
compare misses with ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Command
     - Item
     - Bound
   * - ``cuvol check steps``
     - every output crossing (10%, 50%, 90%) of the fastest corner of each settled arc, at 1 ps against 0.1 ps
     - 0.05 ps
   * -
     - every 50% crossing of a one-pulse run of the narrowest surviving pulse of each direction at each
       delay-function arc's heaviest condition, at 0.25 ps against 0.025 ps; a pulse that one step keeps and the
       other cancels misses
     - 0.05 ps
   * - ``cuvol check cases``
     - every gate of a measured cell in ``tests/cases/circuits``: its input slew (the mean of the rising and falling
       slews of a settled transistor-level run of the case) and its load (the delay-equivalent loads of its fanout
       pins, each edge on that edge's axis), outside its arc's grid as a share of the axis span
     - 0.5%
   * - ``cuvol circuits``
     - every gate of a measured cell in the cases: the worst error of its pairs against its reference, both T ranges
       (see Glitch runs)
     - 2 ps
   * - ``cuvol check delayfn``
     - per written arc and condition (the grid and both off-grid conditions): the written family's held-out error,
       involution and fixed-point residuals and settled delays, as above
     - as above
   * -
     - ``exp-parameters``: on the grid, the file's τ↑, τ↓ and exp δ_p against a fresh fit of the points, worst of the
       three; the fit is deterministic, so the bound is rounding
     - 1e-6 ps
   * -
     - ``table``: the file's settled delays and slews against the direct settled edges of the condition, worst of
       the four
     - 0.1 ps on the grid, 5% or 2 ps off it
   * -
     - an arc that the file leaves out misses, with the worst held-out figures of a fresh fit of every family
     - listed
   * - ``cuvol check workers``
     - the time a run of each of two workers on two cores, against one worker alone, over the same settled runs
       of ``workers.cell`` at its heaviest load
     - 1.5 times
   * - ``cuvol check devices``
     - ``id``: the worst error of the table's drain current against a direct operating point at 190 points with
       Vds > 0, one fin
     - 2% of the direct current
   * -
     - ``id-vds0``: the same at 10 points at Vds = 0
     - 1 pA
   * -
     - ``id-fins``: the same at 10 points with 2 to 4 fins
     - 2%
   * -
     - ``cgg``: the worst error of the table's Cgg against a direct AC run at 20 points, 10 on each row
     - 2%

The device points are drawn with seed 1 for every device: of the 200 current points, 50 lie in the last Vgs
interval, 50 in the last Vds interval, 80 anywhere in the table, 10 in the first Vds interval and 10 at Vds = 0. Half
of the Cgg points lie in the last Vgs interval. The direct runs use the testbench of the tables and bypass the
cache.

A check fails on a miss that is not listed, on a listed item that passes (its row must go), and when it has no item
to judge. A listed row of the check's own kind that no item matched is printed as not measured in this run.

Faults
------

Each planted fault is a patch under ``tests/faults`` that signoff applies to a copy of the project and its build.
``make fault`` configures a fresh ``fault/`` folder beside ``build/``, because CMake writes absolute paths, and builds
it through ccache with the copied cache. ``make fault-check`` first runs ``cuvol check delayfn`` with the clean
binary of the copied build, writes the delay-function files again with the patched binary from the cached runs, and
runs ``cuvol check delayfn`` on them. ``scripts/fault-margin`` then prints every unlisted miss of the patched check
beside the clean figure of the same item. Last, the writer test ``DelayfnWriter.*`` writes and checks files of
synthetic points: an exp arc of INVx2_R and a fitted arc of NOR2xp33_R. The fault is caught when either check
fails.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - ``tau-factor-1000``
     - the writer stores τ↑ and τ↓ in fs
     - ``exp-parameters`` of every written arc of the sample; in the writer test also ``settled-exp`` and
       ``held-out`` of the exp arc
   * - ``nor2-rise-fall-swapped``
     - the writer exchanges the rise and fall entries of NOR2xp33 arcs, the fitted tables and edges included
     - ``table`` on the grid (0.1 ps) of every written NOR2xp33_R arc of the sample, and of the writer test's

No arc of the CI sample is written with the exp family (see the results), so ``settled-exp`` and the exp
``held-out`` figures see the time-constant fault only in the writer test.

Open items
----------

``signoff/pending`` is the one list of what is not met. Each row is a key and its reason. Keys that start with
``cuvol:`` follow signoff's rules. The project's own keys are ``brief:ITEM`` and ``fault:NAME`` for parts that are
not built, and ``devices:DEVICE``, ``delayfn:CELL/ARC``, ``charlie:CELL/PAIR``, ``circuits:CASE``, ``circuits:CASE/GATE/pairs``,
``cases:CASE/GATE``, ``steps:ITEM``
and ``workers:ITEM`` for measured items. A timed path is an accuracy gate: the list reader refuses a ``paths:``
row, so a missed path fails CI. ``make check`` prints the list.
