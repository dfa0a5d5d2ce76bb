Characterisation method
=======================

GAPEL simulates each cell twin in ngspice one input event at a time and writes what it measures as one Liberty file per corner. An event is one input pin rising and falling while the other inputs are held. If the event switches an output it belongs to a timing arc, and if it switches none it is a hidden event. Every event is simulated at the training points of its tables, at every published point and at a few points between published points. The tables are fitted on the training points alone, and the written file is then compared with the direct runs before it is accepted.

Today this covers the combinational cells inv_8 and a21oi_1 at tt_025C_1v80. What is still to come is listed under `Not built yet`_.

The measured figures in this document (the inv_8 energies, the written conditions and the run count) come from ``gapel run tests/cases/spec.toml --corner tt_025C_1v80`` at commit 347f867, and the costs of decks and runs from the benchmarks of commit 1fdc592 in ``doc/results.rst``.


Decks
-----

Every deck starts with the header template ``gapel/decks/cell.sp``. It loads the kit models with a ``.lib`` line for the combined ``sky130.lib.spice`` at the corner's process section, which are the same files that sign-off simulates with. It then includes the cell's netlist from ``tests/cases/netlists/`` and sets the corner's temperature. VPWR and VPB are driven at the corner's VDD, and VGND and VNB at 0 V. Each input has one PWL source and each output one load capacitor, and the header gives them placeholder values only.

The runs follow one another in the deck's ``.control`` section. A run sets every input waveform and every load with ``alter`` (``alter @vin_a[pwl] = [ ... ]`` and ``alter cload_y = ...``) and then simulates, so the models are loaded once per deck and the circuit is never parsed again. Loading the models takes about 7.5 s of CPU on this machine, while a run of a21oi_1 takes about 0.2 s and a run of inv_8 about 0.5 s (``tests/bench/cost.py``, ``doc/results.rst``). We use ``alter`` and not ``alterparam`` with ``reset``, because ``reset`` parses the whole deck again, which cost 124 ms a run of a21oi_1 in ``tests/bench/deck_order.py``. A run does not depend on the runs before it in its deck. In that trial 40 a21oi_1 arc runs gave the same 640 printed measures in the pool's order, shuffled, and with a reset before each run, and ``tests/unit/test_ngspice.py`` checks the same on a small RC deck. Every input waveform and every load is set again in every run (``tests/unit/test_characterise.py``), because an ``alter`` holds until the next one.

The pool wraps each run in two lines of its own. A mark (``echo "GAPEL_RUN 3"``) opens the run, so that every line of the log belongs to one run, and after the analysis the run prints ngspice's analysis time (``rusage time``) and one line with its measures.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Run template
     - Analysis
     - One run is
   * - ``arc_run.sp``
     - transient
     - one side state of an arc at one slew and one load, with both input edges
   * - ``hidden_run.sp``
     - transient
     - one hidden state at one slew, with every output at the smallest load of its index
   * - ``capacitance_run.sp``
     - transient
     - one state of one pin at 0.1 ns and the smallest load
   * - ``leakage_run.sp``
     - ``.op``
     - one input state

Both input edges share one transient. The switching input rises at t1 (edge a) and falls at t2 (edge b), and the other inputs sit at 0 V or VDD as the side state says. In an arc run the output of the arc carries the load of the point, and any other output carries the smallest load of its own index.


Ramps, time step and windows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input edge is a straight ramp whose full length is

.. math::

   t_\mathrm{ramp} = \frac{\text{slew index} \times \text{derate}}{\text{upper slew threshold} - \text{lower slew threshold}}

where the derate is the header's ``slew_derate_from_library``. The time between the slew thresholds, derated as the library prescribes, then equals the index. The kit gives thresholds of 20 % and 80 % and a derate of 1, so the 20 % to 80 % time of the ramp is the index and the ramp lasts index / 0.6. This is the waveform that sign-off assumes when a library names no driver waveform. Thresholds, units and the split model are read from the header of the kit's tt_025C_1v80 Liberty file (``spec.read_header``), and every corner uses that header.

The maximum time step is 5 % of the ramp, held between 0.5 ps and 2 ps. On the present grids the 2 ps cap applies from a 24 ps slew upwards, and the 0.5 ps floor is not reached. We cap the step at 2 ps because of a trial run of ``gapel run`` on inv_8 with ``step_max_ps = 20`` in the spec file and otherwise the code of commit 347f867. There the fall slew of inv_8 at small loads jittered by 1 to 2 ps between neighbouring slews, which is the size of the timing bound, and the fit through those points missed (1.54 of the bound at 0.28 ns and 0.5 fF).

After each ramp the run waits for the output to settle. The wait is 8 × drive_kohm × load + 0.6 ns, where drive_kohm is a simulation setting of each cell in the spec file and not a measured value. For inv_8 at 0.6 pF the wait is 3.48 ns, and for a21oi_1 at 0.075 pF it is 4.2 ns. With t1 at 0.1 ns, t2 follows at t1 + ramp + wait.

Each edge has its own window for the energy integrals. Window a runs from 50 ps before t1 to 50 ps before t2, and window b from 50 ps before t2 to the end of its wait. The transient stops 50 ps after window b. At the end of each window of an arc run the output must lie within 2 % of VDD of its rail, and a run where it does not is an error whose message names drive_kohm. A hidden run is an error if the cell's first output moves by more than half of VDD.

.. list-table:: Simulation settings in ``tests/cases/spec.toml``
   :header-rows: 1
   :widths: 30 14 56

   * - Setting
     - Value
     - Use
   * - ``step_share``
     - 0.05
     - maximum time step as a share of the ramp
   * - ``step_min_ps``, ``step_max_ps``
     - 0.5, 2.0
     - bounds of the maximum time step
   * - ``settle_factor``, ``settle_min_ns``
     - 8.0, 0.6
     - wait after each ramp, settle_factor × drive_kohm × load + settle_min_ns
   * - ``settle_share``
     - 0.02
     - largest distance of the output from its rail at the end of a window, as a share of VDD
   * - ``capacitance_slew``
     - 0.1 ns
     - input slew of the capacitance runs
   * - ``refine_rounds``
     - 3
     - refinement rounds at most
   * - ``workers``
     - 0
     - worker processes, with 0 meaning one per core


Measurements
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 18 40 22

   * - Measure
     - Runs
     - Taken as
     - Used for
   * - ``delay_a``, ``delay_b``
     - arc
     - from the input's 50 % point to the output's 50 % point, after t1 and after t2
     - ``cell_rise``, ``cell_fall``
   * - ``slew_a``, ``slew_b``
     - arc
     - output from 20 % to 80 % (80 % to 20 % when falling), divided by the derate
     - ``rise_transition``, ``fall_transition``
   * - ``qpwr``, ``qpb``
     - arc, hidden
     - charge of VPWR and of VPB integrated over the edge's window
     - supply energy
   * - ``ipwr``, ``ipb``
     - arc, hidden
     - current of VPWR and of VPB at the start of the window, just before the edge
     - leakage term of the energy
   * - ``qin``
     - capacitance
     - charge that the input source gives the pin over the window
     - pin capacitance
   * - ``vend``
     - arc
     - output level at the end of each window
     - settle check
   * - ``vmax``, ``vmin``
     - hidden
     - extremes of the first output over both windows
     - hidden check
   * - ``leak``
     - leakage
     - ``.op`` in the input state, the power of every source summed (VPWR, VPB and the inputs held at VDD)
     - ``leakage_power``

Note that the arc and hidden runs also print the input charge, and the capacitance runs the input current at the end of each window. These values are measured but not used yet.

Leakage is taken at ngspice's default gmin of 1e-12 S, so it holds the current of the gmin conductances as well as the devices' own. For inv_8 that gives 27.7 pW with A low and 47.7 pW with A high, where the same states at a gmin of 1e-15 S give 1.8 pW and 21.8 pW (figures printed by the sign-off run of ``doc/results.rst``). Leakage by state at a small gmin is planned for a later release and stands on ``signoff/pending`` as ``plan:leakage:gmin``.

Each run prints its measures on one line that starts with ``GAPEL`` and the run's index. A run whose line is missing, whose measure failed or is not finite, or whose part of the log holds an error line (an error, a skipped command, a PWL with falling time points, a step too small, a singular matrix) is a failed run. No value is ever filled in by default. An error line before the first run, such as a model that cannot be found, fails every run of the deck, and so does a fatal line anywhere. ngspice checks the model parameters once, at the first analysis of the circuit, so a refused model prints its fatal line in the first run only while the later runs go on with it. When ngspice exits with an error the last run it started fails as well. ngspice runs with ``-n``, so that no user's ``.spiceinit`` changes a result that the cache key does not see.


Energy convention
-----------------

Energies are in pJ, because the kit's header gives ``capacitive_load_unit (1, pf)`` and ``voltage_unit 1V``. The header's ``switching_power_split_model : "true"`` books half of the load's C·VDD² to each output edge, and GAPEL stops if a header does not use the split model. For an output edge

.. math::

   E_\mathrm{int} = V_{DD} \int_\mathrm{window} (i_\mathrm{VPWR} + i_\mathrm{VPB})\,dt \; - \; P_\mathrm{leak}\,T_\mathrm{window} \; - \; \tfrac{1}{2}\,C_\mathrm{load}\,V_{DD}^2

and for a hidden edge the load term is left out. P_leak is VDD times the supply current just before the edge, and T_window is the length of the edge's window. We call the first two terms together the supply energy of the edge.

Negative entries are normal. Each has one of three reasons, which are stated in the notes file and re-checked from the measured numbers.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Reason
     - Holds when
   * - split
     - the entry is a falling output and its supply energy is zero or more, so only the booked half of C·VDD² makes it negative
   * - gate return
     - the supply energy, less C·VDD² for a rising output, is negative but no lower than −C_in·VDD², where C_in is the switching pin's measured capacitance for that edge (charge returns to VPWR through the gate overlap of the pull-up)
   * - second output
     - the entry is a second-output increment on a falling output (this comes with fa_1, and until then the re-check rejects it)

Every negative entry is listed in ``gapel_CORNER.notes.csv`` beside the Liberty file, with its cell, pin, related pin, table, slew and load, the entry, the measured supply energy and C_in, all in fJ and fF, and its reason. ``gapel negative-energy LIBERTY NOTES`` reads the written file and the notes and re-checks every negative entry (``qa.reason_holds``). An entry with no note, a note that disagrees with the table, or a reason that the numbers do not bear out is a finding, and the command then exits non-zero.

For example, inv_8 with its output falling at 10 ps and 0.5 fF takes −15.9 fJ from VPWR and VPB, because the PMOS gate charge flows back into VPWR as the input rises. Its entry is −16.7 fJ and its reason is gate return, which holds because −15.9 fJ lies above −C_in·VDD² = −16.46 fF × (1.8 V)² = −53.3 fJ.


Liberty groups
--------------

Each output has one internal_power group per related pin, and each input pin one hidden group, both with rise_power and fall_power. We do not write one group per side state because OpenSTA 3.1.0 weights internal_power groups by the Boolean difference of the related pin and does not add up one group per state as intended (the design review, finding 1). Conditions name input pins only, so that OpenSTA can evaluate them.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Group
     - Written as
   * - internal_power on an output
     - one group per related pin with both edges, its ``when`` the OR of the side states that let the pin switch the output, with minterms merged where they differ in one pin, and its tables the mean over those states
   * - internal_power on an input
     - one hidden group per pin with both edges, its ``when`` the OR of the pin's hidden states, and its tables (in slew only) the mean over those states
   * - timing
     - one combinational group per output and related pin, whose tables hold at each point the slowest state (largest delay) and the largest transition, with timing_sense non_unate when the states differ in sense
   * - pin capacitance
     - rise_capacitance and fall_capacitance are the largest charge over swing of any state of the pin, and capacitance is the larger of the two
   * - leakage_power
     - one group per input state, with the full state as its ``when``
   * - cell_leakage_power
     - the mean over the input states

A ``when`` that covers every state is left out. The conditions written for a21oi_1 in the run named above are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Group of a21oi_1
     - ``when``
   * - Y from A1
     - ``A2&!B1``
   * - Y from A2
     - ``A1&!B1``
   * - Y from B1
     - ``!A1 | !A2``
   * - A1, hidden
     - ``!A2 | B1``
   * - A2, hidden
     - ``!A1 | B1``
   * - B1, hidden
     - ``A1&A2``


Grids and fit
-------------

Published grids are geometric. The slew index has 10 points from 0.01 ns to 1.5 ns, and the load index 9 points from 0.5 fF to a top that follows the cell's drive. The units are ns and pF, as in the kit's header.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Cell
     - Load index
     - Largest load
     - drive_kohm
   * - inv_8
     - ``load_x8``
     - 600 fF
     - 0.6
   * - a21oi_1
     - ``load_unit``
     - 75 fF
     - 6.0
   * - mux2i_1
     - ``load_unit``
     - 75 fF
     - 6.0
   * - fa_1
     - ``load_x2``
     - 150 fF
     - 5.0
   * - ebufn_2
     - ``load_x2``
     - 150 fF
     - 3.0
   * - sdfxtp_1
     - ``load_unit``
     - 75 fF
     - 6.0

The fit is trained on a staggered grid. Along each axis it holds the geometric midpoints of neighbouring published points and one point half a step beyond each end, so every published point lies half a step from data on each side and is not itself a training point. A 10 by 9 published table is trained on 11 by 10 points per state.

Energy is fitted as a residual. For a rising output the residual is the supply energy less C·VDD², and for a falling output it is the supply energy as measured. The load term is exact and dominates at large loads, and fitting it would swamp the small-load end. For example, inv_8's falling entry at 10 ps and 0.6 pF is −982.4 fJ, of which the supply energy is only −10.4 fJ. The table entry is then

.. math::

   E = \bar{r} + C\,V_{DD}^2\,[\text{rise}] - \tfrac{1}{2}\,C\,V_{DD}^2

where r̄ is the mean of the fitted residuals over the group's states and [rise] is 1 for a rising output and 0 for a falling one.

Delay, transition and residual are fitted for each state with scipy's ``RectBivariateSpline``, cubic in log slew and log load and passing through every training point. Hidden energies are fitted for each state with a cubic spline in log slew. The fitted states are then combined as described under `Liberty groups`_.


Validation and refinement
-------------------------

Validation reads the Liberty file that was written, through liberty-parser, and never the arrays that produced it, so a fault in the writer is seen. The index values read back from the file are matched to the simulated ones, and a value that was never simulated is an error. Each table is compared with the same combination of direct runs that it stands for (the slowest state for timing, the mean of the states for energy).

.. list-table::
   :header-rows: 1
   :widths: 24 26 26 24

   * - Points
     - Tables
     - Compared value
     - Bound
   * - every published point
     - output and hidden energy
     - table entry
     - 3 % or 0.5 fJ, whichever is larger
   * - every published point
     - delay and transition
     - table entry
     - 5 % or 2 ps, whichever is larger
   * - off-grid points
     - delay and transition
     - bilinear interpolation of the written table, as OpenSTA does
     - 5 % or 2 ps, whichever is larger

The percentage is taken of the direct value. An off-grid point lies a third of the way into one slew interval and one load interval. The intervals are paired along the diagonal and the anti-diagonal, and the last slew interval is paired with the last load interval, so both axes and both last intervals are covered. A 10 by 9 table has 17 off-grid points per state.

When a point misses, the groups are refined and the corner is fitted, written and validated again, for at most three rounds. A miss at a published point adds training lines a quarter step to either side of it on both axes (on the slew axis for a hidden table). The worst off-grid miss of a group adds the geometric midpoint of its interval to the published index of both axes, and the new published point is then validated like the others. No point missed in the run named above, so no round of refinement was needed there. The test ``tests/flow/test_refinement.py`` gives inv_8 a coarse 4 by 4 grid instead. In its run 19 off-grid points missed, one round grew the written index to 5 by 5, and every point of the grown index was read back and compared with a direct run (10 off-grid points still missed after that one round, which the test does not judge).

A cell that still misses after the last round is left out of the library, and the library is written and validated again without it. Its worst miss goes to ``build/report/CORNER/left_out.csv``. ``gapel run`` then fails unless the cell stands on ``signoff/pending`` as ``ci:liberty:CELL/CORNER/present`` with its measured error. The validation bounds themselves are accuracy gates and never stand on that list.


Pool and cache
--------------

The pool first forms a key for every run. The key is a SHA-256 of the deck header with each ``.lib`` and ``.include`` path cut to its file name, of the bytes of every file that those lines reach (followed recursively through the kit's library, and the netlist), of ngspice's version line, and of the run's own lines as the deck wraps them, with the names of its measures. The key holds no folder, so a copy of the project and its build in another folder (as the sign-off command makes for each planted fault) finds every run in the cache. A changed model file, netlist or ngspice version gives new keys and fresh runs. Each run's measures are kept in ``build/cache/points/`` as one small JSON file, written beside its place and renamed, so that a file is there whole or not at all. A garbled file, or one that lacks a measure of its run or holds a value that is not finite, is an error and is never read as a miss.

Decks are built from the runs that miss. The runs of one cell at one corner share a deck header, so a deck may mix arcs, hidden events, capacitance and leakage runs, and each cell gets at most one deck per worker. A cell whose work would not pay for the model load of each deck gets fewer decks, one for each 7.5 s of expected work. Runs go to decks longest first, each to the deck with the least expected work so far, with ties broken by the run's key, so the split depends only on the set of runs and the worker count. The expected CPU time of a transient run is 12 us for each device and each maximum time step, plus 0.02 s, and a leakage run costs the 0.02 s alone. These constants come from ``tests/bench/cost.py`` on the CI sample, where they put a cell's decks within 10 % of their measured CPU time. The longest decks start first.

Decks run under joblib's ``Parallel`` with the loky backend, with one worker per core unless the spec or ``--workers`` says otherwise. Each worker process runs its decks in its own folder, ``build/runs/wPID``, where the deck and ngspice's log are left. ngspice runs with one thread (``set num_threads=1`` and ``OMP_NUM_THREADS=1``) and writes its log with ``-o``, which keeps its error lines in place among the runs.

A run that fails fails alone. The worker caches the deck's other runs as soon as the deck ends, and when every deck is done the pool raises one error that names each failed run's deck, its place in the deck and its point. A failed run is never cached and never given a value, so the next ``gapel run`` simulates only the failed runs again. ``gapel run --fresh`` simulates every run again and writes the cache anew.

``gapel validate`` reads the published index of every group from the written file, which refinement may have grown, and takes the direct runs at those points and between them from the cache alone. A point that is not in the cache stops it with "never simulated".


Commands and files
------------------

``gapel run SPEC --corner CORNER`` characterises, fits, writes and validates a corner. The default cells are inv_8 and a21oi_1, and without ``--corner`` every corner of the spec is run.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - File
     - Holds
   * - ``build/lib/CORNER/gapel_CORNER.lib``
     - the library
   * - ``build/lib/CORNER/gapel_CORNER.notes.csv``
     - every negative entry with its reason
   * - ``build/report/CORNER/validation.csv``
     - every compared point with its table value, direct value, bound and share of the bound
   * - ``build/report/CORNER/left_out.csv``
     - each cell left out, with its worst miss
   * - ``build/report/CORNER/measurements.json``
     - every measurement in library units
   * - ``build/report/CORNER/summary.json``
     - rounds, run count and the worst share of the bound for each kind of table and point

``gapel validate SPEC LIBERTY --corner CORNER`` validates a written file again from ``measurements.json``, and ``gapel negative-energy`` re-checks the notes as described above.


Clock energy of sdfxtp_1
------------------------

This rule is not built yet. It comes with sdfxtp_1 and stands on ``signoff/pending`` as ``plan:arcs:sdfxtp_1``.

The clock pin of sdfxtp_1 will carry one hidden group with both edges. A clock fall is always hidden, and a clock rise is hidden when it stores the value that Q already holds. The group's ``when`` can name only input pins, and for every level of D, SCD and SCE there is a stored state in which the clock rise is hidden. The OR of the hidden states therefore covers every input state, and OpenSTA charges the hidden group on every clock rise, including the rises that flip Q.

The CLK-to-Q energy tables must therefore hold the flip energy less the hidden clock-rise energy at the same slew, subtracted at every load of that slew. Let H be the hidden clock-rise energy, L the clock-fall energy and F the energy of a clock rise that flips Q. The sums per clock cycle are then as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 20 30 25

   * - Activity
     - Energy per cycle
     - report_power with F in the CLK-to-Q tables
     - report_power with F − H
   * - Q idle
     - H + L
     - H + L
     - H + L
   * - Q toggling every cycle
     - F + L
     - H + F + L
     - F + L

The report_power test will run on sdfxtp_1 with Q idle and with Q toggling every cycle, and both results must match the hand sum of the measured event energies within 1 %.

The review of this change (see the design review document) found that a mean over states is not close enough for that test, so the rule is to be built per state. The clock pin gets one hidden group for each combination of D, SCD and SCE, whose rise table holds H for that combination and whose fall table holds the fall that keeps the stored value. The Q groups are split the same way, and each holds F less H of its own combination plus the extra fall energy when the master latch flips. Validation then compares F and H with their direct runs separately and checks that the written entry is their difference. A negative entry is re-checked against that difference. The Q and clock tables use one slew index, and the sign-off command's energy convention for a clock-to-Q arc is to be settled from its documentation before the tables are written.


Not built yet
-------------

Event enumeration accepts combinational cells only, so ``gapel run`` stops with an error on a cell with a flip-flop or a three-state output. Every part below stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Part
     - Pending rows
   * - mux2i_1
     - ``ci:liberty:sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/present``, ``plan:arcs:mux2i_1``
   * - fa_1, with the second-output increment and its sum check
     - ``ci:liberty:sky130_fd_sc_hd__fa_1/tt_025C_1v80/present``, ``plan:arcs:fa_1``
   * - ebufn_2, with the three-state arcs, the TE_B groups and the Z capacitance with the driver off
     - ``ci:liberty:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/present``, ``plan:arcs:ebufn_2``
   * - sdfxtp_1, with its flip-flop events, setup, hold and pulse width by bisection, and the clock-energy rule
     - ``ci:liberty:sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/present``, ``plan:arcs:sdfxtp_1``
   * - corners ss_100C_1v60 and tt_025C_1v20, and the main job's configuration
     - ``plan:corners:ss_100C_1v60``, ``plan:corners:tt_025C_1v20``, ``plan:main_job:gapel.toml``
   * - QA rules other than the negative-energy re-check, and the findings file
     - ``plan:qa:missing_hidden_power``, ``plan:qa:rise_fall_swapped``, ``plan:qa:uncovered_when``, ``plan:qa:findings``
   * - power comparison with the kit's tables
     - ``plan:reference:power_median``
   * - error histograms
     - ``plan:report:histograms``

The supply path, the bounce playback, the Yosys mapping, the timed paths, SDF and the planted faults have their own rows on the same list.
