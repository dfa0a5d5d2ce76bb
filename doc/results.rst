Results
=======

These are the figures of the CI sample as it stands: inv_8, a21oi_1, mux2i_1, fa_1 and ebufn_2 at tt_025C_1v80 on the spec file's CI grid (9 slews by 8 loads, which ebufn_2 shares, and 7 by 6 for fa_1). Unless a row says otherwise, every figure in the sections from `Validation against direct runs`_ to `Power against the kit`_, in `Second simulation of ebufn_2`_, in `Planted fault fa_1_carry_swapped`_ and in `Error histograms`_ comes from ``bash .ci/run`` (which calls ``make test``) on a fresh clone of commit a1ca3f5, with an empty HOME and ``CI=true``, on six cores of the 8-core machine of this session (``taskset -c 2-7``). A second CI run of the same commit ran on the other two cores, started three minutes later and overlapping this one for 6.9 minutes (`CI time`_). Wherever the four older cells have a figure in those sections, this run gave the same figure as the run of commit 0625950 that the text gave before. The library of commit 07a55e7, which indexes ebufn_2's Z tables by Z's whole net (`OpenSTA on one ebufn_2`_), differs from that of a1ca3f5 only in Z's tables, their templates and Z's max_capacitance. The figures that depend on them come from the same command on a fresh clone of commit 07a55e7 on all eight cores, and say so where they are given: `Sign-off`_, `Second simulation of ebufn_2`_ and `OpenSTA on one ebufn_2`_. Commit 69a0ded puts an off-grid point in every interval cell of a delay and slew table and publishes a point in every interval that misses (Characterisation method, section Validation and refinement). That grew the index of inv_8 and of a21oi_1's B1 group, and every other table moved by at most 0.0022 ps or 0.0003 fJ. The figures that this moved come from the same command on a fresh clone of commit 69a0ded on all eight cores, and say so where they are given: the whole of `Validation against direct runs`_, the delays and slews against the kit in `Sign-off`_ and `Error histograms`_, the negative entries of `QA findings`_, the entries of inv_8 and a21oi_1 in `Power against the kit`_, and the hand calculations of inv_8 and a21oi_1. The other commits after a1ca3f5 up to the one that lands change tests, documents and the form of the code, and no written figure. Older figures name their own command and commit, and the benchmarks name theirs.


Validation against direct runs
------------------------------

In the CI run of commit 69a0ded, ``gapel validate`` read the written library and compared 9,581 points with direct ngspice runs. No point of the written library lay outside its bound, and ebufn_2's disable arc, which missed, was left out of it (below). The table gives the worst point of each kind and cell, as a share of its bound (energy 3 % or 0.5 fJ, delay and slew 5 % or 2 ps, whichever is larger). ebufn_2's loads are the external loads that were simulated, which its written index holds together with Z's own capacitance.

.. list-table::
   :header-rows: 1
   :widths: 12 11 10 31 12 12 12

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
     - cell_rise, 0.0350 ns, 3.79 fF
     - 27.96 ps
     - 28.16 ps
     - 0.10
   * - delay
     - published
     - a21oi_1
     - cell_fall from A1, 1.5 ns, 0.5 fF
     - 42.79 ps
     - 43.17 ps
     - 0.18
   * - delay
     - published
     - mux2i_1
     - cell_fall from A0, 1.5 ns, 0.5 fF
     - 47.55 ps
     - 47.96 ps
     - 0.17
   * - delay
     - published
     - fa_1
     - COUT cell_rise from CIN, 0.01 ns, 150 fF
     - 1216.2 ps
     - 1189.1 ps
     - 0.46
   * - delay
     - published
     - ebufn_2
     - cell_rise from A, 0.01 ns, 150 fF
     - 1251.1 ps
     - 1242.4 ps
     - 0.14
   * - delay
     - off grid
     - inv_8
     - cell_fall, 1.2311 ns, 21.1 fF
     - 34.26 ps
     - 35.81 ps
     - 0.78
   * - delay
     - off grid
     - a21oi_1
     - cell_fall from A1, 1.0346 ns, 0.674 fF
     - 65.75 ps
     - 68.27 ps
     - 0.74
   * - delay
     - off grid
     - mux2i_1
     - cell_fall from A0, 1.0346 ns, 0.674 fF
     - 70.20 ps
     - 72.79 ps
     - 0.71
   * - delay
     - off grid
     - fa_1
     - COUT cell_rise from CIN, 0.9338 ns, 2.67 fF
     - 227.4 ps
     - 236.4 ps
     - 0.76
   * - delay
     - off grid
     - ebufn_2
     - cell_rise from A, 1.0346 ns, 1.60 fF
     - 185.9 ps
     - 189.8 ps
     - 0.41
   * - slew
     - published
     - inv_8
     - rise_transition, 0.0350 ns, 0.5 fF
     - 10.46 ps
     - 10.98 ps
     - 0.26
   * - slew
     - published
     - a21oi_1
     - rise_transition from B1, 0.1225 ns, 0.5 fF
     - 54.10 ps
     - 53.26 ps
     - 0.32
   * - slew
     - published
     - mux2i_1
     - rise_transition from A0, 0.2291 ns, 1.02 fF
     - 107.4 ps
     - 108.7 ps
     - 0.24
   * - slew
     - published
     - fa_1
     - COUT rise_transition from B, 0.6507 ns, 47.9 fF
     - 501.7 ps
     - 515.4 ps
     - 0.53
   * - slew
     - published
     - ebufn_2
     - rise_transition from A, 0.4286 ns, 150 fF
     - 1642.9 ps
     - 1630.7 ps
     - 0.15
   * - slew
     - off grid
     - inv_8
     - fall_transition, 0.0845 ns, 96.5 fF
     - 58.50 ps
     - 57.42 ps
     - 0.38
   * - slew
     - off grid
     - a21oi_1
     - fall_transition from B1, 0.2956 ns, 49.4 fF
     - 234.9 ps
     - 229.4 ps
     - 0.48
   * - slew
     - off grid
     - mux2i_1
     - fall_transition from A1, 0.5530 ns, 49.4 fF
     - 412.0 ps
     - 403.0 ps
     - 0.45
   * - slew
     - off grid
     - fa_1
     - COUT fall_transition from CIN, 0.9338 ns, 8.37 fF
     - 98.41 ps
     - 101.8 ps
     - 0.66
   * - slew
     - off grid
     - ebufn_2
     - fall_transition from A, 1.0346 ns, 3.62 fF
     - 51.82 ps
     - 52.77 ps
     - 0.36
   * - energy
     - published
     - inv_8
     - fall_power, 1.5 ns, 1.38 fF
     - 2.692 fJ
     - 2.682 fJ
     - 0.02
   * - energy
     - published
     - a21oi_1
     - rise_power from A1, 1.5 ns, 2.09 fF
     - 11.66 fJ
     - 11.65 fJ
     - 0.03
   * - energy
     - published
     - mux2i_1
     - fall_power from S, 1.5 ns, 8.76 fF
     - −4.101 fJ
     - −4.118 fJ
     - 0.03
   * - energy
     - published
     - fa_1
     - SUM fall_power from A, 1.5 ns, 0.5 fF
     - 12.026 fJ
     - 11.998 fJ
     - 0.06
   * - energy
     - published
     - ebufn_2
     - rise_power from A, 1.5 ns, 0.5 fF
     - 4.798 fJ
     - 4.788 fJ
     - 0.02
   * - hidden energy
     - published
     - a21oi_1
     - B1 rise_power, 1.5 ns
     - −1.2454 fJ
     - −1.2457 fJ
     - 0.00
   * - hidden energy
     - published
     - mux2i_1
     - S fall_power, 1.5 ns
     - 12.793 fJ
     - 12.781 fJ
     - 0.03
   * - hidden energy
     - published
     - ebufn_2
     - A rise_power, 0.1225 ns
     - 2.2997 fJ
     - 2.2755 fJ
     - 0.05
   * - sum check
     - one per pin
     - fa_1
     - CIN, 0.1225 ns, SUM at 15.32 fF and COUT at 47.94 fF
     - 12.572 fJ
     - 12.557 fJ
     - 0.03
   * - three_state_enable delay
     - published
     - ebufn_2
     - cell_rise from TE_B, 0.01 ns, 150 fF
     - 1216.6 ps
     - 1207.9 ps
     - 0.14
   * - three_state_enable delay
     - off grid
     - ebufn_2
     - cell_rise from TE_B, 1.0346 ns, 8.18 fF
     - 377.0 ps
     - 387.1 ps
     - 0.52
   * - three_state_enable slew
     - published
     - ebufn_2
     - rise_transition from TE_B, 0.4286 ns, 150 fF
     - 1643.8 ps
     - 1631.1 ps
     - 0.16
   * - three_state_enable slew
     - off grid
     - ebufn_2
     - rise_transition from TE_B, 1.0346 ns, 41.7 fF
     - 531.3 ps
     - 524.3 ps
     - 0.27
   * - TE_B energy, enable
     - published
     - ebufn_2
     - fall_power when !A, 1.5 ns, 1.13 fF
     - 15.617 fJ
     - 15.608 fJ
     - 0.02
   * - TE_B energy, enable
     - published
     - ebufn_2
     - rise_power when A, 1.5 ns, 0.5 fF
     - 17.793 fJ
     - 17.784 fJ
     - 0.02
   * - TE_B energy, disable
     - published
     - ebufn_2
     - rise_power when !A, 1.5 ns, 1.13 fF
     - −5.738 fJ
     - −5.746 fJ
     - 0.02
   * - TE_B energy, disable
     - published
     - ebufn_2
     - fall_power when A, 1.5 ns, 150 fF
     - −4.696 fJ
     - −4.705 fJ
     - 0.02

There were 2,044 published timing points of each of delay and slew (144 of them in ebufn_2's three_state_enable tables), 1,588 off-grid points of each (112 of them three_state_enable), 2,188 published points of output energy (288 of them in the TE_B groups), 126 of hidden energy and 3 sum records. fa_1 has no hidden group, because every input edge moves SUM. ebufn_2's TE_B groups are told apart by their ``when``, A or !A, and in each the enable table is the edge towards the level that A drives and the disable table the other one. The first round had 15 misses, among them ebufn_2's disable delay (``summary.json`` gives 8,443 records and 15 misses, then 9,615 records and 1 miss). One round of refinement added three published slews and five published loads to inv_8's index (12 by 13 in ``grids.json``), one slew and three loads to that of a21oi_1's B1 group (10 by 11) and training slews to the disable delay, after which only the disable delay missed. 123 arc runs of fa_1 and 5 hidden runs of ebufn_2 (A with TE_B high, at slews from 0.1675 ns to 0.5862 ns) needed their settle time doubled once, and no other run needed it.

The disable arc missed at the published slew of 35.00 ps, where its 1-to-Z cell_fall gives 32.97 ps and the direct run 30.57 ps, 1.20 of the bound of 2 ps (``left_out.csv``). The round of refinement added training slews at 29.92 ps and 40.93 ps, a quarter step to either side (``grids.json``), where the direct runs read 35.72 ps and 29.93 ps, and the miss stayed with nothing more to add. The step of the delay lies between slews of 32.5 ps and 33 ps (Characterisation method, section Validation and refinement), which no spline through training points can follow. The arc was left out alone, ``summary.json`` lists it under ``left_out_arcs``, and it stands on ``signoff/pending`` as ``plan:left_out:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/three_state_disable/TE_B->Z`` with that error. The 34 disable points are not among the 9,581 above.

The main job on the published grids of 10 slews by 9 loads (``gapel run tests/cases/spec.toml --corner tt_025C_1v80 --workers 4`` on the code of commit 69a0ded, under ``taskset -c 4-7``, 10.0 minutes) validated the same way. Its first round had 7 misses, and one round grew inv_8's index to 12 by 12 and that of a21oi_1's B1 group to 11 by 10. Then 13,455 points were compared, 4,588 of them off the grid, and none of the written library lay outside its bound (worst 0.80, inv_8's cell_fall at 0.3524 ns and 150.4 fF). The disable arc of ebufn_2 was left out again, at 1.24 of the bound, and its row on ``signoff/pending`` gives that figure beside the CI sample's.

The sum check compares, for each input of fa_1, the energy that both output groups book for one edge, read from the written file at each output's own load, with direct runs that load both outputs (Characterisation method, section Validation and refinement). Its three records lie at 0.003 (A), 0.013 (B) and 0.032 (CIN) of the bound, so the energy that COUT's load adds does not depend on SUM's load at that point to within a tenth of a femtojoule.


Sign-off
--------

``signoff run signoff/ci.toml`` ended ``SIGNOFF OPEN``, so the library is not signed off. Two checks are open, and every item that failed stands on ``signoff/pending``. The figures of this section come from the CI run of commit 07a55e7 (`OpenSTA on one ebufn_2`_). Liberty passed 19 of its 20 items and failed on sdfxtp_1, the one cell not characterised yet. It noted the arc that the library leaves out, ebufn_2's TE_B rise to Z, which is the disable arc of `Validation against direct runs`_. The arcs check passed 152 of 163 items, every delay and slew item of the four older cells among them. It failed on the energy item of fa_1's COUT and on ten items of ebufn_2, each of which stands on a row that starts with 'tool:'. fa_1's item compares the rise plus fall energy of COUT's group from A at 10 ps and 0.5 fF (0 fJ, since the group starts at zero there) with the whole supply energy of A's edges that move COUT, 31.42 fJ to 32.35 fJ in sign-off's own runs. The check takes each output's group to carry the whole edge, and a library written that way would make OpenSTA charge every such edge twice. The kit's own fa_1 books 2.82 fJ in that group at that point. SUM's energy item, which carries the whole edge, passed. Our sum check and the second simulation of COUT's increment (`Second simulation`_) stand in for the failed item. Logic passed 6 of 6 items, ebufn_2's Z among them.

ebufn_2 brought 23 items to the arcs check. Sign-off starts an enabled output at the other rail, as our enable runs do, and its TE_B items name that start. It also puts the load index of each of Z's tables on Z as the external capacitor, while our index holds Z's own capacitance on top of the external load, as OpenSTA reads it (Characterisation method, section Three-state output). Its runs therefore carry about 3 fF more than the table point stands for. The falling items passed but one, and every rising item of A to Z and of the enable missed, along with Z's energy item, which counts the charge of Z's own capacitance as internal energy where OpenSTA books it as switching power of Z's net. ``tests/flow/test_three_state_sta.py`` stands in for these ten (`OpenSTA on one ebufn_2`_).

.. list-table::
   :header-rows: 1
   :widths: 26 30 18 18 8

   * - Item of ebufn_2
     - Point (slew, index as sign-off gives it)
     - Library
     - Sign-off's ngspice
     - Result
   * - A to Z fall, delay and slew
     - 229.1 ps, 153 fF
     - 602.1 ps, 550.1 ps
     - 607.2 ps, 557.6 ps
     - pass
   * - the same, between grid points
     - 1151 ps, 111.2 fF
     - 752 ps, 401.6 ps
     - 763.8 ps, 410.4 ps
     - pass
   * - A to Z rise, delay and slew
     - 65.47 ps, 4.303 fF
     - 85.04 ps, 30.69 ps
     - 113.1 ps, 65.14 ps
     - tool row
   * - the same, between grid points
     - 615.2 ps, 7.33 fF
     - 190.9 ps, 68.87 ps
     - 219.3 ps, 100.4 ps
     - tool row
   * - TE_B to Z fall (enable to 0), delay and slew
     - 428.6 ps, 32.36 fF, Z starting at 1.8 V
     - 283.4 ps, 118.1 ps
     - 288.6 ps, 128.4 ps
     - delay pass, slew tool row
   * - the same, between grid points
     - 175.8 ps, 111.2 fF
     - 421.7 ps, 398 ps
     - 428.4 ps, 407.7 ps
     - pass
   * - TE_B to Z rise (enable to 1), delay and slew
     - 35 ps, 3.673 fF, Z starting at 0 V
     - 47.34 ps, 24.3 ps
     - 71.37 ps, 58.25 ps
     - tool row
   * - the same, between grid points
     - 175.8 ps, 7.33 fF
     - 128.1 ps, 73.28 ps
     - 154.9 ps, 104.1 ps
     - tool row
   * - capacitance of A
     - charge over the swing
     - 1.331 fF
     - 1.330 to 1.331 fF
     - pass
   * - capacitance of TE_B
     - charge over the swing
     - 3.324 fF
     - 3.213 to 3.254 fF
     - pass
   * - energy of A (hidden, when TE_B), rise plus fall
     - 10 ps, 3.673 fF
     - 11.81 fJ
     - 10.47 fJ
     - pass
   * - energy of Z from A (when !TE_B), rise plus fall
     - 10 ps, 3.673 fF
     - 10.6 fJ
     - 22.35 fJ
     - tool row
   * - leakage with A high and TE_B low
     -
     - 16.11 pW
     - 16.08 pW
     - pass
   * - leakage with A and TE_B low
     -
     - 18.55 pW
     - 18.55 pW
     - pass
   * - cell_leakage_power
     - mean of the four states
     - 16.39 pW
     - 14.18 to 18.55 pW over the states
     - pass

The passing delay and slew items lie within 0.8 % to 2.4 % of sign-off's figures, where the extra 3 fF moves a large load or a slow edge little. Two items pass only because sign-off compares capacitance and energy within a factor. TE_B's written capacitance, 3.324 fF, is its fall with A high, the edge that enables Z from the other rail (its four measured edges lie between 3.180 fF and 3.324 fF), and it lies 2.2 % above the highest of sign-off's figures. A's hidden energy lies 13 % above sign-off's, whose run now puts 3.673 fF on the floating Z. Our A edges with TE_B high hold Z at VGND (Characterisation method, section Three-state output), and we have not looked at where sign-off's own runs leave Z.

The median error of our delays and slews against the kit's tables was 12.12 % over 3,796 entries in the CI run of commit 69a0ded, against a limit of 25 % for plain netlists, and fa_1 was the furthest cell. Sign-off compares at our own index, so inv_8's and a21oi_1's grown indexes brought more entries than before (12.50 % over 3,384 entries at commit 07a55e7). The medians per cell, worked out from the sign-off run's ``models/reference.tt_025C_1v80.csv`` as the error of each entry against the kit's, are inv_8 10.56 % (624 entries), a21oi_1 6.80 % (904), mux2i_1 8.29 % (756), fa_1 18.11 % (1,008) and ebufn_2 17.03 % (504). ebufn_2's 504 entries are 63 in each of the four tables of A to Z and of the three_state_enable group, whose medians per table lie between 10.01 % (A to Z cell_fall) and 24.37 % (A to Z cell_rise). Both files now index Z's timing tables by the whole net, and at the same index the kit's ebufn_2 is the slower (A to Z cell_rise at 0.01 ns and 3.67 fF: ours 58.7 ps, the kit's 92.0 ps). The committed ``lib/gapel_tt_025C_1v80.lib`` equalled the rebuilt one. The faults check caught all seven entries of the four planted faults. The lock check had nothing to compare in the fresh clone, which has no shared folder beside it.


QA findings
-----------

``gapel qa`` found no error on the CI sample, wrote 252 info rows and listed eight history findings (below).

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Rule
     - Findings
   * - missing_hidden_power
     - 0 errors
   * - negative_energy (1,031 negative entries in the CI run of commit 69a0ded, every one with a reason that holds: 614 gate return, 312 split, 105 second output)
     - 0 errors
   * - rise_fall_swapped
     - 0 errors
   * - uncovered_when
     - 0 errors
   * - history_dependent
     - 8 listed misses

The 105 entries with the reason second output are COUT's falling entries above the smallest load, 35 for each input. Their supply energy is the change from the smallest load, and it is slightly negative in 19 entries, most of them at the two slowest slews (down to −0.17 fJ from A and −0.30 fJ from CIN, both at 1.5 ns and 4.90 fF), because a heavier COUT falls more slowly and its pull-up conducts less meanwhile. The re-check allows a drop of up to 0.5 fJ there.

ebufn_2 has 225 of the negative entries. Every entry of its two disable tables (rise_power when !A and fall_power when A, 144 in all) is negative and takes the reason gate return, because the disable edge moves no load. The other 81 take the reason split, 45 in Z's fall_power from A and 36 in the enable table to 0 (fall_power when !A). Both tables book half of C·VDD² of an index that holds Z's own capacitance as well as the load.

The info rows give the energy of each hidden state of a21oi_1's, mux2i_1's and ebufn_2's inputs for both edges at each published slew (inv_8 and fa_1 have none). At 0.01 ns they are as follows, in fJ.

.. list-table::
   :header-rows: 1
   :widths: 14 14 26 20 20

   * - Cell
     - Pin
     - Side state
     - Rising edge
     - Falling edge
   * - a21oi_1
     - A1
     - !A2&!B1
     - −3.244
     - 3.767
   * - a21oi_1
     - A1
     - !A2&B1
     - −3.251
     - 3.249
   * - a21oi_1
     - A1
     - A2&B1
     - −2.895
     - 3.250
   * - a21oi_1
     - A2
     - !A1&!B1
     - −3.249
     - 3.286
   * - a21oi_1
     - A2
     - !A1&B1
     - −3.251
     - 3.249
   * - a21oi_1
     - A2
     - A1&B1
     - −2.895
     - 3.250
   * - a21oi_1
     - B1
     - A1&A2
     - −1.246
     - 2.127
   * - mux2i_1
     - A0
     - !A1&S
     - −3.019
     - 3.768
   * - mux2i_1
     - A0
     - A1&S
     - −1.246
     - 1.784
   * - mux2i_1
     - A1
     - !A0&!S
     - −3.129
     - 3.768
   * - mux2i_1
     - A1
     - A0&!S
     - −1.285
     - 1.917
   * - mux2i_1
     - S
     - !A0&!A1
     - −1.548
     - 10.958
   * - mux2i_1
     - S
     - A0&A1
     - −1.274
     - 11.042
   * - ebufn_2
     - A
     - TE_B
     - 2.611
     - 9.198

At 0.01 ns the states of one pin lie within 2.0 fJ of each other (mux2i_1's A0 and A1, whose state with the other data input low leaves a stack node floating), so the mean that each hidden group writes stands for every state only to within that. ebufn_2's A has one hidden state, TE_B high, whose edges are run with Z held at VGND. ``tests/flow/test_qa_rules.py`` ran the rules on four patched copies of the same files, and each rule found its patch: a21oi_1's hidden group on A1 dropped (missing_hidden_power), inv_8's rise_power and fall_power swapped and, in a fifth copy, its cell_rise and cell_fall swapped (rise_fall_swapped), the hidden ``when`` of A1 narrowed to ``!A2`` (uncovered_when, state A2&B1), and one reason removed from the notes (negative_energy).


History check
-------------

Every arc, hidden and three-state state of the five cells, 47 in all, was run once more at the middle of its grid (0.1225 ns, at the middle load for an arc or a three-state state and the smallest for a hidden state) with the opposite edge 20 ns before the measured one. Eight states moved past the validation bound, and they stand on ``signoff/pending`` as ``plan:model:history_dependent``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - State
     - After the opposite edge (fJ)
     - From the operating point (fJ)
     - Share of the bound
   * - ebufn_2 A rising, TE_B high (hidden), Z held at VGND
     - 1.239
     - 2.275
     - 2.07
   * - a21oi_1 B1 falling, A1 and A2 high (hidden)
     - 1.246
     - 2.129
     - 1.77
   * - fa_1 SUM rising from CIN, A and B low, 4.90 fF
     - 10.618
     - 11.315
     - 1.39
   * - fa_1 SUM rising from CIN, A low and B high, 4.90 fF
     - 5.411
     - 6.104
     - 1.39
   * - mux2i_1 A1 falling, A0 high and S low (hidden)
     - 1.285
     - 1.919
     - 1.27
   * - mux2i_1 A1 rising, A0 and S low (hidden)
     - −3.785
     - −3.159
     - 1.25
   * - a21oi_1 A1 rising, A2 and B1 low (hidden)
     - −3.771
     - −3.246
     - 1.05
   * - mux2i_1 A0 rising, A1 low and S high (hidden)
     - −3.600
     - −3.074
     - 1.05

Each of these states leaves a stack node floating, and the opposite edge 20 ns before leaves it elsewhere than a long idle does. The two fa_1 states are the first arc states to move past the bound. Tightening the tolerances moves a21oi_1's two findings by 0.002 of the bound or less, but the history run of a21oi_1's A1 arc is not converged (``plan:convergence:history_runs``, see `Time step and convergence`_).

ebufn_2's finding is the new worst. With TE_B high, the node between the two pull-up devices of the output stage floats, and a long idle leaves it near VDD, while A's falling edge 20 ns before leaves it elsewhere. Z is held at VGND in both runs.

The history runs of ebufn_2's TE_B events are held as ``Characteriser.history_hold`` sets them (Characterisation method, section History check). The table gives their supply energies from ``measurements.json`` (the ``history`` runs TE_B_A0 and TE_B_A1 against the ``three_state`` runs at the same slew and load, with supply_a the disable and supply_b the enable). The rule takes C·VDD²/2 (9.335 fJ) off both enable figures, which leaves their difference as it is and puts the bound of the enable to 0 at its floor of 0.5 fJ. Neither state is a finding. The disable moves by 0.0002 fJ, and the enable after a disable and a bus handover takes about 0.3 fJ less than from the operating point.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - TE_B edge of ebufn_2, 0.1225 ns and 5.76 fF
     - After the opposite edge (fJ)
     - From the operating point (fJ)
     - Share of the bound
   * - rising (disable), A low
     - −7.0365
     - −7.0363
     - 0.00
   * - falling (enable to 0), A low
     - 20.438
     - 20.745
     - 0.61
   * - rising (disable), A high
     - −6.2531
     - −6.2529
     - 0.00
   * - falling (enable to 1), A high
     - 38.985
     - 39.278
     - 0.33

``gapel run tests/cases/spec.toml --corner C --ci-grid`` and ``gapel qa`` at the other two corners, at commit 66eda7b in a build folder of their own, found one history state of inv_8 and a21oi_1 at ss_100C_1v60 (the same B1 fall, 1.007 fJ against 1.720 fJ, 1.42 times the bound) and none at tt_025C_1v20. Those corners are not in CI yet, and mux2i_1 and fa_1 were not run there.


Power against the kit
---------------------

``gapel reference`` matched every internal_power group of ours and of the kit's for the five cells, 1,568 entries in all, and left out the kit points beyond our grids (inv_8's largest kit load, 1.035 pF, lies beyond our 0.6 pF). The median error was 23.24 %, against the limit of 40 %. The medians per cell were as follows, inv_8's and a21oi_1's from the CI run of commit 69a0ded.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14

   * - Cell
     - Entries
     - Median (%)
   * - inv_8
     - 84
     - 5.65
   * - a21oi_1
     - 336
     - 16.51
   * - mux2i_1
     - 336
     - 18.25
   * - fa_1
     - 504
     - 121.82
   * - ebufn_2
     - 308
     - 12.35
   * - all
     - 1,568
     - 23.24

fa_1's energies do not agree with the kit's, and that is no artefact of the booking. At 10 ps and 0.5 fF the kit's groups of SUM and COUT from A book 2.64 fJ and 2.82 fJ per cycle, 5.46 fJ together, while sign-off's own ngspice runs of our twin give 31.42 fJ to 32.35 fJ for the edges of A that move both outputs (`Sign-off`_), and our groups book the same within the validation bound. SUM's groups, which carry whole edges, lie well above the kit's at small loads (11.68 fJ against 1.40 fJ for SUM's fall from A at 0.6507 ns and 0.5 fF). COUT's falling groups hold the booked −½·ΔC·VDD² of the added load, where the kit's stay positive up to about 23 fF, so their medians are 132.7 % to 136.6 %. Seven groups of fa_1 have a median above 100 %, and ``gapel reference`` printed them as information. mux2i_1's falling output from A1 behaves like a21oi_1's from A1 and A2 (median 126.19 %, our entries a few femtojoules below the kit's), and every other mux2i_1 group lies below 100 %. The gate is on the median of the whole corner, which holds. The medians of inv_8's and a21oi_1's groups are those of the two-cell sample below.

Our power tables of Z are moved onto the kit's index, the external load, before they are compared, with each entry that moves the load booking half of C·VDD² of that load alone (Characterisation method, section Power against the kit), so the CI run of commit 07a55e7, whose Z tables hold Z's own capacitance in their index, gave every figure of this section to the digits given here. The kit's TE_B groups of ebufn_2 carry ``when`` A and !A, as ours do, and each was paired with ours by its ``when``. The kit's groups of A and of Z from A carry none and were paired with ours by pin and related pin. The table gives ebufn_2's groups, with the range of our entry less the kit's over each group.

.. list-table::
   :header-rows: 1
   :widths: 40 10 12 12 26

   * - Group of ebufn_2
     - Entries
     - Median (%)
     - Furthest (%)
     - Ours less the kit's (fJ)
   * - Z from A, rise_power (ours when !TE_B)
     - 49
     - 11.49
     - 33.7
     - +1.77 to +5.35
   * - Z from A, fall_power (ours when !TE_B)
     - 49
     - 101.93
     - 784.6
     - +5.07 to +6.78
   * - Z from TE_B when !A, rise_power (disable)
     - 49
     - 6.50
     - 9.3
     - +0.32 to +0.64
   * - Z from TE_B when !A, fall_power (enable to 0)
     - 49
     - 27.70
     - 253.2
     - −7.93 to −6.91
   * - Z from TE_B when A, rise_power (enable to 1)
     - 49
     - 17.51
     - 25.5
     - −7.42 to −4.99
   * - Z from TE_B when A, fall_power (disable)
     - 49
     - 10.70
     - 15.0
     - +0.32 to +1.07
   * - A hidden, rise_power (ours when TE_B)
     - 7
     - 58.05
     - 61.5
     - −3.74 to −3.34
   * - A hidden, fall_power (ours when TE_B)
     - 7
     - 20.84
     - 21.9
     - −2.60 to −2.26
   * - all
     - 308
     - 12.35
     - 784.6
     - 

The disable tables agree with the kit's to within about 1 fJ, and our enable tables lie 5 fJ to 8 fJ below the kit's. Z's falling output from A lies 5 fJ to 7 fJ above the kit's, whose entries pass through zero between the kit's loads of 3.15 fF and 7.92 fF, so all but one of its entries at the four smallest kit loads lie at 100 % or more (7.43 fJ against 0.84 fJ at 0.6507 ns and 3.15 fF). Its median is 101.93 %, and ``gapel reference`` printed it as information. With fa_1's seven groups, mux2i_1's A1 and a21oi_1's A1 and A2, that makes eleven groups printed as information. 34 of ebufn_2's entries lie at 100 % or more, 27 of Z's fall from A and 7 of the enable to 0. The cycle errors of ebufn_2 (rise_power plus fall_power at the same kit point) have medians of 33.28 % for A's hidden groups, 60.41 % for Z from A, 35.71 % for TE_B when !A and 18.88 % for TE_B when A.

The two-cell sample (inv_8 and a21oi_1 alone, in the CI run of commit 8cb7bdb) matched 420 entries with a median of 13.50 %. The table gives the same entries in the CI run of commit 69a0ded, whose tables of inv_8 and of a21oi_1's B1 group hold the published points that refinement added.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14

   * - Cell or group
     - Entries
     - Median (%)
     - Furthest (%)
   * - inv_8
     - 84
     - 5.65
     - 57.9
   * - inv_8 Y from A, rise_power
     - 42
     - 14.6
     - 25.4
   * - inv_8 Y from A, fall_power
     - 42
     - 1.5
     - 57.9
   * - a21oi_1
     - 336
     - 16.51
     - 770.4
   * - a21oi_1 Y from A1, A2 and B1, rise_power
     - 49 each
     - 14.6, 6.6, 11.5
     - 41.5, 15.3, 25.0
   * - a21oi_1 Y from A1, A2 and B1, fall_power
     - 49 each
     - 119.3, 121.0, 28.4
     - 770.4, 530.8, 526.7
   * - a21oi_1 hidden A1, A2 and B1, rise_power
     - 7 each
     - 12.8, 20.7, 28.1
     - 14.8, 22.5, 28.1
   * - a21oi_1 hidden A1, A2 and B1, fall_power
     - 7 each
     - 26.0, 19.5, 12.0
     - 26.1, 19.8, 12.6
   * - all
     - 420
     - 13.49
     - 770.4

The rising outputs, inv_8's falling output and the hidden groups agree with the kit. a21oi_1's falling output does not. From A1 and from A2 our entries lie about 5.5 fJ below the kit's at every slew and load (at 0.01 ns and 0.5 fF, −0.74 fJ against +4.76 fJ from A1), and from B1 about 2.5 fJ below. Where the kit's entry is near zero that gives errors of several hundred percent, and the furthest entry is A1 at 0.2823 ns and 2.65 fF (−4.73 fJ against 0.71 fJ). A deck written apart from GAPEL's own (``tests/bench/fall_energy_check.py``, run on the build of commit d3fc3e0) gave −0.63 fJ for the A1 point, 0.11 fJ from our table, and found no window length, earlier input event or supply that gives the kit's +4.8 fJ. The drain and source areas of the kit's layout, which our twin netlist does not carry, raise that entry by 1.9 fJ in the same bench, so part of the difference lies in the netlist and part is not explained. Since sign-off simulates the same twin netlist, we keep our figures.

Two groups have a median above 100 %, a21oi_1's falling output from A1 (119.27 %) and from A2 (120.96 %), and ``gapel reference`` printed both as information. No hidden group comes near the limit (28.1 % at most).

The error of a whole cycle (rise_power plus fall_power at the same kit point) shows what the per-entry medians hide. The figures of inv_8 and a21oi_1's B1 group below come from the CI run of commit 69a0ded. Our cycle energy lies below the kit's in every output group, by about 30 % at the median.

.. list-table::
   :header-rows: 1
   :widths: 34 10 14 42

   * - Pair
     - Points
     - Median (%)
     - Furthest point (ours and kit, fJ)
   * - inv_8 Y from A
     - 42
     - 31.41
     - 0.0231 ns, 0.5 fF: 18.803 and 31.617 (40.53 %)
   * - a21oi_1 Y from A1
     - 49
     - 28.29
     - 0.1225 ns, 0.5 fF: 7.273 and 10.571 (31.20 %)
   * - a21oi_1 Y from A2
     - 49
     - 30.10
     - 0.2823 ns, 0.5 fF: 9.717 and 14.362 (32.34 %)
   * - a21oi_1 Y from B1
     - 49
     - 46.78
     - 0.1225 ns, 0.5 fF: 4.121 and 8.809 (53.22 %)
   * - a21oi_1 hidden A1
     - 7
     - 76.64
     - 1.5 ns: 0.205 and 1.085 (81.16 %)
   * - a21oi_1 hidden A2
     - 7
     - 10.46
     - 0.01 ns: 0.130 and 0.021 (21.73 %)
   * - a21oi_1 hidden B1
     - 7
     - 142.73
     - 0.0531 ns: 0.882 and 0.158 (144.84 %)

The hidden cycles are a fraction of a femtojoule on both sides, so their percentages are taken against the floor of 0.5 fJ and say little. The output cycles are a different matter. At the kit's point of 0.0531 ns and 22.75 fF, inv_8's rise_power is 74.79 fJ against the kit's 86.57 fJ (13.6 % low) and its fall_power −51.78 fJ against −51.37 fJ (0.8 %), so its cycle energy is 23.01 fJ against 35.21 fJ, 34.7 % below the kit's. The two edges of an output group have opposite signs, so an error that is small against one edge's entry is large against their sum. Our twins carry no drain and source areas, and in ``tests/bench/fall_energy_check.py`` (above) the kit layout's areas raised a21oi_1's falling entry from A1 by 1.9 fJ, about half of that pair's cycle gap at the smallest load (7.27 fJ against 10.57 fJ at 0.1225 ns). The cycle error has no limit in the specification, so it is reported and not gated, and the 40 % median gate is unchanged.


Second simulation
-----------------

``tests/flow/test_second_simulation.py`` compares one point of every figure kind that sign-off does not simulate edge by edge with a deck of its own (Characterisation method, section Checks of each figure). The figures below come from ``pytest tests/flow/test_second_simulation.py -s`` on the CI build. Each energy's bound is the validation bound, 3 % or 0.5 fJ.

.. list-table::
   :header-rows: 1
   :widths: 44 16 18 12

   * - Figure and point
     - Written
     - Second simulation
     - Bound
   * - a21oi_1 hidden A1 rise_power, 0.1225 ns (mean of three states)
     - −3.2004 fJ
     - −3.1960 fJ
     - 0.5 fJ
   * - a21oi_1 hidden A1 fall_power, 0.1225 ns
     - 3.4231 fJ
     - 3.4236 fJ
     - 0.5 fJ
   * - a21oi_1 Y rise_power from A1, 0.1225 ns and 4.28 fF
     - 14.8941 fJ
     - 14.9021 fJ
     - 0.5 fJ
   * - a21oi_1 Y fall_power from A1, same point
     - −7.2238 fJ
     - −7.2317 fJ
     - 0.5 fJ
   * - a21oi_1 A1 rise_capacitance, 0.1 ns (largest of four states)
     - 2.0222 fF
     - 2.0229 fF
     - 0.0051 fF
   * - a21oi_1 A1 fall_capacitance, 0.1 ns
     - 2.0362 fF
     - 2.0364 fF
     - 0.0051 fF
   * - a21oi_1 A1 capacitance
     - 2.0362 fF
     - 2.0364 fF
     - 0.0051 fF
   * - inv_8 leakage_power with A high
     - 47.7161 pW
     - 47.7161 pW
     - 0.4772 pW
   * - inv_8 cell_leakage_power
     - 37.7046 pW
     - 37.7047 pW
     - 0.3770 pW
   * - a21oi_1 B1 rise with A1 and A2 high, 20 ns after B1 fell (history run)
     - −1.2556 fJ
     - −1.2563 fJ
     - 0.5 fJ
   * - a21oi_1 B1 fall, same state, 20 ns after B1 rose (history run)
     - 1.2456 fJ
     - 1.2460 fJ
     - 0.5 fJ
   * - mux2i_1 hidden S rise_power, 0.1225 ns (mean of two states)
     - −2.1008 fJ
     - −2.0973 fJ
     - 0.5 fJ
   * - mux2i_1 hidden S fall_power, 0.1225 ns
     - 10.5716 fJ
     - 10.5759 fJ
     - 0.5 fJ
   * - mux2i_1 Y rise_power from S, 0.1225 ns and 8.76 fF (mean of two states)
     - 25.8168 fJ
     - 25.7784 fJ
     - 0.7734 fJ
   * - mux2i_1 Y fall_power from S, same point
     - −6.3428 fJ
     - −6.3593 fJ
     - 0.5 fJ
   * - fa_1 COUT rise_power from A, 0.1225 ns and 4.90 fF (mean of two states)
     - 7.4467 fJ
     - 7.4257 fJ
     - 0.5 fJ
   * - fa_1 COUT fall_power from A, same point
     - −6.9585 fJ
     - −7.0023 fJ
     - 0.5 fJ

The largest difference is 0.008 fJ on an energy and 0.035 % on a capacitance in the rows of a21oi_1 and inv_8, and 0.044 fJ in those of mux2i_1 and fa_1 (fa_1's COUT fall_power). The rise and fall capacitances of A1 differ by 0.69 %, so the bound of 0.25 % can tell them apart. The second simulation closes its windows 1 ns after the ramp starts, and gapel closes its own between 0.83 ns and 1.43 ns after it at these points. ``tests/bench/second_window.py 0.7 1 5 20``, run manually on the same build, shows why that matters.

The rows of mux2i_1 and fa_1 in both tables come from the same commands on the CI build of commit 78d951c, with the cases and bench rows of commit b9eaa8d, and in that run every other row gave the figure shown. Run again one at a time with ``ngspice -b`` on one core of the shared machine, the decks of mux2i_1 and fa_1 took 12.1 s and 20.9 s of CPU, and the two earlier decks 13.8 s and 10.7 s. The copies of mux2i_1 and fa_1 in a single deck took 33.3 s, no less than the two decks apart, so they stay in decks of their own.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Second simulation's figure against its window
     - 0.7 ns
     - 1 ns
     - 5 ns
     - 20 ns
   * - a21oi_1 hidden A1 rise with A2 and B1 low (fJ)
     - −3.2541
     - −3.2337
     - −3.1671
     - −3.1216
   * - a21oi_1 hidden A1 rise with B1 high (fJ)
     - −3.1042
     - −3.1041
     - −3.1039
     - −3.1031
   * - a21oi_1 A1 rise_capacitance (fF)
     - 2.0219
     - 2.0229
     - 2.0267
     - 2.0293
   * - a21oi_1 A1 fall_capacitance (fF)
     - 2.0364
     - 2.0364
     - 2.0364
     - 2.0364
   * - mux2i_1 Y rise as S rises with A0 high, 8.76 fF, less C·VDD²/2 (fJ)
     - 18.8917
     - 19.5509
     - 19.6579
     - 19.6901
   * - mux2i_1 Y rise as S falls with A1 high, same load (fJ)
     - 31.3363
     - 32.0060
     - 32.1028
     - 32.1357
   * - mux2i_1 hidden S rise with A0 and A1 low (fJ)
     - −2.1666
     - −2.1625
     - −2.1308
     - −2.0905
   * - fa_1 COUT rise increment with B low and CIN high, 4.90 fF over 0.5 fF (fJ)
     - 7.4273
     - 7.4272
     - 7.4273
     - 7.4273
   * - fa_1 COUT fall increment, same state and loads (fJ)
     - −7.0153
     - −7.0107
     - −7.0109
     - −7.0109

With A2 and B1 low the node between the A1 and A2 pull-downs is left floating, and after A1 rises it keeps charging from Y through the A1 device, ever more slowly, for tens of nanoseconds.


Second simulation of ebufn_2
----------------------------

``tests/flow/test_three_state.py`` checks ebufn_2's Z capacitance, TE_B delays and TE_B energies against simulations of our own (Characterisation method, section Checks of each figure). The figures below come from ``.venv/bin/python -m pytest -q -s -p no:cacheprovider tests/flow/test_three_state.py`` in the clone of the eight-core CI run of commit 07a55e7, on its build, which gave 27 passed and the 2 listed misses in 31 s.

The capacitance of Z with the driver off comes from a deck that puts a 1 mV AC source at 1 MHz on Z at DC levels 0.1 V apart across the swing, with TE_B high, and takes the trapezoidal mean of C over the swing. Each of gapel's four edges must lie within 5 % of the mean for its level of A, and the written capacitance within 5 % of the greater mean.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Z capacitance, TE_B high
     - gapel (fF)
     - AC second simulation (fF)
     - Bound (fF)
   * - rise, A low
     - 2.5369
     - 2.6201
     - 0.1310
   * - fall, A low
     - 2.6990
     - 2.6201
     - 0.1310
   * - rise, A high
     - 3.1732
     - 3.0967
     - 0.1548
   * - fall, A high
     - 2.9608
     - 3.0967
     - 0.1548
   * - capacitance as written (the greater state)
     - 3.1732
     - 3.0967
     - 0.1548

The furthest edge is the fall with A high, 0.136 fF or 4.4 % from the mean. The rise and fall figures of one state differ by up to 7 %, and each mean lies between them. C changes a good deal along the swing, with A high from about 1.0 fF up to 0.5 V to 5.14 fF at 1.7 V.

The same deck with TE_B low cannot see the driver in its capacitance. The mean over the swing is 2.5977 fF with A low and 2.0469 fF with A high, below the written 3.1732 fF, so the test that requires more than twice the written value with the driver on fails. It stays in as a strict xfail and stands on ``signoff/pending`` as ``plan:checks:z_capacitance_driver_on``, because the imaginary part of the current leaves out a driver, which shows up as a conductance. Two other checks stand in. The real part of the same admittance is 1.542e-10 S (A low) and 1.75e-10 S (A high) with TE_B high, and 1.959e-4 S and 6.751e-5 S with TE_B low, against 2πfC of 1.994e-8 S at the written capacitance, so a driver left on shows thousands of times over. gapel's own output capacitance deck run with TE_B low gives 145.7 fF rising and −32.9 fF falling with A low, and −9.9 fF and 51.1 fF with A high, against the written 3.17 fF.

The TE_B energies come from a deck of our own with Z started by ``.ic`` on a floating Z and the supply current integrated from its printed waveform, at 0.1225 ns and 5.76 fF. The written entries are compared under the energy convention, the enable edge less half of C·VDD² of its index (5.76 fF outside plus Z's capacitance of the edge, 3.173 fF rising and 2.961 fF falling) and the disable edge as supplied.

.. list-table::
   :header-rows: 1
   :widths: 44 18 20 18

   * - TE_B energy at 0.1225 ns and 5.76 fF
     - gapel (fJ)
     - Plain deck (fJ)
     - Bound (fJ)
   * - enable to 0, A low (supply)
     - 20.7445
     - 20.7488
     - 0.6225
   * - enable to 1, A high (supply)
     - 39.2782
     - 39.2953
     - 1.1789
   * - disable from 0, A low
     - −7.0363
     - −7.0355
     - 0.5000
   * - disable from 1, A high
     - −6.2529
     - −6.2514
     - 0.5000
   * - written fall_power when !A (enable)
     - 6.6133
     - 6.6174
     - 0.5000
   * - written rise_power when A (enable)
     - 24.8038
     - 24.8199
     - 0.7446
   * - written rise_power when !A (disable)
     - −7.0365
     - −7.0355
     - 0.5000
   * - written fall_power when A (disable)
     - −6.2527
     - −6.2514
     - 0.5000

The largest difference is 0.017 fJ. Each bound is less than half of the value, less than half of the gap to the other edge and, for the written entries, less than half of VDD² times the smaller of the load and Z's capacitance (4.80 fJ or more), so a swap of the two tables of a group, a load term on a disable table or an index without Z's capacitance would fail.

The enable and disable delays at 0.1225 ns were read by hand from gapel's own run of each state, printed at two times 0.5 ps either side of each crossing and interpolated between them (the enable at 5.76 fF and the disable at the smallest load, with Z held at mid-rail). Each must match the stored figure to within 0.05 ps, and a threshold of 40 % or 60 % of VDD (of 5 % or 20 % of the current before the edge for a disable) or the other state's figure must lie more than 0.2 ps away.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Delay at 0.1225 ns
     - By hand (ps)
     - Stored (ps)
     - Nearest wrong reading (ps)
   * - enable to 0 (TE_B_A0)
     - 121.9234
     - 121.9230
     - 124.022, the other state
   * - enable to 1 (TE_B_A1)
     - 124.0222
     - 124.0220
     - 121.923, the other state
   * - disable from 0 (TE_B_A0)
     - 56.7984
     - 56.7780
     - 49.940, 20 % of the current
   * - disable from 1 (TE_B_A1)
     - 18.5007
     - 18.5007
     - −1.808, 20 % of the current

The disable from 0 differs by 0.020 ps, the most of the four, which is within the tolerance.

OpenSTA on one ebufn_2
----------------------

OpenSTA forms a net's capacitance from every pin on it, Z's own included, and so looks up Z's tables at the external load plus Z's rise_capacitance (3.173 fF) or fall_capacitance (2.961 fF). Each index of Z's tables is the external load plus Z's capacitance on the table's edge, and each entry that moves the load books half of C·VDD² of the whole index (Characterisation method, section Three-state output). ``tests/flow/test_three_state_sta.py`` runs OpenSTA 3.1.0 on one ebufn_2 with the committed library, with a 0.1 ns straight ramp and 0.5 fF or 5 fF on Z, against ngspice runs of its own with the same ramp and capacitor. The figures come from ``.venv/bin/python -m pytest -q -s -p no:cacheprovider tests/flow/test_three_state_sta.py`` in the clone of the CI run of commit 07a55e7 (42 passed in 9.4 s).

.. list-table::
   :header-rows: 1
   :widths: 34 10 18 18 20

   * - Figure
     - Load (fF)
     - ngspice
     - OpenSTA
     - Share of bound
   * - A to Z rise delay
     - 0.5
     - 90.317 ps
     - 89.680 ps
     - 0.14
   * - A to Z rise slew
     - 0.5
     - 24.410 ps
     - 24.547 ps
     - 0.07
   * - A to Z fall delay
     - 0.5
     - 122.477 ps
     - 122.646 ps
     - 0.03
   * - A to Z fall slew
     - 0.5
     - 16.636 ps
     - 16.594 ps
     - 0.02
   * - A to Z rise delay
     - 5
     - 129.861 ps
     - 129.224 ps
     - 0.10
   * - A to Z rise slew
     - 5
     - 72.669 ps
     - 72.783 ps
     - 0.03
   * - A to Z fall delay
     - 5
     - 144.430 ps
     - 144.243 ps
     - 0.03
   * - A to Z fall slew
     - 5
     - 32.748 ps
     - 32.685 ps
     - 0.03
   * - TE_B to Z enable, Z rising
     - 0.5
     - 70.403 ps
     - 69.994 ps
     - 0.12
   * - TE_B to Z enable, Z falling
     - 0.5
     - 92.087 ps
     - 91.469 ps
     - 0.13
   * - TE_B to Z enable, Z rising
     - 5
     - 109.333 ps
     - 109.061 ps
     - 0.05
   * - TE_B to Z enable, Z falling
     - 5
     - 110.054 ps
     - 109.413 ps
     - 0.12
   * - report_power per A edge
     - 0.5
     - 10.841 fJ
     - 10.874 fJ
     - 0.07
   * - report_power per A edge
     - 5
     - 18.912 fJ
     - 18.924 fJ
     - 0.02

The bound is 5 % or 2 ps for delay and slew and 3 % or 0.5 fJ for the energy, whichever is larger. The energy per edge is report_power's internal plus switching power of the instance, with A toggling, turned into energy per A edge, against the mean supply energy of the two edges of the ngspice runs less leakage. OpenSTA 3.1.0 does not take TE_B, tied to 0 in the Verilog, as a constant for power, so the test gives it no activity with ``set_power_activity`` (``sta/report_power_held.tcl``).


Planted fault hidden_swapped
----------------------------

``tests/faults/hidden_swapped.patch`` makes the Liberty writer put each hidden group's fall energies in its rise_power table and its rise energies in its fall_power table, with the notes following the swapped tables. Sign-off's arcs check compares only the sum of a pin's two edges, and before this change no test or QA rule looked at the two hidden edges apart. Validation does see this patch, because the writer alone swaps the tables, but a swap in the state values that both the tables and validation's direct values are formed from would pass it. The fault's entry builds the copy with ``make write`` and runs ``tests/flow/test_second_simulation.py``, which must fail on the value of a21oi_1's hidden A1 rise_power. In the sign-off run above it did, and the log of the entry (``build/signoff/ci/faults/hidden_swapped/command.log``) gives 3.4231 fJ written against −3.1960 fJ simulated for rise_power and −3.2004 fJ against 3.4236 fJ for fall_power.

A copy of the CI clone with the same patch, written with ``make write`` outside sign-off, shows what the other checks make of it. ``gapel qa`` passed with no error, ``gapel reference`` passed with a median of 14.91 % and printed eight group findings (the six hidden groups of a21oi_1 besides the two falling-output groups above), and ``gapel validate`` found 54 of 2,126 points outside their bound, the 9 published slews of each of the six hidden tables. Validation is not part of the fault's build. ``pytest tests/flow/test_reference_groups.py -s`` swaps the same tables in a copy of the written file and requires the group rule to flag all six hidden groups (medians of 165.5 % to 223.0 %), while the corner's median moves only from 13.50 % to 14.91 %.


Planted fault energy_x1000
--------------------------

``tests/faults/energy_x1000.patch`` makes the Liberty writer multiply every energy it writes by 1000. In each copy the sign-off command makes, ``make write`` writes the library again from the stored measurements, so nothing is simulated. The sign-off run above caught all three entries.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Entry
     - What failed
   * - energy_x1000
     - the arcs check's energy item for inv_8, whose rise_power plus fall_power read 3.357e+04 fJ at 10 ps and 600 fF against 27.94 fJ in ngspice
   * - energy_x1000_reference
     - ``make reference``, which failed with the message on the median of internal power (at commit d3fc3e0, in a copy of the CI clone that was patched and rebuilt with the same commands outside sign-off, the median read 102,844 % against 40 %)
   * - energy_x1000_slope
     - ``tests/flow/test_energy_slope.py`` (at commit d3fc3e0 in the same copy, its inv_8 rise_power slope read 1623.5 V² against +1.62 V²)

In that copy of commit d3fc3e0 ``gapel qa`` also failed, with 330 negative_energy errors, because the notes then disagree with the table.


Planted fault note_edge_reversed
--------------------------------

``tests/faults/note_edge_reversed.patch`` makes the Liberty writer give each note of a negative output energy the capacitance of the other edge of its related pin. A random draw of single-site mutations in the review of commit 8d3030a (seed 20261221) found that this one passed every stage of ``make test`` and sign-off, because the library stays byte for byte the same and only the C_in column of the 303 output-arc notes moves (inv_8's A from 16.4507 fF to 16.4489 fF). The negative_energy rule now compares each note's C_in with the capacitance that the run measured for its edge. The fault's entry builds the copy with ``make write`` and runs ``make qa``, and in the sign-off runs of commit abe5375 on 8 and on 2 cores (`CI time`_) it failed on value with 303 negative_energy errors, one for each output-arc note, such as::

    negative_energy: sky130_fd_sc_hd__inv_8 Y from A fall when (any): 16.45 fF, C_in 16.4489 fF in the note against 16.45067 fF measured for A rise (note of fall_power at 0.01, 0.0005)

The same patch applied by hand to a copy of the CI build, then ``make write`` and ``make qa``, gave the same 303 errors and no other finding, and the notes file differed from the clean one in the C_in column alone.


Planted fault fa_1_carry_swapped
--------------------------------

``tests/faults/fa_1_carry_swapped.patch`` makes the Liberty writer put the fall energies of fa_1's CIN to COUT group in its rise_power table and the rise energies in its fall_power table, with the notes following the swapped tables. Sign-off's arcs check cannot see it, because it compares only the sum of the two edges. Both fault entries build the copy with ``make write``. The entry fa_1_carry_swapped runs ``make validate``, and the entry fa_1_carry_swapped_rule runs ``make qa``. In the sign-off run above both failed on value. The same patch applied to a copy of the CI build of commit 18ee60e outside sign-off, followed by the same commands, gave these figures. ``gapel validate`` found 70 of 5,399 points outside their bound, the 35 published entries above the smallest load of each of the two tables, for example::

    miss: sky130_fd_sc_hd__fa_1 CIN->COUT fall_power published at 1.5 ns, 0.15 pF: table 0.24267, ngspice -0.24192, bound 0.00726

``gapel qa`` found both tables with rise_fall_swapped, whose slope over the upper half of the load index lies nearer the other edge's ±VDD²/2::

    rise_fall_swapped: sky130_fd_sc_hd__fa_1 COUT from CIN fall when !A&B | A&!B: 1.622 fJ/fF, slope over the upper half of the load index lies nearer +1.620 fJ/fF than its own -1.620 fJ/fF (fall_power table of gapel_tt_025C_1v80.lib)

It also found 35 negative_energy errors, because the swapped rise_power entries are negative and the reason second output holds on a falling output only.


Error histograms
----------------

``gapel histograms`` drew its three pictures into ``build/report/tt_025C_1v80/`` after the sign-off run. Power against the kit has 1,568 entries with a median of 23.2 % and 470 entries at 100 % or more (305 of fa_1, 70 of a21oi_1, 61 of mux2i_1 and 34 of ebufn_2, see `Power against the kit`_). Delay and slew against the kit, from the sign-off run's 3,796 entries in the CI run of commit 69a0ded, have a median of 12.1 %, and the 9 entries at 100 % or more are all cell_fall of inv_8 and a21oi_1 at slews from 0.4286 ns up and our three smallest loads, where the delay is a few picoseconds or negative (a21oi_1 from B1 at 1.5 ns and 0.5 fF gives −48.9 ps against the kit's 3.2 ps). None of ebufn_2's 504 entries is among them, and its furthest is 45.2 % (TE_B to Z rise_transition). The validation errors of 9,581 points have a median of 0.020 of the bound and a greatest of 0.775.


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
     - 87.203 nW
     - 87.204 nW
     - −0.001 %
   * - inv_8 rise_power slope against load (0.1225 ns, 362 fF to 600 fF)
     - 1.6235 V²
     - +1.62 V² (VDD²/2)
     - +0.21 %
   * - inv_8 fall_power slope against load (same points)
     - −1.6183 V²
     - −1.62 V²
     - +0.10 %
   * - inv_8 falling output at 10 ps and 0.5 fF (gate return)
     - −16.715 fJ
     - −15.911 − 0.810 = −16.721 fJ
     - +0.006 fJ
   * - OpenSTA internal power of one fa_1 (0.1225 ns, SUM at 15.3 fF and COUT at 0.5 fF, same activity)
     - 739.655 nW
     - 739.720 nW
     - −0.009 %
   * - the same with COUT at 15.3 fF and SUM at 0.5 fF
     - 724.704 nW
     - 724.130 nW
     - +0.079 %

The hand sum for OpenSTA adds, for each input and each side state (each a quarter as likely for a21oi_1 and fa_1), the toggle rate times the mean of the rising and falling event energies measured at that point, with C·VDD²/2 of every output toggle left to OpenSTA's switching power. An edge of fa_1 that moves both outputs enters once, with the supply energy of the run in which one output is at the point's load and the other at the smallest, which is why the test has two cases. The a21oi_1 and inv_8 figures come from ``pytest tests/flow/test_report_power.py tests/flow/test_energy_slope.py tests/flow/test_gate_return.py -s`` in the clone of the CI run of commit 69a0ded, and the fa_1 figures from ``pytest tests/flow/test_report_power.py -s`` at commit 42e7188 on the CI build of commit 78d951c, which has the same tables.


Time step and convergence
-------------------------

``tests/bench/step_study.py`` chose ngspice's integration method, tolerances and step cap (``doc/method.rst``). The table comes from its run at commit 60ba19e on 6 workers (``taskset -c 0-5``), on 313 arc and hidden points of the CI grids and 5 sdfxtp_1 captures, each at the settle time that the reference needed (13 points needed a doubled one). The reference is the trapezoidal rule with reltol 1e-5, chgtol 1e-19, trtol 0.05 and a cap of 0.125 of the slower edge between 0.5 ps and 50 ps. A move is the distance of a figure from the reference's as a share of its validation bound, the columns give the worst move of each kind of figure, and a setting passes when no figure moves by more than 0.1. The analysis time is what ngspice reported for the setting's runs. The first row is the rule that this change replaced: ngspice's defaults and a maximum step of 2 % of the ramp (0.5 ps to 2 ps) or 5 % of the expected output edge (up to 10 ps), whichever is larger. The cap column gives the share of the slower of ramp and output edge, between 1 ps and 100 ps.

.. list-table::
   :header-rows: 1
   :widths: 24 7 7 7 7 7 7 7 9 9

   * - method, reltol, chgtol, trtol, cap
     - delay
     - slew
     - energy
     - hidden energy
     - slow corners
     - captures
     - worst
     - analysis (s)
     - of it fa_1 (s)
   * - rule before (trap, 1e-3, 1e-14, 7)
     - 0.053
     - 0.054
     - 0.058
     - 0.004
     - 0.049
     - 0.077
     - 0.077
     - 119.5
     - 90.8
   * - finding 27 (trap, 1e-3, 1e-17, 1, tstop / 50)
     - 0.391
     - 0.594
     - 0.482
     - 0.083
     - 0.367
     - 0.257
     - 0.594
     - 21.8
     - 17.5
   * - trap, 1e-3, 1e-18, 1, 1
     - 0.475
     - 0.446
     - 0.152
     - 0.078
     - 0.191
     - 0.108
     - 0.475
     - 29.0
     - 23.8
   * - trap, 1e-4, 1e-18, 1, 1
     - 0.065
     - 0.102
     - 0.026
     - 0.007
     - 0.023
     - 0.029
     - 0.102
     - 58.4
     - 46.8
   * - trap, 1e-3, 1e-18, 0.5, 0.5
     - 0.276
     - 0.305
     - 0.048
     - 0.021
     - 0.118
     - 0.069
     - 0.305
     - 39.2
     - 31.4
   * - trap, 2e-4, 1e-18, 0.5, 0.5
     - 0.084
     - 0.102
     - 0.026
     - 0.007
     - 0.029
     - 0.028
     - 0.102
     - 57.2
     - 46.8
   * - trap, 1e-4, 1e-18, 0.5, 1
     - 0.052
     - 0.056
     - 0.020
     - 0.004
     - 0.027
     - 0.016
     - 0.056
     - 72.8
     - 59.2
   * - trap, 1e-4, 1e-18, 0.5, 0.5
     - 0.052
     - 0.056
     - 0.020
     - 0.004
     - 0.027
     - 0.016
     - 0.056
     - 70.8
     - 57.0
   * - trap, 1e-4, 1e-18, 0.5, 0.25
     - 0.052
     - 0.056
     - 0.020
     - 0.004
     - 0.027
     - 0.016
     - 0.056
     - 74.2
     - 61.1
   * - trap, 1e-4, 1e-17, 0.5, 0.5
     - 0.042
     - 0.065
     - 0.055
     - 0.015
     - 0.029
     - 0.028
     - 0.065
     - 48.4
     - 39.7
   * - gear, 1e-4, 1e-18, 0.5, 0.5
     - 0.033
     - 0.061
     - 0.027
     - 0.005
     - 0.024
     - 0.019
     - 0.061
     - 104.2
     - 83.9
   * - gear, 1e-4, 1e-18, 1, 0.5
     - 0.054
     - 0.097
     - 0.045
     - 0.008
     - 0.034
     - 0.038
     - 0.097
     - 73.1
     - 59.4
   * - gear, 1e-4, 1e-17, 0.5, 0.5 (chosen)
     - 0.037
     - 0.071
     - 0.049
     - 0.007
     - 0.034
     - 0.030
     - 0.071
     - 65.0
     - 51.8
   * - gear, 1e-3, 1e-18, 0.5, 0.5
     - 0.168
     - 0.338
     - 0.145
     - 0.023
     - 0.123
     - 0.089
     - 0.338
     - 45.7
     - 37.0

The trapezoidal rule with reltol 1e-4, chgtol 1e-18 and trtol 0.5 was the first choice, at 0.056 and 70.8 s here. It was dropped because it rang. In the long steps of a quiet tail the current of VPB alternated in sign from one quarter of the wait to the next (0.040 fJ and then −0.014 fJ at fa_1's SUM from A at 0.0073 ns and 19.6 fF, with the wait doubled four times), so the settle rule read a tail that never settled, and ``tests/bench/ci_grid.py`` could not characterise fa_1 on any of four grids. Gear's method does not ring (``tests/flow/test_quiet_tail.py``). Under it the chosen setting moved no figure by more than 0.071 of its bound (fa_1's SUM slew from B at 1.5 ns and 4.9 fF, 81.27 ps against 81.57 ps) and took 65.0 s of analysis against 119.5 s for the rule before, 1.8 times less, and 1.8 times less for fa_1. It is more accurate than the rule before in its worst figure (0.077, sdfxtp_1's captured energy) and on delay, energy, the slow corners and the captures, but not on slew (0.071 against 0.054). chgtol 1e-18 under Gear's method moved nothing by more than 0.061 but took 104.2 s, which is close to the rule before, and trtol 1 or reltol 1e-3 under Gear's method moves a figure by 0.097 and 0.338. The setting of design review finding 27 fails at 0.594, on fa_1's SUM slew from CIN at 1.5 ns and 4.9 fF (80.16 ps against 82.54 ps). The cap made no difference to any figure between 0.25 and 1 of the slower edge. The analysis times of one setting differed by up to 30 % between runs of this bench on a shared machine (runs at commits 5637f86 and 2b791cc gave 76.0 s and 65.7 s for the trapezoidal setting above, and 133.3 s and 147.7 s for the rule before), so differences of that size between rows are not findings.

``pytest tests/flow/test_convergence.py -s`` at commit 8cb7bdb judged the chosen setting (``doc/method.rst``). Tightening it moved no table value by more than 0.054 of its bound (inv_8's fall slew at 0.1225 ns and 10.4 fF, 37.30 ps against 37.19 ps), and doubling every wait moved none by more than 0.091 (a21oi_1's fall energy from A1 at 0.01 ns and 0.5 fF at ss_100C_1v60, −0.421 fJ against −0.375 fJ). The limit is 0.1. At the point of finding 27, inv_8 at 0.01 ns and 0.6 pF, tightening moved nothing by more than 0.031 of its bound at ss_100C_1v60 and tt_025C_1v20. The history run of a21oi_1's A1 arc missed, at 0.195 of the bound (14.92 fJ against 14.82 fJ for the Y rise from A1 falling), and it stands on ``signoff/pending`` as ``plan:convergence:history_runs``.

Commit 29e3a7a adds mux2i_1, fa_1 and fa_1's sum runs to the convergence test. The table gives the worst move of each new case in ``pytest tests/flow/test_convergence.py -s`` at that commit, on a copy of the cache of the CI sample of commit 18ee60e. The cases of inv_8, a21oi_1 and the history runs gave the figures above to the digit, and the slow corners' cases gave them for a21oi_1 and inv_8.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Case
     - tightened
     - wait doubled
   * - mux2i_1
     - 0.026, Y fall slew from S rising with A0 low and A1 high at 1.5 ns and 75 fF (677.17 ps against 676.30 ps)
     - 0.068, Y fall energy from S falling with A0 high and A1 low at 0.01 ns and 0.5 fF (14.10 fJ against 14.14 fJ)
   * - fa_1
     - 0.031, SUM rise slew from A falling at 1.5 ns and 0.5 fF (21.52 ps against 21.46 ps)
     - 0.127, energy of A falling at 0.01 ns and 0.5 fF (23.216 fJ against 23.304 fJ)
   * - fa_1, COUT's change from the smallest load
     - 0.026, COUT rise from A rising at 0.1225 ns and 47.9 fF (77.64 fJ against 77.70 fJ)
     - 0.053, COUT fall from A falling at 0.1225 ns and 4.9 fF (−6.950 fJ against −6.977 fJ)
   * - sum runs
     - 0.037, A rising with B low and CIN high (63.84 fJ against 63.91 fJ)
     - 0.096, B falling with A and CIN low (−10.14 fJ against −10.09 fJ)
   * - fa_1 at ss_100C_1v60
     - 0.029, COUT rise slew from A rising at 0.01 ns and 0.5 fF (28.69 ps against 28.63 ps)
     - 0.087, energy of A falling at 0.01 ns and 0.5 fF (17.93 fJ against 17.98 fJ)

The fa_1 arcs are A with B high and CIN low, and the sum runs load SUM with 15.3 fF and COUT with 47.9 fF at 0.1225 ns. The hidden S edges of mux2i_1 moved by 0.048 of the bound at most, and fa_1 at tt_025C_1v20 by 0.054. The fa_1 case missed on the doubled wait at the three fastest slews with the smallest load, by 0.127, 0.121 (0.023 ns) and 0.111 (0.053 ns) of the bound, in the runs that measure SUM and in those that measure COUT, which are the same circuit. It stands on ``signoff/pending`` as ``plan:convergence:fa_1``.

On cores 0 and 1 (``taskset -c 0,1``) with a pool of two ngspice threads, and from a fresh copy of the same cache each time, the test file took 35.7 s and 35.8 s of CPU and 41.6 s and 44.9 s of wall time in two runs of the file of commit 18ee60e, and 161.1 s and 163.4 s of CPU and 136.3 s and 110.3 s of wall time in two runs of the file of commit 29e3a7a. The new cases therefore add about 126 s of CPU. Under pytest-xdist with two workers and ``--dist loadscope``, as ``make test`` runs it, the whole file goes to one worker with one ngspice thread, and it took 43.7 s of CPU and 82.0 s of wall time before against 153.2 s and 164.4 s after. The machine was shared, so the wall times vary by 25 %.

Commit 3f8fabb adds ebufn_2 to the convergence test. Its A arc and the three-state runs of each TE_B state are run at every slew with the smallest load, at every load with the middle slew and at the two far corners (18 points each), A's hidden edges at the fastest and slowest slews, and the disable delay of each state at every slew, 74 runs in all. ``taskset -c 2-7 .venv/bin/python -m pytest -q -s -p no:cacheprovider "tests/flow/test_convergence.py::test_no_figure_moves_past_a_tenth_of_its_bound[tt_025C_1v80-ebufn_2]"`` in the clone of the six-core CI run of commit a1ca3f5 ended as the expected xfail. It took 1.9 s, because the CI run's own pytest had stored the same runs in the build's cache.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Runs of ebufn_2
     - tightened
     - wait doubled
   * - A arc (TE_B low)
     - 0.026, Z rise slew from A rising at 0.8018 ns and 0.5 fF (37.96 ps against 37.91 ps)
     - 0.045, energy of A rising at 0.01 ns and 150 fF (253.22 fJ against 253.56 fJ)
   * - three-state (TE_B)
     - 0.024, Z rise slew of the enable with A high at 1.5 ns and 0.5 fF (167.33 ps against 167.14 ps)
     - 0.052, energy of the disable with A low at 0.01 ns and 150 fF (−6.579 fJ against −6.553 fJ)
   * - disable
     - 0.014, 1-to-Z delay at 0.8018 ns (−45.31 ps against −45.35 ps)
     - 0.010, 0-to-Z delay at 1.5 ns (56.06 ps against 56.09 ps)
   * - hidden A (TE_B high)
     - 0.010, energy of A falling at 0.01 ns (9.198 fJ against 9.203 fJ)
     - 0.106, energy of A rising at 0.01 ns (2.611 fJ against 2.663 fJ)

The one move past 0.1 is the hidden A rise with the wait doubled, which stands on ``signoff/pending`` as ``plan:convergence:ebufn_2``. That edge turns on the pull-up stack's second device, and the floating node between it and the TE_B device, left near VDD, then drains slowly into Z, which is held at VGND. Each doubling of the wait adds about 0.05 fJ, although the settle rule had passed the run.


CI time
-------

Each stage of ``.ci/run`` was timed from the stamps that ``.ci/run`` and ``make test`` print, on fresh clones with an empty HOME, once on 8 cores and once under ``taskset -c 0,1``. The columns before this change are those of commit d3fc3e0 on 8 cores and commit 8a3d3ad on 2 cores, from the same stamps. The machine was shared, so a difference of 15 % or less between two runs is not a finding.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Stage
     - before, 8 cores (s)
     - after, 8 cores (s)
     - before, 2 cores (s)
     - after, 2 cores (s)
   * - install (virtual environment and packages)
     - 46
     - 53
     - 45
     - 54
   * - characterise the CI sample (1,294 runs before, 1,307 after, empty cache)
     - 68
     - 20
     - 103
     - 52
   * - validate the written library (direct runs from the cache)
     - 5
     - 5
     - 5
     - 5
   * - QA rules (``gapel qa``)
     - 3
     - 4
     - 2
     - 4
   * - power against the kit (``gapel reference``)
     - 4
     - 5
     - 4
     - 4
   * - pytest (404 cases and one listed miss before, 597 and two after)
     - 195
     - 38
     - 210
     - 108
   * - sign-off (with the three fault entries)
     - 32
     - 40
     - 40
     - 46
   * - histograms
     - 5
     - 5
     - 6
     - 6
   * - whole run
     - 358
     - 170
     - 415
     - 279

Characterisation took 2 to 3.4 times less wall time than before, because each run is cheaper (2.2 times less analysis on the CI sample) and each deck loads the cut process section in 0.3 s instead of 7 s to 10 s. The 1,307 runs are the 1,294 of the sample before and the 13 history runs. pytest runs on pytest-xdist's workers, one per core, and sign-off's fault copies now take the largest part of the sign-off stage.

Commit 073e2b5 adds the second simulation, the group rule on swapped hidden tables and the fault entry hidden_swapped, and was timed the same way. The second simulation runs two decks on the kit's whole library, so it pays the library's load of 6 s to 10 s of CPU twice, and sign-off runs it once on a clean copy and once on the patched one.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Stage
     - 8cb7bdb, 8 cores (s)
     - 073e2b5, 8 cores (s)
     - 8cb7bdb, 2 cores (s)
     - 073e2b5, 2 cores (s)
   * - install
     - 53
     - 56
     - 54
     - 54
   * - characterise the CI sample
     - 20
     - 21
     - 52
     - 57
   * - validate, QA rules and power against the kit
     - 14
     - 12
     - 13
     - 14
   * - pytest (597 cases and two listed misses, then 651 and two)
     - 38
     - 49
     - 108
     - 133
   * - sign-off (three fault entries, then four)
     - 40
     - 63
     - 46
     - 106
   * - histograms
     - 5
     - 5
     - 6
     - 7
   * - whole run
     - 170
     - 207
     - 279
     - 371

The whole run on 2 cores stays far inside the 60 minutes that CI may take.

Commit abe5375 adds the planted fault note_edge_reversed, the note check, the deck's passed flags and the pool of threads with its interrupt test, and was timed the same way.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Stage
     - 073e2b5, 8 cores (s)
     - abe5375, 8 cores (s)
     - 073e2b5, 2 cores (s)
     - abe5375, 2 cores (s)
   * - install
     - 56
     - 54
     - 54
     - 52
   * - characterise the CI sample
     - 21
     - 22
     - 57
     - 58
   * - validate, QA rules and power against the kit
     - 12
     - 12
     - 14
     - 13
   * - pytest (651 cases and two listed misses, then 805 and two)
     - 49
     - 74
     - 133
     - 181
   * - sign-off (four fault entries, then five)
     - 63
     - 67
     - 106
     - 97
   * - histograms
     - 5
     - 4
     - 7
     - 4
   * - whole run
     - 207
     - 233
     - 371
     - 406

The interrupt test (``tests/flow/test_interrupt.py``) characterises inv_8 on the CI grid in a build folder of its own four times over, and takes about 56 s of one pytest worker, which is most of pytest's growth on 2 cores.

Commit 883b214 adds mux2i_1 and fa_1 to the CI sample, the sum runs, the planted fault fa_1_carry_swapped with its two entries, the report_power test of fa_1, the second simulation of the new figure kinds and the new convergence cases, and was timed the same way, on fresh clones with an empty HOME, once on all 8 cores and once under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Stage
     - abe5375, 8 cores (s)
     - 883b214, 8 cores (s)
     - abe5375, 2 cores (s)
     - 883b214, 2 cores (s)
   * - install
     - 54
     - 58
     - 52
     - 62
   * - characterise the CI sample (1,307 runs, then 4,503 in 4,610 simulations, empty cache)
     - 22
     - 140
     - 58
     - 489
   * - validate, QA rules and power against the kit
     - 12
     - 19
     - 13
     - 17
   * - pytest (805 cases and two listed misses, then 867 and three)
     - 74
     - 155
     - 181
     - 296
   * - sign-off (five fault entries, then seven)
     - 67
     - 114
     - 97
     - 164
   * - histograms
     - 4
     - 6
     - 4
     - 4
   * - whole run
     - 233
     - 491
     - 406
     - 1,032

The whole run took 17.2 minutes on 2 cores, within the 60 minutes that CI may take. Of the 4,503 stored runs, fa_1 has 1,994, mux2i_1 1,202, a21oi_1 1,045 and inv_8 262, and fa_1's runs are the dearest, with 28 devices in the netlist. Sign-off grew by its two new fault entries and by the arcs of the two new cells, and pytest by the new convergence cases (about 126 s of CPU) and the second simulation's decks of mux2i_1 and fa_1 (about 33 s).

Commit a1ca3f5 adds ebufn_2 to the CI sample, with its three-state runs, the TE_B groups, the left-out disable arc, the history runs of TE_B's events, its second simulations and its convergence case. It was timed the same way, on two fresh clones with an empty HOME, one under ``taskset -c 2-7`` (six cores) and one under ``taskset -c 0,1``. The two CI runs ran at the same time on disjoint cores, the six-core run from 03:02:23 to 03:12:08 and the two-core run from 03:05:15 to 03:23:43, and the two wrote the same library, the same report files (``validation.csv``, ``summary.json``, ``left_out.csv``, ``findings.csv`` and ``power_vs_kit.csv``) and the same sign-off reference table. The two runs overlapped for 6.9 minutes, until the six-core run ended, and the machine was shared with other work throughout. The 8-core columns of commit 883b214 were taken on all eight cores, so they and the six-core column differ in cores as well as in the sample.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Stage
     - 883b214, 8 cores (s)
     - a1ca3f5, 6 cores (s)
     - 883b214, 2 cores (s)
     - a1ca3f5, 2 cores (s)
   * - install
     - 58
     - 52
     - 62
     - 57
   * - characterise the CI sample (4,503 runs in 4,610 simulations, then 5,158 in 5,270, empty cache)
     - 140
     - 182
     - 489
     - 483
   * - validate, QA rules and power against the kit
     - 19
     - 15
     - 17
     - 19
   * - pytest (867 cases and three listed misses, then 1,102 and six)
     - 155
     - 202
     - 296
     - 364
   * - sign-off (seven fault entries)
     - 114
     - 127
     - 164
     - 177
   * - histograms
     - 6
     - 7
     - 4
     - 8
   * - whole run
     - 491
     - 585
     - 1,032
     - 1,107

The whole run took 18.5 minutes on 2 cores, within the 60 minutes that CI may take. Of the 5,158 stored runs in ``measurements.json``, fa_1 has 1,994, mux2i_1 1,202, a21oi_1 1,045, ebufn_2 655 and inv_8 262. ebufn_2's 655 are 388 three-state runs, 176 arc runs, 58 disable runs, 19 hidden runs, 4 capacitance runs, 4 leakage runs, 4 history runs and 2 output capacitance runs. On 2 cores the characterisation took no longer than that of the four-cell sample, although the sample gained 655 runs. pytest grew from 867 to 1,102 cases and sign-off by ebufn_2's 23 arcs items.



Commit 69a0ded validates every interval cell of a delay and slew table (`Validation against direct runs`_). It was timed on fresh clones with an empty HOME, once on all eight cores and once under ``taskset -c 0,1``, against commit f39fa06 on eight cores and commit 1d0b62f on two, which characterise alike. The two-core run of 69a0ded shared the machine with the main job on four other cores and with benchmarks on the rest.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Stage
     - f39fa06, 8 cores (s)
     - 69a0ded, 8 cores (s)
     - 1d0b62f, 2 cores (s)
     - 69a0ded, 2 cores (s)
   * - install
     - 60
     - 61
     - 55
     - 56
   * - characterise the CI sample (5,158 runs, then 6,964 in 7,092 simulations, empty cache)
     - 164
     - 186
     - 520
     - 646
   * - validate, QA rules and power against the kit
     - 20
     - 21
     - 19
     - 18
   * - pytest (1,187 cases and six listed misses, then 1,219 and seven)
     - 224
     - 213
     - 386
     - 473
   * - sign-off (seven fault entries)
     - 146
     - 117
     - 177
     - 232
   * - histograms
     - 7
     - 5
     - 7
     - 8
   * - whole run
     - 621
     - 604
     - 1,164
     - 1,433

The whole run took 23.9 minutes on 2 cores, within the 60 minutes that CI may take. Of the 6,964 stored runs, fa_1 has 2,354, a21oi_1 1,798, mux2i_1 1,454, ebufn_2 781 and inv_8 577. The 1,806 runs more than at commit f39fa06 are the off-grid points of every interval cell and the published points and training lines of the grown indexes of inv_8 and a21oi_1's B1 group.

Cost of a characterisation
--------------------------

``tests/bench/cost.py --ci-grid`` characterises the CI sample in an empty build folder and adds up, over every deck, the CPU time of ngspice and of the worker, and the analysis time that ngspice reports for each run (``rusage time``). It is run outside CI. The rule before this change was measured at commit cc8c90b, which characterises as commit a511bd3 does, with a copy of the spec file whose published grids have the CI grid's point counts (the same points, since that commit's bench has no ``--ci-grid``). Each column is two runs in one session on this machine, with the before and after runs taking turns on the same cores (``taskset -c 0,1`` for the 2-worker before runs and ``-c 6,7`` for the 2-worker after runs, all cores for 8 workers). The after runs are of commits 66eda7b (2 workers) and 8cb7bdb (8 workers), which characterise the CI sample alike.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure (CI sample, two runs each)
     - before, 2 workers
     - after, 2 workers
     - before, 8 workers
     - after, 8 workers
   * - decks, each one model load
     - 6, 6
     - 9, 9
     - 15, 15
     - 27, 27
   * - runs
     - 1,294
     - 1,307
     - 1,294
     - 1,307
   * - ngspice CPU (s)
     - 239.5, 217.4
     - 89.4, 85.5
     - 298.3, 307.5
     - 85.6, 87.0
   * - ngspice analysis (s)
     - 172.7, 152.4
     - 75.6, 69.7
     - 160.7, 165.1
     - 65.3, 66.5
   * - ratio of CPU to analysis
     - 1.396, 1.437
     - 1.205, 1.244
     - 1.866, 1.872
     - 1.335, 1.330
   * - wall time (s)
     - 128.3, 118.4
     - 55.8, 49.7
     - 68.6, 67.5
     - 16.8, 17.2

The analysis of the CI sample fell from 152 s to 173 s before to 65 s to 76 s after, 2.2 times less, and its ngspice CPU 2.4 to 3.6 times. The goal for the ratio is at most 1.3. It is met on 2 workers (1.205 and 1.244) and missed on 8 (1.335 and 1.330), so ``plan:budget:cost_ratio`` stays on ``signoff/pending`` with these figures. What is left over the analysis is about 9 ms a run outside the transients (the ``alter`` lines, the measures and ``destroy all``) and 0.3 s a deck, and the runs themselves take longer per unit of analysis on 8 busy cores than on 2. The expected cost of a run in ``gapel/characterise.py`` (0.01 s, and per device and transient 2.5 ms plus 5 us for each capped step) put the expected CPU of each cell's decks within 30 % of the measured (a21oi_1 45.2 s against 59.5 s and 55.5 s, inv_8 26.5 s against 31.6 s and 31.2 s on 2 workers), which is close enough to balance the decks. ``tests/bench/model_load.py`` measured the model load of one ngspice process at 6.1 s to 9.8 s on the kit's library and 0.16 s to 0.31 s on the cut section, at tt_025C_1v80 and ss_100C_1v60 (commit 3e5d6fa, five runs each).

Commit 53020f2 runs the decks on threads of the gapel process instead of loky worker processes, and the bench was run again on it, twice for each worker count, on an otherwise idle machine (``taskset -c 6,7`` for 2 workers). The worker's seconds are now the threads' own, and the main process's CPU is given less those seconds.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (CI sample, two runs each)
     - 2 workers
     - 8 workers
   * - decks, each one model load
     - 9, 9
     - 27, 27
   * - ngspice CPU (s)
     - 97.0, 90.1
     - 98.3, 98.5
   * - worker threads' CPU (s)
     - 1.7, 1.4
     - 2.5, 2.3
   * - ngspice analysis (s)
     - 78.5, 72.1
     - 74.4, 74.8
   * - ratio of CPU to analysis
     - 1.257, 1.268
     - 1.355, 1.347
   * - main process CPU (s)
     - 5.1, 5.2
     - 5.4, 5.2
   * - wall time (s)
     - 55.7, 53.4
     - 20.6, 20.3

The ratios lie 0.01 to 0.06 above those of the loky pool, which were taken in another session. The goal is still met on 2 workers and missed on 8, so ``plan:budget:cost_ratio`` stays on ``signoff/pending``. The analysis time that ngspice reports is not CPU time. ``tests/bench/analysis_clock.py`` ran one deck of the CI sample (six a21oi_1 runs, from the CI build of commit 5a4c5a3) alone on core 5 and then three copies of it side by side on the same core. Alone it took 0.77 s of CPU and reported 0.49 s of analysis. Each copy took 0.67 s to 0.69 s of CPU and reported 1.22 s to 1.25 s, so the figure follows the wall clock. The ratio therefore falls when the machine is busy and rises when it is idle, which is why the figures above were taken on an otherwise idle machine.


Projected time of the six-cell CI sample
----------------------------------------

``tests/bench/six_cell.py`` measures the CPU cost of a run of each of the six cells with its own decks, one deck a cell on one core, and multiplies it by the runs that the CI sample will make. inv_8, a21oi_1, mux2i_1 and fa_1 run their arc and hidden decks. ebufn_2 runs its A to Z arc with TE_B low, which stands in for its enable and disable arcs. sdfxtp_1 runs a clocked transient in which D rises, CLK rises 0.5 ns later and captures it, and then D falls and a second CLK rise captures it. The counts of the cells whose decks are not built are assumptions: ebufn_2 has 3 arc states and 1 hidden state, sdfxtp_1 has 8 arc states and 72 hidden states, each state adds one history run, and sdfxtp_1's 114 constraint points take 10 bisection runs each. The projection counts one round and no doubled waits. The bench ran twice before the change, at commit cc8c90b, and twice after it, each pair side by side on two cores.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell or figure (two runs each)
     - before, commit cc8c90b
     - after, commit 8cb7bdb
   * - inv_8, CPU s a run
     - 0.245, 0.156
     - 0.092, 0.106
   * - a21oi_1
     - 0.127, 0.107
     - 0.041, 0.048
   * - mux2i_1
     - 0.141, 0.127
     - 0.073, 0.111
   * - fa_1
     - 0.534, 0.457
     - 0.342, 0.367
   * - ebufn_2 (A to Z)
     - 0.171, 0.160
     - 0.095, 0.108
   * - sdfxtp_1 (two captures a run)
     - 0.753, 0.502
     - 0.774, 0.773
   * - model load of one process (s)
     - 9.11, 10.28
     - 0.19, 0.18
   * - characterisation on the published grids of 10 × 9, minutes on 2 cores
     - 50.7, 38.4
     - 42.3, 43.8
   * - characterisation on the CI grids, minutes on 2 cores
     - 43.6, 32.9 (9 × 8 for every cell)
     - 28.0, 28.9 (7 × 6 for fa_1 and sdfxtp_1, 9 × 8 for the others)

Every combinational run is 1.3 to 3 times cheaper and the model load is 50 times cheaper, but the sdfxtp_1 capture, which stands in for all of sdfxtp_1's runs, is not: 0.77 s against 0.50 s and 0.75 s before. Its transient holds four data and clock edges and long waits between them, and the truncation-error control takes more steps through its latch switching than the old fixed step did. With 9 by 8 grids for every cell the after projection is 35.2 minutes (one run at commit 66eda7b, ``tests/bench/six_cell.py --grids 10x9,9x8``), against 32.9 and 43.6 before, so on the same grids the six cells gained little, because sdfxtp_1 is two thirds of the work. The smaller grids of fa_1 and sdfxtp_1 bring it to 28 to 29 minutes.

``tests/bench/ci_grid.py fa_1`` characterised fa_1 alone, afresh and with every point validated, on candidate grids between the same ends, on 6 workers (``taskset -c 0-5``) at commit 66eda7b. The chosen 7 by 6 grid needed no refinement round and took 43 % less CPU than 9 by 8. Grids with fewer points needed a round, whose extra points cost more than the smaller grid saved.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 14 20 20

   * - Grid (slews × loads)
     - Rounds
     - Grown to
     - Runs
     - ngspice CPU (s)
     - Worst share of bound
   * - 9 × 8
     - 0
     - 9 × 8
     - 3,206
     - 1,100
     - 0.59
   * - 9 × 6
     - 0
     - 9 × 6
     - 2,450
     - 875
     - 0.53
   * - 9 × 5
     - 1
     - 9 × 5
     - 7,562
     - 2,494
     - 0.67
   * - 7 × 6 (chosen)
     - 0
     - 7 × 6
     - 1,982
     - 629
     - 0.66
   * - 6 × 6
     - 1
     - 7 × 7
     - 2,012
     - 721
     - 0.99
   * - 5 × 6
     - 1
     - 6 × 7
     - 1,884
     - 663
     - 0.91

The same bench under the trapezoidal rule at commit 2b791cc could not characterise fa_1 on any grid of 9 × 8, 9 × 6, 9 × 5 or 6 × 5, because a run never settled (the ringing of `Time step and convergence`_). sdfxtp_1 has no decks yet, so its grid of 7 by 6 copies fa_1's and its refinement rounds are not measured.

Commit 69a0ded validates every interval cell of a delay and slew table, 56 off-grid points a state on a 9 by 8 grid and 30 on a 7 by 6 grid where there were 14 and 10, and the bench counts them. One run of ``tests/bench/six_cell.py`` at that commit on core 2, while other runs shared the machine, projected the characterisation of the six-cell sample at 31.8 minutes on 2 cores on the CI grids and 50.6 minutes on the published grids. With the rest of the run estimated as below, the whole six-cell CI run comes to 42 to 47 minutes on 2 cores, against the plan's 45. The other figures below are those of commit 8cb7bdb.

The rest of a six-cell CI run is not measured, because its parts are not built. It is estimated as before from the 2-core stages of commit 8cb7bdb above (install 54 s, validation, QA and reference 13 s, pytest 108 s, sign-off without its fault entries 8 s, histograms 6 s): validation, QA and reference three times as long, pytest half as long again with the four new cells' tests, sign-off five times as long with four more cells and the flip-flop's constraint probes, and each of five planted faults about one minute for a copy that rebuilds its library from the cache. That comes to about 10 minutes. With the characterisation as projected, or with 17 % added for refinement and the main process (the share that the two built cells took before), the whole six-cell CI run on 2 cores is projected at 38 to 44 minutes, against the plan's 45 and the 60-minute CI budget (58 to 72 minutes at commit 8f219bb). The margin is small and rests on three figures that cannot be measured yet: sdfxtp_1's own decks, whose runs are costed at the capture, its refinement rounds on the 7 by 6 grid, and the supply path, bounce, Yosys and timed-path stages, which are not counted. So ``plan:budget:six_cell_ci`` stays on ``signoff/pending`` with these figures until the six cells are measured in CI.
