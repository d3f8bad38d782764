# Review table

One row per finding of the design review of the plan ("chardrift: design review of the plan",
sections Ordinary operation, Limits, Budgets) with the test or run that covers it and its result.
"not built yet" marks a part of a later issue; such a part stands on signoff/pending. The cases of
the second review (issue 5) are in doc/design_review.rst.

| finding | test or run | result |
|---|---|---|
| O1 1 mV gate empties the main library | default method `trap` drives the view (always written); tests/test_cet_views.py: a perm view that passes is written, an ea view of a 40-trap set that misses writes nothing under its name and lists the miss in `out/withheld_hot_cycle_ea.md` (exit 1) | pass; in CI both hot_cycle_ea and hot_cycle_perm are written (worst shift 0.12 and 0.13 mV off the reference, `out/<view>_report.md` of the CI run) |
| O2 ABC needs a buffer and a 2-input gate | twins nand2_1 and buf_1 characterised in every view (cells/cells.yaml) | built; the mapping run belongs to sheet, not built yet |
| O3 four libraries, two file names | tests/test_views.py (six distinct view names; netlist folder per signoff corner) | pass; the hot corner's nom_temperature part waits for the hot corner (not built yet) |
| O4 hot corner has no kit Liberty | header and grids always read from tt_025C_1v80 (`chardrift.kit`) | used by every kit-corner view; hot corner not built yet |
| O5 `netlist` under `[library]` | `signoff validate signoff/chardrift.toml`; `signoff run` in CI | valid; CI's sign-off reads the netlists of every corner |
| L1 perm cannot bracket | permanent flag fixed at T0 (`TrapSet.permanent`); tests/test_transform.py::test_perm_300_400_300_400_completes_with_equal_dvth_perm | pass |
| L2 = O4 | as O4 | as O4 |
| L3 Ea sign flip could not fail `rebuilt` | fault arrhenius_sign (tests/faults/), whose build re-characterises only the trap view hot_cycle | caught by rebuilt in CI's `signoff run` (faults 4 of 4) |
| L4 disable arcs | own disable definition | not built yet (einvp) |
| L5 perm on long missions | dVth_perm tabulated per phase kind and inverted by interpolation and 4 bisection steps; `python3 bench/run_bench.py` | a 1-year perm trace of hot_cycle in 70.4 s on one core (doc/bench.md) |
| B1 trap reference cost | each trap's mission-cycle map raised to the repeat count (`reference.mission_map`) | `chardrift mission missions/hot_cycle.yaml --method trap` in 2.2 s on one core; 1-month 10 Hz in 4.4 s (doc/bench.md) |
| B2 fault builds | each fault builds only `hot_cycle` (`--aged-only`) | see the CI time in the closing note of the session that ran it |
| B3 one process per cell | chunks of at most 250 points per (cell, arc, side state, input edge, view), longest first | built |
