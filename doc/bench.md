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

`.ci/run` on a clean clone with an empty HOME at commit 20bf138, 8 cores (other processes shared
the machine at times); each stage's wall time as `.ci/run` prints it (`CI stage: ...`):

| stage | wall |
|---|---|
| install and tests (`python3 -m pytest -q -rx`, 501 tests) | 167 s |
| fresh and hot_cycle views, eight cells (`chardrift char cells/ --mission hot_cycle`) | 134 s |
| the twins' views for the CET configuration in out/cet: fresh and hot_cycle (66.0 s), hot_cycle_barrier (36.1 s), hot_cycle_ea (40.8 s), hot_cycle_perm (37.4 s), hot_cycle_ea_barrier (withheld, no tables), hot_cycle_perm_barrier (37.8 s) | 226 s |
| aging checks of the six written aged views | 45 s |
| compare on both trap sets | 8 s |
| `signoff run signoff/chardrift.toml` (four fault builds: 264 s) | 271 s |
| `signoff run signoff/chardrift_cet.toml` | 9 s |
| whole | 860 s |

CPU a table point, from the views' reports of that run (probes, operating points, calibration and
capacitance included): 75.5 ms for the eight cells' fresh and hot_cycle views (13,268 points,
1,002 s of CPU), 73.8 to 83.5 ms for the twins' views. The fault builds re-characterise the
eight-cell hot_cycle view each; they are the largest stage with the tests.
