Design review
=============

This table follows the findings of the design review of the architecture and of the review of the changed plan. Each finding has one row, with its failing case, its severity, the fix that the architecture took and the test or run that checks the fix. A finding on a part that is not built yet names its row on ``signoff/pending`` instead, and when the part is built that row is replaced here by the test that comes with it. The figures in the failing cases are those of the design review. Equation numbers in findings 7 to 9 refer to *Inductance and Resistance Computations for Three-Dimensional Multiconductor Interconnection Structures*, Sections III and IV.


Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 1
     - With the same energies, an a21oi-like cell written one internal_power group per side state gave 9.1 uW in OpenSTA 3.1.0 against 20.0 uW written one group per related pin, and a group with only one edge is averaged with a zero for the other.
     - serious
     - One group per output and related pin with both edges, its ``when`` the OR of the sensitising states on input pins only, and its tables the mean over those states.
     - ``tests/flow/test_report_power.py`` (OpenSTA report_power on a one-cell a21oi_1 design against the hand sum of the measured event energies, within 1 %), and ``tests/flow/test_qa_rules.py`` (``gapel qa`` finds no uncovered state on the CI sample, whose groups are written one per related pin)
   * - 2
     - The kit's internal_power groups of these cells mostly have no ``when``, so matching by ``when`` paired only inv_8 and the TE_B groups of ebufn_2, and the 40 % median would have rested on two cells.
     - serious
     - Match by cell, pin, related_pin and edge, and by ``when`` only where the kit's group has one, report a median for each cell and fail a cell with no match.
     - ``tests/unit/test_reference.py`` (``test_when_matches_the_same_function_only``, ``test_kit_group_without_when_is_compared_with_each_of_ours``, ``test_cell_without_a_match_fails``, ``test_counts_and_medians_per_cell``), and ``gapel reference`` in ``make test``, which matched every group of inv_8 and a21oi_1 and gives a median for each cell (``doc/results.rst``)
   * - 3
     - A fit trained on every other point of a 7 by 7 grid missed the kit's own inv_8 cell_fall by up to 21 ps (31.1 ps true at 1.5 ns and 22.8 fF).
     - serious
     - Train on the staggered grid, compare every published point with a direct run, and add training lines around a point that misses.
     - ``tests/flow/test_fit.py`` (the fit at a published point against a direct run, and a fit through every other point of inv_8's CI grid that misses), and the validation of every published point in ``gapel run``
   * - 3a
     - Validation read 17 of a table's 72 interval cells, so inv_8's cell_fall missed unseen (1.2826 ns, 17.32 fF: 15.13 ps, ngspice 19.27 ps).
     - serious
     - Every interval cell is validated, and every missed interval gains a published midpoint.
     - ``tests/flow/test_between_points.py``
   * - 4
     - Fitted directly in load, the kit's inv_8 fall energy at 1.5 ns (7.43 fJ down to −1688 fJ across the table) was missed by 81 fJ at 22.8 fF against a 1.1 fJ bound.
     - serious
     - Fit the residual (supply energy less C·VDD² for a rising output, supply energy as measured for a falling one) and add the exact load term back to the fitted table.
     - ``tests/flow/test_fit.py``: on a sparse training set (every other point of inv_8's written index, in the CI run of commit 69a0ded) the falling energy fitted with the load term left in missed 11 of 101 left-out points, and none with it taken off.
   * - 5
     - inv_8's falling output at 10 ps and 0.5 fF takes −15.9 fJ from VPWR and VPB as the PMOS gate charge returns, which the first plan's rule for negative entries rejected, so QA failed a clean library.
     - serious
     - Three stated reasons (split, gate return bounded by −C_in·VDD², second output), written to the notes file with the measured supply energy and C_in and re-checked from those numbers.
     - ``tests/flow/test_gate_return.py`` (inv_8 falling output at 10 ps and 0.5 fF carries gate return, and every negative entry of the CI sample passes the re-check), ``tests/unit/test_notes.py`` (each reason just inside and just past its bound), ``tests/unit/test_qa.py`` (the negative_energy rule on a small written file) and ``tests/flow/test_qa_rules.py::test_reason_removed_from_notes``
   * - 6
     - fa_1's second-output increment taken from a mid-grid reference load was about −13 fJ at 0.5 fF on a rising edge, a negative entry with no reason.
     - moderate
     - The reference is the smallest load of the second output's index, so increments start at zero, and a point with both loads raised checks the sum.
     - ``tests/unit/test_second_output.py`` (on a made-up two-output edge with known energies the increments start at zero, a negative increment takes the reason second output, and the sum check passes at 2.9 % and fails at 3.1 %), and validation's sum check of fa_1 in every CI run (worst 0.032 of its bound in the CI build of commit 18ee60e, ``doc/results.rst``)
   * - 7
     - For two touching 2 um pieces of the met1 rail the exact mutual is 0.2564 pH and eq. 8 gives 2.3 % less, so the 1 % check failed a clean build and the S_km fault had no passing baseline.
     - serious
     - Collinear pieces use the exact sum of eq. 5 self inductances, and their quadrature and filament values are still reported.
     - ``plan:supply:partial_inductance``
   * - 8
     - The two forms of eq. 4 differ by 0.43 % for a 1 mm wire of 12.5 um radius, which a 1 % check cannot tell apart.
     - moderate
     - The form is chosen by a 0.1 % agreement with the direct integral, and the direct integrals are cached by geometry and timed.
     - ``plan:supply:partial_inductance``
   * - 9
     - One resistor per segment cannot match the assembly at DC and at 1 GHz at once (0.050 Ohm against 0.137 Ohm by eq. 12 for the gold wire), and writing R(f0) put the AC check 175 % off at DC.
     - moderate
     - The subcircuit uses the DC resistance, the AC check compares with a Z_eq built from the written resistances, and R(f) by eqs. 12 and 13 is reported and compared with a hand calculation at one point.
     - ``plan:supply:resistance``
   * - 10
     - One inv_8 behind 0.87 nH drooped 11 to 13 % and rang, and R·i + L·di/dt on the raw current peaked anywhere from 7 mV to 674 mV depending on the step used for di/dt.
     - serious
     - The tap carries the bank's supply capacitance and a stated decap, the droop is predicted as the linear response of the assembled network to the measured current, and the bank is driven through an inverter twin.
     - ``plan:bounce:playback``
   * - 11
     - The pushout of one a21oi_1 was 0.26 ps against 0.16 ps predicted from the whole-supply sensitivity (32.8 ps/V, while moving VPWR and VPB alone gives 51.8 ps/V), and 5 % of 0.3 ps is close to the 9 fs spread between time steps.
     - serious
     - The pushout is predicted by replaying the predicted tap waveform on VPWR and VPB only, and the bank is sized for a pushout of at least 1 ps with the same fixed maximum step in both runs.
     - ``plan:bounce:playback``
   * - 12
     - CI at tt_025C_1v80 alone needed about 6,300 CPU seconds (53 minutes on 2 cores) before validation growth, model loads, sign-off's own runs and the fault copies.
     - serious
     - The CI sample is all six cells at tt_025C_1v80 in its own configuration, the slow corners go to the main job, the time step and window follow the slew and the delay, and the time of every CI stage on 2 cores is measured and recorded.
     - The CI stage times measured on 8 and 2 cores in ``doc/results.rst`` (the whole two-cell CI run took 170 s on 8 cores and 279 s on 2 cores at commit 8cb7bdb), the CI sample fixed in ``signoff/ci.toml``, and the projected six-cell sample (38 to 44 minutes on 2 cores on the CI grids, ``tests/bench/six_cell.py`` at commit 8cb7bdb) on ``plan:budget:six_cell_ci``


Second review of the plan
-------------------------

Case 1 of the second review of the plan is given below. It concerns a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 29 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
   * - 1
     - The hidden clock-rise energy of sdfxtp_1 is counted twice whenever Q switches, because the CLK hidden group covers every input state and is charged on every clock rise, so report_power gives H + L + F for a cycle that uses F + L (H the hidden clock rise, L the clock fall, F the clock rise that flips Q).
     - serious
     - Subtract the hidden clock-rise energy at the same slew from the CLK-to-Q energy tables, and run report_power on sdfxtp_1 with Q idle and with Q toggling.
     - The case holds for the architecture. It was found by reading and was not simulated here, because sdfxtp_1 is not characterised yet. It stands on ``plan:arcs:sdfxtp_1``.


Review of the change for case 1
-------------------------------

The change (the CLK-to-Q tables of sdfxtp_1 hold F − H, with H the mean hidden clock-rise energy at the same slew) went to one reviewer who had no part in it and read only the architecture, the design review and the change. The reviewer ran small made-up cells through OpenSTA 3.1.0 and used the kit's sdfxtp_1 tables for sizes only (H about 17.9 fJ, L about 22.6 fJ). The cancellation holds: a `when` that is the OR of all input states counts as always true, so an idle cycle gives H + L and a toggling one gives F + L, and the clock-pin fault is still caught by missing_hidden_power. The findings below stand on ``plan:arcs:sdfxtp_1`` until sdfxtp_1 is built, and the rule in the method is to be taken with them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 47

   * - No.
     - Failing case
     - Severity
     - Fix
   * - 1
     - The clock-fall table is a mean over 16 states, and in the 8 where the next value differs from Q the master latch flips at the fall. In a Q-idle report_power run the mean sits about 3 fJ (8 %) above the real fall, far past 1 % of H + L (about 0.4 fJ). F has the same problem for SCD and SCE states that a test never visits.
     - serious
     - One CLK group per combination of D, SCD and SCE, rise holding H(s) and fall the fall that keeps the value. The Q groups are split the same way (OpenSTA weights them by their `when` probability, because Q's function does not hold CLK), with entries F(s) plus the master-flip fall less the keeping fall, less H(s). The hand sum uses the states that the stimulus visits.
   * - 2
     - The sign-off energy check compares each pin's rise plus fall energy. If it books the whole clock-to-Q event, Q would read about 2H (36 fJ) low and a clean build would fail.
     - serious
     - Settle the convention from the sign-off command's own documentation before the change is built, and write a 'tool:' row if the command cannot serve it.
   * - 3
     - A table entry is no longer one run's energy. With F 0.8 fJ high (inside its 1.1 fJ bound) and the mean H 0.3 fJ low, the entry is 1.1 fJ (5.9 %) off against a 0.56 fJ bound.
     - moderate
     - Validate F and the mean H against their direct runs separately, check that the written entry is their difference, and fix the bound of the difference before the first run.
   * - 4
     - None of the three reasons for a negative entry says which supply number an F − H entry is re-checked against.
     - moderate
     - Re-check the increment (supply energy of F, less leakage, less the mean H). Split then covers Q falling, and a negative Q rise stays a finding.
   * - 5
     - OpenSTA reads the Q fall table at the clock's fall slew, so H is taken off at one slew and charged at another (the made-up cell went from 5.8 uW to 5.3 uW with clock slews of 0.01 ns and 1.0 ns).
     - minor
     - Keep the Q and clock tables on one slew index, and add a report_power case with unequal clock rise and fall slews.
   * - 6
     - A writer that forgets to subtract H is seen only by the toggling report_power test.
     - minor
     - Add it as a planted fault with sdfxtp_1.


Review of the changed plan
--------------------------

The plan was changed after the first landing in its budgets, the clock pin of sdfxtp_1, the three-state decks and the lock of the limits files. One reviewer who had no part in it read the requirements and the changed plan, and finding 13 came from an independent deck written against the landed library. The failing cases below are those of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 13
     - a21oi_1's rising output from A1 at 0.0927 ns and 75 fF was still at 1.785 V when the energy window closed, and its rise energy read 128.1 fJ against 130.2 fJ with a 30 ns window (1.6 %). Validation cannot see this, because its direct runs use the same decks.
     - serious
     - Close each window only when the output has settled, judged from the run, and choose the step and the settle time by a convergence run that halves every step and doubles every settle time.
     - ``tests/flow/test_convergence.py`` (halving every step and doubling every settle time move no delay, slew or energy by more than 0.1 of its bound, on inv_8 and a21oi_1 at the ends of the CI grid, at the finding's point and at the slow and low-voltage corners), and the window-rule tests in ``tests/unit/test_characterise.py``. The finding's point now reads 130.1 fJ, and 130.2 fJ with the wait doubled (``doc/method.rst``).
   * - 14
     - Scaled by device count from the first landing, six cells with a 2 ps step and 24-run decks come to about 10,100 CPU seconds, 84 minutes on 2 cores.
     - serious
     - Pay the model load about once per worker, choose the step and the window by the convergence run and measure the six-cell cost, with a smaller fixed CI grid if it does not fit 45 minutes on 2 cores.
     - ``tests/bench/six_cell.py`` measures the cost per run of each cell with its own decks, and ``doc/results.rst`` gives the projection, 38 to 44 minutes on 2 cores on the CI grids (7 by 6 for fa_1 and sdfxtp_1, chosen with ``tests/bench/ci_grid.py``, and 9 by 8 for the others). Its margin rests on parts not built yet, so ``plan:budget:six_cell_ci`` stays. ``tests/bench/cost.py`` measures the cost of the model loads, which the cut process section brought from 7 s to 10 s down to 0.2 s a deck.
   * - 15
     - One failed run inside a large deck voided the whole deck and nothing was cached. A setup probe shorter than the real setup leaves Q unchanged, its measure finds no crossing, and the deterministic rerun fails at the same probe.
     - serious
     - Cache each run under its own key, build decks from the runs that miss, and let a failed run fail alone with an error that names its deck and point. A probe in which Q does not switch is a failed probe, judged from Q's final level, not a failed run.
     - ``tests/unit/test_pool.py::test_failed_run_fails_alone_and_the_rest_are_cached`` (a misspelt vector in one block of an RC deck), the log tests in ``tests/unit/test_ngspice.py``, and ``tests/flow/test_refinement.py`` (after a refinement round only the new runs are simulated). The probe half stands on ``plan:arcs:sdfxtp_1``.
   * - 16
     - With one CLK-to-Q group per combination of D, SCD and SCE each group has one real edge, so OpenSTA, which averages a group's rise and fall tables, charges about half of the flip energy with Q toggling (8 % against the 1 % report_power test).
     - serious
     - One hidden CLK group per combination, and one CLK-to-Q group whose rise table is the mean over the combinations that store a 1 of the flip energy less that combination's hidden rise (the fall table likewise). What Liberty cannot express is listed with its measured number.
     - ``plan:arcs:sdfxtp_1``
   * - 17
     - A disable delay timed to a share of VDD with a resistor pulling Z to the other rail cannot work. About 78 kOhm is needed to hold Z above 90 % of VDD at tt, and its R·C at 0.125 pF then sets the delay. At ss_100C_1v60 Z starts below the threshold.
     - serious
     - Hold Z at mid-rail by a source and time the disable delay to the moment the output stage's current into Z falls to 10 % of its value before the edge. Enable and disable energies come from runs with only the load capacitor on Z.
     - The three-state deck (``three_state_run.sp``, both energies with the load capacitor alone on Z) and the disable deck (``disable_run.sp``, Z held at VDD/2 by the switched source), and ``tests/flow/test_three_state.py``
   * - 18
     - The plan keyed a missing cell's pending row as ``gapel:liberty:...`` while the CI configuration is named ``ci``, so sign-off would not have matched those rows in CI.
     - moderate
     - Key the rows ``NAME:liberty:CELL/CORNER/present`` with NAME the configuration's name.
     - The ``ci:liberty:...`` row of ``signoff/pending`` for sdfxtp_1, the one cell not built, which ``signoff run signoff/ci.toml`` in CI matches (``doc/results.rst``). Rows for the main job's configuration will be keyed ``gapel:`` when ``signoff/gapel.toml`` is written.


Review of the change to the step and window
-------------------------------------------

To meet the convergence rule of finding 13, each input edge of a point now runs in its own transient from its own operating point, where the plan had both edges share one transient. With one transient, a stack node of a21oi_1 left near the PMOS threshold by the first edge drifts on a logarithmic time scale, and the delay of the second edge moved by 0.15 ps to 0.33 ps for every doubling of the settle time (``tests/bench/settle_scan.py``). The change, with the step and settle rules, went to one reviewer who had no part in it and read only the plan, its design review, the issue and the change. The reviewer ran small decks of its own on the cells' netlists at tt_025C_1v80, ss_100C_1v60 and tt_025C_1v20 and accepted the change with the fixes below. Findings 19 to 22 concerned decks that were not built then, and finding 19 still does.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 19
     - An operating point does not choose the stored state of sdfxtp_1. With CLK low ngspice put the slave opposite to D, and a start near mid-rail converged to the metastable point with 16.9 uA of supply current, which would be subtracted as leakage.
     - serious
     - Set every latch from the event's stored value by ``.nodeset`` on both nodes of its loop, and fail the point unless those nodes lie within 0.1 % of VDD of a rail and the supply current is below a stated ceiling. Only single-edge events get two transients. Setup, hold and pulse-width probes keep their D and CLK edges in one transient.
     - ``plan:arcs:sdfxtp_1``
   * - 20
     - The enable arc of ebufn_2 cannot start from an operating point, which leaves Z at its leakage balance (0.448 V with A low, 1.344 V with A high), already past 50 % in the direction it is to move.
     - serious
     - Place Z at the rail opposite to A with ``.ic`` (without ``uic``) for the operating point only.
     - Built with the switched source of the three-state deck in place of ``.ic``. Z is held at the rail opposite to A and released 25 ps before the window, and the run fails unless Z is within 0.1 % of VDD of that rail when the window opens (``Characteriser.holds``, ``three_state_run.sp``), and ``tests/flow/test_three_state.py``
   * - 21
     - The output rule can never pass on an ebufn_2 disable run, because the TE_B edge kicks the floating Z 6.6 mV to 205 mV off its rail and Z stays there.
     - serious
     - State the settle rule per deck kind. Three-state runs are judged by the energy rule below and never by rail proximity.
     - The settle rule applies the rail rule to combinational arcs only (``Characteriser.unsettled``). A three-state run is judged by the energy rule and, on its enable edge, by the output's passing its thresholds, and a disable run by the current into the held Z at the close.
   * - 22
     - The hidden A edges of a disabled ebufn_2 depend on Z's level. At 0.1 ns and 5 fF A rising took 2.39 fJ with Z at its leakage balance, 2.48 fJ with Z at 0 and 1.06 fJ with Z started at VDD and left floating.
     - moderate
     - Hold Z at a stated rail by a source, as another driver on a bus would, and name the rail in ``doc/method.rst``.
     - Z is held at VGND for every A edge with TE_B high, in the hidden, capacitance and history runs (``Characteriser.holds``), and the rail is named in ``doc/method.rst``, section Three-state output
   * - 22a
     - OpenSTA adds Z's own capacitance to its net, so Z's tables counted it twice (A to Z rise, 0.5 fF: 117.9 ps, ngspice 90.3 ps).
     - serious
     - Each index is the external load plus Z's capacitance of its edge.
     - ``tests/flow/test_three_state_sta.py``
   * - 23
     - The first hidden settle rule (the supply current left at the close, times VDD and the settle time) hardly shrinks under doubling when the tail is subthreshold conduction, so a correct cell could fail, and a share of a negative energy had no meaning.
     - moderate
     - Judge every edge by the energy it gained over the last half of its settle time, read in the same transient (less the load's charge on a rising output), against 0.3 % of the magnitude of its energy or 0.05 fJ. A subthreshold tail gains about the same in each doubling, so a cell whose tail gains more than that fails by name, as the convergence rule would fail it.
     - The window-rule tests in ``tests/unit/test_characterise.py``, and ``tests/flow/test_convergence.py``
   * - 24
     - The arc rule looked at the output only, so an internal tail passed unseen. a21oi_1 from A1 (A2 high, B1 low) gained 0.040 fJ per doubling at tt_025C_1v80 and 0.046 fJ at ss_100C_1v60, 0.092 of the bound.
     - minor
     - Arcs are judged by the energy rule as well as the output rule, and the convergence test adds this arc at ss_100C_1v60 and tt_025C_1v20.
     - ``tests/flow/test_convergence.py``, whose slow-corner cases moved the energy by at most 0.080 of its bound in the run of ``doc/results.rst``
   * - 25
     - The plan did not say how sign-off's own runs start. If they started after an earlier edge, the start state alone would be worth up to 0.87 of the bound at 10 ps and 0.5 fF.
     - moderate
     - ``doc/method.rst`` states that every characterisation and validation run starts from its operating point. The reviewer also proposed a CI test of the written table against sign-off's own figure at one point, which we did not take, because the project does not test the checks that the sign-off command makes. Sign-off's arcs check passes on the library written by the new decks.
     - ``signoff run signoff/ci.toml`` in CI (``doc/results.rst``)
   * - 26
     - Each doubling reruns the whole run, and a point that never settles costs 31 times its first run before it fails. The projection counted none of this, and it would be largest at the slow corners.
     - minor
     - Record the doublings with each characterisation, and count the reruns in the projection.
     - ``gapel run`` prints and ``summary.json`` records the points that needed a doubling, by kind. The CI figures are in ``doc/results.rst``. The slow corners are not in CI, and their doublings will be recorded with ``plan:corners:ss_100C_1v60`` and ``plan:corners:tt_025C_1v20``.



Review of the third change, the time step and the starts
--------------------------------------------------------

The plan was changed again after the QA rules landed. The time step is now set by ngspice's truncation-error control, with tolerances chosen by a convergence study, and each state is run once more after the opposite edge. One reviewer who had no part in the change read the requirements and the plan, and ran small decks of its own on the twin netlists. It found no serious fault, and its three findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - 27
     - A first trial setting (chgtol 1e-17, trtol 1 and a cap of tstop / 50) put inv_8's falling energy at tt_025C_1v20, 0.01 ns and 0.6 pF at −4.76 fJ against −3.93 fJ from a tighter reference, 1.7 times the 0.5 fJ bound. A cap tied to the input ramp alone kept today's step count at large loads.
     - moderate
     - Choose the tolerances and the cap by a study against a reference ten times tighter, at the grid's ends and at the slow corners, with the cap following the larger of the ramp and the output edge.
     - ``tests/bench/step_study.py``, whose table in ``doc/results.rst`` has the finding's setting moving fa_1's SUM slew by 0.503 of its bound against a reference ten times tighter, and ``tests/flow/test_convergence.py``, which tightens the chosen setting and doubles every wait at the grid's ends and at ss_100C_1v60 and tt_025C_1v20, with inv_8 at 0.01 ns and 0.6 pF among its points. The convergence test and validation judge the table entry, whose bound there is 3 % of about 436 fJ, and the finding's −4.76 fJ against −3.93 fJ is the supply energy before the load term.
   * - 28
     - a21oi_1's hidden A1 rise with A2 and B1 low took −3.20 fJ from its operating point and −3.77 fJ 20 ns after an A1 fall at tt_025C_1v80 (1.14 times the bound). Validation and report_power use the same energies, so neither can see it.
     - moderate
     - Keep the operating-point starts, run each state once more after the opposite edge, and report a state that moves by more than its bound as a finding with both numbers and a listed miss.
     - The rule ``history_dependent`` of ``gapel qa`` (``tests/unit/test_history.py``, ``tests/flow/test_history.py``). The CI sample's two findings stand on ``plan:model:history_dependent``, and the convergence of the history runs, which is not met, on ``plan:convergence:history_runs`` (``doc/results.rst``).
   * - 29
     - The budget row counted 27 fa_1 points for 3 slews by 3 loads over two events, and named a cap that its text did not use.
     - minor
     - Count runs by event and output pair, and name the setting that was measured.
     - The study's table in ``doc/results.rst`` names every setting it measured, and the bench prints its runs by kind (313 arc and hidden runs over every event and output pair, and 5 captures).


Review of the change to the pool and the read-back of a run
-----------------------------------------------------------

The pool was changed so that an interrupted ``gapel run`` stops. Decks now run on threads of the gapel process instead of joblib's loky processes, each ngspice is started under ``setpriv --pdeathsig KILL`` in a process group of its own, and SIGINT and SIGTERM stop the run with its ngspice. In the same change the reading of a run back from its report folder moved to ``gapel/stored.py`` below every stage, the arc deck records whether each output passed its thresholds, and the negative_energy rule checks each note's C_in. One reviewer who had no part in the change read only the plan, its design review, the requirements of the change and a description of it, and ran small decks and a small pool of its own on a resistor and capacitor circuit (about 500 interrupts). It read none of the project's code. It found one serious fault, and its findings are below, numbered apart from those of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 29 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test, run or pending row
   * - P1
     - With two threads each waiting on an ngspice and the main thread in a plain join, a SIGINT to the process group ran no handler in 1 to 14 of every 11 to 60 tries. The kernel handed the signal to a worker thread, and Python runs the handler only when the main thread wakes, here when a deck ended. A Ctrl-C would do nothing for a whole deck.
     - serious
     - The main thread never sleeps in a lock. It sleeps in ``select`` on a pipe that each thread writes to as its deck ends and on Python's signal wakeup pipe (``signal.set_wakeup_fd``), so a signal on any thread wakes it at once.
     - ``tests/unit/test_pool.py::test_a_signal_that_lands_on_a_worker_thread_stops_the_pool`` sends SIGINT to a worker thread. Before the fix the main thread slept until both decks had ended and cached their runs, and the test failed.
   * - P2
     - A pool that checks its stop flag, then starts ngspice and only then lists it started a new ngspice after the kill in 3 of 40 interrupts. A thread that reaps its ngspice while it is still listed lets the kill hit a pid that the kernel has handed on.
     - moderate
     - The stop flag, the start and the listing are under one lock with the kill, a process that starts after the kill is killed at once, and each thread waits without reaping (``waitid`` with ``WNOWAIT``), takes its ngspice off the list under the lock and only then reaps it. Every way out of the pool, an error in any thread among them, goes through the same kill and join.
     - Built so before the review. ``tests/unit/test_pool.py::test_interrupt_starts_no_further_deck`` and the two interrupt tests beside it.
   * - P3
     - An ngspice in a process group of its own that writes to the terminal is stopped by SIGTTOU where the terminal has ``tostop`` set, and gapel would then wait for it forever.
     - moderate
     - ngspice never reads or writes the terminal. Its input is ``/dev/null``, and what it prints outside its log goes to ``ngspice.out`` and ``ngspice.err`` in its run folder. The process group stays, because the interrupt test finds ngspice by gapel's session.
     - Built so before the review. ``tests/flow/test_interrupt.py`` runs ``gapel run`` in a session of its own.
   * - P4
     - Threads share the working folder and the environment, so one ``os.chdir`` or change of ``os.environ`` would move every deck, and a log could be read for another deck's points and cached under the right keys.
     - moderate
     - Each ngspice gets its folder and environment as arguments of its own start, and no module of the package changes either.
     - ``tests/unit/test_imports.py::test_no_module_changes_the_working_folder_or_the_environment``, which reads every module of the package.
   * - P5
     - The description of the change replaced the plan's whole paragraph on the pool, and so dropped the cache store, the key, the rule that deck text holds no absolute path, one thread a ngspice run, fixed seeds and no wall-clock limit.
     - moderate
     - Those rules stand as they were, and only the sentences on joblib changed. The store is unchanged (one file for each run's key, written beside and renamed, with a temporary name of its own for each process and thread), and results are gathered in the order of the runs, not of the decks' ends, so the library is byte for byte the same.
     - The Pool and cache section of ``doc/method.rst``. The CI sample's library was rebuilt with the threads from an empty cache and is byte for byte the committed sample.
   * - P6
     - For a non-unate arc a note takes the greater of the related pin's two capacitances, so exchanging the two edges in the measurements moves no note, while the requirements ask for a finding on every note that the exchanged edges feed.
     - moderate
     - The rule is stated in the method, and the non-unate case is tested by a change of one edge, which moves the greater. With mux2i_1 and fa_1 the CI sample has non-unate arcs (Y from S, SUM from every input), and in the CI build of commit 18ee60e their negative entries all carry the reason split, which does not read C_in, so the greater edge stays. The question comes back with the first non-unate entry whose reason is gate return.
     - ``tests/unit/test_qa.py::test_note_of_a_non_unate_arc_follows_a_change_of_one_edge``
   * - P7
     - Of 200,000 values that lie half a unit of the fourth decimal from their written text, 2,762 differed from it by a hair more than half a unit in binary (32.99895 against 32.9990).
     - minor
     - The comparison allows a relative 1e-9 over half a unit, far below the next written digit.
     - ``tests/unit/test_qa.py::test_notes_written_at_a_half_way_value_pass``, which fails without that allowance, and the tests just inside and just past half a unit.
   * - P8
     - An output that never left its final rail also ends within 0.1 of VDD of it. A settle_share of 1e-6 lies at ngspice's vntol, so a run might never settle.
     - minor
     - The first case fails already, because the delay measure then finds no crossing and the run fails with its point named, and no value is stored. The least settle_share is now 1e-5.
     - ``tests/unit/test_spec.py`` (just inside and just past both ends of the range).
   * - P9
     - An ngspice whose parent died within about 1 ms of its start, before setpriv had set the death signal, ran its whole deck as an orphan (19 of 20 at 0.5 ms, none at 2 ms). Yosys and OpenSTA have no such start.
     - minor
     - setpriv starts a shell that checks that its parent is still gapel, and only then becomes ngspice, and otherwise exits with 125. Yosys and OpenSTA are run by tests and sign-off today, not by ``gapel run``, so they keep their start until a stage of gapel runs them.
     - ``tests/unit/test_ngspice.py::test_start_refuses_a_parent_that_is_gone`` and ``test_start_runs_the_command_for_its_own_parent``.
   * - P10
     - ``build/runs/wPID-SLOT`` folders pile up (the reviewer's own trials left 1,024), and sign-off copies them into each planted fault's copy. The worker count follows the CPU affinity and not a cgroup's CPU quota.
     - minor
     - Not taken. Each folder keeps the last deck and log of its thread for reading after a failure, and a new deck there truncates both. The CI build's nine folders took 624 kB. CI narrows the cores with taskset, which the affinity follows.
     - None.

The reviewer read the description of the read-back module and raised nothing on it.
