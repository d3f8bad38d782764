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
  the parent, within 4 GB. Most of a worker's peak is the switching-trap reference on the 1-day
  missions of 144 phases: `reference._Phases` keeps its maps per phase index (about 2 MB for each
  of the 144 phases on 25,000 traps), not per (temperature, frequency, duty). perm keeps its last
  32 phase kinds (about 6 MB each).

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
HOME at commit 610e53e, 8 cores, beside other work on the machine (so the wall times are loaded):

| stage | wall | CPU |
|---|---|---|
| install and tests (`python3 -m pytest -q -rx`, 789 tests) | 360 s | 499 s |
| fresh and hot_cycle views, eight cells | 223 s | 1,680 s |
| the CET and barrier views of the twins (their fresh and hot_cycle views now taken from the main views) | 241 s | 1,031 s |
| corners ss_100C_1v60 and ff_n40C_1v95, fresh and aged, four cells | 138 s | 779 s |
| aging checks of the six written aged views | 21 s | 76 s |
| compare on both trap sets | 16 s | 119 s |
| sheets of every library, with the plots of hot_cycle | 148 s | 668 s |
| check sheet: OpenSTA, Icarus and the timed paths | 26 s | 82 s |
| `signoff run signoff/chardrift.toml` (four fault builds) | 497 s | 3,507 s |
| `signoff run signoff/chardrift_cet.toml` | 18 s | 67 s |
| `signoff run signoff/chardrift_corners.toml` | 19 s | 56 s |
| whole (`/usr/bin/time`: 8,094 s user, 471 s system) | 1,707 s | 8,564 s |

The goal is 100 CPU minutes, so that CI ends within the hour on two cores; this run took 143 CPU
minutes (two-core estimate 71 minutes), and the miss stands on signoff/pending (`bench:ci_cpu`).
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
