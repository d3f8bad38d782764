"""Write a library that chardrift char wrote with only some of its cells, their tables unchanged.

    python3 tools/lib_subset.py --lib out/hot_cycle.lib --cells A,B --out out/cet/hot_cycle.lib
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chardrift.errors import InputError  # noqa: E402
from chardrift.fileio import read_input, write_atomic  # noqa: E402
from chardrift.liberty import subset_text  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lib", required=True, help="the library (written by chardrift char)")
    parser.add_argument("--cells", required=True, help="comma-separated cell names to keep")
    parser.add_argument("--out", required=True, help="the library to write")
    args = parser.parse_args(argv)
    try:
        text = read_input(args.lib, "library", "missing")
        write_atomic(Path(args.out), subset_text(text, args.cells.split(","), args.lib))
    except InputError as e:
        print(f"lib_subset: input error: {e}", file=sys.stderr)
        return 2
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
