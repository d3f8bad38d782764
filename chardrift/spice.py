"""Deck templates and ngspice batch runs.

Templates live in chardrift/decks/*.sp with @{name} placeholders (SPICE keeps its own braces).
A run is `ngspice -b` in a worker's own run folder, one thread; a non-zero exit, an ngspice error
or a result line that does not parse fails the run with the deck and log path.

Every running ngspice is kept in one set, each in its own process group, so that an interrupt
(KeyboardInterrupt in Pool.map, or in run itself, and errors.Terminated, which the command line
raises on SIGTERM) stops all of them: SIGTERM, then SIGKILL to those still running after a short
wait. Once stopping has begun no new run starts. Each child also carries a parent-death signal
(SIGKILL), so a chardrift killed outright (kill -9) leaves no ngspice running.
"""

import ctypes
import functools
import numbers
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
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


def default_jobs():
    """Workers when --jobs is not given: the CPUs this process may run on (its affinity mask,
    which a batch slot or `taskset` narrows), not every core of the machine."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:              # no affinity call on this platform
        return os.cpu_count() or 1


def ngspice():
    exe = shutil.which("ngspice")
    if exe is None:
        raise RunFailed("ngspice is not on PATH")
    return exe


# A bad instance parameter shows in ngspice 45 logs as "unknown parameter", "15 formal but 14 actual
# params", "Undefined parameter" or "no such parameter" (the last one from alter, after which it runs
# on and exits 0). A blank value followed by another parameter, or an unknown name, on a subcircuit
# instance passes without a word (l falls back to 1 um), so cells.parse_netlist checks every device line.
_ERR = re.compile(r"^\s*(error|fatal)\b|measure.*failed|no such vector|syntax error"
                  r"|unknown parameter|\d+ formal but \d+ actual param|undefined parameter|no such parameter",
                  re.I | re.M)


PR_SET_PDEATHSIG = 1


@functools.cache
def _prctl():
    try:
        call = ctypes.CDLL(None, use_errno=True).prctl
    except AttributeError:
        raise RunFailed("no prctl in the C library: ngspice children need Linux's parent-death "
                        "signal") from None
    call.argtypes = [ctypes.c_int, ctypes.c_ulong, ctypes.c_ulong, ctypes.c_ulong, ctypes.c_ulong]
    call.restype = ctypes.c_int
    return call


def _die_with(parent, prctl):
    """preexec_fn of an ngspice child: SIGKILL when the thread that started it ends. That thread
    waits for the child in run(), so only the death of the whole process can end it first."""
    if prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    # the parent may have died between the fork and the prctl
    if os.getppid() != parent:
        os.kill(os.getpid(), signal.SIGKILL)


def dies_with_us():
    """preexec_fn for a child that must end when this process ends (kill -9 included)."""
    return functools.partial(_die_with, os.getpid(), _prctl())


_running = set()           # Popen objects of the ngspice processes now running
_running_lock = threading.Lock()
_stopping = False          # set while an interrupt stops the runs: no new run starts
TERM_POLLS = 40            # after SIGTERM, this many polls 0.05 s apart before SIGKILL


def _signal_group(proc, sig):
    if proc.poll() is None:
        try:
            os.killpg(proc.pid, sig)
        except ProcessLookupError:
            pass


def _terminate(procs):
    """SIGTERM to each process group, up to TERM_POLLS polls 0.05 s apart, then SIGKILL; wait."""
    for proc in procs:
        _signal_group(proc, signal.SIGTERM)
    for _ in range(TERM_POLLS):
        if all(proc.poll() is not None for proc in procs):
            break
        time.sleep(0.05)
    for proc in procs:
        _signal_group(proc, signal.SIGKILL)
    for proc in procs:
        proc.wait()


def stop_all():
    """Stop every running ngspice (SIGTERM, then SIGKILL after TERM_POLLS polls); no new run
    starts until resume() is called. Returns the number of processes that were running."""
    global _stopping
    with _running_lock:
        _stopping = True
        procs = list(_running)
    _terminate(procs)
    return len(procs)


def resume():
    """Allow new runs again (after stop_all and after every worker has returned)."""
    global _stopping
    with _running_lock:
        _stopping = False


def run(deck_path, results_name):
    """Run one deck in its folder; return the lines of its results file."""
    deck_path = Path(deck_path)
    log = deck_path.with_suffix(".log")
    res = deck_path.parent / results_name
    if res.exists():
        res.unlink()
    exe = ngspice()
    die_with_us = dies_with_us()
    with open(log, "w") as fh:
        # start and register under one lock, so that stop_all sees every process it must stop;
        # the absolute deck path names the run folder in the process list
        with _running_lock:
            if _stopping:
                raise RunFailed("stopped: interrupted before the run started", deck_path)
            try:
                proc = subprocess.Popen([exe, "-b", str(deck_path.resolve())], cwd=deck_path.parent,
                                        stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                        process_group=0, preexec_fn=die_with_us)
            except subprocess.SubprocessError as e:
                raise RunFailed(f"ngspice did not start: {e}", deck_path, log) from None
            _running.add(proc)
        try:
            proc.wait()
        except BaseException:
            _terminate([proc])
            raise
        finally:
            with _running_lock:
                _running.discard(proc)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise RunFailed(f"ngspice exited {proc.returncode}", deck_path, log)
    m = _ERR.search(text)
    if m:
        start, end = text.rfind("\n", 0, m.start()) + 1, text.find("\n", m.end())
        raise RunFailed(f"ngspice reported: {text[start:end if end >= 0 else None].strip()}", deck_path, log)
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


class _NotStarted(Exception):
    """A queued task that a failure or an interrupt kept from starting."""


class Pool:
    """--jobs workers, each with its own run folder (w0, w1, ...); a task is a callable taking it."""

    def __init__(self, root, jobs):
        self.root = Path(root)
        self.jobs = int(jobs)
        if self.jobs < 1:
            raise ValueError(f"a pool needs at least one worker, not {jobs!r}")
        self._free = list(range(self.jobs))
        self._lock = threading.Lock()

    def _take(self):
        with self._lock:
            return self._free.pop()

    def _give(self, k):
        with self._lock:
            self._free.append(k)

    def map(self, tasks, label=None, weights=None):
        """tasks: list of callables taking a folder; run longest first (caller sorts); keep order.

        With a label, each finished task of one or more points prints `<label>: <done> of <total>
        points` to stderr, where weights[i] is task i's number of table points (1 each without
        weights). The first
        task that fails cancels the queued tasks; the running ones finish, then its error is
        raised. An interrupt stops every running ngspice, cancels the queued tasks, waits for
        the workers and propagates."""
        tasks = list(tasks)
        if weights is None:
            weights = [1] * len(tasks)
        else:
            weights = list(weights)
            if len(weights) != len(tasks):
                raise ValueError(f"{len(weights)} weights for {len(tasks)} tasks")
            if any(isinstance(w, bool) or not isinstance(w, numbers.Integral) or w < 0 for w in weights):
                raise ValueError("weights are the tasks' numbers of points, integers >= 0")
        total = sum(weights)

        stop = threading.Event()        # set by a failed task or an interrupt: start no more

        def wrap(task):
            if stop.is_set():
                raise _NotStarted()
            k = self._take()
            try:
                folder = self.root / f"w{k}"
                folder.mkdir(parents=True, exist_ok=True)
                return task(folder)
            except BaseException:
                stop.set()
                raise
            finally:
                self._give(k)

        ex = ThreadPoolExecutor(max_workers=self.jobs)
        try:
            futs = [ex.submit(wrap, t) for t in tasks]
            index = {f: i for i, f in enumerate(futs)}
            pending, done_points = set(futs), 0
            while pending:
                finished, pending = wait(pending, return_when=FIRST_COMPLETED)
                if any(f.exception() is not None for f in finished):
                    ex.shutdown(wait=True, cancel_futures=True)
                    failed = [f for f in futs if f.done() and not f.cancelled()
                              and f.exception() is not None and not isinstance(f.exception(), _NotStarted)]
                    raise failed[0].exception()
                if label is not None:
                    for f in sorted(finished, key=index.get):
                        if weights[index[f]]:          # a task of no points (a capacitance deck) prints nothing
                            done_points += weights[index[f]]
                            print(f"{label}: {done_points} of {total} points", file=sys.stderr, flush=True)
            return [f.result() for f in futs]
        except KeyboardInterrupt:
            stop.set()
            ex.shutdown(wait=False, cancel_futures=True)
            stop_all()
            ex.shutdown(wait=True)
            resume()        # every worker has returned: later runs may start again
            raise
        finally:
            ex.shutdown(wait=True)
