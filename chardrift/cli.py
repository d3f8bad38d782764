"""Command line: chardrift mission | compare | char | sheet.

Exit status: 0 done; 1 a check failed or a run missed (listed); 2 bad input (file, line, field).
"""

import argparse
import sys

from .errors import InputError, RunFailed


def _parser():
    p = argparse.ArgumentParser(prog="chardrift", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="command", required=True)

    m = sub.add_parser("mission", help="trace of one mission's PMOS threshold shift")
    m.add_argument("mission_file")
    m.add_argument("--method", default="trap", help="trap (reference), ea or perm")
    m.add_argument("--seed", type=int, default=11)
    m.add_argument("--age", default=None, help="overrides the mission's own age (e.g. 1d)")
    m.add_argument("--traps", default=None, help="trap set CSV (default: the committed one)")
    m.add_argument("--out", default="out")

    c = sub.add_parser("compare", help="CET map (ea, perm) against the trap reference, per mission "
                       "and per group beside the document's tables")
    c.add_argument("missions_dir")
    c.add_argument("--ref", default="trap", help="the reference: trap (switching-trap model)")
    c.add_argument("--seed", type=int, default=11)
    c.add_argument("--method", default="ea,perm", help="CET methods, comma-separated (ea,perm)")
    c.add_argument("--group", action="append", default=None,
                   help="only this mission group (repeatable)")
    c.add_argument("--traps", default=None, help="trap set CSV (default: the committed one)")
    c.add_argument("--tables", default=None,
                   help="the document's figures (default: the committed doc/thesis_tables.csv)")
    c.add_argument("--jobs", type=int, default=0, help="worker processes (default: cores)")

    ch = sub.add_parser("char", help="characterise fresh and aged Liberty views")
    ch.add_argument("cells_dir")
    ch.add_argument("--mission", default=None, help="mission name (missions/<name>.yaml) or file")
    ch.add_argument("--age", default=None)
    ch.add_argument("--method", default="trap")
    ch.add_argument("--corner", default="kit")
    ch.add_argument("--seed", type=int, default=11)
    ch.add_argument("--jobs", type=int, default=0, help="ngspice workers (default: cores)")
    ch.add_argument("--cells", default=None, help="comma-separated subset of cells.yaml")
    ch.add_argument("--traps", default=None)
    ch.add_argument("--out", default="out")
    ch.add_argument("--build", default="build")
    ch.add_argument("--aged-only", action="store_true",
                    help="characterise only the aged view (the fresh view is not rewritten)")

    k = sub.add_parser("check", help="own checks on written views (aging: aged minus fresh against ngspice)")
    k.add_argument("what", help="aging")
    k.add_argument("cells_dir")
    k.add_argument("--fresh", default="out/fresh_tt_025C_1v80.lib")
    k.add_argument("--aged", default="out/hot_cycle.lib")
    k.add_argument("--view", default="hot_cycle")
    k.add_argument("--build", default="build")
    k.add_argument("--jobs", type=int, default=0)

    s = sub.add_parser("sheet", help="Verilog, SDF and plots (not built yet)")
    s.add_argument("--lib", required=True)
    return p


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        if args.command == "mission":
            from .missions_cli import cmd_mission
            return cmd_mission(args)
        if args.command == "compare":
            from .compare import cmd_compare
            return cmd_compare(args)
        if args.command == "char":
            from .char import cmd_char
            return cmd_char(args)
        if args.command == "check":
            from .checks import cmd_check
            return cmd_check(args)
        print(f"chardrift {args.command}: not built yet (listed in signoff/pending)", file=sys.stderr)
        return 2
    except InputError as e:
        print(f"chardrift: input error: {e}", file=sys.stderr)
        return 2
    except RunFailed as e:
        print(f"chardrift: run failed: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
