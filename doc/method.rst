Characterisation method
=======================

GAPEL simulates each cell twin in ngspice one input event at a time and writes what it measures as one Liberty file per corner. An event is one input pin rising and falling while the other inputs are held. If the event switches an output it belongs to a timing arc, and if it switches none it is a hidden event. A three-state output that is turned off has a level of its own, high impedance, and an event that turns an output off and on is a three-state event (see `Three-state output`_). Every event is simulated at the training points of its tables, at every published point and at a few points between published points. The tables are fitted on the training points alone, and the written file is then compared with the direct runs before it is accepted.

Today this covers the combinational cells inv_8, a21oi_1, mux2i_1 and fa_1 and the three-state buffer ebufn_2 at tt_025C_1v80, where ebufn_2's disable arc is left out of the library (see `Validation and refinement`_). What is still to come is listed under `Not built yet`_.

A measured figure in this document comes from the run named beside it. Where none is named, the inv_8 energies and the written conditions come from ``gapel run tests/cases/spec.toml --corner tt_025C_1v80`` at commit 8f219bb, and the CI sample of commit 8cb7bdb, after the change of the time step, gives the same entries within 0.1 fJ (inv_8's falling output at 10 ps reads −16.71 fJ at 0.5 fF and −982.4 fJ at 0.6 pF).


Inputs
------

The spec file (``tests/cases/spec.toml``) names the kit's model library, the header of the kit's Liberty file, the kit's SPICE netlist of its cells (``sky130_fd_sc_hd.spice``), and the corners, grids and cells. Every command reads it whole before anything runs. It stops with the spec file's name and the reason when a file that the spec names is missing, when a corner's process is not a section (``.lib NAME``) of the model library, and when a grid has fewer than two points or a count of points that is not a whole number. The message of a process names the corner too, so a mistyped process stops at once and not inside ngspice.

A cell netlist is read when the decks of its cell are made, before the cut of the process section and before any deck. Its ``.subckt`` must end with ``.ends`` before another ``.subckt`` starts, and it may hold only transistor lines (X or M). Its ports must come in the order of the kit cell's own ``.subckt`` in ``sky130_fd_sc_hd.spice``. The sign-off command places our netlist in the kit cell's port order, so a twin with the same ports in another order would be wired one way in our decks and another way at sign-off. Every device line must name a model or subcircuit that the corner's process section of the kit's model library defines (bin numbers aside). A transistor line that lost its model name would otherwise take its body node for the model and fail inside ngspice as an unknown subcircuit. Each of these errors names the netlist and the line. The set of ports must also match the spec's inputs, outputs and the four supply pins.


Decks
-----

Every deck starts with the header template ``gapel/decks/cell.sp``. It loads the corner's process section of the kit's combined ``sky130.lib.spice`` with a ``.lib`` line, includes the cell's netlist from ``tests/cases/netlists/``, sets the corner's temperature and sets ngspice's tolerances (see `Ramps, time step and windows`_). VPWR and VPB are driven at the corner's VDD, and VGND and VNB at 0 V. Each input has one PWL source and each output one load capacitor, and the header gives them placeholder values only. A three-state output also has a source that can hold it through a switch (see `Three-state output`_).

The runs follow one another in the deck's ``.control`` section. A run sets every input waveform and every load with ``alter`` (``alter @vin_a[pwl] = [ ... ]`` and ``alter cload_y = ...``) and then simulates, so the models are loaded once per deck and the circuit is never parsed again. We use ``alter`` and not ``alterparam`` with ``reset``, because ``reset`` parses the whole deck again, which cost 124 ms a run of a21oi_1 in ``tests/bench/deck_order.py`` at commit 1fdc592, when both edges still shared one transient, and 9 ms at commit 8f219bb. A run does not depend on the runs before it in its deck. In that trial at commit 8f219bb 40 a21oi_1 arc runs gave the same 1,120 printed measures in the pool's order, shuffled, and with a reset before each run, and ``tests/unit/test_ngspice.py`` checks the same on a small RC deck. Every input waveform, every load and every holding source and switch control is set again in the first transient of every run (``tests/unit/test_characterise.py``), because an ``alter`` holds until the next one.

ngspice reads every section of a ``.lib`` file, and everything those sections include, before it uses the one that a deck names. Each of the kit library's 19 sections includes the 2 MB file of FET models, so loading the tt section took 6 s to 10 s of CPU per process, almost none of it for the tt models themselves. The decks therefore load a copy of the corner's process section that ``gapel/section.py`` writes under ``build/models/`` at run time. The copy is the section with every include written in place, cut to the device kinds that the spec's netlists instantiate (nfet_01v8, pfet_01v8_hvt and special_nfet_01v8, each with its wrapper, its bins and what they name), and it keeps every ``.param`` and both ``.option scale`` lines. Kept lines are copied byte for byte, the copy includes no other file, and its second line holds the SHA-256 of every kit file it was cut from, so a changed kit file gives new cache keys. A netlist that names a device the copy does not define fails before any deck is built. ``tests/flow/test_section_cut.py`` runs decks of inv_8 and a21oi_1 at tt_025C_1v80 and ss_100C_1v60 on the copy and on the kit's library and requires every line that ngspice printed, other than its analysis time, to be the same string. Sign-off simulates with the kit's library, which is why that test matters. Loading the copy takes 0.2 s to 0.3 s (``tests/bench/model_load.py``), while a run of a21oi_1 now takes about 0.05 s of CPU and a run of inv_8 about 0.1 s (``doc/results.rst``).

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
   * - ``three_state_run.sp``
     - transient
     - one state of a three-state event at one slew and one load, the disable edge for its energy and the enable edge for its delay, slew and energy
   * - ``disable_run.sp``
     - transient
     - one state of a three-state event at one slew, the disable edge alone, with the output held at mid-rail
   * - ``output_capacitance_run.sp``
     - transient
     - one input state that turns a three-state output off, with the output ramped by its holding source
   * - ``leakage_run.sp``
     - ``.op``
     - one input state

A run holds two transients, one for each input edge. In the first the switching input rises (edge a), and in the second it falls (edge b). A disable run holds only the first. Each transient starts from its own operating point, with the other inputs at 0 V or VDD as the side state says, so each edge starts from the cell's steady state. In an arc run the output of the arc carries the load of the point, and any other output carries the smallest load of its own index. The second transient changes only the switching input, and the measures of the first are kept in ngspice variables (``set keep_delay_a = "$&delay_a"``) and restored after it, because each ``tran`` opens a new plot.

We give each edge its own transient because of the stack nodes. In a21oi_1 with A2 high and B1 low, the node between the A1 and A2 pull-ups and the B1 pull-up is left near the PMOS threshold after A1 rises, and it then drifts by subthreshold conduction on a logarithmic time scale. When both edges shared one transient, the delay of the falling A1 edge at 0.01 ns and 0.5 fF was 47.89 ps after 0.64 ns of settle time and 49.27 ps after 40.7 ns, 0.15 ps to 0.33 ps more for each doubling of the wait, so no affordable wait met the convergence rule below. Started from its own operating point it is 50.05 ps at every settle time from 0.64 ns to 40.7 ns. These figures come from ``tests/bench/settle_scan.py a21oi_1 A1 0.01 0.0005``.


Ramps, time step and windows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input edge is a straight ramp whose full length is

.. math::

   t_\mathrm{ramp} = \frac{\text{slew index} \times \text{derate}}{\text{upper slew threshold} - \text{lower slew threshold}}

where the derate is the header's ``slew_derate_from_library``. The time between the slew thresholds, derated as the library prescribes, then equals the index. The kit gives thresholds of 20 % and 80 % and a derate of 1, so the 20 % to 80 % time of the ramp is the index and the ramp lasts index / 0.6. This is the waveform that sign-off assumes when a library names no driver waveform. Thresholds, units and the split model are read from the header of the kit's tt_025C_1v80 Liberty file (``spec.read_header``), and every corner uses that header.

The time step is set by ngspice's truncation-error control, with an integration method and tolerances of our own in every deck's ``.options`` line. They are part of the deck header, so a change of any of them gives every run a new cache key.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 54

   * - Option
     - Value
     - ngspice's default
     - Why
   * - ``method``
     - gear
     - trap
     - the trapezoidal rule rang on the VPB current in the long steps of a quiet tail, and the settle rule read the ringing as a tail that never settles
   * - ``chgtol``
     - 1e-17 C
     - 1e-14 C
     - the default lies above the charge of every node of these cells (1 fF at 1.8 V holds 1.8 fC), so the error control accepted almost any step
   * - ``reltol``
     - 1e-4
     - 1e-3
     - at 1e-3 slews moved by up to 0.34 of their bound
   * - ``trtol``
     - 0.5
     - 7
     - at 1 slews moved by up to 0.097 of their bound, too close to the limit of 0.1

With the default chgtol the maximum step had to do all the work, and it held the step small over the whole window, settle time included. The maximum step is now only a cap.

.. math::

   h_\mathrm{max} = \min\Big(\max\big(0.5 \times \max(t_\mathrm{ramp},\ 2\,R_\mathrm{drive}\,C_\mathrm{load}),\ 1\ \mathrm{ps}\big),\ 100\ \mathrm{ps}\Big)

It follows the slower of the input ramp and the expected output edge (2·R·C, with R the cell's drive_kohm from the spec file), so it does not bind in the quiet tail of a fast edge and does not hold a slow output to the steps of a fast ramp. drive_kohm is a setting and not a measured value, and it only sizes the cap and the first settle time. In the study below a cap of 0.25, 0.5 or 1 times the slower edge gave every figure to the same digits, so the error control sets the step nearly everywhere and the cap only keeps a long quiet stretch from being crossed in one step.

The method, the tolerances and the cap were chosen by ``tests/bench/step_study.py``, which runs every candidate on the same points at the settle times that a reference ten times tighter needed (the trapezoidal rule with reltol 1e-5, chgtol 1e-19, trtol 0.05 and the cap halved, 0.125 of the slower edge between 0.5 ps and 50 ps). Its points are the CI grid's ends and middle (3 slews by 3 loads) for every arc state of inv_8, a21oi_1, mux2i_1 and fa_1, every hidden state of those cells at the same 3 slews, a21oi_1 from A1 and inv_8 at ss_100C_1v60 and tt_025C_1v20 at the smallest slew and the largest load, and five clocked captures of sdfxtp_1 from the six-cell bench. The chosen setting moved no figure by more than 0.071 of its validation bound and took 65 s of analysis, against 0.077 and 120 s for the rule it replaces, a maximum step of 2 % of the ramp (0.5 ps to 2 ps) or 5 % of the output edge (up to 10 ps) under ngspice's defaults. The trapezoidal rule at the same tolerances and chgtol 1e-18 was as accurate and no slower, but it rang, and fa_1 could not be characterised on any CI grid with it. The looser setting of design review finding 27 (chgtol 1e-17, trtol 1 and a cap of tstop / 50) moved fa_1's SUM slew by 0.594 of its bound. The table of every candidate is in ``doc/results.rst``.

After each ramp the transient waits for the cell to settle. The first wait is 12 × drive_kohm × load + 0.6 ns, for example 4.9 ns for inv_8 at 0.6 pF and 6.0 ns for a21oi_1 at 0.075 pF. Whether the wait was long enough is then judged from the run itself, by two rules.

* The energy that the edge would still gain if the wait were twice as long must be at most 0.3 % of the magnitude of the edge's energy or 0.05 fJ, whichever is larger. That is a tenth of the validation bound. The gain is foreseen from the supply energy over the last two quarters of the wait, less the charge that a rising output's load took in each quarter. A tail that shrinks by a ratio r from one quarter to the next gains at most r / (1 − r) of the last quarter from then on, and a tail that does not shrink at all gains four quarters in a doubling, so the smaller of these is taken.
* An arc's output must lie within 0.1 % of VDD of its rail at the close of each window.

A run that fails either rule is run again with every wait doubled, at most four times, and a run that still fails then stops ``gapel run`` with a message that names its point and the rule. ``gapel run`` prints how many points needed a doubling, and ``summary.json`` keeps the count by kind. The arc deck measures delay and slew only when the output has come within 10 % of VDD of its rail, and it records for each edge whether it had (``passed_a``, ``passed_b``), with fillers in place of the timing it did not measure. A run whose output had not passed its thresholds on an edge is unsettled whatever ``settle_share`` says, so it is run again, and its fillers are never read as a delay or a slew. ``settle_share`` must lie between 1e-5 and 0.05, half of that 10 %, so an output that counts as settled has always passed its thresholds.

We first judged hidden runs by the supply current left at the close and arcs by their output alone. The review of the change (design review, findings 23 and 24) showed that the first never passes on a subthreshold tail and that the second misses an internal tail, and a rule on the energy of the last half of the wait, tried at an earlier state of this change, doubled the wait of many points whose R·C tail had in fact settled, because such a tail gains far less in the next doubling than in the last half. The quarters tell the two kinds of tail apart.

The 0.1 % follows from the energy bound. The charge still missing from a rising output is C·ΔV, so the edge's energy lacks C·ΔV·VDD, which is 2ΔV/VDD of an energy near C·VDD²/2. A tenth of the 3 % bound then allows ΔV of 0.15 % of VDD. Finding 13 of the design review was a21oi_1 from A1 at 0.0927 ns and 75 fF, whose output was still at 1.785 V (0.83 % short) when the old window closed, so its rise energy read 128.1 fJ against 130.2 fJ.

The energy window of each edge runs from 50 ps before the ramp to the end of the wait, and the transient stops 50 ps later. A hidden run is an error if the cell's first output moves by more than half of VDD in either transient.

The convergence test ``tests/flow/test_convergence.py`` stays in the suite and judges the chosen settings. At tt_025C_1v80 it takes inv_8 from A, a21oi_1 from A1 and from B1, mux2i_1 from S in both senses (Y rises with S when A0 is high and A1 low, and falls with it the other way round), and fa_1 from A with B high and CIN low, an edge that moves both SUM and COUT, once with each output measured. Each arc is run at every slew of its cell's CI grid with the smallest load, at every load with a middle slew (0.1225 ns), and at the smallest and the largest slew with the largest load. The test adds the point of finding 13 (a21oi_1 from A1 at 0.0927 ns and 75 fF, a published point), the hidden events of a21oi_1's A1 and B1 and of mux2i_1's S with A0 and A1 low at the smallest and largest slew, and fa_1's twelve sum runs as ``gapel run`` places them. At ss_100C_1v60 and tt_025C_1v20, where the drive is weaker than drive_kohm says, it takes a21oi_1 from A1 at the smallest slew and load and at the point of finding 13, and a21oi_1 from A1, inv_8 and fa_1's COUT from A (B high, CIN low) at the smallest slew and the largest load. Every point is run with the chosen settings, with them tightened (trtol halved, chgtol and reltol divided by ten, and the cap halved with both of its bounds) and with every wait doubled, and the delay, slew and energy of both edges are compared. Neither change may move any figure by more than 0.1 of its validation bound (5 % or 2 ps, 3 % or 0.5 fJ, of the chosen value). A sum run's energy is taken less half of C·VDD² for every output that its edge moves, as in the sum check of validation, and it has no timing figure. COUT carries only the change from the smallest load, so each COUT point also has that change judged against its own bound, and its run at the smallest load and the same slew is always among the points. The judging code is ``gapel/convergence.py``, which the study bench uses too. The test is split into one case for each cell at tt_025C_1v80, one for the sum runs and one for each slow corner, so that a failure names its group.

In ``pytest tests/flow/test_convergence.py -s`` at commit 8cb7bdb, tightening moved no figure by more than 0.054 of its bound (inv_8's fall slew at 0.1225 ns and 10.4 fF, 37.30 ps against 37.19 ps), and doubling the wait moved none by more than 0.091 (a21oi_1's fall energy from A1 at 0.01 ns and 0.5 fF at ss_100C_1v60, −0.421 fJ against −0.375 fJ). That energy is the drift of the stack node described above, and at tt_025C_1v80 it moves by 0.04 fJ in each doubling (0.079 of the bound).

The same test runs a21oi_1's history runs (see `History check`_) of its hidden A1 and B1 states and its A1 arc. The hidden ones move by 0.002 of the bound at most, but the arc is not converged. Tightening moves its Y rise from A1 falling with A2 high and B1 low from 14.92 fJ to 14.82 fJ (0.195 of the bound), because a floating stack node drifts for 20 ns between the two edges and the error of each capped step adds up. That case is a listed miss on ``signoff/pending`` (``plan:convergence:history_runs``).

fa_1's edge of A with B high and CIN low is not converged in its wait either. At the smallest load and the three fastest slews, doubling the wait adds 0.077 fJ to 0.088 fJ to the energy of A falling (SUM rises, COUT falls), which is about 23.2 fJ, so it moves by 0.111 to 0.127 of the bound, although the settle rule had passed these runs. Tightening moves no fa_1 figure by more than 0.031. The fa_1 case is a listed miss on ``signoff/pending`` (``plan:convergence:fa_1``), and its figures are in Results, section Time step and convergence.

.. list-table:: Simulation settings in ``tests/cases/spec.toml``
   :header-rows: 1
   :widths: 30 14 56

   * - Setting
     - Value
     - Use
   * - ``reltol``, ``chgtol``, ``trtol``, ``method``
     - 1e-4, 1e-17, 0.5, gear
     - ngspice's tolerances and integration method, written into every deck's ``.options`` line
   * - ``step_cap_share``, ``transition_factor``
     - 0.5, 2.0
     - the cap is step_cap_share of the larger of the ramp and transition_factor × drive_kohm × load
   * - ``step_cap_least_ps``, ``step_cap_greatest_ps``
     - 1.0, 100.0
     - bounds of the cap
   * - ``settle_factor``, ``settle_min_ns``
     - 12.0, 0.6
     - first wait after each ramp, settle_factor × drive_kohm × load + settle_min_ns
   * - ``settle_share``
     - 0.001
     - largest distance of an arc's output from its rail at the close of a window, as a share of VDD
   * - ``settle_energy_share``, ``settle_energy_fj``
     - 0.003, 0.05
     - largest energy that an edge may still gain in a doubled wait, as a share of its energy or in fJ
   * - ``settle_extensions``
     - 4
     - doublings of the wait at most
   * - ``capacitance_slew``
     - 0.1 ns
     - input slew of the capacitance runs
   * - ``refine_rounds``
     - 3
     - refinement rounds at most
   * - ``workers``
     - 0
     - worker threads, each running one ngspice at a time, with 0 meaning one per core


Three-state output
~~~~~~~~~~~~~~~~~~

ebufn_2 drives Z to A's level while TE_B is low and leaves Z at high impedance while TE_B is high, which the spec file gives as ``three_state = { Z = "TE_B" }`` beside ``function = { Z = "A" }``. Event enumeration treats high impedance as a level of its own. An A edge with TE_B low moves Z between 0 and 1 and is an arc. An A edge with TE_B high leaves Z off at both levels of A and is hidden. A TE_B edge turns Z off and on in both states of A and is a three-state event, whose rise disables Z and whose fall enables it to A's level.

.. list-table:: Events of ebufn_2
   :header-rows: 1
   :widths: 22 26 26 26

   * - Event
     - Kind
     - Z as the pin rises
     - Z as the pin falls
   * - ``A_TE_B0``
     - arc, positive_unate
     - 0 to 1
     - 1 to 0
   * - ``A_TE_B1``
     - hidden
     - stays off
     - stays off
   * - ``TE_B_A0``
     - three-state
     - 0 to Z (disable)
     - Z to 0 (enable)
   * - ``TE_B_A1``
     - three-state
     - 1 to Z (disable)
     - Z to 1 (enable)

The three_state table of a cell must name outputs of the cell, each with a condition over the cell's inputs that holds for some input values and not for others, and a spec file that breaks this is refused with its name and the reason. Enumeration also stops on a cell in which a rising edge turns an output on or one edge both moves and releases outputs, because no deck describes those edges.

The deck header gives a three-state output a holding source (``Vhold_z``) that reaches the output through a voltage-controlled switch (``Shold_z``), whose control is a source of its own (``Vctl_z``)::

    Shold_z z hold_z ctl_z 0 gapel_hold
    .model gapel_hold sw vt=0.5 vh=0.1 ron=1 roff=1e14

The switch is closed at 1 V on its control and open at 0 V, and open it passes at most 18 fA at 1.8 V. Each run sets both sources with ``alter``, as it sets the inputs, and a run that does not hold Z leaves the switch open. We use a switch and not ``.ic`` for two reasons. One header serves every run of a deck, while the runs hold Z in different ways or not at all. The switch can also open at a chosen moment before the energy window, so that the enable edge's energy sees only the load capacitor. ``Characteriser.holds`` sets the source of each transient as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Transient
     - Z
   * - TE_B falling (enable) in three-state and capacitance runs
     - held at the rail opposite to A's value, and released 25 ps (``RELEASE_LEAD``) before the window starts
   * - TE_B rising (disable) in three-state and capacitance runs
     - driven by the cell, with the load capacitor alone
   * - TE_B rising in a disable run
     - held at VDD/2 throughout
   * - A edges with TE_B low
     - driven by the cell, with the load capacitor alone
   * - A edges with TE_B high, in hidden, capacitance and history runs
     - held at VGND throughout
   * - output capacitance runs
     - ramped by the source, with no load capacitor
   * - TE_B edges in history runs
     - before the disable, held at the other rail until 25 ps before the window of the enable at t0; before the enable, released by the disable at t0 and then held at the other rail until 25 ps before the window
   * - leakage runs
     - floating

An enable edge cannot start from an operating point, which leaves a disabled Z at its leakage balance (0.448 V with A low and 1.344 V with A high, design review finding 20), already past half of VDD in the direction it is to move. The source therefore holds Z at the other rail through the operating point, and the switch opens 25 ps before the window. The run is an error unless Z is still within settle_share of VDD (0.1 %) of that rail when the window opens. The disable edge of the same run must likewise find Z within 0.1 % of VDD of the level that A drives.

An A edge with TE_B high moves no output, but its energy depends on where Z sits. In design review finding 22, A rising at 0.1 ns and 5 fF took 2.39 fJ with Z at its leakage balance, 2.48 fJ with Z at 0 V and 1.06 fJ with Z started at VDD and left floating. We hold Z at VGND for these edges, as another driver on a bus would hold it, so A's hidden group books the energy of a disabled buffer whose bus is low.

The enable delay runs from TE_B at its 50 % threshold to Z at its output threshold, with Z starting at the other rail. That is how the sign-off command's arcs check starts an enabled output, which its documentation (models, arcs) gives as "an enabled output starts at the other rail". The enable slew is Z's 20 % to 80 % time, as an arc's is. Both come from the second transient of the three-state run, whose first transient gives the disable edge's energy, and in both transients Z carries the load capacitor of the point and nothing else while the window is open.

A released output makes no edge that a voltage threshold could time, so the disable delay is timed by a current. The disable run holds Z at VDD/2 through the closed switch, and the delay runs from TE_B at its 50 % threshold to the moment that the current that the output stage drives into the source falls to 10 % (``DISABLE_SHARE``) of its value at the start of the window. Z does not move, so the fixture's R·C plays no part. The switch's 1 Ω would give 0.15 ps even with the largest load of 150 fF, and the disable run carries the smallest. An output driven high pushes current into the source and one driven low draws it, and a run whose current flows the other way before the edge is an error. The run's settle rule is the same current. A run whose current at the close of the window is still above 10 % of its value at the start is run again with the wait doubled.

A resistor that pulls Z towards the other rail, with the delay timed to a share of VDD, cannot serve (design review finding 17). The output stage's on-resistance is about 8.7 kΩ at tt, so the resistor must be about nine times that, some 78 kΩ, to hold Z above 90 % of VDD before the edge. Its R·C with 0.125 pF then sets the measured delay, and at ss_100C_1v60 Z would start below the threshold.

A held Z does not move with the load, so the disable delay depends on the slew alone. Its tables are one-axis tables over slew, and the disable transitions, which no run measures because the output stops being driven, are written as the kit writes them, a scalar 0. At slow slews the 1-to-Z delay is negative, because the current falls to 10 % before TE_B reaches 50 %. In the CI sample (``gapel run tests/cases/spec.toml --corner tt_025C_1v80 --ci-grid`` at commit 95c5113) it is 0.73 ps at 0.2956 ns, −11.5 ps at 0.4286 ns and −108.4 ps at 1.5 ns, and the kit's own 1-to-Z table turns negative at slow slews too.

The capacitance of Z with its driver off is the charge that the holding source gives Z over a ramp, divided by VDD. The output capacitance run has TE_B high and A at one level, closes the switch and ramps the source from 0 V to VDD in its first transient and back in its second, over the ramp of the capacitance slew (0.1 ns) and with no load capacitor on Z. It runs for both levels of A. rise_capacitance and fall_capacitance are the greatest over A of the rising and the falling ramp, and capacitance is the greater of the two. In the same CI sample Z took 2.537 fF rising and 2.699 fF falling with A low, and 3.173 fF and 2.961 fF with A high, so the file gives 3.173 fF for capacitance and rise_capacitance and 2.961 fF for fall_capacitance (the kit gives 2.754 fF). A second simulation that measures the same capacitance with an AC source is in ``tests/flow/test_three_state.py``.

Z's own capacitance is part of every load index of Z. Liberty's index_2 is total_output_net_capacitance, and OpenSTA forms a net's capacitance from every pin on it, Z's own included, taking rise_capacitance on a rising edge and fall_capacitance on a falling one. Every run still places the external load capacitor of the grid on Z, while Z's own capacitance is already inside the transistor netlist. The writer therefore gives each point of Z's timing and internal_power tables, from A and from TE_B, the index of its external load plus Z's capacitance on the table's edge, as the file gives it. In the CI sample (``gapel run tests/cases/spec.toml --corner tt_025C_1v80 --ci-grid``, the run that writes the committed ``lib/gapel_tt_025C_1v80.lib``) the external 0.5 fF is written as 3.6732 fF in the rising tables and as 3.4608 fF in the falling ones. The kit writes its own ebufn_2's timing tables the same way, from 3.2537 fF (0.5 fF plus its 2.754 fF). max_capacitance is the largest index that the tables of both edges reach, 152.96 fF. Validation turns each index back into the external load that was simulated, by the capacitance that the file gives.

``tests/flow/test_three_state_sta.py`` reads the committed library with OpenSTA for one ebufn_2 with 0.5 fF and 5 fF on Z and compares A to Z delay and slew on both edges, both enable delays and report_power per A edge with ngspice runs of its own that put the same capacitor on Z. Every figure lies within 0.14 of its bound (5 % or 2 ps, and 3 % or 0.5 fJ for the energy). OpenSTA 3.1.0 does not take a pin tied to 0 in the Verilog as constant for power, so the test gives TE_B no activity with ``set_power_activity`` (``sta/report_power_held.tcl``).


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
     - arc, three-state (``delay_b``)
     - from the input's 50 % point to the output's 50 % point, in each transient
     - ``cell_rise``, ``cell_fall`` of the combinational and three_state_enable groups
   * - ``slew_a``, ``slew_b``
     - arc, three-state (``slew_b``)
     - output from 20 % to 80 % (80 % to 20 % when falling), divided by the derate
     - ``rise_transition``, ``fall_transition``
   * - ``qpwr``, ``qpb``
     - arc, hidden, three-state
     - charge of VPWR and of VPB integrated over the edge's window
     - supply energy
   * - ``ipwr``, ``ipb``
     - arc, hidden, three-state
     - current of VPWR and of VPB at the start of the window, just before the edge
     - leakage term of the energy
   * - ``qin``
     - capacitance
     - charge that the input source gives the pin over the window
     - pin capacitance
   * - ``ipwr_end``, ``ipb_end``
     - hidden
     - current of VPWR and of VPB at the close of the window
     - settle check
   * - ``vend``
     - arc
     - output level at the close of each window
     - settle check
   * - ``passed``
     - arc, three-state (``passed_b``)
     - 1 when the output was within 10 % of VDD of its rail at the close of the window, otherwise 0
     - settle check, and whether delay and slew were measured
   * - ``vbefore_a``, ``vbefore_b``
     - three-state
     - output level at the start of each window
     - start check of each edge
   * - ``ihold_a``, ``iend_a``
     - disable
     - current into the holding source at the start and at the close of the window
     - threshold of the disable delay, and settle check
   * - ``delay_a``
     - disable
     - from the input's 50 % point to the moment the current into the holding source falls to 10 % of ``ihold_a``
     - ``cell_rise``, ``cell_fall`` of the three_state_disable group
   * - ``qout_a``, ``qout_b``
     - output capacitance
     - charge that the holding source gives the output over each window
     - capacitance of a three-state output
   * - ``vmax``, ``vmin``
     - hidden
     - extremes of the first output over each window
     - hidden check
   * - ``leak``
     - leakage
     - ``.op`` in the input state, the power of every source summed (VPWR, VPB and the inputs held at VDD)
     - ``leakage_power``

Note that the arc, hidden and three-state runs also print the input charge, the capacitance runs the input current at the close of each window, and the output capacitance runs the holding source's current there. These values are measured but not used yet.

Leakage is taken at ngspice's default gmin of 1e-12 S, so it holds the current of the gmin conductances as well as the devices' own. For inv_8 that gives 27.7 pW with A low and 47.7 pW with A high, where the same states at a gmin of 1e-15 S give 1.8 pW and 21.8 pW (figures printed by the sign-off run of ``doc/results.rst``). Leakage by state at a small gmin is planned for a later release and stands on ``signoff/pending`` as ``plan:leakage:gmin``.

Each run prints its measures on one line that starts with ``GAPEL`` and the run's index. A run whose line is missing, whose measure failed or is not finite, or whose part of the log holds an error line (an error, a skipped command, a PWL with falling time points, a step too small, a singular matrix) is a failed run. No value is ever filled in by default. An error line before the first run, such as a model that cannot be found, fails every run of the deck, and so does a fatal line anywhere. ngspice checks the model parameters once, at the first analysis of the circuit, so a refused model prints its fatal line in the first run only while the later runs go on with it. When ngspice exits with an error the last run it started fails as well. ngspice runs with ``-n``, so that no user's ``.spiceinit`` changes a result that the cache key does not see.


Energy convention
-----------------

Energies are in pJ, because the kit's header gives ``capacitive_load_unit (1, pf)`` and ``voltage_unit 1V``. The header's ``switching_power_split_model : "true"`` books half of the load's C·VDD² to each output edge, and GAPEL stops if a header does not use the split model. For an output edge

.. math::

   E_\mathrm{int} = V_{DD} \int_\mathrm{window} (i_\mathrm{VPWR} + i_\mathrm{VPB})\,dt \; - \; P_\mathrm{leak}\,T_\mathrm{window} \; - \; \tfrac{1}{2}\,C_\mathrm{load}\,V_{DD}^2

and for a hidden edge the load term is left out. P_leak is VDD times the supply current just before the edge, and T_window is the length of the edge's window. We call the first two terms together the supply energy of the edge. C_load is the table's index, which for a three-state output holds its own capacitance as well as the external load (see `Three-state output`_), so that OpenSTA's internal power and the switching power of the net add up to the supply energy.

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
     - the entry belongs to a second-output group (below) and is a falling output, and its supply energy, which is the change from the smallest load, dropped by no more than 0.5 fJ as the load grew

Every negative entry is listed in ``gapel_CORNER.notes.csv`` beside the Liberty file, with its cell, pin, related pin, the group's ``when``, table, slew and load (in the Liberty file's units), the entry, the measured supply energy and C_in (in fJ and fF), and its reason. The reasons are decided in one place, ``gapel/notes.py``, which also defines the file's columns. The writer asks it for the reason of each negative entry, and the negative_energy rule of ``gapel qa`` asks it again whether the stated reason holds for the numbers in the notes (see `QA rules`_).

For example, inv_8 with its output falling at 10 ps and 0.5 fF takes −15.9 fJ from VPWR and VPB, because the PMOS gate charge flows back into VPWR as the input rises. Its entry is −16.7 fJ and its reason is gate return, which holds because −15.9 fJ lies above −C_in·VDD² = −16.46 fF × (1.8 V)² = −53.3 fJ.

Second output
~~~~~~~~~~~~~

An input edge that moves two outputs is booked once. The spec file names for such a cell the output that carries the whole edge (``first_output``), and for fa_1 that is SUM, because every input edge moves SUM and some move COUT as well. Every run of an arc holds the outputs other than the measured one at the smallest load of the cell's index (0.5 fF for fa_1). The first output's group takes the whole internal energy of the edge, less half of C·VDD² for its own load and for the smallest load of each other output that the edge moves. The second output's group takes only the change of that energy as its own load grows from the smallest load,

.. math::

   E_\mathrm{second}(C) = \bigl[E_\mathrm{supply}(C) - E_\mathrm{supply}(C_\mathrm{min})\bigr] - \tfrac{1}{2}\,(C - C_\mathrm{min})\,V_{DD}^2 ,

with the first output at the smallest load in both runs, so its entries start at exactly zero. The fit works on the supply energy less C·VDD² of a rising output, as for any arc, and the change is formed after the fit, so the written entry at the smallest load is zero too. OpenSTA adds both groups for such an edge, together with the switching power of both loads, and so charges the supply energy of the edge once, as long as the part that each load adds does not depend on the other load. Validation checks that at one point per pin (see `Validation and refinement`_).

Take fa_1 in the CI build of commit 18ee60e, with A switching while B is high and CIN is low, at 10 ps. With both outputs at 0.5 fF, A's rise (SUM falls, COUT rises) takes 10.864 fJ of supply energy, so SUM's fall entry for this state is 10.864 − 0.81 − 0.81 = 9.244 fJ. With COUT at 15.32 fF, the same edge takes 59.549 fJ, so COUT's rise entry is (59.549 − 10.864) − ½ × 14.82 fF × (1.8 V)² = 48.685 − 24.008 = 24.678 fJ. A's fall (SUM rises, COUT falls) takes 24.026 fJ and 24.553 fJ at the two COUT loads, so COUT's fall entry is 0.527 − 24.008 = −23.481 fJ, negative with the reason second output. The written tables are the means of such entries over the side states of each group.


Enable and disable
~~~~~~~~~~~~~~~~~~

An enable edge is an output edge. Z moves from one rail to the other with its load on it, so the entry is booked as an arc's is, the supply energy less C·VDD²/2, with C the whole index of the point. A disable edge moves no load, because Z stops being driven and stays where it was, so its entry is the supply energy alone. Both come from the three-state run, in which Z carries the load capacitor of the point and nothing else while the window is open. No energy is taken from a run that holds Z by a source, because the source would supply or take up part of the charge. The enable table is fitted as a residual, as an arc's is, and the disable table is fitted on the supply energy as measured, over the same slews and loads.

Take ebufn_2 with A high at 0.1225 ns and 13.02 fF outside in the CI sample (the run that writes the committed library). In ``measurements.json`` its three-state run (``TE_B_A1``) has supply_b = 0.062769 pJ (62.769 fJ) for the enable edge (Z rises) and supply_a = −0.006002 pJ (−6.002 fJ) for the disable edge (1 to Z). The enable entry, in the rise_power table of the group with ``when`` A, stands at the index 13.0157 + 3.1732 = 16.1889 fF and is 62.769 − ½ × 16.1889 fF × (1.8 V)² = 62.769 − 26.226 = 36.543 fJ, and the written table holds 36.545 fJ. The disable entry, in the fall_power table of the same group, at the index 13.0157 + 2.9608 = 15.9765 fF, is the supply energy itself, −6.0017 fJ, and the written table holds −6.0020 fJ.

A negative disable entry is normal. As TE_B rises, charge returns to VPWR through the gate overlap of the devices that TE_B drives, and the edge has no load term to offset it. Such an entry takes the reason gate return and is judged without a load term, so its supply energy must lie between −C_in·VDD² and zero, with C_in TE_B's rise capacitance. In the example −6.002 fJ lies above −3.2101 fF × (1.8 V)² = −10.40 fJ. All 72 disable entries of the CI sample are negative, and all carry gate return. The enable entries of Z falling (``when`` !A) carry the booked −½·C·VDD² of the index, so they turn negative from the index of 15.98 fF (13.02 fF outside) up, and those 36 entries carry the reason split.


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
   * - internal_power on a three-state output from the pin that turns it off and on
     - one group per state of the other inputs, with that state as its ``when``, whose tables are the state's own, the enable edge's in the table of the direction that the output moves and the disable edge's in the other
   * - timing
     - one combinational group per output and related pin, whose tables hold at each point the slowest state (largest delay) and the largest transition, with timing_sense non_unate when the states differ in sense
   * - three_state_enable timing
     - one group per three-state output and pin, negative_unate, its cell_rise and rise_transition from the state that drives 1 and its cell_fall and fall_transition from the state that drives 0, over slew and load
   * - three_state_disable timing
     - one group per three-state output and pin, positive_unate, its cell_rise from the state that drives 0 (0 to Z) and its cell_fall from the state that drives 1 (1 to Z), each a one-axis table over slew, and both transitions ``("scalar")`` tables holding 0, and no group at all when the arc is left out (see `Validation and refinement`_)
   * - pin capacitance
     - rise_capacitance and fall_capacitance are the largest charge over swing of any state of the pin, and capacitance is the larger of the two, for an input and for a three-state output with its driver off
   * - load index of a three-state output
     - the external load of the point plus the output's rise_capacitance in cell_rise, rise_transition and rise_power, and plus its fall_capacitance in the fall tables, in every timing and internal_power group of the output
   * - leakage_power
     - one group per input state, with the full state as its ``when``
   * - cell_leakage_power
     - the mean over the input states

A ``when`` that covers every state is left out. The conditions written for the cells of the CI sample in the CI build of commit 18ee60e are listed below.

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

mux2i_1 selects A1 while S is high and gives out the inverse. S is non-unate, because Y rises on S's rising edge with A0 high and A1 low and falls on it the other way round, and an S edge with A0 equal to A1 moves nothing and is hidden. Its timing group takes the slowest of the two states at every point for each output edge.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Group of mux2i_1
     - ``when``
     - timing_sense
   * - Y from A0
     - ``!S``
     - negative_unate
   * - Y from A1
     - ``S``
     - negative_unate
   * - Y from S
     - ``!A0&A1 | A0&!A1``
     - non_unate
   * - A0, hidden
     - ``S``
     -
   * - A1, hidden
     - ``!S``
     -
   * - S, hidden
     - ``!A0&!A1 | A0&A1``
     -

Every input edge of fa_1 moves SUM, so fa_1 has no hidden group, SUM's groups have no ``when`` and every SUM arc is non-unate. An edge of one input moves COUT only while the other two inputs differ, and those edges are booked second on COUT (see `Second output`_).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Group of fa_1
     - ``when``
     - timing_sense
   * - SUM from A, B or CIN
     - none
     - non_unate
   * - COUT from A
     - ``!B&CIN | B&!CIN``
     - positive_unate
   * - COUT from B
     - ``!A&CIN | A&!CIN``
     - positive_unate
   * - COUT from CIN
     - ``!A&B | A&!B``
     - positive_unate

ebufn_2's Z carries ``function : "A"`` and ``three_state : "TE_B"``. A's arc and hidden groups are written as any cell's, and TE_B has one power group for each level of A, as the kit's own ebufn_2 has. In each TE_B group one table is the enable edge and the other the disable edge. With ``when`` A, rise_power holds the enable (Z to 1) and fall_power the disable (1 to Z), and with ``when`` !A it is the other way round.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Group of ebufn_2
     - ``when``
     - timing
   * - Z from A
     - ``!TE_B``
     - combinational, positive_unate
   * - A, hidden
     - ``TE_B``
     -
   * - Z from TE_B, enable to 0 and disable from 0
     - ``!A``
     -
   * - Z from TE_B, enable to 1 and disable from 1
     - ``A``
     -
   * - Z from TE_B, timing
     - none
     - three_state_enable, negative_unate, and three_state_disable, positive_unate

The kit's TE_B groups carry the same ``when``, A and !A, so ``gapel reference`` pairs them with ours by ``when`` (see `Power against the kit`_). The kit's groups of Z from A and of A carry none, and each is compared with our group of the same pin and related pin.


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

The CI sample (``make test``, ``gapel run --ci-grid``) uses the spec file's CI grids instead, with 9 slews and 8 loads between the same ends, because the six cells on the published grids do not fit the CI time (``doc/results.rst``). A cell can have a CI grid of its own under ``[ci_grid.CELL]``, and fa_1 and sdfxtp_1, which take most of the CI time, have 7 slews by 6 loads. ``tests/bench/ci_grid.py`` characterised fa_1 on six candidate grids at commit 66eda7b, when validation read fewer off-grid points, and 7 by 6 was the cheapest that needed no round of refinement. With every interval cell validated, fa_1 still needed none in the run of ``doc/results.rst``, where inv_8 and a21oi_1 needed one (see `Validation and refinement`_). Every point of a CI grid is validated like a published one, and ``make run`` keeps the published grids.

The fit is trained on a staggered grid. Along each axis it holds the geometric midpoints of neighbouring published points and one point half a step beyond each end, so every published point lies half a step from data on each side and is not itself a training point. A 10 by 9 published table is trained on 11 by 10 points per state.

Energy is fitted as a residual. For a rising output the residual is the supply energy less C·VDD², and for a falling output it is the supply energy as measured. The load term is exact and dominates at large loads, and fitting it would swamp the small-load end. For example, inv_8's falling entry at 10 ps and 0.6 pF is −982.4 fJ, of which the supply energy is only −10.4 fJ. The table entry is then

.. math::

   E = \bar{r} + C\,V_{DD}^2\,[\text{rise}] - \tfrac{1}{2}\,C\,V_{DD}^2

where r̄ is the mean of the fitted residuals over the group's states and [rise] is 1 for a rising output and 0 for a falling one.

Delay, transition and residual are fitted for each state with scipy's ``RectBivariateSpline``, cubic in log slew and log load and passing through every training point. Hidden energies and disable delays are fitted for each state with a cubic spline in log slew. The fitted states are then combined as described under `Liberty groups`_.


Validation and refinement
-------------------------

Validation reads the Liberty file that was written, through liberty-parser, and never the arrays that produced it, so a fault in the writer is seen. The index values read back from the file are matched to the simulated ones, and a value that was never simulated is an error. Each table is compared with the same combination of direct runs that it stands for (the slowest state for timing, the mean of the states for energy, and the state's own runs for a three-state table).

.. list-table::
   :header-rows: 1
   :widths: 24 26 26 24

   * - Points
     - Tables
     - Compared value
     - Bound
   * - every published point
     - output, hidden and three-state energy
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
   * - every published slew, and a third of the way into each slew interval
     - disable delay
     - table entry, and linear interpolation of the written table in slew
     - 5 % or 2 ps, whichever is larger
   * - one point per pin whose edges move two outputs
     - both outputs' energy groups together
     - entries of both groups at their own loads, weighted by their number of states
     - 3 % or 0.5 fJ, whichever is larger

The percentage is taken of the direct value. An off-grid point lies a third of the way into a slew interval and a load interval, and every pair of intervals has one, so a 10 by 9 table has 72 off-grid points per state and a 9 by 8 table 56.

The sum check runs every arc state of the pin once more with both outputs loaded above the smallest load, at the middle slew of the index and at two different published loads (for fa_1 on the CI grid, 0.1225 ns with SUM at 15.32 fF and COUT at 47.94 fF). The groups of the pin are means over their states, so they are added the way OpenSTA adds them at equal input probabilities: each group's rise plus fall entry, read from the written file at its own output's load, counts once for each of its states. Divided by twice the number of the pin's states that move an output, this is the mean energy of one edge as the library books it. The direct side is the mean over the same states and both edges of the supply energy with both loads in place, less half of C·VDD² for each output that the edge moves. A sum record misses like any other, so a cell whose loads do not add up is left out of the library.

When a point misses, the groups are refined and the corner is fitted, written and validated again, for at most three rounds. A miss at a published point adds training lines a quarter step to either side of it on both axes (on the slew axis alone for a hidden table or a disable delay). Every off-grid miss of a group adds the geometric midpoint of its slew interval and of its load interval to the published index (of the slew axis alone for a disable delay), each midpoint once, and the new published points are then validated like the others. The file writes an index to 10 decimals of a nanosecond or a picofarad, so a midpoint is rounded to them, as the spec's grids are, and the written index reads back as the simulated value. The staggered training points are rounded alike, so a published midpoint takes the run that was made for training there.

In the CI sample of ``doc/results.rst`` the first round missed off the grid in inv_8's tables and in those of a21oi_1's B1 group, and one round grew inv_8's index from 9 by 8 to 12 by 13 and that of a21oi_1's B1 group to 10 by 11, after which only ebufn_2's disable delay missed (below). The test ``tests/flow/test_refinement.py`` gives inv_8 a coarse 4 by 4 grid instead. In its run with ``-s`` in the clone of the CI run of commit 69a0ded, 33 off-grid points missed, one round grew the written index to 7 by 7, and every point of the grown index was read back and compared with a direct run (17 off-grid points still missed after that one round, which the test does not judge).

A cell that still misses after the last round is left out of the library, and the library is written and validated again without it. Its worst miss goes to ``build/report/CORNER/left_out.csv``. ``gapel run`` then fails unless the cell stands on ``signoff/pending`` as ``ci:liberty:CELL/CORNER/present`` with its measured error. The validation bounds themselves are accuracy gates and never stand on that list.

A miss in a three_state_disable table is the one exception. The disable arc is left out alone and its cell stays in the library, because no timed path runs through a disable arc (a released output moves no following gate). Any other miss leaves its cell out. The arc goes to ``left_out.csv`` with its name in the ``arc`` column (``three_state_disable/TE_B->Z``) and to ``summary.json`` under ``left_out_arcs``, and ``gapel run`` fails unless ``signoff/pending`` holds the row ``plan:left_out:CELL/CORNER/three_state_disable/TE_B->Z`` giving its worst miss as "N.NN of the bound".

ebufn_2's disable arc is left out this way at tt_025C_1v80. Its 1-to-Z delay drops from 35.36 ps to 31.08 ps between input slews of 32.5 ps and 33 ps (``tests/bench/disable_scan.py --level 1 --first 0.029 --last 0.036 --points 15`` at commit f93efb1). After the TE_B ramp ends, the held current drops steeply for a few picoseconds, as the current that the ramp couples into Z stops, and then decays slowly. From 33 ps up, 10 % of the current before the edge falls on the steep part, 3.6 ps after the ramp's end at 33 ps, and below 32.5 ps it falls on the slow part, 8 ps after it. A spline through training points cannot follow such a step. In the CI sample (``gapel run tests/cases/spec.toml --corner tt_025C_1v80 --ci-grid`` at commit 95c5113) the direct runs read 35.72 ps at a slew of 29.92 ps and 30.57 ps at 35.00 ps, and the table missed the published slew of 35.00 ps with 32.97 ps, 1.20 of the bound. The round of refinement added training slews at 29.92 ps and 40.93 ps, a quarter step to either side, and the miss stayed with nothing more to add. The 0-to-Z delay has no such step and met its bound. The arc stands on ``signoff/pending`` with that error.


Checks of each figure
---------------------

Validation compares the written file with gapel's own direct runs, which pass through the same decks and the same bookkeeping as the tables, so it cannot see an error that both share. Every kind of figure that we write is therefore also held by a check outside that loop. Sign-off's arcs check simulates delays and transitions itself, but for energy it compares only the sum of rise_power and fall_power of one group per pin at one point, within a factor of 1.35, and for capacitance and leakage it allows the same factor. Each figure kind that it does not simulate edge by edge has a second simulation of our own or a hand calculation.

The second simulation, ``tests/flow/test_second_simulation.py``, writes its own deck from the netlists. It loads the kit's combined library rather than our cut section, places one copy of the cell for each state and edge in one circuit (the two history copies, the copies of mux2i_1 and those of fa_1 each have a circuit of their own), each copy with supplies of its own, and integrates with the trapezoidal rule at reltol 1e-5 and chgtol 1e-18 with a 2 ps cap, so it shares neither the templates, the schedule nor the tolerances of gapel's decks. Each energy must lie within the validation bound (3 % or 0.5 fJ), a capacitance within 0.25 % and a leakage within 1 %. Each case of one edge or one state also asserts that its bound is less than half of the value and less than half of the gap to the other edge (or, for leakage, the other state), so that a factor of 2, a flipped sign or a swap would fail it. The case of mux2i_1's non-unate Y from S also asserts that its bound would see each state's edges sorted by the direction of S rather than that of Y.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Figure
     - Check outside validation
     - Test or check
   * - cell_rise, cell_fall, rise_transition, fall_transition
     - sign-off's direct runs at one grid point and one point between them, slowest side state, 5 % or 2 ps
     - sign-off arcs check, and its reference check against the kit's tables
   * - output rise_power and fall_power, each edge
     - second simulation of a21oi_1's Y from A1 at 0.1225 ns and 4.28 fF and of mux2i_1's Y from S at 0.1225 ns and 8.76 fF (the mean of its two states), and a hand calculation of inv_8's slope against load (±VDD²/2)
     - ``test_output_energy_of_a21oi_1_y_from_a1``, ``test_output_energy_of_mux2i_1_y_from_s``, ``test_inverter_energy_slope``
   * - second output's rise_power and fall_power (the change with its own load)
     - second simulation of fa_1's COUT from A at 0.1225 ns and 4.90 fF, each of its two states run with COUT at that load and at 0.5 fF and SUM at 0.5 fF, the mean of the two states
     - ``test_second_output_increment_of_fa_1_cout_from_a``, and validation's sum check
   * - hidden rise_power and fall_power, each edge
     - second simulation of a21oi_1's A1 at 0.1225 ns (the mean of its three hidden states) and of mux2i_1's S at 0.1225 ns (the mean of its two)
     - ``test_hidden_energy_of_a21oi_1_a1``, ``test_hidden_energy_of_mux2i_1_s``, and planted fault ``hidden_swapped``
   * - rise_capacitance and fall_capacitance
     - second simulation of a21oi_1's A1 on both edges, the largest of its four states
     - ``test_capacitance_of_a21oi_1_a1``
   * - capacitance
     - the same runs, the larger edge
     - ``test_capacitance_of_a21oi_1_a1_is_the_larger_edge``, and sign-off arcs check
   * - leakage_power of one state
     - second simulation of inv_8 with A high
     - ``test_leakage_of_inv_8_with_a_high``, and sign-off arcs check
   * - cell_leakage_power
     - second simulation of both states of inv_8, their mean
     - ``test_cell_leakage_of_inv_8_is_the_mean_of_its_states``
   * - max_capacitance, max_transition
     - the largest load and slew of the pin's tables (for a three-state output, the largest index that the tables of both edges reach)
     - ``test_limits_are_the_table_ranges``
   * - negative entry and its reason
     - a hand calculation of inv_8's falling output at 10 ps and 0.5 fF
     - ``test_gate_return_entry_hand_value``
   * - ``when`` of the power groups
     - every ``when`` of the written file against the side states worked out from the spec's functions, and OpenSTA's report_power on one a21oi_1 against the sum of the measured event energies (OpenSTA 3.1.0 reads the ``when`` of a hidden group, but takes an output group's probability from the function, so report_power sees only the hidden ones)
     - ``test_every_when_is_exact``, ``test_report_power_matches_event_energies``
   * - SUM and COUT groups of fa_1, an edge that moves both counted once
     - OpenSTA's report_power on one fa_1 at 0.1225 ns, once with SUM at 15.3 fF and COUT at 0.5 fF and once the other way round, against the sum of the measured event energies
     - ``test_report_power_counts_each_fa_1_event_once``
   * - history energy (``history_dependent``)
     - second simulation of a21oi_1's B1 with A1 and A2 high, 20 ns after the opposite edge, both edges
     - ``test_history_energy_of_a21oi_1_b1``
   * - power against the kit (entry, group and cycle errors)
     - hand calculations on small Liberty files of our own
     - ``tests/unit/test_reference.py``
   * - three_state_enable cell_rise, cell_fall, rise_transition, fall_transition, and Z's tables from A
     - OpenSTA reading the committed library for one ebufn_2 with 0.5 fF and 5 fF on Z, against ngspice runs of our own with the same capacitor on Z and the other rail at the start of an enable, 5 % or 2 ps, both edges of A (delay and slew) and both enable delays; sign-off's arcs check places each index on Z as the external capacitor, so its ebufn_2 items that miss stand on ``signoff/pending`` with a reason that starts with 'tool:'
     - ``tests/flow/test_three_state_sta.py``
   * - ebufn_2's Z rise_power and fall_power from A, with Z's own capacitance in the index
     - the same OpenSTA design's report_power with A toggling, per A edge, against the supply energy of the same ngspice runs, 3 % or 0.5 fJ
     - ``tests/flow/test_three_state_sta.py::test_report_power``
   * - three_state_disable cell_rise, cell_fall
     - none while the arc is left out of the library
     - ``plan:left_out:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/three_state_disable/TE_B->Z``
   * - three_state_enable cell_rise, cell_fall and three_state_disable delays, against a swapped edge or threshold
     - a hand reading of the run's own waveform, printed at two times around each crossing, for both states at 0.1225 ns
     - ``tests/flow/test_three_state.py::test_delay_read_by_hand``
   * - TE_B rise_power and fall_power of ebufn_2 (enable and disable edges)
     - second simulation of both states at 0.1225 ns and 5.76 fF, with Z started by ``.ic`` on a floating Z instead of the switch and the supply current integrated from its printed waveform, against the written entry under the energy convention, and QA's slope rule (±VDD²/2 on the enable table, 0 on the disable table)
     - ``tests/flow/test_three_state.py::test_written_te_b_entry`` and ``test_te_b_energy``, and rule ``rise_fall_swapped`` of ``gapel qa``
   * - capacitance of Z with the driver off
     - second simulation with a 1 mV AC source at 1 MHz at DC levels 0.1 V apart across the swing, the trapezoidal mean of C over the swing, within 5 % of each state's figure and of the written value; a driver left on shows as the real part of the same admittance, thousands of times the capacitive part
     - ``tests/flow/test_three_state.py::test_z_capacitance_of_each_state``, ``test_z_capacitance_is_the_greater_state``, ``test_driver_left_on_shows_as_a_conductance``; the listed miss ``plan:checks:z_capacitance_driver_on``

The tests are in ``tests/flow/`` unless a path is given. A figure kind that a later cell adds gets its row, with its own check, when the cell is built. Until then it stands on ``signoff/pending`` with the cell, and a kind whose check is not built yet stands on ``plan:checks:later_cells``.

Each figure kind is compared at one point only, so the cases catch a fault in how a kind is formed or written, not a poor fit at other points, which validation judges. The window of the second simulation closes 1 ns after the ramp starts, about as long as gapel's window at the smallest load, because some figures keep moving on a logarithmic time scale as a floating stack node drifts. From a window of 0.7 ns to one of 20 ns (``tests/bench/second_window.py 0.7 1 5 20``), a21oi_1's hidden A1 rise with A2 and B1 low went from −3.25 fJ to −3.12 fJ, and A1's rise capacitance from 2.022 fF to 2.029 fF. gapel's settle rule bounds that drift for each doubling of the wait.

The later cells' copies keep the window of 1 ns. gapel's first windows at their points close 0.84 ns after the ramp starts for mux2i_1's hidden S, 1.43 ns for its Y from S at 8.76 fF, and 0.83 ns and 1.10 ns for fa_1 with COUT at 0.5 fF and 4.90 fF. Y's fall_power from S is 0.85 fJ at the middle load of 4.28 fF, on its way through zero, where no bound of 0.5 fJ could see a factor of 2, so that case takes the next load up. Y's rising edges from S are slow at 8.76 fF. Their copies gained 0.66 fJ between a window of 0.7 ns and one of 1 ns, and at most 0.14 fJ from there to 20 ns, so the window must not be shortened. fa_1's increments moved by less than 0.001 fJ from 1 ns to 20 ns, because the drift is the same in both runs of a state.


Pool and cache
--------------

The pool first forms a key for every run. The key is a SHA-256 of the deck header with each ``.lib`` and ``.include`` path cut to its file name, of the bytes of every file that those lines reach (followed recursively through the kit's library, and the netlist), of ngspice's version line, and of the run's own lines as the deck wraps them, with the names of its measures. The key holds no folder, so a copy of the project and its build in another folder (as the sign-off command makes for each planted fault) finds every run in the cache. A changed model file, netlist or ngspice version gives new keys and fresh runs. Each run's measures are kept in ``build/cache/points/`` as one small JSON file, written beside its place and renamed, so that a file is there whole or not at all. A garbled file, or one that lacks a measure of its run or holds a value that is not finite, is an error and is never read as a miss.

Decks are built from the runs that miss. The runs of one cell at one corner share a deck header, so a deck may mix arcs, hidden events, capacitance and leakage runs, and each cell gets at most one deck per worker. A cell whose work would not pay for the model load of each deck gets fewer decks, one for each 0.3 s of expected work. Runs go to decks longest first, each to the deck with the least expected work so far, with ties broken by the run's key, so the split depends only on the set of runs and the worker count. The expected CPU time of a transient run is 0.01 s, plus for each device and each of its two transients (one in a disable run) 2.5 ms for the edge and 5 us for each step of the cap over the transient, and a leakage run costs the 0.01 s alone. In ``tests/bench/cost.py`` on the CI sample these constants put each cell's decks within 30 % of their measured CPU time (``doc/results.rst``), which is close enough to balance the decks. The longest decks start first.

Decks run on worker threads of the gapel process, one per core unless the spec or ``--workers`` says otherwise. The work is done by the ngspice processes, and Python only writes the decks, reads the logs and writes the cache, so threads serve as well as worker processes. Each thread takes the next deck in the planned order and runs it in its own folder, ``build/runs/wPID-SLOT`` (the process id and the thread's number), where the deck, ngspice's log and what ngspice printed outside it (``ngspice.out`` and ``ngspice.err``) are left. The process id keeps apart the folders of processes that share a build folder, as the pytest-xdist workers do. ngspice runs with one thread (``set num_threads=1`` and ``OMP_NUM_THREADS=1``) and writes its log with ``-o``, which keeps its error lines in place among the runs. The CPU time of a deck is ngspice's own user and system time, which the thread reads when it reaps that process (``os.wait4``), because the usage of all children would mix the decks that run side by side. The thread's own time for writing the deck, reading the log and caching is read with ``RUSAGE_THREAD``.

Each ngspice is started under ``setpriv --pdeathsig KILL``, so the kernel kills it when the thread that started it ends. That thread waits for it, so this only happens when gapel itself dies, for example of SIGKILL, and then no ngspice of it goes on running or writing. A gapel that dies in the millisecond before setpriv has set the signal would leave no one to send it, so setpriv starts a shell that checks that its parent is still gapel and only then becomes ``ngspice -b -n -o ngspice.log deck.sp``, and otherwise exits with 125. No thread changes the working folder or the environment, which all threads share, so each ngspice gets its folder and environment as arguments of its own start (``tests/unit/test_imports.py`` fails on any change of either in the package). ``setpriv`` is part of util-linux, and a machine without it fails the first deck with an error that names it. ngspice also gets a process group of its own, so a Ctrl-C at the terminal reaches gapel alone and never ends a deck behind the pool's back.

On SIGINT or SIGTERM ``gapel run`` stops. The kernel may hand the signal to any thread of the process, and Python runs its handler only in the main thread, at the next moment that thread wakes. A main thread asleep in a lock until the next deck ends would take the stop that late, so it sleeps in ``select`` on a pipe that each thread writes to when its deck ends and on the pipe that Python writes to on every signal (``signal.set_wakeup_fd``). The pool then kills every live ngspice with SIGKILL, starts no further deck and waits for its threads, which return as soon as their ngspice is gone. A killed deck caches nothing, not even the runs that it had finished, while every deck that ended before the signal has its runs cached. Further signals are ignored until this cleanup is done. The unchecked library and notes of the corner are removed, the last good library and its notes stay as they were, and gapel prints one line that gives the number of runs of this invocation that were simulated and cached. A Ctrl-C of ``gapel run --ci-grid --fresh`` on the CI sample printed::

    error: interrupted by SIGINT; 518 runs of this invocation were simulated and cached, the rest were not; no library of tt_025C_1v80 was written; build/lib/tt_025C_1v80/gapel_tt_025C_1v80.lib is left as it was

It exits with 130 after SIGINT and 143 after SIGTERM. The next ``gapel run`` simulates exactly the runs that were not cached. A signal that comes while a checked library and its notes are being moved into place (or set aside) is held until both files have moved and ``summary.json`` is written, so a library is never left beside the notes of another run. The run then stops with the new library in place, and its message says so. A signal that arrives while Python is still loading the package, before the handlers are in place, ends the process with Python's own traceback, and nothing has been written by then.

A run that fails fails alone. The thread caches the deck's other runs as soon as the deck ends, and when every deck is done the pool raises one error that names each failed run's deck, its place in the deck and its point. A failed run is never cached and never given a value, so the next ``gapel run`` simulates only the failed runs again. ``gapel run --fresh`` simulates every run again and writes the cache anew.

``gapel validate`` reads the published index of every group from the written file, which refinement may have grown, and takes the direct runs at those points and between them from the cache alone. A point that is not in the cache stops it with "never simulated".

``make test`` runs pytest under pytest-xdist with one worker for each core that the process may use (the Makefile reads ``os.sched_getaffinity``, which taskset narrows, because ``-n auto`` would count the machine's cores). Each test module goes to one worker whole, in the order of collection, so a module's fixture is built once and the flow modules, which hold most of the simulation, start first. Every ngspice deck runs in a folder of its own process and thread, and each cache entry is written as one whole file, so the flow tests read the CI sample's cached runs side by side and simulate only what the sample does not hold. A pool that a test starts itself gets the cores divided by the number of workers, to avoid running more ngspice processes than there are cores. If the CI sample has not been built, the first worker that needs it builds it under a lock in the build folder while the others wait.


Commands and files
------------------

``gapel run SPEC --corner CORNER`` characterises, fits, writes and validates a corner. The default cells are those of the CI sample (inv_8, a21oi_1, mux2i_1, fa_1 and ebufn_2), ``--cells`` names others, and without ``--corner`` every corner of the spec is run.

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
     - every compared point with its table's timing_type and ``when`` where it has one, its table value, direct value, bound and share of the bound
   * - ``build/report/CORNER/left_out.csv``
     - each cell or disable arc left out, with its worst miss
   * - ``build/report/CORNER/measurements.json``
     - every measurement in library units
   * - ``build/lib/CORNER/gapel_CORNER.failed.lib`` and ``gapel_CORNER.failed.notes.csv``
     - the library and notes of the last run whose library failed its checks, when that run came after the last good one
   * - ``build/report/CORNER/summary.json``
     - rounds, run count, the worst share of the bound for each kind of table and point, where the library went and every problem that kept it out
   * - ``build/report/CORNER/findings.csv``
     - the findings of the QA rules on the library of the run
   * - ``build/report/CORNER/grids.json``
     - each group's published index and the training lines that refinement added, and whether a disable arc was kept

Each library that ``gapel run`` writes goes first to ``gapel_CORNER.unchecked.lib``, with its notes in ``gapel_CORNER.unchecked.notes.csv``. Validation reads that file in every round. After the last round and the history runs, the four QA rules of `QA rules`_ run on it as ``gapel qa`` would, and the negative-entry rule among them re-checks the reason and the C_in of every note from the measured numbers. The run hands the rules the cell models and measurements that it holds in memory, while ``gapel qa`` reads the same back from the report folder through ``gapel/stored.py``. That module keeps the cell models, and the reading and writing of ``measurements.json``, ``grids.json`` and ``summary.json``, below every stage, so that QA, validation and the reference comparison never import the flow (``gapel/flow.py``) that calls them. Only the command module imports the flow, and ``tests/unit/test_imports.py`` fails on any other import of it and on any cycle of imports in the package. Only when no cell that the library keeps misses validation and no rule finds an error are the two files renamed to ``gapel_CORNER.lib`` and ``gapel_CORNER.notes.csv``, and the failed files of an earlier run are removed. Otherwise the two files are renamed to ``gapel_CORNER.failed.lib`` and ``gapel_CORNER.failed.notes.csv``, the last good library and its notes stay as they were, and ``gapel run`` prints each problem and exits with 1. When every cell misses validation there is no library to keep, so the same happens. An error part way through the run (a failed ngspice run, a table of the wrong shape, a garbled netlist) sets aside whatever was written in the same way, exits with 2 and says which library stayed in place. Unchecked files that a stopped run left behind are removed when the next run starts. Every error of the writer names the library file, the cell, the pin, the related pin of an arc and the table, and so does every error in reading a table back.

``gapel write`` writes the library and its notes in place with no check, from the stored measurements of a run whose library passed its checks. The planted faults build their copies with it, so that the check under test meets the fault rather than the run's own checks.

The other commands read what ``gapel run`` left in the build folder and simulate nothing.

.. list-table::
   :header-rows: 1
   :widths: 38 31 31

   * - Command
     - Reads
     - Writes
   * - ``gapel validate SPEC LIBERTY --corner CORNER``
     - the Liberty file, and the direct runs from the cache
     - nothing (prints every miss)
   * - ``gapel write SPEC --corner CORNER``
     - ``summary.json``, ``grids.json`` and ``measurements.json``
     - the Liberty file and its notes, byte for byte as the run wrote them
   * - ``gapel qa SPEC [LIBERTY] --corner CORNER``
     - the Liberty file, its notes file, ``summary.json``, ``grids.json`` and ``measurements.json``
     - ``build/report/CORNER/findings.csv``
   * - ``gapel reference SPEC [LIBERTY] --corner CORNER``
     - the Liberty file, and the kit's Liberty of the same corner
     - ``build/report/CORNER/power_vs_kit.csv``, ``power_vs_kit_entries.csv`` and ``power_vs_kit_cycles.csv``
   * - ``gapel histograms SPEC --corner CORNER``
     - ``power_vs_kit_entries.csv``, ``validation.csv``, and the sign-off run's ``models/reference.CORNER.csv``
     - ``power_vs_kit.png``, ``timing_vs_kit.png`` and ``validation.png`` in ``build/report/CORNER/``

``grids.json`` keeps each group's published index and the training lines that refinement added, so that ``gapel write`` fits exactly what the run fitted. The LIBERTY argument defaults to ``build/lib/CORNER/gapel_CORNER.lib``. ``--ci-grid`` is accepted everywhere and selects the CI grid of the spec file. Each command exits with 2 when an input is missing or cannot be read, and the message names the file. ``gapel qa`` and ``gapel reference`` exit with 1 when a rule finds an error or the median is missed.


QA rules
--------

``gapel qa`` reads a written Liberty file, its notes file and the measurements of the run that wrote it, and writes ``findings.csv``. Besides the four rules below it runs the history check of the next section, whose findings are listed misses. Each row gives the rule, whether it is an error or info, the cell, the pin, the related pin, the edge, the condition (the side state of an event, or the group's ``when``), the slew and load of the point where there is one, the measured number with its unit, the run it comes from, and a short explanation. The four rules below are errors, and any error makes the command exit with 1.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Rule
     - An error is written when
   * - missing_hidden_power
     - a hidden event of an input pin has a measured energy above 0.5 fJ in magnitude on either edge (the greatest over all its stored runs), and no internal_power group on that pin has a ``when`` that holds in the event's side state
   * - negative_energy
     - an internal_power entry is negative and the notes file has no row for it, a row whose entry differs from the table, no stated reason, or a reason that its measured numbers do not bear out, or a row's C_in differs from the capacitance that the run measured for the input edge behind the entry's edge by more than half a unit of the last digit that the notes file writes (0.00005 fF)
   * - rise_fall_swapped
     - the slope of an output energy table against load, the mean over its slews of a least-squares line through the upper half of the load index, lies nearer the other edge's value than its own (+VDD²/2 for rise_power, −VDD²/2 for fall_power, so the dividing line is a slope of zero), or a delay or transition table lies nearer the other edge's direct runs than its own, as the mean distance over all of its validation points
   * - uncovered_when
     - a side state of an event is covered by no group: for a hidden event no internal_power group on the pin, for an arc no internal_power group and no timing group of the output related to the pin, and for a three-state event no internal_power group of the output related to the pin, no three_state_enable group, or no three_state_disable group unless that arc was left out (a group without ``when`` covers every state)

The C_in of a note feeds the gate-return reason, so it is checked against the measurements rather than taken from the note. For an output entry it is the related pin's rise_capacitance or fall_capacitance, the edge given by the arc's sense (inv_8's fall_power takes A's rise capacitance, 16.4507 fF in the CI sample, and not its fall capacitance, 16.4489 fF), and the greater of the two for a non-unate arc. For a hidden entry it is the pin's own capacitance on the entry's edge. Each is the greatest over the pin's measured states, as the pin's attributes in the Liberty file are. The planted fault ``note_edge_reversed`` gives every output note the other edge's capacitance, which leaves the library unchanged, and ``gapel qa`` must fail on it.

A power group of an output whose related pin appears in the output's ``three_state`` condition is a three-state group. Its ``when`` must fix the level that the output is driven to, and ``gapel qa`` stops with an error otherwise, because the enable table (the edge towards that level) cannot then be told from the disable table. The slope rule expects +VDD²/2 or −VDD²/2 on the enable table, as on an arc's, and 0 on the disable table, which moves no load, so a swap of the two tables of one group moves each across the line halfway between. The negative_energy rule judges a disable entry without a load term, as it judges an input's entry. The C_in of an enable note is TE_B's fall capacitance and that of a disable note TE_B's rise capacitance, because TE_B falls to turn Z on and rises to turn it off. Each note carries its group's ``when``, which tells the two TE_B groups apart. The delay and transition half of rise_fall_swapped reads combinational arcs only, so a swap of the enable tables' cell_rise and cell_fall is seen by validation alone. On the CI sample at commit 95c5113 (``gapel run tests/cases/spec.toml --corner tt_025C_1v80 --ci-grid``) the four rules found no error on ebufn_2.

A ``when`` covers a state when it holds with the other inputs at their side levels and the switching pin at either level. The 0.5 fJ limit is ``hidden_energy_fj`` in the spec file's ``[qa]`` section. The info rows give the measured energy of every hidden event of every input pin, for each edge and each published slew of its pin, so that we can see what each hidden group averages. For example, a21oi_1's A1 is hidden in three side states, and at 0.01 ns its rising edge takes −3.25 fJ with A2 and B1 low.

The rules look only at what was written and measured, so a fault is caught in a copy of the files as well as in a fresh run. ``tests/flow/test_qa_rules.py`` patches copies of the CI sample's files in six ways (a21oi_1's hidden group on A1 dropped, inv_8's rise and fall power swapped, a21oi_1's hidden ``when`` on A1 narrowed from ``!A2 | B1`` to ``!A2``, a reason removed from the notes, one note's C_in taken from the other edge, and a21oi_1's two A1 capacitances exchanged in the measurements), and each rule finds its patch. The last one must flag every note that A1's capacitance feeds, and no other.


History check
-------------

Every run starts from an operating point, the state that the cell reaches after a long idle, because sign-off's direct runs start the same way. An edge that follows the opposite edge can find an internal stack node elsewhere, since nothing drives that node between the two edges. The tables keep the operating-point start, and the history check reports how far each state moves without it.

Each arc state (every event and output) and each hidden state is run once more at the middle of its grid, which is the middle published slew with the middle published load for an arc and the smallest load for a hidden state. In each of the two transients the switching pin first makes the opposite edge, and the measured edge starts ``history_interval_ns`` (20 ns in the spec file) after that ramp ends. The measured edge is read as in the arc and hidden runs, with the same window, the same leakage term taken just before the edge and the same settle rule, starting from the settle time that the run from the operating point needed. An arc whose output is not back at its starting rail before the measured edge stops the run, because the interval is then too short.

The rule ``history_dependent`` of ``gapel qa`` compares the internal energy of each edge (the supply energy less C·VDD²/2 on an arc) with the same state's run from its operating point. A difference larger than the validation bound for energy (3 % or 0.5 fJ, whichever is larger) is a finding with both numbers. It is a listed miss of the model and not an error, so ``gapel qa`` passes only while ``signoff/pending`` holds ``plan:model:history_dependent`` with the count of findings and the worst state with its two numbers, and it fails if that row stands when there is no finding. A row that names a corner applies to that corner only.

In the CI sample at tt_025C_1v80 seven states move past the bound (``doc/results.rst``), five hidden states of a21oi_1 and mux2i_1 and two arc states of fa_1's SUM from CIN. For example, B1 falling with A1 and A2 high takes 2.13 fJ from its operating point and 1.25 fJ 20 ns after B1 rose, 1.77 times the bound. After the opposite edge the two edges of such a state mirror each other (A1 with A2 and B1 low rises at −3.77 fJ and falls at +3.77 fJ), while from the operating point they do not (−3.25 fJ and +3.77 fJ). With ebufn_2 in the sample at commit 95c5113 (``gapel run tests/cases/spec.toml --corner tt_025C_1v80 --ci-grid``) an eighth state joins them and is the worst, A rising with TE_B high, which takes 2.28 fJ from its operating point and 1.24 fJ 20 ns after A fell (2.07 of the bound), with Z held at VGND in both runs. A three-state event's history run needs a hold of its own, because an enable must start from the other rail. Before the disable edge, TE_B makes the enable at t0 with Z started at the other rail, as in the enable run. Before the enable edge, TE_B makes the disable at t0, and the source then takes Z to the other rail, as another driver on the bus would, closing its switch a quarter of the interval after the t0 ramp ends and opening it 25 ps before the window (``Characteriser.history_hold``). In the CI run of commit a1ca3f5 (``bash .ci/run``) TE_B's history runs at 0.1225 ns and 5.76 fF moved the disable energy by 0.0002 fJ (−7.0365 fJ against −7.0363 fJ from the operating point with A low, −6.2531 fJ against −6.2529 fJ with A high). The enable's supply energy was about 0.3 fJ lower (20.438 fJ against 20.745 fJ with A low, 0.61 of the bound, and 38.985 fJ against 39.278 fJ with A high, 0.33), so neither state is a finding. The tests are ``tests/unit/test_history.py`` and ``tests/flow/test_history.py``.


Power against the kit
---------------------

``gapel reference`` compares our internal power with the kit's Liberty of the same corner, which is read with liberty-parser. Only the cells of our file are cut out of the kit's file before it is parsed, because the whole file takes 11 s to parse. Groups are matched by cell, pin, related pin and table (rise_power or fall_power). Where the kit's group has a ``when``, ours must have a ``when`` with the same Boolean function, and where it has none, our group matches whatever its own ``when`` is. The kit's groups of inv_8 and a21oi_1 carry no ``when``, and their input pins carry hidden groups that are matched like the others.

Slews, loads and energies of both files are converted to ns, pF and fJ from each file's own header, so a file written in fF and fJ is compared correctly. The kit indexes the power tables of its ebufn_2's Z by the external load alone (they start at 0.5 fF, where its timing tables of Z start at 3.2537 fF). Our power tables of a three-state output are therefore moved onto that index before they are compared: each index less the output's own capacitance on the table's edge, and each entry whose edge moves the load raised by half of that capacitance times VDD², so that it books half of C·VDD² of the external load alone (5.14 fJ for Z's rise_capacitance of 3.173 fF). A disable entry books no load and keeps its value. Our table is interpolated at each of the kit's index points that lie inside our grid, bilinearly in slew and load as OpenSTA does, and linearly in slew for a hidden group. Kit points outside our grid are counted and left out (inv_8's largest kit load, 1.035 pF, lies beyond our 0.6 pF). The error of an entry is

.. math::

   e = \frac{|E_\mathrm{ours} - E_\mathrm{kit}|}{\max(|E_\mathrm{kit}|,\ 0.5\ \mathrm{fJ})}

The median of e over all matched entries of a shipped corner must be at most 40 % (``power_median_pct`` in the spec file's ``[reference]`` section, where the floor of 0.5 fJ is ``energy_floor_fj``). It is an accuracy gate, so it fails the command and never stands on ``signoff/pending``. A cell of ours with no matched entry fails too, because an empty comparison is not a pass. A corner that the kit does not ship (tt_025C_1v20) cannot be compared, and the command stops there with its reason from the spec file.

The corner's median can hide one group that is far off. When the median of e over a single matched group is more than 100 % (``group_info_pct``), the command prints an ``info:`` line with the group's count of entries, its median and its furthest entry, and writes the same as a ``group_above_info`` row. These findings are information and do not change the exit code. As an example, ``tests/flow/test_reference_groups.py`` swaps the hidden rise_power and fall_power tables of a21oi_1 in a copy of the CI sample's library. The medians of its six hidden groups rose from between 12 and 28 % to between 165 and 223 %, while the corner's median only rose from 13.5 % to 14.9 %, and the test requires the rule to flag all six. Such a swap leaves every cycle sum below unchanged, so only the group rule shows it.

OpenSTA's report_power charges an arc's rise_power and fall_power once each per cycle, so the energy of a whole cycle is their sum. Where the two edges have opposite signs, as inv_8's output groups do, two small errors per entry can leave a large error in the sum. We therefore pair the rise_power and fall_power entries of the same cell, pin, related pin, kit ``when`` and our ``when`` at each kit point, and compare the sums:

.. math::

   e_\mathrm{cycle} = \frac{|(E_\mathrm{rise} + E_\mathrm{fall})_\mathrm{ours} - (E_\mathrm{rise} + E_\mathrm{fall})_\mathrm{kit}|}
                        {\max(|(E_\mathrm{rise} + E_\mathrm{fall})_\mathrm{kit}|,\ 0.5\ \mathrm{fJ})}

The command prints the count, the median of e_cycle and the furthest point of every pair. This is a report and has no limit. A pair forms cycles only when both tables matched at exactly the same kit points. A group whose other edge did not match, or matched at other points, is reported on a row of its own and is never counted as a cycle.

The command writes three files to ``build/report/CORNER/``. ``power_vs_kit_entries.csv`` lists every entry with its error e, and ``power_vs_kit_cycles.csv`` lists every cycle with both edges and both sums. ``power_vs_kit.csv`` holds one row for each of the following.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Holds
   * - ``cell``
     - a cell's count of matched entries, median of e and furthest entry
   * - ``group``
     - the same for one matched group (rise_power and fall_power are separate groups)
   * - ``overall``
     - the same over the corner, whose median is the gate
   * - ``group_above_info``
     - a group whose median is above ``group_info_pct``
   * - ``cycle``
     - a pair's count of cycles, median of e_cycle and furthest point with both sums
   * - ``cycle_rise_only``, ``cycle_fall_only``
     - a pair of which only one edge matched
   * - ``cycle_points_differ``
     - a pair whose two edges matched at different kit points
   * - ``only_ours``, ``only_kit``
     - a group without a counterpart on the other side
   * - ``left_out``
     - the count of kit points outside our grid


Error histograms
----------------

``gapel histograms`` runs after ``signoff run``, because it reads the sign-off command's ``models/reference.CORNER.csv`` from ``build/signoff/ci/``, and it fails when that file is missing. It draws three histograms with matplotlib: power against the kit (the error e above, by cell), delay and slew against the kit (``|own − kit| / |kit|``), and the validation errors against direct runs as a share of their bounds (energy, delay and slew). Each picture marks its median and its limit, and values past the plotted range go to a shaded last bin whose label gives the greatest value. All three inputs are read before any picture is drawn, so a picture is never drawn from partial data.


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

Event enumeration accepts combinational and three-state cells, so ``gapel run`` stops with an error on a cell with a flip-flop. Every part below stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Part
     - Pending rows
   * - ebufn_2's disable arc, left out of the library at tt_025C_1v80 because its fit misses at the step of its 1-to-Z delay between slews of 32.5 ps and 33 ps
     - ``plan:left_out:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/three_state_disable/TE_B->Z``
   * - the checks of the figure kinds that sdfxtp_1 adds
     - ``plan:checks:later_cells``
   * - sdfxtp_1, with its flip-flop events, setup, hold and pulse width by bisection, and the clock-energy rule
     - ``ci:liberty:sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/present``, ``plan:arcs:sdfxtp_1``
   * - corners ss_100C_1v60 and tt_025C_1v20, and the main job's configuration
     - ``plan:corners:ss_100C_1v60``, ``plan:corners:tt_025C_1v20``, ``plan:main_job:gapel.toml``

The supply path, the bounce playback, the Yosys mapping, the timed paths, SDF and the planted faults have their own rows on the same list.
