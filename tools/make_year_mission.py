#!/usr/bin/env python3
"""Write a long listed mission: one-minute phases at 300 K and 350 K in turn, 10 Hz, duty 0.5.

    python3 tools/make_year_mission.py [--phases 525600] [--out /tmp/chardrift_year/year_1min.yaml]

The default is a year (525,600 phases, age 1y), the mission of the memory figures in the bench
notes. The file is large (about 40 MB) and is not kept in the repository, so the default path is
outside it. Every phase is written out, never repeated by the age, because the listed form is
what a reliability group hands in.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chardrift.fileio import write_atomic  # noqa: E402
from chardrift.missions import age_text  # noqa: E402

YEAR_PHASES = 525_600
TEMPERATURES_K = (300, 350)
FREQUENCY_HZ = 10
DUTY = 0.5
PHASE = "1min"
PHASE_S = 60.0
DEFAULT_OUT = Path("/tmp/chardrift_year/year_1min.yaml")


def mission_text(phases=YEAR_PHASES, name=None):
    """The mission file of `phases` listed one-minute phases, age at the end of the last one."""
    if phases < 1:
        raise ValueError(f"{phases} phases: give at least one")
    age = age_text(phases * PHASE_S)
    name = name or f"listed_{phases}x{PHASE}"
    head = (f"# Written by tools/make_year_mission.py --phases {phases}\n"
            f"name: {name}\ngroup: listed_300_350K\n"
            f"age: {age}\nphases:\n")
    rows = [f"  - {{temperature_K: {T}, frequency_Hz: {FREQUENCY_HZ}, duty: {DUTY:g}, "
            f"duration: {PHASE}}}\n" for T in TEMPERATURES_K]
    return head + "".join(rows[i % 2] for i in range(phases))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--phases", type=int, default=YEAR_PHASES,
                    help=f"listed one-minute phases (default {YEAR_PHASES}, a year)")
    ap.add_argument("--out", default=str(DEFAULT_OUT), help=f"the YAML file (default {DEFAULT_OUT})")
    ap.add_argument("--name", help="the mission's name (default listed_<phases>x1min)")
    args = ap.parse_args(argv)
    if args.phases < 1:
        ap.error(f"--phases {args.phases}: give at least one")
    out = Path(args.out)
    write_atomic(out, mission_text(args.phases, args.name))
    print(f"wrote {out}: {args.phases} phases, age {age_text(args.phases * PHASE_S)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
