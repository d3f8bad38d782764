# Benchmarks: CET map, ea and perm, compare

Budgets of "chardrift: architecture", section 11: a 1-month 10 Hz mission under 10 s on one core with each
method; a 1-year perm trace of hot_cycle (525,600 transitions) under 2 minutes on one core; the
whole compare under 3 minutes on 8 cores; memory under 4 GB. These are benchmarks, not timed
tests.

Run: `python3 bench/run_bench.py` at commit 08e0ffb, on the development machine (8 cores, 2.0 GHz
Xeon, Python 3.11.7, numpy 2.4.6); load average 1.95 at the start (other processes shared
the machine), 2.30 at the end. Each row is one process started by the script from the repository
root (`python3 -m chardrift` is the `chardrift` command). CPU is user plus system time of the
run's processes; "largest process" is the peak resident memory of its largest process (wait4);
"all processes" the peak of the summed resident memory of the run's processes, sampled from /proc
every 0.1 s.

| run | command | exit | wall | CPU | largest process | all processes | limit |
|---|---|---|---|---|---|---|---|
| 1 mo, 10 Hz, trap | `taskset -c 0 python3 -m chardrift mission missions/const_300K_1mo_10Hz_d50.yaml --method trap` | 0 | 4.4 s | 4.4 s | 45 MB | 45 MB | 10 s, within |
| 1 mo, 10 Hz, ea | `taskset -c 0 python3 -m chardrift mission missions/const_300K_1mo_10Hz_d50.yaml --method ea` | 0 | 0.9 s | 0.9 s | 43 MB | 38 MB | 10 s, within |
| 1 mo, 10 Hz, perm | `taskset -c 0 python3 -m chardrift mission missions/const_300K_1mo_10Hz_d50.yaml --method perm` | 0 | 0.7 s | 0.7 s | 52 MB | 52 MB | 10 s, within |
| hot_cycle 1 y, perm | `taskset -c 0 python3 -m chardrift mission missions/hot_cycle.yaml --method perm --age 1y` | 0 | 70.4 s | 70.4 s | 260 MB | 260 MB | 120 s, within |
| compare, 8 cores | `taskset -c 0-7 python3 -m chardrift compare missions/ --ref trap --seed 11` | 0 | 9.6 s | 64.2 s | 391 MB | 2885 MB | 180 s, within |

(The mission runs also wrote their traces to a temporary folder with `--out`.)

Notes:
- The 1-month mission is 4,320 phases of 10 min at 10 Hz (8,640 report points, 25,920,000
  periods); all three end at 17.6 mV (trap 17.611 mV, ea and perm 17.586 mV).
- The 1-year perm trace has 1,051,200 report points and ends at 32.968 mV; it includes writing
  the 1,051,200-row CSV. An earlier run of the same command at load average 22 (commit 1a52ff6)
  took 63.6 s: the one-core figure varies by about 10% with the machine's state.
- Peak memory of compare: 391 MB in its largest process and 2.9 GB summed over the 8 workers and
  the parent, within 4 GB. At this commit most of a worker's peak was the switching-trap reference on
  the 1-day missions of 144 phases, whose maps were kept per phase index (about 2 MB for each of the
  144 phases on 25,000 traps). The maps are now kept per (temperature, frequency, duty), see "A year
  of listed phases" below; this table was not run again.

## A year of listed phases

A reliability group writes a mission profile as it was logged, one phase a line. We generated a year
of 525,600 listed one-minute phases, 300 K and 350 K alternating at 10 Hz and duty 0.5, `age: 1y`
(`python3 tools/make_year_mission.py --out /tmp/year/year_1min.yaml`; the file is not committed), and
ran it with `/usr/bin/time -v python3 -m chardrift mission <file> --method M`, 25,000 traps, on the
working tree of 2026-12-20 with the machine's load average about 24 on 8 cores and a 6 GiB cap
(`ulimit -v`):

| run on the year | wall time | peak memory |
|---|---|---|
| load only (`load_mission`), earlier loader (commit c46bbbe) | 5 min 15 s | 3.41 GB |
| load only, phase table | 18.6 s | 123 MB |
| `mission --method trap` | 8 min 01 s | 155 MB |
| `mission --method ea` | 1 min 21 s | 155 MB |
| `mission --method perm` | 1 min 40 s | 187 MB |
| `compare <folder> --jobs 2` | 7 min 43 s | 159 MB largest process, 346 MB whole tree |
| `char.last_period_shift(..., "trap")` | 7 min 45 s | 128 MB |
| `char.last_period_shift(..., "perm")` | 1 min 33 s | 133 MB |

The earlier code took 24.2 GB for trap (killed), over 8 GB for ea and 3.43 GB for perm on this year,
because it kept the step maps of every listed phase and composed the whole YAML file before checking
it. Now the phases are held as a table of distinct rows with a row number for each phase, the maps are
kept per distinct (temperature, frequency, duty) in a cache of 64 MB, and the trace fills arrays
sized to its report points as it is made. The same year written as two repeated phases took, with
the earlier code, 7 min 33 s and 236 MB (trap), 47 s and 233 MB (ea), 1 min 18 s and 274 MB (perm).
The traces of the listed year equal those of the repeated one in every one of the 1,051,200 rows.
The trap reference's time is its arithmetic (about 180 us of random draws a report point), not
per-phase work. Smaller generated missions, before and after:

| phases, method | before | after |
|---|---|---|
| 2,000, trap | 20.9 s, 4.74 GB | 2.7 s, 48 MB |
| 20,000, trap | killed at 24.1 GB | 17.9 s, 53 MB |
| 2,000, ea | 8.0 s, 1.42 GB | 0.97 s, 43 MB |
| 20,000, ea | 80 s, 13.8 GB | 2.4 s, 48 MB |
| 2,000, perm | 3.1 s, 66 MB | 1.2 s, 65 MB |
| 20,000, perm | 20 s, 168 MB | 4.4 s, 66 MB |

## Large trap set

We timed the loading of a generated set of ten million traps (500 MB, made with
`python3 tools/make_traps.py --count 10000000`) with `/usr/bin/time -v`, before and after the trap
loader was changed to read its file in blocks (working tree of 2026-12-20, load average 7 to 10 from
other work on the machine):

| run | wall time | maximum resident set size |
|---|---|---|
| `load_traps`, 10 million rows, earlier loader (commit c46bbbe) | 34.9 s (40.3 s in a first run) | 5,023,716 kB |
| `load_traps`, 10 million rows, block reader | 18.4 s (16.0 s in a first run) | 452,316 kB |
| `python3 -m chardrift mission hot_cycle --traps traps_10M.csv --method trap` | 9 min 28 s | 2,873,560 kB |

The block reader holds little more than the five float64 columns (400 MB for ten million traps),
against the plan's 2 GB. Both loaders gave identical arrays for this file. The whole mission run
stays within the 4 GB that the plan allows for any run; its peak comes from the trap reference after
loading, not from the loader.

## Batched decks against one ngspice process per point

`python3 bench/peer_bench.py` (24 of inv_1's 169 fresh table points, output rise; run on the
development machine while other processes used the other cores, so the wall times are
loaded):

| run | CPU a point | wall |
|---|---|---|
| one deck sweeping the points with alter (as `chardrift char`) | 51.0 ms | 1.2 s |
| one ngspice process per point, same template, step and models | 426.0 ms | 10.3 s |

Ratio 8.35: starting the simulator and loading the models for every point costs about eight times
the transient itself. Both give the same delays (largest difference 0.0000%).

## CI stages

`.ci/run` prints each stage's wall time and the CPU time of its finished child processes (user plus
system, from `/proc/<pid>/stat` of the CI shell), and at the end the total with an estimate for a
machine of two cores (the total CPU time over two). Run: `.ci/run` on a clean clone with an empty
HOME at commit e8dfa23, 8 cores (`/usr/bin/time`: 12,149 s user, 710 s system, exit 0, SIGNOFF PASS
in all four configurations):

| stage | wall | CPU |
|---|---|---|
| install and tests (`python3 -m pytest -q -rx`, 1,505 tests and one listed miss) | 956 s | 1,671 s |
| fresh and hot_cycle views, eight cells | 350 s | 1,973 s |
| the CET and barrier views of the twins (their fresh and hot_cycle views taken from the main views) | 291 s | 1,226 s |
| corners ss_100C_1v60 and ff_n40C_1v95, fresh and aged, four cells | 530 s | 1,635 s |
| SG13G2 twins: fresh and hot_cycle views (3,000 table points each), aging check, both sheets with the plots of hot_cycle, check sheet | 254 s | 1,088 s |
| aging checks of the six written sky130 aged views | 31 s | 92 s |
| pslut study (10 Hz, 300 K, default set) | 20 s | 21 s |
| compare on both trap sets, with the PS LUT row | 43 s | 145 s |
| sheets of every sky130 library, with the plots of hot_cycle | 169 s | 754 s |
| check sheet: OpenSTA, Icarus and the timed paths | 39 s | 124 s |
| `signoff run signoff/chardrift.toml` (four fault builds) | 561 s | 3,935 s |
| `signoff run signoff/chardrift_cet.toml` | 17 s | 88 s |
| `signoff run signoff/chardrift_corners.toml` | 21 s | 79 s |
| `signoff run signoff/chardrift_sg13g2.toml` | 6 s | 27 s |
| whole | 3,288 s | 12,859 s |

The goal is 100 CPU minutes, so that CI ends within the hour on two cores; this run took 214 CPU
minutes (two-core estimate 107 minutes), and the miss stands on signoff/pending (`bench:ci_cpu`).
Since the run at commit 7a4e000 (9,772 s) the CPU time grew by 3,087 s. The corners took 825 s more,
because ss and ff now carry points of their own (inv_1 at ff has 19 slews). The tests took 805 s
more, mostly the check of einvp's disable rows at every slew midpoint of six views. The main views
and the fault builds took 267 s and 639 s more. char's probe sets an arc's step from its response
at the fastest slew, and einvp's 0 -> Z disable delay there is under 1 ps, so the step rule (a
hundredth of the expected response, which is at least 1 ps) runs every point of that row at a
10 fs step, over ramps of up to 8.3 ns. The rule was not changed.
Since the run at commit 610e53e (8,564 s, 143 minutes) the SG13G2 stage added 897 s and the tests
367 s; the plan's estimate for the SG13G2 stage was about 25 CPU minutes ("chardrift: architecture",
section 15), and it took 15.
Savings taken: the twins' fresh and hot_cycle views of the CET configuration, which CI characterised
a second time, are the main views' tables (`tools/lib_subset.py`: the CET stage went from 1,427 s
to 1,031 s of CPU between commits a73e60d and 610e53e), and so are the corner sample's tt views;
the plots' trap and ea lines use the periodic closed form (a first version that read them from
one-year traces cost 2,849 s of CPU for the plots, this one 635 s). The four fault builds are the
largest stage: each re-characterises the aged view of all eight cells, which rebuilt needs whole.
A saving that was measured and not taken: half the transient steps a window (150 and 50 instead
of 300 and 100) cut the fresh eight-cell view from about 800 s to 413 s of CPU, but moved mux2t's
and inv_4's tables by up to 1.34% (7.7 ps) from the present step's. The step check (under 0.5%
against a ten times finer step) covers inv_1, nand3_1 and buf_1 only, so the step count stays until
a step check of every cell shows the halved step holds.

CPU a table point of the eight-cell views (probes, operating points, calibration and capacitance
included) is given in each view's report (`out/hot_cycle_report.md`).

## Duty study

The duty study (`chardrift pslut study`, 1,225 scenarios and ten Nelder-Mead fits) runs on one core.
Its CPU time was measured with `/usr/bin/time` on the shared machine (working tree of 2026-12-20),
against a budget of 2 CPU minutes:

| run (10 Hz) | CPU time (s) | wall (s) | peak memory (MB) |
|---|---|---|---|
| default set, 300 K | 23.2 | 22.5 | 162 |
| default set, 400 K | 22.9 | 22.8 | 162 |
| barrier set, 300 K | 20.5 | 20.5 | 163 |
| barrier set, 400 K | 22.5 | 22.2 | 162 |

About two thirds of the time is the simplex, and 5 s is the spline table of 981 duties.

## Phase-space table

The full T0 table was built with `chardrift pslut build --jobs 2` on the shared machine (load
average 30 to 36 during the run, working tree of 2026-12-20). Worker CPU time was read with
getrusage.

| figure | ours | goal | the document's |
|---|---|---|---|
| entries | 532,224 (22,176 states x 12 duties x 2 frequencies) | | |
| CPU an entry | 1.13 ms | 2 ms | |
| CPU in all | 601 s (10.0 min) | 15 min | about two and a half weeks on two processes |
| wall | 311 s on 2 workers | | |

`chardrift compare missions/ ... --method ea,perm,pslut --jobs 2` from an empty build folder took
147 s of CPU, against 87 s without pslut. The table job computed the 305 grid states that the 19
T0 missions touch in 12.9 s of CPU, and the state family's own step for the same missions took
48.3 s, together 61 s against a goal of 2 CPU minutes. A year of 10-minute steps (52,560) on a
filled table took 2.3 to 3.4 s of CPU for the trace on one core, and 3.5 to 4.8 s for the whole
`chardrift mission` command (goal 5 s).
