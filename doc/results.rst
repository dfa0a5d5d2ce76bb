Results
=======

These are the figures of the CI sample as it stands: inv_8 and a21oi_1 at tt_025C_1v80. Unless a row says otherwise, every figure comes from ``bash .ci/run`` (which calls ``make test``) on a fresh clone of commit 1fdc592, with an empty HOME and ``CI=true``, on the 8-core machine of this session. The flow tests' figures come from ``pytest tests/flow -s`` on the build that run left. The commits after 1fdc592 change how failed runs are found and how cache keys are formed, and no simulated value.


Validation against direct runs
------------------------------

``gapel validate`` read the written library and compared 2,492 points with direct ngspice runs. No point lay outside its bound. The table gives the worst point of each kind, as a share of its bound (energy 3 % or 0.5 fJ, delay and slew 5 % or 2 ps, whichever is larger).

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
     - cell_fall, 0.4926 ns, 600 fF
     - 441.5 ps
     - 435.8 ps
     - 0.26
   * - delay
     - published
     - a21oi_1
     - cell_fall from B1, 1.5 ns, 1.75 fF
     - 1.66 ps
     - 1.97 ps
     - 0.16
   * - delay
     - off grid
     - inv_8
     - cell_fall, 1.073 ns, 364.9 fF
     - 449.9 ps
     - 468.9 ps
     - 0.81
   * - delay
     - off grid
     - a21oi_1
     - cell_fall from B1, 0.3524 ns, 1.21 fF
     - 38.1 ps
     - 39.2 ps
     - 0.55
   * - slew
     - published
     - inv_8
     - fall_transition, 0.8596 ns, 600 fF
     - 434.9 ps
     - 426.3 ps
     - 0.41
   * - slew
     - published
     - a21oi_1
     - rise_transition from B1, 0.1618 ns, 0.5 fF
     - 59.8 ps
     - 60.7 ps
     - 0.29
   * - slew
     - off grid
     - inv_8
     - rise_transition, 1.073 ns, 364.9 fF
     - 578.6 ps
     - 563.4 ps
     - 0.54
   * - slew
     - off grid
     - a21oi_1
     - fall_transition from A1, 0.6150 ns, 51.7 fF
     - 430.8 ps
     - 423.6 ps
     - 0.34
   * - energy
     - published
     - inv_8
     - fall_power, 0.0304 ns, 0.5 fF
     - −18.66 fJ
     - −19.05 fJ
     - 0.69
   * - energy
     - published
     - a21oi_1
     - rise_power from A2, 0.01 ns, 0.5 fF
     - 11.28 fJ
     - 11.14 fJ
     - 0.27
   * - hidden energy
     - published
     - a21oi_1
     - A1 fall_power, 0.0304 ns
     - 3.340 fJ
     - 3.328 fJ
     - 0.02

There were 1,440 published timing points, 272 off-grid timing points and 780 published energy points. No refinement round was needed, so the tables were fitted once on the staggered grid. Every worst point above is the same, to the digits shown, as in the run of commit b0a7456, although the runs now set their waveforms with ``alter`` and are grouped into other decks.


Sign-off
--------

``signoff run signoff/ci.toml`` ended ``SIGNOFF OPEN``, so the library is not signed off. The open check is liberty, whose only failures are the four cells not characterised yet, each on ``signoff/pending``. The arcs check passed 48 of 48 items (delay and slew at grid points, between points and at bends, capacitance, leakage states and energy). The median error of our delays and slews against the kit's tables was 8.54 % over 1,320 entries, against a limit of 25 % for plain netlists, and inv_8 was the furthest cell at 12.7 %. The committed ``lib/gapel_tt_025C_1v80.lib`` equalled the rebuilt one.


Checks against a hand calculation
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Written or reported
     - Hand calculation
     - Difference
   * - OpenSTA internal power of one a21oi_1 (0.0927 ns, 6.12 fF, activity 0.2 per 10 ns on every input, duty 0.5)
     - 82.529 nW
     - 82.479 nW
     - +0.061 %
   * - inv_8 rise_power slope against load (0.0927 ns, 247 fF to 600 fF)
     - 1.6234 V²
     - +1.62 V² (VDD²/2)
     - +0.21 %
   * - inv_8 fall_power slope against load (same points)
     - −1.6181 V²
     - −1.62 V²
     - +0.12 %
   * - inv_8 falling output at 10 ps and 0.5 fF (gate return)
     - −16.695 fJ
     - −15.934 − 0.810 = −16.744 fJ
     - +0.048 fJ

The hand sum for OpenSTA adds, for each input and each side state (each a quarter as likely), the toggle rate times the mean of the rising and falling event energies measured at that point, with C·VDD²/2 of every output toggle left to OpenSTA's switching power.


CI time
-------

The characterisation stage (``gapel run tests/cases/spec.toml --corner tt_025C_1v80`` on an empty build folder) was timed on this machine before the change, at commit 66a82c6, and after it, at commit 1fdc592. The 2-core runs are the same command under ``taskset -c 0,1``. The machine's speed varied by about 20 % over the session, so every run is given.

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Commit
     - Cores
     - Characterisation (s)
     - CPU of the whole command (s), after the change of ``tests/bench/cost.py``
   * - 66a82c6, before
     - 8
     - 129, 144, 157
     - 960, 1,054, 1,096
   * - 66a82c6, before
     - 2
     - 435, 541
     - 866 and 1,060
   * - 1fdc592, after
     - 8
     - 67 (``.ci/run``), 64 (``tests/bench/cost.py``)
     - 480
   * - 1fdc592, after
     - 2
     - 190 (``.ci/run``), 203 (``tests/bench/cost.py``)
     - 394

The first 2-core run before the change overlapped a few minutes of other work on cores 2 to 7. Before the change the 1,472 runs went into 67 decks of at most 24 runs. After it they went into 16 decks on 8 cores and 4 on 2 cores, one deck per worker for each cell.

Each stage of ``.ci/run`` at commit 1fdc592 was timed from the stamps that ``.ci/run`` and ``make test`` print.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Stage
     - 8 cores (s)
     - 2 cores (s)
   * - install (virtual environment and packages)
     - 61
     - 66
   * - characterise the CI sample (1,472 runs, empty cache)
     - 67
     - 190
   * - validate the written library (direct runs from the cache)
     - 4
     - 4
   * - negative entries and their reasons
     - 3
     - 2
   * - pytest (265 cases and one listed miss)
     - 84
     - 110
   * - sign-off
     - 5
     - 8
   * - whole run
     - 224
     - 380

pytest took longer than at commit b0a7456 (42 s on 8 cores), because the refinement test now simulates its coarse grid in a build folder of its own, so that it can count the runs that come from the cache, and because a copy of the project rebuilds the library from the cache.


Cost of a characterisation
--------------------------

``tests/bench/cost.py`` characterises the CI sample in an empty build folder and adds up, over every deck, the CPU time of ngspice and of the worker, and the analysis time that ngspice reports for each run (``rusage time``). It is run outside CI. At commit 1fdc592 it ran once on 2 workers under ``taskset -c 0,1`` and once on 8.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - 2 workers
     - 8 workers
   * - decks, each one model load
     - 4
     - 16
   * - runs
     - 1,472
     - 1,472
   * - ngspice CPU (s)
     - 385.1
     - 466.6
   * - worker CPU (s)
     - 1.0
     - 1.0
   * - ngspice analysis (s)
     - 337.3
     - 304.7
   * - ratio of CPU to analysis
     - 1.144
     - 1.535
   * - wall time (s)
     - 203.4
     - 64.0

The goal for the ratio is at most 1.3. It is met on 2 workers, the CI machine's size, and missed on 8, where each of the 16 decks pays about 7.5 s of model load for about 20 s of runs. The 8-worker ratio stands on ``signoff/pending`` as ``plan:budget:cost_ratio``. As a second measurement of the CPU figure, ``/usr/bin/time`` gave 394.2 s of user and system time for the whole 2-worker benchmark, against 390.5 s that the benchmark added up (ngspice, the workers and 4.4 s of the main process), 0.9 % apart.

``tests/bench/deck_order.py`` ran 40 a21oi_1 arc runs in one deck on one core, in the pool's order, shuffled with a fixed seed and with a ``reset`` before each run. At commit 1fdc592 all 640 printed measures were the same in the three decks, and the reset cost 124 ms a run.


Projected time of the six-cell CI sample
-----------------------------------------

This projection was made at commit b0a7456, before the model load was paid once per worker and cell, and it is kept until the six-cell cost is measured. It counts the runs of each cell with today's grids (217 runs for an arc state, 21 for a hidden state) and multiplies them by a cost per run. The costs of inv_8, a21oi_1, mux2i_1 and fa_1 were measured on one core with one deck of 24 arc runs each, model load included. The cost of ebufn_2 is taken as that of a cell of its size, and the cost of sdfxtp_1 as ten times inv_8's transient, the ratio of the architecture's budget table. Constraints assume 10 bisection steps for each of the 114 points.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 16 14

   * - Cell
     - Arc states
     - Hidden states
     - Cost per run (s)
     - Source of the cost
     - CPU (s)
   * - inv_8
     - 1
     - 0
     - 0.35
     - measured
     - 76
   * - a21oi_1
     - 5
     - 7
     - 0.24
     - measured
     - 296
   * - mux2i_1
     - 6
     - 6
     - 0.24
     - measured
     - 343
   * - fa_1
     - 18
     - 0
     - 0.48
     - measured
     - 1,875
   * - ebufn_2
     - 3
     - 1
     - 0.30
     - assumed
     - 202
   * - sdfxtp_1
     - 8
     - 72
     - 2.15
     - scaled
     - 6,983
   * - constraints
     - 
     - 
     - 2.15
     - scaled
     - 2,451

The sum is about 12,200 CPU seconds, or about 25 minutes on 8 cores and 102 minutes on 2 cores before install, tests and sign-off. That is past the 60-minute CI budget on 2 cores, so the budget stands on ``signoff/pending`` as ``plan:budget:six_cell_ci`` until the CI grids or the training set are made smaller for the four cells still to come.
