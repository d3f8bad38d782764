# chardrift

chardrift turns an NBTI mission profile into aged timing views for sky130 cells. A seeded
switching-trap reference gives each PMOS its threshold shift at its own stress duty; the shift is
applied through BSIM4 `delvto` in ngspice, and chardrift writes fresh and aged NLDM Liberty, a
derate table (aged/fresh per arc and table point) and a report of the shifts. Five twins of the
IHP SG13G2 kit's cells are characterised the same way at its typical corner, on the kit's PSP
devices (`chardrift char cells/sg13g2/ --kit sg13g2`, "SG13G2 twins" below).

Cells (cells/cells.yaml, own netlists): five twins of kit cells (inv_1, inv_4, nand3_1, nand2_1,
buf_1, under the kit's names) and three own cells, chardrift__oai22_1, chardrift__mux2t_1 (a
transmission-gate mux2) and chardrift__einvp_1 (a tri-state inverter with three_state_enable and
three_state_disable arcs). A disable arc is the driver's own turn-off: the output is held at VDD/2,
and the delay runs from TE at 50% to the last fall of the channel current of the output devices
through 10% of its value before TE moved; it does not depend on the load and carries no transition
(scalar 0, as in the kit). Each pin's capacitance is the largest
over the side states of the other inputs.

Each device line of a cell netlist instantiates `chardrift_pfet_01v8_hvt` or `chardrift_nfet_01v8`
with exactly one `w=` and one `l=` in um, both positive numbers. Other parameters are written
`name=number` and must be parameters of the derived devices (mult, nf, ad, as, pd, ps, nrd, nrs,
sa, sb, sd). `chardrift char` checks every line when it loads the cells, before any ngspice run,
because ngspice drops an unknown parameter on a subcircuit instance without a word and gives a blank
`l=` its default of 1 um. Functions in cells.yaml and in the Liberty files that chardrift reads use
Liberty's operators, parsed by chardrift and never run as code, with the binding OpenSTA reads:
`!` and the postfix `'` first, then `^`, then AND (`&`, `*` or a space), then OR (`|`, `+`).

Method and equations: doc/method.md; the review findings and what covers them: doc/design_review.rst.
What is not built yet, and every unmet figure: signoff/pending.

## Set-up and the main job

chardrift needs Python 3.11, the sky130A kit under `$PDK_ROOT` (and ihp-sg13g2 there for `--kit sg13g2`),
and these tools on the PATH:

| tool | used by | how it is installed | version run here |
|---|---|---|---|
| ngspice (`ngspice`) | `char`, `check`, the plots, the tests | Debian `apt-get install ngspice` | 45 |
| Yosys (`yosys`, with `yosys-abc`) | `sheet` (maps adder8 and bus2) | Debian `apt-get install yosys`, or a build from its sources | 0.69 |
| OpenSTA (`sta`) | `sheet` (SDF), `check sheet`, the tests | a build from its sources (it also comes with OpenROAD); Debian's `opensta` package is a 2019 snapshot and was not run here | 3.1.0 |
| Icarus Verilog (`iverilog`, `vvp`) | `check sheet` | Debian `apt-get install iverilog` | 13.0 |
| `signoff` | CI only | the machine's sign-off command | |

`.ci/run` installs ngspice and Icarus through apt where they are missing and stops with a message
naming any other tool it does not find. The main job needs only Python, ngspice and the kit:

    pip install -e . && chardrift char cells/ --mission hot_cycle

This characterises the cells of `cells/` fresh (`out/fresh_tt_025C_1v80.lib`) and aged by the
embedded default mission `missions/hot_cycle.yaml` (300 K / 400 K on 1-minute intervals, 1 Hz, 90%
duty, age 1 day, trap reference with seed 11): `out/hot_cycle.lib`, `out/hot_cycle_derate.csv`,
`out/hot_cycle_report.md`. It took 350 s on 8 cores (1,973 s of CPU, so about 16 minutes on two
cores) in the CI stage "fresh and hot_cycle views" of `.ci/run` at commit e8dfa23.

## Tests

    pip install -e ".[test]" && python3 -m pytest -q

The tests run ngspice, OpenSTA, Yosys and Icarus. They run one at a time, but a test may start up to
four ngspice processes at once (`--jobs 4`). The whole suite (1,506 tests) took 956 s on 8 cores, 1,671 s
of CPU, in the same CI run.

## Commands

    chardrift mission missions/hot_cycle.yaml|hot_cycle --method trap|ea|perm|pslut [--seed 11] [--age 1d]
                      [--duty 0.9] [--traps FILE] [--table build/pslut/<set>.npz] [--out out/]
    chardrift compare [missions/] --ref trap --seed 11 [--method ea,perm,pslut] [--traps FILE ...] [--jobs N]
    chardrift char cells/ [--mission hot_cycle] [--age 1d] [--method trap|ea|perm] [--traps FILE]
                      [--corner tt_025C_1v80|ss_100C_1v60|ff_n40C_1v95] [--cells A,B] [--jobs N]
                      [--out out/] [--build build/] [--aged-only]
    chardrift char cells/sg13g2/ --kit sg13g2 [--mission hot_cycle] [options as above; --corner typ_1p20V_25C]
    chardrift check aging cells/ [--kit sky130|sg13g2] [--fresh out/fresh_tt_025C_1v80.lib] [--aged out/hot_cycle.lib]
                      [--view hot_cycle]
    chardrift sheet --lib out/hot_cycle.lib [--out out/] [--cells-dir cells/]
    chardrift check sheet --lib out/hot_cycle.lib [--fresh out/fresh_tt_025C_1v80.lib] [--out out/]
                      [--cells-dir cells/] [--build build/] [--jobs N]
    chardrift pslut study [--traps FILE] [--frequency 10] [--temperature 300] [--out out/]
    chardrift pslut build [--traps FILE] [--duties out/pslut/duties.txt] [--jobs N] [--out build/]

`chardrift <command> --help` lists every option with its values, units and default. Where a
command takes `--jobs`, the default is the number of CPUs the process may run on (its affinity
mask, which `taskset` or a batch slot narrows), not every core of the machine.

- `mission` writes the shift trace `out/<mission>_<method>.csv`: `trap` is the seeded
  switching-trap reference, `ea` and `perm` the CET map under the Ea and the permanent-shift
  temperature transformations. The mission is a YAML file, or the name of one of the package's
  missions (`chardrift mission hot_cycle` reads `missions/hot_cycle.yaml` of the repository).
  `--duty D` replaces every phase's duty (a PMOS's own stress duty) and adds the duty to the file
  name (`out/hot_cycle_trap_d0.5.csv`), so traces at different duties sit side by side. A duty runs
  from 0 (recovery only) to 1 (DC stress), in a mission file as on the command line. The command
  prints the shift at the end of the last stress half, which the aged views take, beside the value
  at the age (30.796 and 23.420 mV for hot_cycle at 1 d).
- `compare` prints, per mission group, the CET map's RMS of relative error and underestimation
  beside the document's Tables 5.3 to 5.5 and 7.1, and per mission and method the 10% RMS gate and
  the 1 mV check against the reference; each miss is printed as a line for signoff/pending.
  Without a folder it compares the package's own `missions/`. A mission with a phase above
  398.15 K gets a note under the per-mission table, because the trap model's Arrhenius scaling is
  used past the device models' 125 C.
  `--traps` is repeatable: several trap sets side by side (CI compares the default set with the
  barrier-correlated set `tests/cases/traps_sky130_pfet_barrier.csv`).
- `char` writes `out/<view>.lib`, `out/<view>_derate.csv`, `out/<view>_report.md` and the fresh
  library `out/fresh_<corner>.lib`. `<view>` is the mission, then the age where it differs from
  the mission's own `age` (`hot_cycle_1w`), then `_<method>` unless `trap`, then `_<corner>` unless
  the kit's tt_025C_1v80 (`hot_cycle_ss_100C_1v60`), then the trap set's name unless the default set
  (`hot_cycle_perm_barrier`). `--corner ss_100C_1v60` or `ff_n40C_1v95` takes the header, supply,
  temperature and grids of the kit's Liberty of that corner (with cells.yaml's extra points carried
  and the corner's own `corner_extra_index` points) and the models of its section; an aged
  view there carries the mission's shifts at the trap set's -1.8 V stress, which its header notes. Each PMOS carries its shift at the end of the last stress half
  before the age, at its own stress duty, through a dvt calibrated so that its constant-current
  threshold moves by exactly that shift; the report lists both per transistor. A CET-driven view
  (`ea`, `perm`) is written only when every PMOS shift in it is within 1 mV of the trap reference;
  otherwise nothing is written under its name, `out/withheld_<view>.md` lists each miss, and the
  command exits 1. `--aged-only` needs the fresh library of the same cells and grids in the same
  out folder (exit 2 otherwise). Progress goes to stderr from the start of each view: first the
  view's number of table points, then the operating points, probes and (for an aged view) the
  calibration as each finishes, then the points done of all. Each output's `max_capacitance` and
  the `max_transition` limits are the kit's of the corner, never above the last point of the grid.
- `check aging` reads a rising arc of every cell from the fresh and an aged library and fails
  when the aged-minus-fresh delay is more than 20% off the same difference simulated again.
- `sheet` writes what a flow needs beside a library that `char` wrote, under
  `out/sheet/<library>/`: `verilog/<cell>.v` (one module a cell, the function of cells.yaml, a
  `specify` path per arc whose delays are the library's entries at the first slew index and the
  load nearest four times the cell's largest input capacitance), `adder8.v` and `bus2.v` (the
  designs of `designs/` mapped by Yosys and abc; bus2 only with a library that holds its cells),
  their SDF from OpenSTA, `delay_vs_age_<cell>.png` with its CSV (every arc's delay at the named
  point against age, fresh to one year, for the trap reference, ea and perm; `--no-plots` leaves
  them out), `sheet.md` (the designs built, the cells abc chose) and the tools' logs.
  A failed tool leaves its work and logs in `out/sheet/<library>.failed/` and nothing under the
  final name.
- `check sheet` has OpenSTA read each design back with its SDF (any warning fails) and runs
  adder8 in Icarus with a = 8'hff and b = 0. On the SDF's typical values and on the specify delays
  alone, the delay from a rising cin to cout must equal the sum of the delays along the path that
  carries it, within 1 ps. Compiled with `iverilog -Tmax`, so that Icarus takes the SDF's maximum
  values, the delay for a rising and for a falling cin must equal OpenSTA's arrival of the same
  path, within 1 ps. It then times each design's first sensitised path, for a rising and a falling
  start, by OpenSTA and by one transistor-level ngspice run of the whole netlist, and writes
  `timed_paths.md`: OpenSTA must lie within 10% of ngspice, and with `--fresh` the aged-minus-fresh
  path delay within 20% of ngspice's. `--fresh` checks the fresh library's sheet as well, so write
  that sheet first:

      chardrift sheet --lib out/fresh_tt_025C_1v80.lib
      chardrift sheet --lib out/hot_cycle.lib
      chardrift check sheet --lib out/hot_cycle.lib --fresh out/fresh_tt_025C_1v80.lib

  `check sheet` takes the cells' netlists for its ngspice runs from `--cells-dir` (default `cells/`
  of the package's repository), the same folder that `sheet --cells-dir` took the cells' functions
  from. A library cell that the folder lacks, or whose pins or function differ from the library's,
  is exit 2 before any tool runs.

- `pslut study` chooses the distinctive duties of the phase-space table of the next release, as
  the reference document's Section 7.1 does: two 10-minute intervals at 35 duties from 1% to 99%
  (1,225 scenarios) from the trap expectation, and a Nelder-Mead fit of k = 3 to 12 duties, the
  smallest k within 0.1 percentage point of k = 12 chosen. It writes `out/pslut/duties.txt` (which
  the table's build will read), `duty_study.csv`, `duty_study.md` and `duty_study.png`, and prints
  the chosen duties (k = 11 at 10 Hz and 300 K on the default set, doc/method.md "Duty study of the
  phase-space table"). It takes about 25 s on one core.
- `pslut build` fills the phase-space table at T0, `build/pslut/<trap set>.npz`, on the duties of
  `out/pslut/duties.txt`: for each of 22,176 grid states (D, C, R) it stores D' and R' after a
  10-minute step at every table duty, at 1 Hz and 10 Hz, in about 10 CPU minutes.
  `mission --method pslut` steps a T0 mission of whole 10-minute steps through the table, computing
  the grid states it needs and writing them back, so a full build is not required. A phase at
  another temperature, a phase that is not a whole number of steps, or a state off the grid is
  exit 2. `compare --method ea,perm,pslut` adds the PS LUT row, held to the CET map's gates, beside
  the state family's own step (not gated), and says which missions are not pslut missions (the
  1-minute cycles and the 350 K and 400 K missions).

To simulate a mapped design on the SDF in your own testbench, compile the models and the netlist
with `iverilog -gspecify -ginterconnect` and annotate the instance:

    $sdf_annotate("out/sheet/hot_cycle/adder8.sdf", dut);

OpenSTA writes the SDF with `write_sdf -include_typ`, and each typical value is the midpoint of the
minimum and the maximum. Icarus applies the typical value by default, and the minimum or the maximum
when compiled with `-Tmin` or `-Tmax`. OpenSTA times with the maximum, so compile with `-Tmax` to
match OpenSTA's path delays. On hot_cycle's adder8 the typical values make cin to cout 14.5 ps
(rising cin) and 19.7 ps (falling cin) shorter than OpenSTA's arrival (`chardrift check sheet`).
Its first lines say what chardrift changed for Icarus: the zero-delay INTERCONNECT entries at
bused ports are dropped, and VOLTAGE and TEMPERATURE get a typical value. OpenSTA 3.1.0 writes only
the two enable delays on a three-state IOPATH, so bus2.sdf carries no disable delay
(`sdf:bus2:disable` on signoff/pending).

Defaults come from the package's own repository (the folder that `pip install -e .` installed),
so the commands run from any folder: the trap set `tests/cases/traps_sky130_pfet.csv`, the missions
in `missions/` (`--mission hot_cycle`), and the document's figures `doc/thesis_tables.csv`.
`--traps FILE` takes another trap set.

Exit status: 0 done; 1 a check failed or a run missed; 2 bad input, with a message naming file,
line and field (a command-line value names its option or argument); 130 interrupted by Ctrl-C;
143 terminated by SIGTERM, which is what `timeout` sends. On 130 and 143 every ngspice child of
`char` and `check` is stopped before the exit. No output file is left half-written: each is
written under a temporary name in its folder and renamed.

The output and build folders are checked before any work starts. A folder that cannot be made or
written is exit 2, and the message names its option. A build folder holds one run at a time: a run
locks `<build>/chardrift.lock` (an `flock`, which the kernel releases however the run ends, `kill -9`
included), and a second run on the same folder exits 2 at once with the first run's process id.
Give runs that go side by side a `--build` each. Every ngspice, Yosys, OpenSTA and Icarus child
carries a parent-death signal, so a `kill -9` of chardrift ends them too.

## Using the derate table

The aged view itself is the main product: a flow reads `out/hot_cycle.lib` in place of the fresh
view, and nothing needs scaling. The derate table serves a flow that keeps the fresh library and
adjusts it. Each row is one entry of one table (cell, pin, related pin, when, timing type, table,
indices i and j with their slew and load). To age a fresh entry, multiply it by `ratio`, or add
`aged_minus_fresh_ps` (in ps, so divide by 1000 for the library's ns). Either gives the aged view's
entry within the CSV's rounding. The ratio is left empty where the fresh value is at or below
0.01 ns, because near a delay's zero crossing (a slow input into a small load) a ratio is no scale
factor, so use the difference there. For one figure per arc, the report's table "Largest change per
arc" gives each table's largest ratio and largest aged minus fresh with the slew and load where
they occur.

## Using the views in OpenSTA

The twins keep the kit's cell names (`sky130_fd_sc_hd__inv_1` and so on), so an aged view and the
kit's library define the same cells. The simplest way is to read the aged view alone:

    read_liberty out/hot_cycle.lib
    read_verilog top.v
    link_design top

If the design also needs kit cells that the view does not have, read the kit's library first and
the aged view after it. Note that OpenSTA links an instance to the first library that defines its
cell, but each later `read_liberty` maps that cell to the same-named cell of the library just read,
and the delay calculation uses the cell of the last library. `report_instance` and the heading of
`report_dcalc` still name the first library. Reading the aged view first and the kit after it
therefore times the design with the kit's fresh tables. The table below was measured with
OpenSTA 3.1.0 (`sta -no_init -exit run.tcl`) on a netlist of one `sky130_fd_sc_hd__inv_1` between
two ports, with a virtual clock, `set_input_transition 0.1`, `set_load 0.01` and
`report_checks -path_delay max`, reading `libraries/hot_cycle.lib` and the kit's
`sky130_fd_sc_hd__tt_025C_1v80.lib` at commit 330edb5 (working tree of 2026-12-20):

| libraries read, in order       | library named by `report_instance` | arrival at the output (ns) |
|--------------------------------|------------------------------------|----------------------------|
| hot_cycle.lib                  | hot_cycle                          | 0.1359                     |
| kit                            | sky130_fd_sc_hd__tt_025C_1v80      | 0.1139                     |
| kit, then hot_cycle.lib        | sky130_fd_sc_hd__tt_025C_1v80      | 0.1359 (aged)              |
| hot_cycle.lib, then kit        | hot_cycle                          | 0.1139 (fresh)             |

An aged view pairs with chardrift's own fresh view of the same corner, never with the kit's library.
Both of chardrift's views come from the same netlists and decks and differ only in the shifts, so
their difference is the aging. The kit's tables come from other netlists and another
characteriser, and on a path they differ from our fresh view by several times the aging. On adder8
as the sheet maps it, from b[0] to cout (slew 0.1 ns, load 10 fF, `bench/pairing.tcl` with OpenSTA
3.1.0 on `out/sheet/hot_cycle/adder8.v` and the committed samples at commit c46bbbe):

| library | arrival at cout (ns) |
|---|---|
| the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` | 1.4297 |
| `fresh_tt_025C_1v80.lib` | 1.2855 |
| `hot_cycle.lib` | 1.3169 |

The aging is +31.4 ps (2.4%) against our fresh view. Against the kit's library the aged view would
seem 112.8 ps faster than fresh.

## SG13G2 twins

`--kit sg13g2` selects the IHP kit ihp-sg13g2 under `$PDK_ROOT`: its PSP 103.6 models (loaded through
OSDI as the kit's own ngspice init loads them), its `sg13g2_stdcell` Liberty of typ_1p20V_25C for the
header, limits and grids, and the trap set `tests/cases/traps_sg13g2_lv_pmos.csv` (assumed, -1.2 V
stress). `cells/sg13g2/` holds twins of sg13g2_inv_1, inv_4, nand2_1, nand3_1 and buf_1 with the kit
cells' transistor sizes.

    chardrift char cells/sg13g2/ --kit sg13g2 --mission hot_cycle
    chardrift check aging cells/sg13g2/ --kit sg13g2
    chardrift sheet --lib out/sg13g2/fresh_typ_1p20V_25C.lib --out out/sg13g2
    chardrift sheet --lib out/sg13g2/hot_cycle.lib --out out/sg13g2
    chardrift check sheet --lib out/sg13g2/hot_cycle.lib --fresh out/sg13g2/fresh_typ_1p20V_25C.lib --out out/sg13g2

`char` writes `out/sg13g2/fresh_typ_1p20V_25C.lib`, `out/sg13g2/hot_cycle.lib` and the derate table
and report beside them. `sheet` and `check sheet` take the kit from the library's corner and the
cells from `cells/sg13g2/`; Yosys maps adder8 with either view (bus2 needs the own cells, which have
no SG13G2 netlists). A kit that is not on the machine, or a name chardrift does not know, is exit 2.
Only typ_1p20V_25C is built so far. The median error against the kit's tables is 4.53%, and
inv_1's rising delay at the middle of its kit grid grows by 18.087 ps (5.45%) after a day of
hot_cycle (doc/method.md, "SG13G2 twins", which names the runs).

## Sign-off

The project needs the sign-off command `signoff` (on the machine's PATH). CI runs

    signoff run signoff/chardrift.toml        # fresh and trap-driven views, planted faults
    signoff run signoff/chardrift_cet.toml    # CET-driven views and views of the barrier set
    signoff run signoff/chardrift_corners.toml    # ss_100C_1v60 and ff_n40C_1v95 on a four-cell sample
    signoff run signoff/chardrift_sg13g2.toml     # the five SG13G2 twins, fresh and hot_cycle, typ_1p20V_25C

after building the views and their sheets (each configuration names the hot_cycle sheet's Verilog
models, whose logic and specify delays signoff judges). Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed stands on signoff/pending, which CI prints. CI keeps each
configuration's exit status and fails on a missing or second verdict line. Before sign-off it
holds signoff/pending against compare's miss lines and the withheld views, both ways and with
their figures:

    python3 -m chardrift.pending --pending signoff/pending --compare build/compare.txt --withheld out/cet

`.ci/run` is the whole CI.

## Layout

    chardrift/      package (cli, traps, reference, missions, cetmap, transform, compare, cells,
                    devices, calib, stress, kit, spice, arcs, decks and decks/, char, liberty,
                    report, checks, verilog, netlist, sheet, sheetcheck, timedpaths, plots, pending,
                    limits, pslut, lock, repo)
    cells/          own SPICE netlists and cells.yaml; cells/sg13g2/ the SG13G2 twins
    designs/        adder8.v and bus2.v, mapped by the sheet
    tcl/            Yosys and OpenSTA scripts of the sheet
    missions/       mission YAML
    libraries/      committed Liberty samples (generated by chardrift char; their header says so);
                    libraries/sg13g2/ those of the SG13G2 twins
    signoff/        chardrift.toml and the other configurations, the locked limits, pending
    tests/          pytest; tests/cases/ the trap set and fixtures; tests/faults/ planted faults
    tools/          generators
    bench/          benchmarks
    doc/            method.md, design_review.rst, bench.md, thesis_tables.csv
