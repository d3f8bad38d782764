#!/usr/bin/env python3
"""Benchmarks of the CET map, the transformations and compare ("chardrift: architecture", section 11). Not a test.

    python3 bench/run_bench.py [--only month|year|compare] [--out DIR]

Runs, each as its own process, from the repository root:
  month    taskset -c 0   chardrift mission missions/const_300K_1mo_10Hz_d50.yaml --method M
           for M in trap, ea, perm (1 month at 10 Hz, 4,320 phases of 10 min); limit 10 s each
  year     taskset -c 0   chardrift mission missions/hot_cycle.yaml --method perm --age 1y
           (525,600 transitions); limit 120 s
  compare  taskset -c 0-7 chardrift compare missions/ --ref trap --seed 11; limit 180 s

For each: wall time, CPU time (user + system, all processes of the run), the peak resident
memory of its largest process (from wait4) and the peak of the summed resident memory of the
process and its children (sampled from /proc every 0.1 s). Prints one Markdown table row a run.
"""

import argparse
import os
import platform
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def _tree_rss_kB(pid):
    """Summed VmRSS of a process and its descendants (kB), from /proc."""
    children = {}
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
            ppid = int(stat.rsplit(")", 1)[1].split()[1])
            children.setdefault(ppid, []).append(int(d.name))
        except (OSError, ValueError, IndexError):
            continue
    total, stack = 0, [pid]
    while stack:
        p = stack.pop()
        try:
            for line in Path(f"/proc/{p}/status").read_text().splitlines():
                if line.startswith("VmRSS:"):
                    total += int(line.split()[1])
                    break
        except OSError:
            pass
        stack += children.get(p, [])
    return total


def run(cmd, limit_s):
    peak = [0]
    t0 = time.perf_counter()
    proc = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    done = threading.Event()

    def sample():
        while not done.is_set():
            peak[0] = max(peak[0], _tree_rss_kB(proc.pid))
            done.wait(0.1)

    th = threading.Thread(target=sample, daemon=True)
    th.start()
    out = proc.stdout.read()
    _, status, ru = os.wait4(proc.pid, 0)
    wall = time.perf_counter() - t0
    done.set()
    th.join()
    proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = ru.ru_utime + ru.ru_stime
    shown = " ".join("python3" if c == sys.executable else c for c in cmd)
    return {"cmd": shown, "rc": proc.returncode, "wall": wall, "cpu": cpu,
            "rss_max_MB": ru.ru_maxrss / 1024.0, "rss_tree_MB": peak[0] / 1024.0,
            "limit": limit_s, "out": out}


def row(name, r):
    verdict = "within" if r["rc"] == 0 and r["wall"] <= r["limit"] else "BEYOND"
    return (f"| {name} | `{r['cmd']}` | {r['rc']} | {r['wall']:.1f} s | {r['cpu']:.1f} s | "
            f"{r['rss_max_MB']:.0f} MB | {r['rss_tree_MB']:.0f} MB | {r['limit']:g} s, {verdict} |")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", choices=("month", "year", "compare"), action="append")
    ap.add_argument("--out", default=None, help="folder for the traces (default: a temporary one)")
    args = ap.parse_args(argv)
    only = set(args.only or ("month", "year", "compare"))
    out = Path(args.out) if args.out else Path(tempfile.mkdtemp(prefix="chardrift_bench_"))
    chardrift = [sys.executable, "-m", "chardrift"]
    print(f"host: {platform.node()}, {os.cpu_count()} cores, load average "
          f"{' '.join(f'{x:.2f}' for x in os.getloadavg())}; Python {platform.python_version()}, "
          f"numpy {np.__version__}")
    print("| run | command | exit | wall | CPU | largest process | all processes | limit |")
    print("|---|---|---|---|---|---|---|---|")
    failed = False
    runs = []
    if "month" in only:
        for m in ("trap", "ea", "perm"):
            runs.append((f"1 mo, 10 Hz, {m}", ["taskset", "-c", "0"] + chardrift + [
                "mission", "missions/const_300K_1mo_10Hz_d50.yaml", "--method", m,
                "--out", str(out)], 10.0))
    if "year" in only:
        runs.append(("hot_cycle 1 y, perm", ["taskset", "-c", "0"] + chardrift + [
            "mission", "missions/hot_cycle.yaml", "--method", "perm", "--age", "1y",
            "--out", str(out)], 120.0))
    if "compare" in only:
        runs.append(("compare, 8 cores", ["taskset", "-c", "0-7"] + chardrift + [
            "compare", "missions/", "--ref", "trap", "--seed", "11"], 180.0))
    for name, cmd, limit in runs:
        r = run(cmd, limit)
        print(row(name, r))
        sys.stdout.flush()
        last = [x for x in r["out"].splitlines() if x.strip()][-1:] if r["out"] else []
        if r["rc"] != 0:
            print(r["out"][-2000:], file=sys.stderr)
        elif last and not cmd[-1].isdigit():
            print(f"  ({last[0][:160]})", file=sys.stderr)
        failed |= r["rc"] != 0 or r["wall"] > limit
    print(f"load average after: {' '.join(f'{x:.2f}' for x in os.getloadavg())}; traces in {out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
