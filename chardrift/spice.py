"""Deck templates and ngspice batch runs.

Templates live in chardrift/decks/*.sp with @{name} placeholders (SPICE keeps its own braces).
A run is `ngspice -b` in a worker's own run folder, one thread; a non-zero exit, an ngspice error
or a result line that does not parse fails the run with the deck and log path.
"""

import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .errors import RunFailed

DECKS = Path(__file__).parent / "decks"
_PLACE = re.compile(r"@\{([a-z_0-9]+)\}")


def template(name):
    return (DECKS / name).read_text()


def fill(text, values):
    def sub(m):
        key = m.group(1)
        if key not in values:
            raise KeyError(f"deck placeholder @{{{key}}} has no value")
        return str(values[key])
    return _PLACE.sub(sub, text)


def ngspice():
    exe = shutil.which("ngspice")
    if exe is None:
        raise RunFailed("ngspice is not on PATH")
    return exe


_ERR = re.compile(r"^\s*(error|fatal)\b|measure.*failed|no such vector|syntax error", re.I | re.M)


def run(deck_path, results_name):
    """Run one deck in its folder; return the lines of its results file."""
    deck_path = Path(deck_path)
    log = deck_path.with_suffix(".log")
    res = deck_path.parent / results_name
    if res.exists():
        res.unlink()
    with open(log, "w") as fh:
        proc = subprocess.run([ngspice(), "-b", deck_path.name], cwd=deck_path.parent,
                              stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise RunFailed(f"ngspice exited {proc.returncode}", deck_path, log)
    m = _ERR.search(text)
    if m:
        raise RunFailed(f"ngspice reported: {m.group(0).strip()}", deck_path, log)
    if not res.is_file():
        raise RunFailed("ngspice wrote no results", deck_path, log)
    return res.read_text().splitlines(), log


def parse_number(tok, deck, log):
    try:
        v = float(tok)
    except ValueError:
        raise RunFailed(f"measure gave no value ({tok!r})", deck, log)
    if v != v or v in (float("inf"), float("-inf")):
        raise RunFailed(f"measure gave {tok!r}", deck, log)
    return v


class Pool:
    """--jobs workers, each with its own run folder; jobs are (name, callable(folder))."""

    def __init__(self, root, jobs):
        self.root = Path(root)
        self.jobs = max(1, int(jobs))
        self._free = list(range(self.jobs))
        self._lock = threading.Lock()

    def _take(self):
        with self._lock:
            return self._free.pop()

    def _give(self, k):
        with self._lock:
            self._free.append(k)

    def map(self, tasks):
        """tasks: list of callables taking a folder; run longest first (caller sorts); keep order."""
        def wrap(task):
            k = self._take()
            try:
                folder = self.root / f"w{k}"
                folder.mkdir(parents=True, exist_ok=True)
                return task(folder)
            finally:
                self._give(k)

        with ThreadPoolExecutor(max_workers=self.jobs) as ex:
            futs = [ex.submit(wrap, t) for t in tasks]
            return [f.result() for f in futs]
