Second review of the plan: cases
================================

The cases of the second review of the plan (issue 5), each in the project's own words, with what
the project did about it. A case is entered here where it held for the plan.

1. Aging lost between netlist and table
---------------------------------------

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
that check. The same rule for the timed path belongs to the timed-paths gate, which is not built
yet; it stands in its pending row.

2. Missions without a length
----------------------------

``mission`` and ``compare`` took no age, and the YAML had none, so a repeating mission such as
hot_cycle (one minute at 300 K, one at 400 K) had no defined length: one pass, or the day of the
signed-off view.

Held. A mission file has an optional, validated ``age`` (a duration); without it the mission runs
one pass; ``--age`` overrides it in ``mission`` and ``char``; hot_cycle and warm_cycle carry
``age: 1d``.

3. The 10% RMS gate only at constant temperature
------------------------------------------------

The plan applied the 10% RMS limit to constant-temperature missions, all at 300 K (the trap set's
reference temperature, where the CET map differs from the reference only by binning), so a
transformation that is 20% off on a temperature-cycling mission, yet inside 1 mV, was listed
nowhere.

Held. ``compare`` applies the 10% limit to every mission and each CET method, and every miss
stands on signoff/pending by name with its measured RMS.
