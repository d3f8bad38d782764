# Review table

One row per finding of the design review of the plan ("chardrift: design review of the plan",
sections Ordinary operation, Limits, Budgets), and per case of the second review (issue 5), with
the test or run that covers it and its result. "not built yet" marks a part of a later issue; such a
part stands on signoff/pending.

| finding | test or run | result |
|---|---|---|
| O1 1 mV gate empties the main library | default method `trap` drives the view; `char --method ea/perm` exits 2 until issue 3 | trap view always written; CET views not built yet |
| O2 ABC needs a buffer and a 2-input gate | twins nand2_1 and buf_1 characterised in both views (cells/cells.yaml) | built; the mapping run belongs to sheet, not built yet |
| O3 four libraries, two file names | `chardrift.char.view_name`; tests/test_views.py | see the test |
| O4 hot corner has no kit Liberty | header and grids always from tt_025C_1v80 (`chardrift.kit`) | fresh and aged kit-corner views use it; hot corner not built yet |
| O5 `netlist` under `[library]` | `signoff validate signoff/chardrift.toml` in the session; `signoff run` in CI | valid |
| L1 perm cannot bracket | permanent flag fixed at T0 in `chardrift.traps` | flag built; perm not built yet |
| L2 = O4 | as O4 | as O4 |
| L3 Ea sign flip could not fail `rebuilt` | fault arrhenius_sign (tests/faults/), build of the trap view only | see the CI sign-off log |
| L4 disable arcs | own disable definition | not built yet (einvp) |
| L5 perm on long missions | closed-form powers of one mission cycle (`chardrift.reference`) | reference built; perm not built yet |
| B1 trap reference cost | `reference.mission_map` raises each trap's cycle map to the repeat count | see docs/method.md for the mission run time |
| B2 fault builds | each fault builds only `hot_cycle` (`--aged-only`) | see the CI sign-off log |
| B3 one process per cell | chunks of at most 250 points per (cell, arc, side state, edge, view), longest first | built |
