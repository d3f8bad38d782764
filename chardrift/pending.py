"""The rows of signoff/pending against compare's miss lines and the withheld views, both ways."""

import argparse
import re
import sys
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple

from .errors import InputError
from .fileio import read_input

DESCRIPTION = "Match the rows of signoff/pending with compare's miss lines and the withheld views, both ways."

RULES = """\
rules:
  mission: and group: rows
    Every miss line that compare prints (a line that starts with a mission: or group: key) must
    have a row with the same key, and every such row must have its miss line. The figures of a
    line are the numbers in its text after the key, as printed. The row must hold them as one
    unbroken run, in the same order, among the numbers of its reason. A number is a decimal
    (-4.040, 17.28, 288, 1e-3) standing on its own, so 130 in sky130 or 1 in 1mV is none. Two
    figures are equal when they print the same digits (a leading + aside), so 17.28 is neither
    17.29 nor 17.280. Lines and rows of one key are paired so that every pair matches.
  view: rows
    view:<view> needs <withheld folder>/withheld_<view>.md, and every such file needs its row.
    The row gives one 'worst <figure> mV', which must equal the difference of largest magnitude
    among the file's miss lines as printed there, sign included (-4.040). Two of opposite sign
    and the same magnitude leave the worst undecided, which fails.
  plan:, test:, sdf:, sheet: and bench: rows
    Not judged here (test rows have their own pytest plugin, sdf and sheet rows their tests, bench
    rows the figures of doc/bench.md). Any other key fails.

exit status: 0 every row and line matches, 1 a mismatch (one line each), 2 bad input (a missing,
unreadable or empty file, a garbled row or line, or compare output that is cut short or holds a
failed run).
"""

NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?!\w|\.\d)")
MISS_KEY = re.compile(r"(mission:[\w.+-]+:\w+(?::[\w.+-]+)?:(?:rms|1mV|stop)"
                      r"|group:[\w.+-]+:\w+(?::[\w.+-]+)?:rms)")
VIEW_KEY = re.compile(r"view:([\w.+-]+)")
OTHER_KEY = re.compile(r"(plan|test|sdf|sheet|bench):\S+")
WORST = re.compile(r"(?<!\w)worst ([-+]?\d+(?:\.\d+)?) mV\b")
SUMMARY = re.compile(r"runs: (\d+) of (\d+) done(?:, (\d+) stopped[^;]*)?; (\d+) misses of the .+? gate "
                     r"and (\d+) of the .+? check")
WITHHELD_MISS = re.compile(r"- .+: \S+ mV against \S+ mV, ([-+]?\d+(?:\.\d+)?) mV")


class Entry(NamedTuple):
    """A miss line of compare or a row of the pending file."""
    path: Path
    line: int
    key: str
    text: str

    @property
    def where(self):
        return f"{self.path}:{self.line}"

    @property
    def figures(self):
        return numbers(self.text)


class Withheld(NamedTuple):
    path: Path
    view: str
    differences: list  # (line, printed difference)


def numbers(text):
    return [match.group(0) for match in NUMBER.finditer(text)]


def same_figure(a, b):
    return a.removeprefix("+") == b.removeprefix("+")


def holds(row_figures, line_figures):
    """Whether the row's figures hold the line's as one unbroken run, in order."""
    size = len(line_figures)
    if size == 0:
        return True
    for start in range(len(row_figures) - size + 1):
        if all(same_figure(row_figures[start + k], line_figures[k]) for k in range(size)):
            return True
    return False


def worst(differences):
    """The printed difference of largest magnitude, or None when two of opposite sign tie."""
    top = max(abs(Decimal(text)) for text in differences)
    signs = {Decimal(text).is_signed() for text in differences if abs(Decimal(text)) == top}
    if len(signs) > 1:
        return None
    return next(text for text in differences if abs(Decimal(text)) == top)


# ---- inputs ----

def read_pending(path):
    """(mission and group rows, {view: row}, plan, test, sdf, sheet and bench rows counted, garbled-row messages)."""
    path = Path(path)
    text = read_input(path, "pending", "no pending file")
    misses, views, others, garbled = [], {}, 0, []
    for number, raw in enumerate(text.splitlines(), start=1):
        if not raw.strip() or raw.startswith("#"):
            continue
        where = f"{path}:{number}"
        if raw[0].isspace():
            garbled.append(f"{where}: row: starts with white space (a row starts with its key)")
            continue
        fields = raw.split(None, 1)
        key = fields[0]
        reason = fields[1].strip() if len(fields) == 2 else ""
        if not reason:
            garbled.append(f"{where}: {key}: no reason after the key")
        elif MISS_KEY.fullmatch(key):
            misses.append(Entry(path, number, key, reason))
        elif match := VIEW_KEY.fullmatch(key):
            view = match.group(1)
            found = WORST.findall(reason)
            if len(found) != 1:
                garbled.append(f"{where}: {key}: the reason must give one 'worst <figure> mV', "
                               f"it gives {len(found)}")
            elif view in views:
                garbled.append(f"{where}: {key}: the view stands on line {views[view].line} too")
            else:
                views[view] = Entry(path, number, key, found[0])
        elif OTHER_KEY.fullmatch(key):
            others += 1
        else:
            garbled.append(f"{where}: {key}: not a key of the form mission:<name>:<method>[:<set>]:"
                           "rms|1mV|stop, group:<group>:<method>[:<set>]:rms, view:<view>, plan:<part>, "
                           "test:<node id>, sdf:<design>:<what>, sheet:<what> or bench:<figure>")
    return misses, views, others, garbled


def read_compare(path):
    """compare's miss lines; InputError for output that is empty, cut short or holds a failed run."""
    path = Path(path)
    text = read_input(path, "compare output", "no compare output")
    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise InputError(path, 0, "compare output", "empty")
    misses, summary = [], None
    for number, line in enumerate(lines, start=1):
        if line.startswith("run failed:"):
            raise InputError(path, number, "run", "compare reports a failed run, so its misses are "
                                                  "not known")
        if match := SUMMARY.match(line):
            summary = (number, match)
        if not line.startswith(("mission:", "group:")):
            continue
        fields = line.split(None, 1)
        if not MISS_KEY.fullmatch(fields[0]):
            raise InputError(path, number, "miss key", f"{fields[0]!r} is not a miss key")
        if len(fields) < 2 or not fields[1].strip():
            raise InputError(path, number, "miss line", f"{fields[0]}: no text after the key")
        misses.append(Entry(path, number, fields[0], fields[1].strip()))
    if summary is None:
        raise InputError(path, 0, "summary", "no 'runs: ... done' line (cut short, or not compare's output)")
    number, match = summary
    stopped = int(match.group(3) or 0)
    counted = int(match.group(4)) + int(match.group(5)) + stopped
    if counted != len(misses):
        raise InputError(path, number, "summary", f"counts {counted} misses and stops, but {len(misses)} "
                                                  "miss lines are printed")
    return misses


def read_withheld(path):
    """The view named by the title and the printed difference of every line under 'Misses:'."""
    path = Path(path)
    lines = read_input(path, "withheld view", "no withheld file").splitlines()
    view = path.stem.removeprefix("withheld_")
    title = next(((k, line) for k, line in enumerate(lines, start=1) if line.strip()), None)
    if title is None:
        raise InputError(path, 0, "title", "empty file")
    if title[1].strip() != f"# Withheld view {view}":
        raise InputError(path, title[0], "title", f"{title[1].strip()!r}, expected '# Withheld view {view}'")
    heading = next((k for k, line in enumerate(lines, start=1) if line.strip() == "Misses:"), None)
    if heading is None:
        raise InputError(path, 0, "Misses", "no 'Misses:' section")

    differences = []
    for number in range(heading + 1, len(lines) + 1):
        line = lines[number - 1].strip()
        if not line and not differences:
            continue
        if not line.startswith("- "):
            break
        match = WITHHELD_MISS.fullmatch(line)
        if not match:
            raise InputError(path, number, "miss line", f"{line!r} does not end in "
                                                        "'<shift> mV against <reference> mV, <difference> mV'")
        differences.append((number, match.group(1)))
    if not differences:
        raise InputError(path, heading, "Misses", "no miss line under the heading")
    return Withheld(path, view, differences)


def read_withheld_folder(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(folder, 0, "withheld folder", "no such folder")
    return {item.view: item for item in map(read_withheld, sorted(folder.glob("withheld_*.md")))}


# ---- matching ----

def _pairs(lines, rows):
    """{row index: line index} for as many matching pairs as can be made (augmenting paths)."""
    partner = {}

    def place(i, seen):
        for j, row in enumerate(rows):
            if j in seen or not holds(row.figures, lines[i].figures):
                continue
            seen.add(j)
            if j not in partner or place(partner[j], seen):
                partner[j] = i
                return True
        return False

    for i in range(len(lines)):
        place(i, set())
    return partner


def match_misses(lines, rows):
    """One message for each miss line without its row and each row without its miss line."""
    problems = []
    keys = list(dict.fromkeys([entry.key for entry in lines] + [entry.key for entry in rows]))
    for key in keys:
        key_lines = [entry for entry in lines if entry.key == key]
        key_rows = [entry for entry in rows if entry.key == key]
        partner = _pairs(key_lines, key_rows)
        lost_lines = [entry for i, entry in enumerate(key_lines) if i not in partner.values()]
        lost_rows = [entry for j, entry in enumerate(key_rows) if j not in partner]
        if not key_rows:
            problems += [f"{entry.where}: {key}: compare prints this miss and the pending file has no "
                         f"row for it ({entry.text})" for entry in key_lines]
        elif not key_lines:
            problems += [f"{entry.where}: {key}: nothing misses under this row (compare prints no "
                         "line with its key)" for entry in key_rows]
        elif len(lost_lines) == 1 and len(lost_rows) == 1:
            line, row = lost_lines[0], lost_rows[0]
            problems.append(f"{row.where}: {key}: the row's figures ({' '.join(row.figures)}) do not "
                            f"hold compare's ({' '.join(line.figures)}) in order ({line.where}: {line.text})")
        else:
            problems += [f"{entry.where}: {key}: no row of this key holds its figures "
                         f"({' '.join(entry.figures)})" for entry in lost_lines]
            problems += [f"{entry.where}: {key}: its figures ({' '.join(entry.figures)}) hold no miss "
                         "line of this key" for entry in lost_rows]
    return problems


def match_views(view_rows, withheld):
    problems = []
    for view, row in view_rows.items():
        item = withheld.get(view)
        if item is None:
            problems.append(f"{row.where}: {row.key}: no withheld file withheld_{view}.md, so the view "
                            "no longer misses or was not built")
            continue
        figure = worst([text for _, text in item.differences])
        if figure is None:
            problems.append(f"{item.path}: the worst difference is undecided (two of opposite sign "
                            "print the same magnitude)")
        elif not same_figure(figure, row.text):
            line = next(number for number, text in item.differences if text == figure)
            problems.append(f"{row.where}: {row.key}: worst {row.text} mV, but the withheld file's worst "
                            f"is {figure} mV ({item.path}:{line})")
    for view, item in withheld.items():
        if view not in view_rows:
            problems.append(f"{item.path}: view {view} is withheld and has no view:{view} row")
    return problems


class Result(NamedTuple):
    problems: list
    garbled: list
    summary: str


def _count(number, noun):
    plural = "es" if noun.endswith("ch") else "s"
    return f"{number} {noun}{'' if number == 1 else plural}"


def check(pending, compare, withheld_folder):
    """Every mismatch and garbled row; InputError for a file that cannot be judged."""
    rows, view_rows, others, garbled = read_pending(pending)
    lines = read_compare(compare)
    withheld = read_withheld_folder(withheld_folder)
    problems = match_misses(lines, rows) + match_views(view_rows, withheld)
    summary = (f"pending: {_count(len(rows), 'mission and group row')} against "
               f"{_count(len(lines), 'miss line')} of {compare}, {_count(len(view_rows), 'view row')} against "
               f"{_count(len(withheld), 'withheld file')} in {withheld_folder}, "
               f"{_count(others, 'plan, test, sdf, sheet and bench row')} not judged here; {_count(len(problems), 'mismatch')}, "
               f"{_count(len(garbled), 'garbled row')}")
    return Result(problems, garbled, summary)


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m chardrift.pending", description=DESCRIPTION,
                                     epilog=RULES, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--pending", required=True, metavar="FILE",
                        help="the pending list (signoff/pending)")
    parser.add_argument("--compare", required=True, metavar="FILE",
                        help="what `chardrift compare` printed on standard output (build/compare.txt)")
    parser.add_argument("--withheld", required=True, metavar="FOLDER",
                        help="the folder where `chardrift char` writes withheld_<view>.md (out/cet)")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        result = check(args.pending, args.compare, args.withheld)
    except InputError as error:
        print(f"pending: input error: {error}")
        return 2
    for message in result.problems + result.garbled:
        print(message)
    print(result.summary)
    if result.garbled:
        return 2
    return 1 if result.problems else 0


if __name__ == "__main__":
    sys.exit(main())
