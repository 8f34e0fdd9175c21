=====================================
flopsettle design review: result table
=====================================

1. Findings of the first review
===============================

The first review of the architecture raised fourteen findings. The table below gives each finding, its severity, the fix taken or the reason for none, and the test or run that covers it. A finding whose part of the bench is not built yet says so, and that part stands on the pending list ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - No.
     - Severity
     - Fix
     - Covered by
   * - R1
     - serious
     - Latches time ``D`` to ``Q`` from the data edge against the Liberty ``D`` to ``Q`` delay (``combinational``, ``positive_unate``), the enable arc is ``rising_edge``, and latch setup is the 10% growth of ``D`` to ``Q`` (``setup_falling``).
     - Run run-20261220T120710Z at ``tt_025C_1v80``: fitted tau against tau_ic +3.79% on ``fs_jam_latch_1`` and -1.32% on ``dlxtp_1``, regions of 7.08 and 6.07 decades, worst playback 1.77 ps and 1.55 ps. In each latch one direction's delay stops growing once ``Q`` has crossed 50% on its way to its level at the saddle, so that direction's line misses the window and floor checks at 8 tau. Those figures are left out of the table and listed with their errors. ``tests/test_latch.py`` holds the arc readers' cases.
   * - R2
     - serious
     - The synchronizer times its first stage's output ``q1``, with its far value measured at the sweep's slew and load with the data 0.895 ns before the edge. The bare latch times its pair from the earlier kick, with the single-kick resolution time as far value (S2).
     - Fitted tau against tau_ic -2.41% on ``fs_sync2_1`` (run run-20261220T115924Z) and +0.06% on ``fs_bare_latch`` (run run-20261220T105836Z). ``tests/test_cellset.py`` and ``tests/test_bare.py`` hold the far value's readers.
   * - R3
     - serious
     - The operating conditions, ``default_operating_conditions``, the ``nom_`` values and every ``voltage_map`` are written for the corner and left out of the header comparison.
     - ``tests/test_liberty.py`` (copied header equal to the kit's, corner attributes of ``ss_n40C_1v60``, garbled and missing kit headers). signoff's ``liberty`` check has run at ``tt_025C_1v80`` only, because no other corner is built yet.
   * - R4
     - serious
     - MTBF drift is printed without a bound of its own.
     - ``flopsettle drift`` prints the log10 MTBF drift of every condition beside the bounded figures, and ``tests/test_drift.py`` shows that a drift of ten decades alone does not fail the verdict.
   * - R5
     - serious
     - Direct resolution times of 5 tau and 8 tau, a window check per direction and an MTBF hand calculation stand beside the 0.3-decade gate.
     - ``tests/test_mtbf.py`` (MTBF against a worked calculation, T0 from two sweep points) and ``tests/test_metacheck.py`` (the window and 0.3-decade checks just inside and just past their limits). CI runs both checks on its sample. In run run-20261220T030140Z the windows read from the sweep gave the direct MTBF within 0.001 decades at 5 and 8 tau, and the lines' windows lay within 4.3% of the direct ones.
   * - R6
     - serious
     - The ``.ic`` method runs first and its tau scales every metastability window.
     - Stage 4 runs first, and the balance and sweep jobs take their bracket (300 ps or 20 tau), window (t_far + 25 tau) and prefix lead (300 ps or 10 tau) from its tau. Their maximum step is 0.5 ps until a sweep at ``ss_n40C_1v60`` shows tau/100 clean. The run at ``ss_n40C_1v60`` that must show four decades of fit points is not built yet.
   * - R7
     - serious
     - The run declares its keys and exactly those are compared.
     - ``flopsettle drift`` compares the cells, corners and option sets of its command line, fails on a declared key without a baseline row and lists the other baseline rows as not compared (``tests/test_drift.py``). CI runs it on its sample against ``baselines/tt_025C_1v80.tsv``.
   * - R8
     - serious
     - The drift verdict comes from the largest excess of drift over bound.
     - ``tests/test_drift.py`` runs the planted sets 0, +2.9%, -3.2% and +3.2%, -2.9%, 0 and names the worst row of each. signoff plants ``tests/faults/drift_min.patch``, which takes the smallest excess, and requires that test to fail.
   * - R9
     - serious
     - Every point carries a status, and a column that exists only for one status is declared with it (``tcq@new``). A failed measure of such a column on a point of another status is tolerated in the log.
     - ``tests/test_engine.py``: a conditional column missing on an ``old`` point passes and on a ``new`` point fails. The setup and hold searches depend on it at every bracket end that does not capture.
   * - R10
     - serious
     - The ``.ic`` method runs without ``uic``. The continuation keeps ``uic``, and the stitched test decides, with the held form measured beside it.
     - ``tests/test_continuation.py`` for the continuation, where both forms agreed with the unbroken run within 0.01% in the CI run of commit 5be1bae. The ``.ic`` method runs without ``uic`` in stage 4. Its test of +10 uV against -10 uV finds the two 6.79% apart on the kit flip-flop's extracted netlist (run-20261220T021058Z), past the 1% limit, and stands on the pending list with its figures.
   * - R11
     - serious
     - Numbers are written into ``point.inc`` and the points file with ``echo -n`` and ``print``. On ngspice 45 ``print`` writes 18 digits only after ``set numdgt=18``, which every control script sets.
     - ``tests/test_engine.py``, the 17-digit round trip.
   * - R12
     - serious
     - No stage calls signoff.
     - No stage of ``src/flopsettle`` starts signoff. The fault entries are not built yet.
   * - R13
     - moderate
     - Every point ends with ``destroy`` of its plot and ``remcirc``. The CI sample is the two flip-flops at ``tt_025C_1v80``.
     - ``tests/test_engine.py``, 500 sourced points with the process size within 10% of its size after 50. The arcs stage's sessions and times are in ``reports/run_tt_025C_1v80.md``.
   * - R14
     - moderate
     - Arcs and Liberty run first, and one index grid (``corners.toml``) serves every corner.
     - The arcs stage at ``tt_025C_1v80``, where signoff's between-point check passed on the kit's grid with no added point. The run at ``ss_n40C_1v60`` is not built yet.

2. Cases from the second review
===============================

The second review worked five cases through the plan without simulating. The table below gives each case in short and what became of it.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - No.
     - Case
     - Result
   * - 1
     - A flip-flop's full-period MTBF uses the master's tau, while the slave holds the undecided value through the low phase, so the MTBF past the falling edge is overstated.
     - Built, and the model is conservative. Past the falling edge the windows shrink at the slave's tau_ic, and a direct window at 7 tau with the clock falling 3 tau after the larger far delay checks it. The slave's decision changes at an offset 2.9e-15 to 1.7e-14 s above the master's balance point (run run-20261220T030140Z), so that window's search is centred there. In the same run the direct window was 1.5 to 2.5 times narrower than the model's, so the MTBF from the windows came out 0.252 decades low on ``dfxtp_1``, inside the limit, and 0.389 decades low on ``fs_tg_dff_1``, past it. The figures of ``fs_tg_dff_1`` across the falling edge are left out of the metastability table and listed with that error.
   * - 2
     - Near the balance point the slave amplifies the master's offset, so one data direction may resolve late only on the ``old`` side, where the plan defines no ``delta``.
     - Holds at the longest dwells. The sweep now runs the old side of each direction at four points per decade down to the balance search's last bracket. In run run-20261220T021132Z the fall direction of ``dfxtp_1`` had one late event on the old side, at a delta of 1.64e-22 s, where ``Q`` swung 51.6% of VDD toward the new value and came back, while ``fs_tg_dff_1`` swung at most 20.2% and had none (``reports/step_tt_025C_1v80.md``). The old side's late events enter each window, and ``tests/test_mtbf.py`` holds a case with them.
   * - 3
     - Setup, hold and pin capacitance had no check tight enough to catch a swapped edge or a factor of 2.
     - Fixed. signoff's ``arcs`` check does simulate one setup and hold and the pin capacitances, only roughly, and it caught a hold table with its edges swapped in the first run of this bench. ``flopsettle check`` now simulates one setup and one hold value per data edge at CLK 0.5 ns and D 0.01 ns in an unbroken run, with a clock-to-Q growth of 8.5% to 11.5% required, and measures every pin capacitance per edge with a constant current, within 20%. ``tests/test_crosscheck.py`` holds the cases just past each limit, and CI runs the check on its sample.
   * - 4
     - Sections 3 and 7 disagree on which baseline an option variant is compared with.
     - Built. Baselines hold nominal rows only, and ``flopsettle drift`` compares every variant key with the nominal row of the same cell and corner (``tests/test_drift.py`` flags a ``gear`` row 3.2% off nominal). At ``tt_027C_1v80`` the five variants moved tau by at most 0.08% and T0 by at most 0.27% from nominal on both cells (``reports/variants_tt_027C_1v80.md``).
   * - 5
     - The 10% growth of ``D`` to ``Q`` cannot find a latch's hold time, because a trailing data edge never delays the captured edge.
     - Built. Latch hold settles ``D`` long before the close and bisects its trailing edge to 0.1 ps on whether ``Q`` keeps the captured value with an excursion toward the new value of at most 10% of VDD, and a bracket that does not straddle fails its job. ``tests/test_latch.py`` holds an excursion just inside and just past the limit and both ends of a bracket that does not straddle. At CLK and D transitions of 0.5 ns the hold times are -0.477 ns and -0.524 ns on ``fs_jam_latch_1`` and -0.147 ns and -0.008 ns on ``dlxtp_1`` (run run-20261220T114740Z), and signoff's ``arcs`` check passed both cells with ``signoff/cellset.toml``.

3. Kit netlists and own-cell geometry
=====================================

The review of the revised fit measured the kit flip-flop on the kit's shipped netlist 35% from the kit's tables at nine grid points, and on the netlist that ``signoff extract`` writes from the layout 3.4%. The table below gives the change that followed and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Fix
     - Covered by
   * - The kit cells were simulated on the shipped netlist, which has no diffusion geometry and no parasitic capacitance.
     - The models stage runs ``signoff extract`` for every kit cell, and the bench and signoff (``parasitics = "c"``) simulate ``build/extracted/CELL.spice``. Pair nodes are checked against that netlist before any session starts.
     - Run run-20261220T014631Z: signoff's ``reference`` median 5.06% against its 10% limit for extracted netlists, and the clock-to-Q median of ``cell_rise`` and ``cell_fall`` 3.28% against the 10% gate of ``reports/histogram.py``, which CI runs. ``tests/test_flow.py`` reads the extracted netlist and fails on the made-up pair node ``nonode``.
   * - The own flip-flop's devices had no drain or source geometry, so its figures left out the junction capacitance that a drawn cell has.
     - Every device of ``fs_tg_dff_1`` carries the end (0.26 um) or shared (0.135 um) diffusion of a typical extracted kit flip-flop, as ``cells/README.md`` lists.
     - Run run-20261220T014631Z: clock-to-Q at the sweep conditions 232.5 ps rising and 206.2 ps falling, against 212.5 ps and 187.7 ps in run run-20261219T223046Z. The committed Liberty sample was rebuilt from that run.

4. Findings of the review of the revised fit
============================================

The design's review of the revised fit raised five findings, S1 to S5, which the method now fixes. The table below gives what became of each, and three findings of the runs of the revised method.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Fix
     - Covered by
   * - S1
     - The region and floor are chosen from local slopes. The floor is searched only below the region's top, and a single bad point is reported and left out.
     - ``tests/test_fit.py``: a flat knee above the region, one outlier, and two points in a row growing too slowly or too fast.
   * - S2
     - The bare latch is timed from the earlier kick, and its far value is the resolution time after a single kick with the second kick 20 tau later.
     - Run run-20261220T105836Z at ``tt_025C_1v80``: far values of 153.5 ps and 154.3 ps, regions of 9.38 and 9.75 decades, and every check of the cell passed.
   * - S3
     - The metastability jobs run at a maximum step of 0.5 ps, and the floor rule also flags growth faster than 1.5 reference slopes.
     - The region check of ``flopsettle check --only meta`` in CI. In runs run-20261220T021132Z (0.5 ps) and run-20261220T021123Z (1 ps) on the extracted ``dfxtp_1`` and ``fs_tg_dff_1`` with diffusion geometry, neither step showed the band of erratic points. Every new side reached its last bracket near 1e-22 s, every region ended where the line's residual passed 2 ps, and the 0.5 ps step cost 1.5 to 2.1 times the transient time per new-side point (``reports/step_tt_025C_1v80.md``). The step stays at 0.5 ps as the method states.
   * - S4
     - Beyond the deepest fit point each window shrinks at the larger of tau_d and tau_ic.
     - ``tests/test_mtbf.py``, with tau_d above and below tau_ic, and the table's extension columns. The 100 MHz condition of ``dfxtp_1`` is extended at tau_ic and then the slave's tau in run run-20261220T030140Z.
   * - S5
     - The region is chosen from local slopes and a line of its own, which the fit does not compute, and the log10 fault's command must name the tau agreement row.
     - signoff's ``faults`` check with ``tests/faults/tau_log10.patch``, which rebuilds stage 6 in a copy, where ``flopsettle check --only meta`` printed ``failed: fs_tg_dff_1 tau tau_fit/tau_ic``.
   * - F1
     - On the extracted ``dfxtp_1`` the fall direction's local slope drifts from about 65 ps down to 16 ps per e-fold over the deepest decade and a half, so the reference slope of the first round lay in the drift, the floor fell at the region's top and no region was left. Such a round is now taken again with its lowest decade cut off, within the limit of ten rounds. A round whose lowest decade does not grow at all is taken again the same way, because on ``dlxtp_1`` at ``tt_027C_1v80`` the rise direction's delay stood still from about 1e-17 s down (run run-20261220T123900Z).
     - ``tests/test_fit.py``, a planted sweep whose slope falls to 0.3 tau below 3e-19 s, and run run-20261220T021132Z, where the fall region of ``dfxtp_1`` spans 1.87 decades above 2.03e-15 s. ``tests/test_cellset.py`` holds planted lines that stop growing at 7.5e-18 s and 7.5e-19 s, and one that is flat from its top, which must fail.
   * - F2
     - A latch whose output already stands past 50% toward the new value while its pair dwells crosses only once on the new side, so that side is flat and its late events are the old side's returns. Such a direction is fitted on its returns. The first rule took the old side when the new side grew by less than four return slopes in all. It was replaced by the stop of Section 5.7 (finding H5): the new side stops where its local slope stays under half the returns' reference slope down to its deepest point, over at least two decades, with at least five returns below.
     - ``tests/test_cellset.py``, with five and four returns below the stop, flat stretches growing by 0.49 and 0.51 of the returns' slope in either sense, stretches of 2 and 1.875 decades, a miss inside the stretch, and the old-side window against a hand calculation. The rule was needed by the first output stage of ``fs_jam_latch_1``, whose rise direction's new side stood flat at 149.4 ps in ngspice sessions outside the bench. With the skewed output stage no direction of the six cells is fitted on its old side.
   * - F3
     - With an output inverter whose threshold lay within 2 mV of the pair's saddle, ``fs_jam_latch_1``'s ``Q`` sat 28 mV below half supply while the pair dwelt and relaxed toward that level with a time constant of about 530 ps. In ngspice sessions outside the bench the delay from ``D`` grew by 34.1 ps per e-fold while the pair separated at 36.1 ps, and the slope lay 5.5% below tau_ic. The cell's output inverter is now skewed so that ``Q`` sits at 57 mV at the saddle. The direction whose ``Q`` falls toward that level still stops growing at 601 ps, and ``dlxtp_1``'s rise direction at 918 ps, because the kit cell's output is built alike.
     - Run run-20261220T120710Z. Both latches' figures at 8 tau are left out and listed with their errors.

5. Findings of the review of the hand-off model and the CI budget
=================================================================

The fourth review raised five findings, H1 to H5. H1 and H2 concern CI's budget and were built first. H3 and H4 concern the hand-off to the slave, and H5 the latches' late events on the old side; all are built. The table below gives what became of them, and of the slave loops slower than their masters that a run after the review found.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Fix
     - Covered by
   * - H1
     - CI is first brought under 30 minutes without the hand-off jobs. The ``master_length`` fault build reruns stages 1 and 4 only and is judged on tau_ic alone (``flopsettle drift --figure tau_ic``). Every stage record carries digests of the inputs it was simulated from, and the drift stage fails a compared figure whose record was made from other inputs, so the table and Liberty that the build did not remake are never compared as new. ``.ci/run`` prints the wall time of every step, and the tests run on every core.
     - Two ``.ci/run`` runs of bf87324 on clean clones with an empty ``HOME``, each pinned to two cores: 1468 s and 1446 s with ``SIGNOFF PASS``, against 2337 s for 781ec70 pinned the same way. The arcs stage took 373 s and 366 s against 750 s, and signoff with its three fault builds 33 s against 466 s (README, Section 3). In a scratch copy of the project with ``tests/faults/master_length.patch``, the two rebuilt stages took 33 s (stage 4 run run-20261220T173021Z) and the drift of tau_ic was +9.862%. ``tests/test_drift_sources.py`` holds stale, missing and garbled records and tau_ic just inside and just past its bound. With the hand-off jobs of both sample cells and the 12 tau windows, ``.ci/run`` on a clean clone of add312c with an empty ``HOME``, pinned to two cores, took 2083 s (34.7 min) with ``SIGNOFF PASS``, of which the metastability stage took 1404 s (README, Section 3).
   * - H2
     - Each grid point's setup or hold bracket is seeded from its solved neighbours and widened while it does not straddle, and regula falsi with the Anderson and Björck scaling takes over once both ends carry a delay. A latch's hold keeps its bisection. The clock-to-Q points of the flip-flops run at a 2 ps maximum step, the cheapest step that the study at two corners accepted.
     - ``reports/constraint_search_tt_025C_1v80.md``: runs run-20261220T164933Z (bisection) and run-20261220T172859Z, largest difference of a constraint 0.089 ps against the limit of 0.1 ps, 722 search transients against 1224. ``reports/arcs_step_tt_025C_1v80_ff_n40C_1v95.md``: runs run-20261220T170425Z and run-20261220T171002Z against a 0.25 ps reference, worst move at 2 ps 0.113 ps (limit 0.2 ps), at 5 ps 0.690 ps. ``tests/test_search.py`` runs the search on table-driven curves with a flat stretch, a step and a stretch that does not capture, and on brackets that never pass or never fail. ``tests/test_stepstudy.py`` holds moves just inside and just past both limits.
   * - H3
     - The falling-edge line of each direction is fitted on the points whose delay exceeds t_far + t_e + 4 slave tau_ic, by the region and floor rules of the clock-high sweep, and the region of the larger tau'_d must span two decades. Its span stands in the metastability table and the report.
     - ``tests/test_metacheck.py``, regions of 1.99 and 2.01 decades for either direction's larger tau'_d. In stage 5 run run-20261220T231519Z the region of ``dfxtp_1``'s fall line spanned 2.36 decades, and its rise line 0.87 decades, ended where its slope drifts. On ``fs_tg_dff_1`` the rise line could not be fitted: past the margin its slope still fell from 64.7 to 44.7 ps per e-fold over five points, and the line through the region's first points left 2.05 ps, past the 2 ps limit. That cell's figures past the falling edge are left out and listed.
   * - H4
     - Past a falling edge at t_f the window is the falling-edge line's window at t_e, carried at tau_ic from t_e to t_f and at tau'_d from there, and at t_f = t_e it is read from the falling-edge sweep. The direct window ``falling_edge_12tau`` has its edge 8 tau_ic after the larger far delay.
     - ``tests/test_mtbf.py``, the window past a later edge against a hand calculation (8 ps exp(-11)) and the hand-off factor of a planted sweep. On ``dfxtp_1`` (run run-20261220T231519Z) log10 MTBF from the windows lay 0.000 decades from the direct windows at ``falling_edge_7tau`` and 0.021 decades at ``falling_edge_12tau``, where the first model was 0.25 decades off at ``falling_edge_7tau``. Its slopes past the edge lay 7.7% and 8.2% below the slave's tau_ic, past the 5% limit, and its direction windows at ``falling_edge_12tau`` lay 28% below and 36.5% above the direct ones, so its figures past the edge are left out and listed.
   * - H5
     - Where a direction's new side stops growing (finding F2's rule), its region, floor and line are taken on the old side's returns below the stop, with the region's top four reference slopes above the new side's flat level, because a return cannot come before the output's own crossing; the new side keeps its own line above the stop, and a window that line puts above the stop is that line's. Each direct window bisects every side that holds a late event at its resolution time in the sweep and adds them. Each window is held against the shallower floor found on either side, and fails where no side observes the offset a hundred times below it. In CI's sample ``dfxtp_1``'s hand-off is not run, as Section 10 budgets.
     - ``tests/test_metacheck.py``, a flat new side beside returns with a band two points long at 3.16e-18 s, and windows 10, 99 and 101 times above it, and a window that no side observes; ``tests/test_cellset.py``, the region's top above the flat level and the line window above and below the stop against hand calculations; ``tests/test_flow.py``, a condition's window that adds both sides, and a failed old-side search that costs its condition. At ``tt_025C_1v80`` (stage 5 run run-20261221T032620Z) log10 MTBF from the sweep's windows agreed with the direct windows within 0.011 decades at 5, 8 and 12 tau on both latches, and ``direct_12tau`` had a direct window for the first time. The review's premise that the returns grow at the loop's rate held only deep down: their local slope fell from 1.8 tau_ic at their first points to 1.04 tau_ic five decades below on ``fs_jam_latch_1`` (1.6 to 1.04 on ``dlxtp_1``), so the old-side lines, 15.0% and 8.9% above tau_ic on regions of 2.25 and 2.22 decades, miss the tau and region gates, and both latches stay outside CI and listed.
   * - Slower slave
     - Every search and sweep past a falling edge runs its points 25 times the larger of the master's and the slave's tau_ic past the far delay, and a direct search that fails costs only the conditions that it searched, which stage 7 fails with the search's first error.
     - ``tests/test_meta.py`` and ``tests/test_flow.py``, a planted slave loop 1.5 times slower than its master, with failures planted in each search and session. ``tests/cases/meta/fs_slow_slave_dff_1.spice``, ``fs_tg_dff_1`` with 3.1 fF on each slave node (slave tau_ic 87.8 ps against 58.4 ps, 1.50 times, which ``tests/test_meta.py`` measures again), run through stages 1 to 7 as a row of a cell table outside the repository: the stage as it was before the change failed the cell on ``window_rise_falling_edge_7tau`` with "bracket does not straddle, delay at its low end is not above t_far + t_r (unresolved)", and after it every search ended (stage 5 run run-20261220T224053Z).

   * - Constraint grid
     - Setup and hold take eleven clock by nine data transitions; 3 x 3 missed 5% or 2 ps by 11.7 times, nine by nine 1.16 times.
     - ``tests/test_unseen.py``; ``flopsettle check`` searches seven points off the grid.
   * - Specify values
     - The Verilog models write delays to the nearest ps and setup and hold up to the next ps; at 10 ps they lay up to 2.1 times the bound from the Liberty, with optimistic holds.
     - ``tests/test_verilog.py``, each model against the Liberty that its header names.
