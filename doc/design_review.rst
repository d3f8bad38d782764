Design reviews: findings and what covers them
=============================================

One entry per finding of the reviews of the plan ("chardrift: design review of the plan"), with the
test or run that covers it and its result. "not built yet" marks a part that stands on
signoff/pending under the named row.

First review: ordinary operation, limits, budgets
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - finding
     - test or run
     - result
   * - O1 1 mV gate empties the main library
     - default method ``trap`` drives the view (always written); tests/test_cet_views.py: a perm view that passes is written, an ea view of a 40-trap set that misses writes nothing under its name and lists the miss in ``out/withheld_hot_cycle_ea_traps.md`` (exit 1)
     - pass; both views are written (run: ``.ci/run`` at commit 330edb5; worst shifts in ``out/hot_cycle_ea_report.md`` and ``out/hot_cycle_perm_report.md``)
   * - O2 ABC needs a buffer and a 2-input gate
     - twins nand2_1 and buf_1 characterised in every view (cells/cells.yaml)
     - built; ``chardrift sheet`` maps adder8 with every library CI writes (T9)
   * - O3 four libraries, two file names
     - tests/test_views.py (six distinct view names; netlist folder per signoff corner)
     - pass; the hot corner was dropped by the revised plan (past the models' 125 C, no kit table); corners ss_100C_1v60 and ff_n40C_1v95 are built (``hot_cycle_ss_100C_1v60``, ``fresh_ss_100C_1v60`` and the ff pair)
   * - O4 hot corner has no kit Liberty
     - header and grids always read from tt_025C_1v80 (``chardrift.kit``)
     - every view reads the kit Liberty of its own corner (tests/test_corners.py); the hot corner is dropped from the plan
   * - O5 ``netlist`` under ``[library]``
     - ``signoff validate signoff/chardrift.toml``; ``signoff run`` in CI
     - valid; CI's sign-off reads the netlists of every corner
   * - L1 perm cannot bracket
     - permanent flag fixed at T0 (``TrapSet.permanent``); tests/test_transform.py::test_perm_300_400_300_400_completes_with_equal_dvth_perm
     - pass
   * - L2 = O4
     - as O4
     - as O4
   * - L3 Ea sign flip could not fail ``rebuilt``
     - fault arrhenius_sign (tests/faults/), whose build re-characterises only the trap view hot_cycle
     - caught by rebuilt in CI's ``signoff run`` (faults 4 of 4)
   * - L4 disable arcs
     - own disable definition (cells.yaml ``disable``, a comment in each Liberty disable group);
       tests/test_disable.py: the entries of both edges at three slews of one row against a second
       simulation from a different deck, and a deck whose output never moves fails with deck and log
     - pass under the third round's definition (T1); the figures are in T1
   * - L5 perm on long missions
     - dVth_perm tabulated per phase kind and inverted by interpolation and 4 bisection steps; ``python3 bench/run_bench.py``
     - a 1-year perm trace of hot_cycle in 70.4 s on one core (doc/bench.md)
   * - B1 trap reference cost
     - each trap's mission-cycle map raised to the repeat count (``reference.mission_map``)
     - ``chardrift mission missions/hot_cycle.yaml --method trap`` in 2.2 s on one core; 1-month 10 Hz in 4.4 s (doc/bench.md)
   * - B2 fault builds
     - each fault builds only ``hot_cycle`` (``--aged-only``)
     - fault builds re-characterise one view each (371 s for the four, with sign-off); CI stage times in
       doc/bench.md. ``.ci/run`` at commit 7c1c3c2 on a clean clone with an empty HOME: 1,272 s wall on 8
       cores, 6,739 s of CPU (user plus system). Two-core estimate: 6,739 s / 2 = 56 minutes, more where
       a stage runs fewer workers than cores (the tests, sign-off's own runs); over the hour, so the
       corners' issue has to bring savings (T8, T13)
   * - B3 one process per cell
     - chunks of at most 250 points per (cell, arc, side state, input edge, view), longest first
     - built

Second review: after the first results
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - finding
     - test or run
     - result
   * - R1 the CET result is decided by the trap population
     - the barrier-correlated set ``tests/cases/traps_sky130_pfet_barrier.csv`` (same times, steps and
       flags; tests/test_traps.py); ``compare --traps`` on both sets side by side in CI; views from
       both sets; doc/method.md, "Which population decides the answer"
     - built: on the barrier set ea misses the 10 % gate on 9 missions and the 1 mV check on 16
       (worst 6.800 mV, hot_cycle), each listed; perm passes the 10 % gate everywhere and misses
       1 mV only on hot_cycle (worst 1.243 mV, listed); hot_cycle_ea_barrier withheld (listed),
       hot_cycle_perm_barrier written (run: ``.ci/run`` at commit 4fa9314)
   * - R2 delvto carries 92% of the shift
     - ``chardrift.calib``: dvt per size and shift so that the constant-current threshold moves by
       dVth; tests/test_calib.py (the calibrated dvt against a series gate source of dVth, a second
       simulation); tests/test_devices.py::test_dvt_minus_50mV_raises_vth_by_50mV through the
       product's path
     - pass: 23.4979 mV against 23.5000 mV (limit 0.1 mV); 50.01 mV for 50 mV (limit 2 mV); plain
       delvto 21.5759 mV for 23.5 mV (91.8%) and 46.0 mV for 50 mV (run: ``python3 -m pytest
       tests/test_calib.py tests/test_devices.py -s``)
   * - R3 the aged view carries the relaxed shift
     - the view takes the end of the last stress half from the trace that ``mission --duty`` writes;
       tests/test_shift_at_age.py (nand3_1 at 0.9, buf_1 at 0.1 against ``mission --duty``),
       tests/test_aged_views.py (inv_1's view against ``mission --method trap --seed 11``)
     - pass: equal to the printed digits; hot_cycle at 1 d, duty 0.9: 30.796 mV at the end of the
       last stress half, 23.420 mV at the age
   * - R4 the gate-low rule mis-stresses stacks and pass gates
     - stress by Vgs at the ``.op`` (``chardrift.stress.stressed``); tests/test_stress.py (oai22's
       16 vectors at the switch level, a transmission-gate PMOS, the limit in both orders);
       tests/test_own_cells.py (the duties from the product's ``.op`` of the oai22 and mux2t netlists)
     - pass: oai22 at d = 0.9 gives 0.9, 0.8829, 0.9, 0.8829 (gate-low rule 0.9 for each); mux2t's
       TG0 PMOS passing a low A0 is not stressed; the twins' duties are unchanged
   * - R5 a floating tri-state output decides the stress
     - the disabled output is held by a bus source whose level is one more input bit (low with
       probability d); every run checks at the switch level that each net deciding a stress has a DC
       path to a source (``chardrift.stress.undriven``, fails the run otherwise); tests/test_stress.py,
       tests/test_own_cells.py
     - pass: einvp's 8 stress vectors carry ``bus``, no deciding net floats; data PMOS 0.9, enable
       PMOS 0.09 at d = 0.9
   * - R6 CI time with eight cells and more views
     - the CET-driven and barrier views carry the five twins and are signed off by
       ``signoff/chardrift_cet.toml``; ``.ci/run`` prints the time of each stage
     - built: with the eight cells in the main configuration and the twins' CET and barrier views in
       ``out/cet``, ``.ci/run`` took 860 s on 8 cores (commit 20bf138; stage times in doc/bench.md)
   * - R7 perm can lose its target
     - ``compare`` lists such a stop as a ``stop`` miss and goes on; tests/test_transform.py (the
       one-trap case stops: p = 0.614446 after 20 min at 400 K, against 9/19 = 0.473684 at 300 K;
       170 s at 400 K runs on, 180 s stops); tests/test_compare.py (a folder with that mission lists
       the stop and finishes the others)
     - pass; no stop on the committed suite with either set
   * - R8 view names need the mission's age
     - tests/test_aged_views.py: ``char --age 1d`` writes ``out/hot_cycle.lib``; ``--age 1w`` in the
       same out folder writes ``out/hot_cycle_1w.lib``; tests/test_views.py
     - pass

Third review: after the own cells
---------------------------------

"planned" names the part that will cover a finding, and its row on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - finding
     - test or run
     - result
   * - T1 disable transitions carry the test pull
     - disable is the driver's own turn-off (output held at VDD/2 by an ideal source, delay to the last
       fall of the output devices' channel current through 10%; cells.yaml ``disable``, the Liberty
       comment, doc/method.md "Disable arcs"), load-independent, transitions scalar 0;
       tests/test_disable.py (the written entries of both edges at the first, middle and last slew of
       one row, fresh and hot_cycle samples, against a deck of its own; the source current's late
       crossing at the fastest slew; a deck whose TE never moves and one whose output is not driven
       fail); tests/test_bus_slew.py (OpenSTA on two einvp driving one bus into an inv_1)
     - pass: fresh 0 -> Z 0.366/0.367, 0.685/0.685, 4.082/4.082 ps and 1 -> Z 22.162/22.162,
       63.132/63.143, 262.454/262.458 ps at 0.01, 0.122474 and 1.5 ns; hot_cycle 0 -> Z
       0.340/0.340, 0.681/0.681, 4.223/4.223 ps and 1 -> Z 22.846/22.846, 65.744/65.756,
       286.129/286.134 ps (limit 2% or 1 ps); at 0.01 ns the channel current is through 10% at
       0.367 ps and the source current at 12.592 ps, at 1.5 ns at 4.082 and 4.897 ps; bus slew
       0.0959 ns fresh and 0.0996 ns aged, each equal to the largest einvp enable or data transition
       at the bus load (run: ``python3 -m pytest tests/test_disable.py tests/test_bus_slew.py -s``,
       working tree of 2026-12-21)
   * - T2 TE capacitance from one side state
     - the largest over the pin's side states, rise and fall from that state (``char.largest_cap``);
       tests/test_pin_cap.py (unequal values in both orders, a tie, TE against a deck of its own)
     - pass: TE 2.2280 / 2.1466 fF written, 2.228 / 2.147 fF from the second deck (limit 5%), 1.657 /
       1.800 fF with A low; mux2t S 2.6625 fF, was 1.8127 fF (run: ``python3 -m pytest
       tests/test_pin_cap.py -s`` at commit 7c1c3c2)
   * - T3 calibrated dvt is not a rigid shift in strong inversion
     - doc/method.md "Calibrated dvt" says where the match holds; ``tools/method_timing.py`` prints the
       rigid-shift and raw-delvto band beside each CET method's error;
       tests/test_method_timing.py::test_rigid_and_raw_shifts_against_the_calibrated_one_scaled_by_drive_current
     - pass: inv_1 on the barrier set, aged minus fresh +7.654 ps calibrated, +6.559 ps rigid, +7.008 ps
       raw; measured over estimated 1.10 and 0.99 (limit 0.8 to 1.25) (run: ``python3
       tools/method_timing.py --jobs 2`` and ``python3 -m pytest tests/test_method_timing.py -s`` at
       commit 7c1c3c2)
   * - T4 CI passes when sign-off prints nothing
     - ``.ci/run`` keeps each configuration's exit status and requires exactly one verdict line, its
       last; tests/test_pending.py (the ``test_ci_`` cases run that stage with a stand-in signoff:
       killed, silent, a blank last line, two verdicts, PASS with exit 1)
     - pass (run: ``python3 -m pytest tests/test_pending.py`` at commit 7c1c3c2)
   * - T5 pending rows checked one way
     - ``python3 -m chardrift.pending`` in ``.ci/run`` after compare: every miss line has its row with the
       same figures, every mission and group row its line, every view row its withheld file with the
       same worst figure; tests/test_pending.py
     - pass: 26 rows against 26 miss lines and one view row against its withheld file (run: ``.ci/run``
       at commit 7c1c3c2)
   * - T6 the listed-miss plugin forgives two failures
     - tests/listed.py; tests/test_listed_misses.py (a listed test skipped in setup, a crash before the
       recorded assertion, a message just different from the recorded one)
     - pass (run: ``python3 -m pytest tests/test_listed_misses.py`` at commit 7c1c3c2)
   * - T7 fault patches drift from the code
     - ``tools/make_fault_patches.py --out``; tests/test_fault_patches.py regenerates the patches into a
       temporary folder, compares them with the committed ones and applies each with ``git apply
       --check``; a patch whose context moved fails
     - pass; the four patches regenerated
   * - T8 CI on a small machine
     - ``.ci/run`` prints each stage's wall and CPU time and the total with a two-core estimate;
       doc/bench.md keeps the table; the twins' and the corner sample's tt views are taken from the
       main views instead of characterised again
     - not met, listed as ``bench:ci_cpu``: 12,859 s of CPU (214 minutes), two-core estimate 107
       minutes, the fault builds 3,935 s, the tests 1,671 s and the corners 1,635 s of it (run:
       ``.ci/run`` at commit e8dfa23; 163 minutes at commit 7a4e000, 143 minutes at commit 610e53e)
   * - T9 not every library can carry the sheet
     - adder8 is mapped with every library that holds buf_1 and nand2_1 (every library CI writes,
       the corner sample inv_1, nand2_1, buf_1 and einvp included), bus2 only with one that holds its
       cells; ``sheet.md`` of each sheet names the designs built and why one was not
     - built: abc chose 26 inv_1, 45 nand2_1 and 13 nand3_1 with each tt library and 37 inv_1 and 60
       nand2_1 with each corner library; bus2 built with the fresh and hot_cycle views only (run:
       ``.ci/run`` at commit 610e53e)
   * - T10 Icarus applies no SDF delay as planned
     - ``write_sdf -include_typ``; ``iverilog -gspecify -ginterconnect``; the SDF edited for Icarus
       (zero-delay INTERCONNECT at bused ports dropped, VOLTAGE and TEMPERATURE given a typical value,
       said in its header); ``chardrift check sheet`` holds the cin-to-cout delay against the sum along
       its path, and fails on any SDF ERROR, SDF WARNING or VPI error line; tests/test_sheet.py
     - pass: hot_cycle 1.168287 ns in Icarus against 1.168287 ns along the path, fresh 1.144768 against
       1.144768 ns; on the specify delays 1.306310 against 1.306311 ns and 1.270162 against 1.270161 ns
       (limit 1 ps) (run: ``chardrift check sheet --lib out/hot_cycle.lib --fresh
       out/fresh_tt_025C_1v80.lib``)
   * - T11 the longest path of adder8 is false
     - ``chardrift.timedpaths``: OpenSTA's paths walked from the longest down to the first one that a
       logic run sensitises, the false ones listed in ``timed_paths.md``; tests/test_timed_paths.py (a
       netlist whose longest path is false by construction, none among the first N fails)
     - built: b[0] falling to cout rising and nine more are false; the first sensitised falling-start
       path is b[0] falling to cout falling (a = 0, b[7:1] = 1, cin = 1), timed within 2.36% of ngspice
       on hot_cycle (run: ``chardrift check sheet --lib out/hot_cycle.lib --fresh
       out/fresh_tt_025C_1v80.lib``)
   * - T12 the SDF drops the disable delays
     - tests/test_sheet.py::test_bus2_enable_iopath_against_the_liberty_and_no_disable reads TE -> Z of
       bus2.sdf against the Liberty's enable entries, interpolated by the test's own formula; ``sdf:bus2:disable`` stands
       on signoff/pending
     - pass: 0.100696 and 0.055175 ns, equal to that interpolation within 0.002 ps; the disable
       delays are missing from the SDF (listed)
   * - T13 the CPU budget did not add up
     - measured stage CPU times in ``.ci/run`` and doc/bench.md; the plots take trap and ea from the
       periodic closed form and one perm trace a stress duty; the corner sample is inv_1, nand2_1,
       buf_1 and einvp
     - measured: corners 779 s, sheets with the plots 668 s, check sheet with the timed paths 82 s of
       CPU; the total misses its goal (``bench:ci_cpu``) (run: ``.ci/run`` at commit 610e53e)
   * - T14 disable entries stepped with the enable slew
     - timed on the output devices' channel current; tests/test_disable_between_slews.py
     - pass: every slew midpoint of six views, worst 0.59 of the bound (run: that test, 2026-12-21)
   * - T15 corner grids only carried from tt
     - points chosen at ss and ff (``choose_grid.py --corner``, cells.yaml ``corner_extra_index``);
       tests/test_corner_between_points.py
     - pass: two rounds each, none beyond at the second (runs: ``choose_grid.py``, 2026-12-21)

Fourth review: the phase-space table and SG13G2
-----------------------------------------------

These findings are on the next release. Each row stays "open" until the issue that builds its part
lands. All five are built: P1, P2 and P5 with the duty study and the table at T0, P3 and P4 with
the SG13G2 twins at typ_1p20V_25C.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - finding
     - test or run
     - result
   * - P1 the table's budget did not add up
     - ``chardrift.pslut``: the projection finds R' by Newton steps on the curve of members with shift
       D', an Illinois secant or a bisection inside a bracket, with a fixed cap of 100 iterations (mean
       about 12), no nested bisection; entries computed on demand and kept in
       ``build/pslut/<trap set>.npz``; ``chardrift pslut build`` fills the grid;
       tests/test_pslut_table.py::test_on_demand_and_the_build_give_the_same_entries
     - pass: 1.13 ms of CPU an entry, 601 s for the 532,224 entries of the full T0 grid on the CET map
       at 2 bins a decade (goal 2 ms and 15 minutes); compare's table stage 61 s of CPU (goal
       2 minutes) (runs: ``chardrift pslut build --jobs 2`` and ``chardrift compare ... --method
       ea,perm,pslut``, working tree of 2026-12-20; doc/bench.md "Phase-space table")
   * - P2 duties 0 and 1 fell outside the table
     - duty 1 a table duty, duty 0 stepped exactly in the family (R' = R + 600 s);
       tests/test_pslut_table.py::test_duties_0_and_1_against_the_cet_map at duties 0, 0.005, 0.995
       and 1 and after a day at 0.9 a day at 0, at 1 and 10 Hz, against the CET map's own evolution
       (limit 1 mV a point)
     - pass at 1, 0.99, 0.005 and 0.9 then 0 (a day at duty 1 ends at 21.781 against 21.860 mV, 0.9
       then 0 at 5.144 against 5.149 mV); a listed miss at 0.995 and 1 Hz, worst 1.325 mV, from linear
       interpolation in duty between 0.99 and 1 (signoff/pending) (run: ``python3 -m pytest
       tests/test_pslut_table.py -s``, working tree of 2026-12-20)
   * - P3 every SG13G2 aged run would exit 2
     - the stress voltage belongs to the trap set (its header's ``stress_voltage_V``); the 35 missions
       of missions/ name none; one that does must equal its trap set's within a relative 1e-9, else exit 2
       before any run; tests/test_missions.py::test_a_named_stress_voltage_must_equal_the_trap_sets,
       ::test_a_stress_voltage_just_past_the_tolerance_fails and
       ::test_char_aged_only_stops_on_another_stress_voltage_before_any_run
     - pass: ``chardrift char cells/sg13g2/ --kit sg13g2 --mission hot_cycle`` writes both views with
       the SG13G2 set at -1.2 V (run: that command, working tree of 2026-12-20)
   * - P4 the sky130 device derivation did not carry over
     - ``chardrift.devices``: every PSP instance's delvto rewritten, the include made absolute, a bare
       ``.ends`` read; the sign of dvt and the calibration bracket per kit (``kit.Kit``);
       tests/test_sg13g2.py::test_every_psp_instance_takes_dvt (rewritten lines against instance
       lines), ::test_dvt_zero_equals_the_kit_device,
       ::test_psp_delvto_has_the_opposite_sense_of_bsim4 and
       ::test_calibrated_30mV_moves_the_threshold_by_30mV; per kit,
       tests/test_devices.py::test_the_dvt_of_a_positive_shift_lowers_id
     - pass: 6 of 6 instances rewritten in each device; at Vsg = 0.5 V, Vsd = 0.6 V, W/L = 1/0.13 um
       dvt = +50 mV lowers abs(Id) from 4.005 to 1.781 uA; the calibrated dvt of 30 mV on inv_1's PMOS
       (+29.8828 mV) moves the constant-current threshold by 30.0131 mV (run: ``python3 -m pytest -q -s
       tests/test_sg13g2.py``, working tree of 2026-12-20)
   * - P5 the Nelder-Mead objective was unbounded and unordered
     - ``chardrift pslut study``: the simplex works on k - 1 gap variables mapped to sorted duties
       strictly inside (1%, 99%) by a softmax and a cumulative sum, clipped to +-15;
       tests/test_pslut_study.py::test_every_duty_set_of_the_objective_at_k_12_is_sorted_and_inside
       records every duty set the objective is called with, and the piecewise-linear interpolation
       refuses knots out of order or a point outside them
     - pass: every one of the more than 1,100 evaluated sets at k = 12 is sorted and inside (run:
       ``python3 -m pytest tests/test_pslut_study.py``, working tree of 2026-12-20)

Cases raised against the revised plan
-------------------------------------

Each case in the project's own words, with what the project did about it (raised in the second
round of the first review, before the first results).

1. Aging lost between netlist and table
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

If ``char`` wrote the aged netlists but simulated the aged tables from the fresh ones, every
derate would be about 1.00, and no check of the plan would notice: signoff's ``arcs`` (5% or 2 ps)
and the timed-paths gate (5%) are wider than a day of aging (about 3% on a rising output, almost
nothing on a falling one), and ``rebuilt`` compares with a sample made by the same code.

Held. The project now gates the aging itself: ``chardrift check aging cells/`` reads one rising
arc of every cell at the middle of the kit grid from the fresh and the aged Liberty, simulates the
same point again from each view's own netlist (a separate ngspice run, a ten times finer step),
and fails when the aged-minus-fresh delay of the library is more than 20% off the simulated one,
or when the simulation shows no aging at all. CI runs it after building the views. The case is a
planted fault in the sign-off configuration (``aged_from_fresh_netlists``), whose ``command`` is
that check. The same rule holds on whole timed paths: ``chardrift check sheet --fresh`` fails when
OpenSTA's aged-minus-fresh path delay is more than 20% off that of a transistor-level ngspice run.

2. Missions without a length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``mission`` and ``compare`` took no age, and the YAML had none, so a repeating mission such as
hot_cycle (one minute at 300 K, one at 400 K) had no defined length: one pass, or the day of the
signed-off view.

Held. A mission file has an optional, validated ``age`` (a duration); without it the mission runs
one pass; ``--age`` overrides it in ``mission`` and ``char``; hot_cycle and warm_cycle carry
``age: 1d``.

3. The 10% RMS gate only at constant temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan applied the 10% RMS limit to constant-temperature missions, all at 300 K (the trap set's
reference temperature, where the CET map differs from the reference only by binning), so a
transformation that is 20% off on a temperature-cycling mission, yet inside 1 mV, was listed
nowhere.

Held. ``compare`` applies the 10% limit to every mission and each CET method, and every miss
stands on signoff/pending by name with its measured RMS.
