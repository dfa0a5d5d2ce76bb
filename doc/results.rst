Results
=======

These are the figures of the CI sample as it stands: inv_8 and a21oi_1 at tt_025C_1v80 on the spec file's CI grid of 9 slews by 8 loads. Unless a row says otherwise, every figure comes from ``bash .ci/run`` (which calls ``make test``) on a fresh clone of commit CODECOMMIT, with an empty HOME and ``CI=true``, on the 8-core machine of this session. The flow tests' figures come from ``pytest tests/flow -s`` on the build of the same commit. The commits after it change only documents. The benchmarks name their own command and commit.


Validation against direct runs
------------------------------

``gapel validate`` read the written library and compared 2,126 points with direct ngspice runs. No point lay outside its bound. The table gives the worst point of each kind, as a share of its bound (energy 3 % or 0.5 fJ, delay and slew 5 % or 2 ps, whichever is larger).

.. list-table::
   :header-rows: 1
   :widths: 15 12 10 25 12 12 14

   * - Kind
     - Points
     - Cell
     - Worst point
     - Table
     - ngspice
     - Share of bound
   * - delay
     - published
     - inv_8
     - cell_rise, 0.2291 ns, 79.1 fF
     - 188.6 ps
     - 189.7 ps
     - 0.12
   * - delay
     - published
     - a21oi_1
     - cell_fall from B1, 1.5 ns, 1.02 fF
     - −26.05 ps
     - −25.54 ps
     - 0.25
   * - delay
     - off grid
     - inv_8
     - cell_fall, 0.2956 ns, 125.4 fF
     - 144.1 ps
     - 151.4 ps
     - 0.96
   * - delay
     - off grid
     - a21oi_1
     - cell_fall from B1, 1.0346 ns, 49.4 fF
     - 470.8 ps
     - 486.7 ps
     - 0.66
   * - slew
     - published
     - inv_8
     - rise_transition, 0.0350 ns, 0.5 fF
     - 10.43 ps
     - 10.97 ps
     - 0.27
   * - slew
     - published
     - a21oi_1
     - rise_transition from B1, 0.1225 ns, 0.5 fF
     - 54.20 ps
     - 53.31 ps
     - 0.33
   * - slew
     - off grid
     - inv_8
     - rise_transition, 0.2956 ns, 125.4 fF
     - 190.7 ps
     - 184.4 ps
     - 0.68
   * - slew
     - off grid
     - a21oi_1
     - fall_transition from A1, 0.5530 ns, 49.4 fF
     - 408.6 ps
     - 399.8 ps
     - 0.44
   * - energy
     - published
     - inv_8
     - fall_power, 1.5 ns, 1.38 fF
     - 2.680 fJ
     - 2.670 fJ
     - 0.02
   * - energy
     - published
     - a21oi_1
     - fall_power from A2, 0.01 ns, 4.28 fF
     - −6.825 fJ
     - −6.787 fJ
     - 0.08
   * - hidden energy
     - published
     - a21oi_1
     - A1 rise_power, 0.01 ns
     - −3.1293 fJ
     - −3.1296 fJ
     - 0.00

There were 1,224 published timing points, 236 off-grid timing points and 666 published energy points (612 of output energy and 54 of hidden energy). Two off-grid points missed in the first round, so one round of refinement added a published point to the index of each of the two groups, and then none missed. Five arc runs needed their settle time doubled once. The worst shares are within 0.01 of those under the step rule before this change (commit d3fc3e0), and the worst delay is still inv_8's off-grid cell_fall at 0.96 of its bound.


Sign-off
--------

``signoff run signoff/ci.toml`` ended ``SIGNOFF OPEN``, so the library is not signed off. The open check is liberty, whose only failures are the four cells not characterised yet, each on ``signoff/pending``. The arcs check passed 48 of 48 items (delay and slew at grid points, between points and at bends, capacitance, leakage states and energy). The median error of our delays and slews against the kit's tables was 8.51 % over 1,116 entries, against a limit of 25 % for plain netlists, and inv_8 was the furthest cell at 11.3 %. The committed ``lib/gapel_tt_025C_1v80.lib`` equalled the rebuilt one. The faults check caught all three entries of the planted fault (below). The lock check had nothing to compare in the fresh clone, which has no shared folder beside it, and in the developers' tree it passed.


QA findings
-----------

``gapel qa`` found no error on the CI sample, wrote 126 info rows and listed two history findings (below).

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Rule
     - Findings
   * - missing_hidden_power
     - 0 errors
   * - negative_energy (330 negative entries, every one with a reason that holds)
     - 0 errors
   * - rise_fall_swapped
     - 0 errors
   * - uncovered_when
     - 0 errors
   * - history_dependent
     - 2 listed misses

The info rows give the energy of each hidden state of a21oi_1's inputs (inv_8 has none) for both edges at each of the 9 published slews. At 0.01 ns they are as follows, in fJ.

.. list-table::
   :header-rows: 1
   :widths: 14 26 20 20

   * - Pin
     - Side state
     - Rising edge
     - Falling edge
   * - A1
     - !A2&!B1
     - −3.245
     - 3.770
   * - A1
     - !A2&B1
     - −3.251
     - 3.250
   * - A1
     - A2&B1
     - −2.895
     - 3.251
   * - A2
     - !A1&!B1
     - −3.251
     - 3.288
   * - A2
     - !A1&B1
     - −3.251
     - 3.250
   * - A2
     - A1&B1
     - −2.895
     - 3.251
   * - B1
     - A1&A2
     - −1.247
     - 2.128

At 0.01 ns the states of one pin lie within 0.52 fJ of each other, so the mean that each hidden group writes stands for every state to within that. ``tests/flow/test_qa_rules.py`` ran the rules on four patched copies of the same files, and each rule found its patch: a21oi_1's hidden group on A1 dropped (missing_hidden_power), inv_8's rise_power and fall_power swapped and, in a fifth copy, its cell_rise and cell_fall swapped (rise_fall_swapped), the hidden ``when`` of A1 narrowed to ``!A2`` (uncovered_when, state A2&B1), and one reason removed from the notes (negative_energy).


History check
-------------

Every arc and hidden state of the two cells, 13 in all, was run once more at the middle of its grid (0.1225 ns, and 4.28 fF for an arc of a21oi_1 or 10.5 fF for inv_8) with the opposite edge 20 ns before the measured one. Two hidden states of a21oi_1 moved past the validation bound, and they stand on ``signoff/pending`` as ``plan:model:history_dependent``. No arc state moved past it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - State
     - After the opposite edge (fJ)
     - From the operating point (fJ)
     - Share of the bound
   * - B1 falling, A1 and A2 high
     - 1.247
     - 2.130
     - 1.77
   * - A1 rising, A2 and B1 low
     - −3.890
     - −3.243
     - 1.29

Both states leave a stack node floating. After the opposite edge the two edges of A1 with A2 and B1 low mirror each other (−3.89 fJ and +3.87 fJ), while from the operating point they do not (−3.24 fJ and +3.77 fJ). The history runs are not converged under the chosen tolerances (``plan:convergence:history_runs``): tightened, the A1 rise reads −3.77 fJ, 1.06 times the bound from its operating-point figure, and the B1 fall reads 1.246 fJ, so both findings stand under either setting.

``gapel run tests/cases/spec.toml --corner C --ci-grid`` and ``gapel qa`` at the other two corners, at commit 2b791cc in a build folder of their own, found one history state at ss_100C_1v60 (the same B1 fall, 1.091 fJ against 1.720 fJ, 1.26 times the bound) and none at tt_025C_1v20. Those corners are not in CI yet.


Power against the kit
---------------------

``gapel reference`` matched every internal_power group of ours and of the kit's for both cells, 420 entries in all, and left out 14 kit points (inv_8's largest kit load, 1.035 pF, lies beyond our 0.6 pF). The median error was 13.52 %, against the limit of 40 %. The medians below come from ``build/report/tt_025C_1v80/power_vs_kit.csv``.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14

   * - Cell or group
     - Entries
     - Median (%)
     - Furthest (%)
   * - inv_8
     - 84
     - 5.61
     - 58.2
   * - inv_8 Y from A, rise_power
     - 42
     - 14.6
     - 25.3
   * - inv_8 Y from A, fall_power
     - 42
     - 1.6
     - 58.2
   * - a21oi_1
     - 336
     - 16.48
     - 770.6
   * - a21oi_1 Y from A1, A2 and B1, rise_power
     - 49 each
     - 14.6, 6.6, 11.5
     - 41.5, 15.4, 24.9
   * - a21oi_1 Y from A1, A2 and B1, fall_power
     - 49 each
     - 119.2, 120.9, 28.6
     - 770.6, 530.8, 527.3
   * - a21oi_1 hidden A1, A2 and B1, rise_power
     - 7 each
     - 12.9, 20.7, 28.0
     - 14.8, 22.4, 28.1
   * - a21oi_1 hidden A1, A2 and B1, fall_power
     - 7 each
     - 26.0, 19.5, 12.0
     - 26.1, 19.7, 12.6
   * - all
     - 420
     - 13.52
     - 770.6

The rising outputs, inv_8's falling output and the hidden groups agree with the kit. a21oi_1's falling output does not. From A1 and from A2 our entries lie about 5.5 fJ below the kit's at every slew and load (at 0.01 ns and 0.5 fF, −0.74 fJ against +4.76 fJ from A1), and from B1 about 2.5 fJ below. Where the kit's entry is near zero that gives errors of several hundred percent, and the furthest entry is A1 at 0.2823 ns and 2.65 fF (−4.73 fJ against 0.71 fJ). A deck written apart from GAPEL's own (``tests/bench/fall_energy_check.py``, run on the build of commit d3fc3e0) gave −0.63 fJ for the A1 point, 0.11 fJ from our table, and found no window length, earlier input event or supply that gives the kit's +4.8 fJ. The drain and source areas of the kit's layout, which our twin netlist does not carry, raise that entry by 1.9 fJ in the same bench, so part of the difference lies in the netlist and part is not explained. Since sign-off simulates the same twin netlist, we keep our figures.


Planted fault energy_x1000
--------------------------

``tests/faults/energy_x1000.patch`` makes the Liberty writer multiply every energy it writes by 1000. In each copy the sign-off command makes, ``make write`` writes the library again from the stored measurements, so nothing is simulated. The sign-off run above caught all three entries.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Entry
     - What failed
   * - energy_x1000
     - the arcs check's energy item for inv_8, whose rise_power plus fall_power read 3.379e+04 fJ at 10 ps and 600 fF against 27.98 fJ in ngspice
   * - energy_x1000_reference
     - ``make reference``, which failed with the message on the median of internal power (at commit d3fc3e0, in a copy of the CI clone that was patched and rebuilt with the same commands outside sign-off, the median read 102,844 % against 40 %)
   * - energy_x1000_slope
     - ``tests/flow/test_energy_slope.py`` (at commit d3fc3e0 in the same copy, its inv_8 rise_power slope read 1623.5 V² against +1.62 V²)

In that copy of commit d3fc3e0 ``gapel qa`` also failed, with 330 negative_energy errors, because the notes then disagree with the table.


Error histograms
----------------

``gapel histograms`` drew its three pictures into ``build/report/tt_025C_1v80/`` after the sign-off run. Power against the kit has 420 entries with a median of 13.5 % and 70 entries at 100 % or more, all of them a21oi_1's falling output (above). Delay and slew against the kit, from the sign-off run's 1,116 entries, have a median of 8.5 %, and the 5 entries at 100 % or more are all cell_fall at our three slowest slews (0.43 ns to 1.5 ns) and our three smallest loads, where the delay is a few picoseconds or negative (a21oi_1 from B1 at 1.5 ns and 0.5 fF gives −49.4 ps against the kit's 3.2 ps). The validation errors of 2,126 points have a median of 0.013 of the bound and a greatest of 0.962.


Checks against a hand calculation
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Written or reported
     - Hand calculation
     - Difference
   * - OpenSTA internal power of one a21oi_1 (0.1225 ns, 8.76 fF, activity 0.2 per 10 ns on every input, duty 0.5)
     - 87.389 nW
     - 87.382 nW
     - +0.008 %
   * - inv_8 rise_power slope against load (0.1225 ns, 362 fF to 600 fF)
     - 1.6240 V²
     - +1.62 V² (VDD²/2)
     - +0.25 %
   * - inv_8 fall_power slope against load (same points)
     - −1.6183 V²
     - −1.62 V²
     - +0.10 %
   * - inv_8 falling output at 10 ps and 0.5 fF (gate return)
     - −16.710 fJ
     - −15.905 − 0.810 = −16.715 fJ
     - +0.005 fJ

The hand sum for OpenSTA adds, for each input and each side state (each a quarter as likely), the toggle rate times the mean of the rising and falling event energies measured at that point, with C·VDD²/2 of every output toggle left to OpenSTA's switching power.


Time step and convergence
-------------------------

``tests/bench/step_study.py`` chose ngspice's tolerances and the step cap (``doc/method.rst``). The table comes from its run at commit 2b791cc on 6 workers (``taskset -c 0-5``), on 313 arc and hidden points and 5 sdfxtp_1 captures, each at the settle time that the reference needed (13 points needed a doubled one). The reference is reltol 1e-5, chgtol 1e-19, trtol 0.05 and a cap of 0.125 of the slower edge between 0.5 ps and 50 ps. A move is the distance of a figure from the reference's as a share of its validation bound, the columns give the worst move of each kind of figure, and a setting passes when no figure moves by more than 0.1. The analysis time is what ngspice reported for the setting's runs. The first row is the rule that this change replaced: ngspice's default tolerances and a maximum step of 2 % of the ramp (0.5 ps to 2 ps) or 5 % of the expected output edge (up to 10 ps), whichever is larger. The cap column gives the share of the slower of ramp and output edge, between 1 ps and 100 ps unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 7 7 7 7 7 7 7 9 9

   * - reltol, chgtol, trtol, cap
     - delay
     - slew
     - energy
     - hidden energy
     - slow corners
     - captures
     - worst
     - analysis (s)
     - of it fa_1 (s)
   * - rule before (1e-3, 1e-14, 7)
     - 0.053
     - 0.054
     - 0.055
     - 0.004
     - 0.049
     - 0.077
     - 0.077
     - 147.7
     - 111.3
   * - finding 27 (1e-3, 1e-17, 1, tstop / 50)
     - 0.391
     - 0.532
     - 0.256
     - 0.083
     - 0.367
     - 0.351
     - 0.532
     - 26.1
     - 20.3
   * - 1e-3, 1e-18, 1, 1
     - 0.475
     - 0.390
     - 0.152
     - 0.078
     - 0.191
     - 0.126
     - 0.475
     - 29.5
     - 23.5
   * - 1e-3, 1e-18, 0.5, 0.5
     - 0.276
     - 0.305
     - 0.056
     - 0.021
     - 0.118
     - 0.069
     - 0.305
     - 37.5
     - 29.5
   * - 2e-4, 1e-18, 0.5, 0.5
     - 0.084
     - 0.102
     - 0.026
     - 0.007
     - 0.029
     - 0.028
     - 0.102
     - 58.1
     - 46.0
   * - 1e-4, 1e-18, 1, 1
     - 0.065
     - 0.102
     - 0.026
     - 0.007
     - 0.023
     - 0.029
     - 0.102
     - 60.3
     - 46.8
   * - 1e-4, 1e-17, 0.5, 0.5
     - 0.042
     - 0.066
     - 0.055
     - 0.015
     - 0.029
     - 0.028
     - 0.066
     - 50.9
     - 41.8
   * - 1e-4, 1e-17, 0.5, 1
     - 0.042
     - 0.066
     - 0.055
     - 0.015
     - 0.029
     - 0.028
     - 0.066
     - 47.7
     - 39.1
   * - 1e-4, 1e-18, 0.5, 0.25
     - 0.052
     - 0.053
     - 0.020
     - 0.004
     - 0.027
     - 0.016
     - 0.053
     - 70.2
     - 55.5
   * - 1e-4, 1e-18, 0.5, 0.5 (chosen)
     - 0.052
     - 0.053
     - 0.020
     - 0.004
     - 0.027
     - 0.016
     - 0.053
     - 65.7
     - 54.1
   * - 1e-4, 1e-18, 0.5, 0.5 up to 200 ps
     - 0.052
     - 0.053
     - 0.020
     - 0.004
     - 0.021
     - 0.016
     - 0.053
     - 70.5
     - 57.5
   * - 1e-4, 1e-18, 0.5, 1
     - 0.052
     - 0.053
     - 0.020
     - 0.004
     - 0.027
     - 0.016
     - 0.053
     - 68.8
     - 57.1

The chosen setting is the loosest that is more accurate than the rule before it, and it took 2.2 times less analysis on these points (65.7 s against 147.7 s), 2.1 times less for fa_1. Its worst move is a21oi_1's slew from B1 at 1.5 ns and 75 fF (578.76 ps against 580.28 ps). The setting of design review finding 27 fails at 0.532, on fa_1's SUM slew from CIN at 1.5 ns and 5.8 fF (91.55 ps against 93.99 ps). Loosening trtol to 1 or reltol to 2e-4 puts a slew just past the limit (0.102), and reltol at 1e-3 fails at 0.305 to 0.475 even with chgtol set. chgtol at 1e-17 passes at 0.066 and took a quarter less analysis, but it is no more accurate than the rule before on energy (0.055), so we keep the margin of 1e-18. The cap made no difference to any figure between 0.25 and 1 of the slower edge, and a greatest cap of 200 ps instead of 100 ps moved only the slow corners' slews. The analysis times of one setting differed by up to 30 % between runs of this bench on a shared machine (an earlier run at commit 5637f86 gave 76.0 s and 133.3 s for the chosen setting and the rule before), so differences of that size between rows are not findings.

``pytest tests/flow/test_convergence.py -s`` on the CI build of commit 2b791cc judged the chosen setting (``doc/method.rst``). Tightening it moved no table value by more than 0.050 of its bound (a21oi_1's slew from B1 at 0.1225 ns and 2.09 fF, 57.56 ps against 57.41 ps), and doubling every wait moved none by more than 0.091 (a21oi_1's fall energy from A1 at 0.01 ns and 0.5 fF at ss_100C_1v60, −0.419 fJ against −0.374 fJ). The limit is 0.1. At the point of finding 27, inv_8 at 0.01 ns and 0.6 pF, tightening moved nothing by more than 0.026 of its bound at ss_100C_1v60 and tt_025C_1v20. The history runs of the same test missed, at 0.240 of the bound (see `History check`_).


CI time
-------

The characterisation stage (``gapel run tests/cases/spec.toml --corner tt_025C_1v80`` on an empty build folder) was timed on this machine at commit 6213b2b, before the change, and at commit 8f219bb, after it. The 2-core runs are the same command under ``taskset -c 0,1``. The after rows of the CI grid add ``--ci-grid`` and come from the stage stamps of ``.ci/run``, run on a fresh clone once on 8 cores and once under ``taskset -c 0,1``. The machine's speed varied over the session (the model load of one ngspice process took 8.0 s in one run of the six-cell bench below and 10.6 s in the other), so a difference of 15 % or less between two rows is not a finding.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 18 18

   * - Commit and grid
     - Cores
     - Runs
     - Characterisation (s)
     - CPU of the command (s)
   * - 6213b2b, published 10 × 9
     - 8
     - 1,472
     - 58
     - 406
   * - 6213b2b, published 10 × 9
     - 2
     - 1,472
     - 163
     - 322
   * - 8f219bb, published 10 × 9
     - 8
     - 1,474
     - 59
     - 345
   * - 8f219bb, published 10 × 9
     - 2
     - 1,474
     - 139
     - 264
   * - 8f219bb, CI grid 9 × 8 (``.ci/run``)
     - 8
     - 1,294
     - 72
     - not measured
   * - 8f219bb, CI grid 9 × 8 (``.ci/run``)
     - 2
     - 1,294
     - 136
     - not measured

The change cut the CPU of a characterisation on the published grids by 18 % on 2 cores and 15 % on 8. The coarser step at large loads saved more than that, but each edge now has its own operating point, the ramp's step is finer at fast slews (inv_8's energy needed it) and the first wait is 12·R·C instead of 8·R·C. The 1,474 runs are the 1,472 points and two that were run again with the wait doubled. On the CI grid the 1,294 runs include one round of refinement, whose extra decks pay their own model loads, so on 8 cores the CI grid took longer than the published grids.

Each stage of ``.ci/run`` was timed from the stamps that ``.ci/run`` and ``make test`` print, at commit 8f219bb before this issue's QA stages and at the commits of this issue after them. The 8-core run of commit 8a3d3ad (437 s) shared the machine with a two-core bench and is left out. Commit d3fc3e0 differs from commit 8a3d3ad only in the rows of ``power_vs_kit.csv``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Stage
     - 8f219bb, 8 cores (s)
     - 8f219bb, 2 cores (s)
     - d3fc3e0, 8 cores (s)
     - 8a3d3ad, 2 cores (s)
   * - install (virtual environment and packages)
     - 67
     - 56
     - 46
     - 45
   * - characterise the CI sample (1,294 runs, empty cache)
     - 72
     - 136
     - 68
     - 103
   * - validate the written library (direct runs from the cache)
     - 4
     - 5
     - 5
     - 5
   * - negative entries and their reasons (replaced by the QA rules)
     - 3
     - 3
     - not run
     - not run
   * - QA rules (``gapel qa``)
     - not built
     - not built
     - 3
     - 2
   * - power against the kit (``gapel reference``)
     - not built
     - not built
     - 4
     - 4
   * - pytest (321 cases before, 404 after, and one listed miss)
     - 172
     - 217
     - 195
     - 210
   * - sign-off (with the three fault entries after)
     - 5
     - 7
     - 32
     - 40
   * - histograms
     - not built
     - not built
     - 5
     - 6
   * - whole run
     - 323
     - 424
     - 358
     - 415

pytest took longer than at commit 1fdc592 (84 s and 110 s) because the convergence test simulates each of its points twice more, and the points at ss_100C_1v60 and tt_025C_1v20 need decks of their own. The fault entries cost sign-off 27 s on 8 cores and 34 s on 2, most of it the three copies of the project and its build.


Cost of a characterisation
--------------------------

``tests/bench/cost.py`` characterises the CI sample on the published grids in an empty build folder and adds up, over every deck, the CPU time of ngspice and of the worker, and the analysis time that ngspice reports for each run (``rusage time``). It is run outside CI. At commit 8f219bb it ran once on 2 workers under ``taskset -c 0,1`` and once on 8.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - 2 workers
     - 8 workers
   * - decks, each one model load
     - 5
     - 15
   * - runs
     - 1,474
     - 1,474
   * - ngspice CPU (s)
     - 233.3
     - 323.3
   * - worker CPU (s)
     - 1.3
     - 1.8
   * - ngspice analysis (s)
     - 174.1
     - 177.1
   * - ratio of CPU to analysis
     - 1.347
     - 1.836
   * - wall time (s)
     - 127.4
     - 57.8

The goal for the ratio is at most 1.3, and it is missed on both. At commit 1fdc592 the ratio was 1.144 on 2 workers and 1.535 on 8. The runs are now cheaper (174 s of analysis against 337 s) while every deck still pays about 7.5 s of model load, so the share of the loads grew. The ratio stands on ``signoff/pending`` as ``plan:budget:cost_ratio``. The expected cost per device and step in ``gapel/characterise.py`` was lowered from 12 us to 9 us to match the cheaper runs, which put the expected CPU of the 2-worker decks within 15 % of the measured.

``tests/bench/deck_order.py`` ran 40 a21oi_1 arc runs in one deck on one core, in the pool's order, shuffled with a fixed seed and with a ``reset`` before each run. At commit 8f219bb all 1,120 printed measures were the same in the three decks, and the reset cost 9 ms a run (124 ms at commit 1fdc592).


Projected time of the six-cell CI sample
----------------------------------------

``tests/bench/six_cell.py`` measures the CPU cost of a run of each of the six cells with its own decks, and multiplies it by the runs that the CI sample will make. Each cell gets one deck on one core (``taskset -c 7``) of at least 80 runs, spread over the published grid, and its cost per run is the deck's CPU less one model load, divided by its runs. inv_8, a21oi_1, mux2i_1 and fa_1 run their arc and hidden decks. ebufn_2 runs its A to Z arc with TE_B low, which stands in for its enable and disable arcs. sdfxtp_1 runs a clocked transient of its netlist, in which D rises, CLK rises 0.5 ns later and captures it, and then D falls and a second CLK rise captures it, with a settle time after each capture as the step and window rules give it, so both Q edges and their supply charge are measured. The counts of the cells whose decks are not built are assumptions: ebufn_2 has 3 arc states and 1 hidden state, sdfxtp_1 has 8 arc states and 72 hidden states, and its 114 constraint points take 10 bisection runs each. The projection counts one round and no doubled waits.

The bench ran twice at commit 8f219bb, once alone and once beside the 2-core CI run, and the two runs give the spread of the machine.

.. list-table::
   :header-rows: 1
   :widths: 26 15 15 15 15

   * - Cell
     - Runs on 10 × 9
     - Cost per run (s)
     - CPU on 10 × 9 (s)
     - CPU on 9 × 8 (s)
   * - inv_8
     - 220
     - 0.27 to 0.28
     - 59 to 62
     - 48 to 50
   * - a21oi_1
     - 1,252
     - 0.090 to 0.147
     - 113 to 184
     - 94 to 152
   * - mux2i_1
     - 1,448
     - 0.209 to 0.216
     - 302 to 313
     - 248 to 257
   * - fa_1
     - 3,926
     - 0.600 to 0.675
     - 2,357 to 2,650
     - 1,914 to 2,152
   * - ebufn_2
     - 680
     - 0.125 to 0.204
     - 85 to 138
     - 69 to 113
   * - sdfxtp_1 arcs and hidden events
     - 3,296
     - 0.736 to 0.870
     - 2,427 to 2,869
     - 2,079 to 2,458
   * - sdfxtp_1 constraints
     - 1,140
     - 0.736 to 0.870
     - 839 to 992
     - 839 to 992
   * - model loads (2 workers, 6 cells)
     - 12
     - 8.0 to 10.6
     - 96 to 128
     - 96 to 128
   * - characterisation
     -
     -
     - 6,402 to 7,211
     - 5,489 to 6,200

On 2 cores that is 53 to 60 minutes on the published grids and 46 to 52 minutes on the CI grid, for characterisation alone. The two built cells show how far one round undercounts. The bench projects 232 CPU s for inv_8 and a21oi_1 on the CI grid with their model loads, in the run beside the 2-core ``.ci/run``, and that run took 136 s on 2 cores for the same work, at most 272 CPU s, so up to 17 % more with its refinement round and the main process. fa_1 and sdfxtp_1 make up close to 90 % of the projection.

The rest of a six-cell CI run is not measured yet, because its parts are not built. From the 2-core stages above (install 56 s, validation and notes 8 s, pytest 217 s, sign-off 7 s) and these assumptions it comes to about 12 minutes: pytest half as long again with the four new cells' tests, sign-off five times as long with four more cells and the flip-flop's constraint probes, and each of the five planted faults about one minute for a copy that rebuilds its library from the cache (4 s of fits and writing for the two cells now, about 35 s for six) and runs the check that must catch it.

The whole six-cell CI run on 2 cores is then projected at 58 to 72 minutes on the CI grid (the characterisation as projected, or with 17 % added, plus 12 minutes), and 65 to 82 minutes on the published grids, against the plan's 45 minutes and the 60-minute CI budget. The CI grid does not close the gap. A 9 × 8 grid cuts the projected characterisation by 14 %, and a21oi_1 on it needs one round of refinement. An 8 × 7 grid needed three rounds for a21oi_1, and on 2 cores it took 163 s against 143 s for the published grid (at a state of this change before commit 8f219bb that split decks differently and ran one refinement point twice). So the CI sample uses the 9 × 8 grid of the spec file, and ``plan:budget:six_cell_ci`` stays on ``signoff/pending`` with these figures. The runs of fa_1 and sdfxtp_1 are where the next saving has to come from.
