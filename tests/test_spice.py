"""The ngspice runner: a garbled deck, a missing results file and a value that does not parse fail;
the pool keeps task order, counts progress in points, and an interrupt stops every ngspice."""

import io
import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from chardrift import spice
from chardrift.errors import RunFailed
from helpers import default_sigint
from conftest import need_tools


def test_fill_needs_every_placeholder():
    assert spice.fill("R1 a b @{r}", {"r": 5}) == "R1 a b 5"
    with pytest.raises(KeyError):
        spice.fill("R1 a b @{r} @{c}", {"r": 5})


def test_garbled_deck_fails_with_deck_and_log(tmp_path):
    need_tools()
    deck = tmp_path / "bad.sp"
    deck.write_text("* garbled\nR1 a 0 1k\nXU1 a b nosuchsubckt\n.control\nop\n"
                    "echo \"X $&v(a)\" > res.txt\n.endc\n.end\n")
    with pytest.raises(RunFailed) as e:
        spice.run(deck, "res.txt")
    assert "bad.sp" in str(e.value) and "bad.log" in str(e.value)


def test_missing_results_fail(tmp_path):
    need_tools()
    deck = tmp_path / "quiet.sp"
    deck.write_text("* no results\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RunFailed) as e:
        spice.run(deck, "res.txt")
    assert "no results" in str(e.value)


@pytest.mark.parametrize("tok", ["dly", "nan", "inf", "-inf", ""])
def test_unparsed_or_infinite_value_fails(tok):
    with pytest.raises(RunFailed):
        spice.parse_number(tok, "d.sp", "d.log")


def test_a_number_parses():
    assert spice.parse_number("1.25e-10", "d.sp", "d.log") == 1.25e-10


# ---- workers --------------------------------------------------------------------------------------

@pytest.mark.parametrize("cpus", [{0}, {1, 5, 6}])
def test_default_jobs_are_the_cpus_this_process_may_use(monkeypatch, cpus):
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(cpus))
    assert spice.default_jobs() == len(cpus)


def test_default_jobs_without_an_affinity_call(monkeypatch):
    monkeypatch.delattr(os, "sched_getaffinity")
    monkeypatch.setattr(os, "cpu_count", lambda: 3)
    assert spice.default_jobs() == 3
    monkeypatch.setattr(os, "cpu_count", lambda: None)
    assert spice.default_jobs() == 1


# ---- the pool: order, progress, failures ----------------------------------------------------------

def test_pool_needs_a_worker(tmp_path):
    with pytest.raises(ValueError):
        spice.Pool(tmp_path, 0)
    assert spice.Pool(tmp_path, 1).jobs == 1


def test_progress_counts_points_of_finished_tasks(tmp_path, capsys):
    pool = spice.Pool(tmp_path, 1)
    got = pool.map([lambda f, k=k: k for k in range(3)], label="fresh_tt_025C_1v80 delay",
                   weights=[250, 250, 13])
    assert got == [0, 1, 2]
    assert capsys.readouterr().err.splitlines() == [
        "fresh_tt_025C_1v80 delay: 250 of 513 points",
        "fresh_tt_025C_1v80 delay: 500 of 513 points",
        "fresh_tt_025C_1v80 delay: 513 of 513 points"]


def test_progress_one_point_a_task_without_weights(tmp_path, capsys):
    spice.Pool(tmp_path, 1).map([lambda f: 1, lambda f: 2], label="probes")
    assert capsys.readouterr().err.splitlines() == ["probes: 1 of 2 points", "probes: 2 of 2 points"]


def test_no_label_no_progress(tmp_path, capsys):
    assert spice.Pool(tmp_path, 2).map([lambda f: 1, lambda f: 2], weights=[3, 4]) == [1, 2]
    assert capsys.readouterr().err == ""


class Recorder(io.StringIO):
    """A stderr that sets an event when the first progress line is written."""

    def __init__(self):
        super().__init__()
        self.first_line = threading.Event()

    def write(self, text):
        n = super().write(text)
        if "points" in text:
            self.first_line.set()
        return n


@pytest.mark.parametrize("late", [0, 1])
def test_results_keep_task_order_when_tasks_finish_out_of_order(tmp_path, monkeypatch, late):
    """Two workers; the task `late` ends only after the other's progress line is out: results
    stay in task order and the progress counts the early task's points first, in both orders."""
    err = Recorder()
    monkeypatch.setattr(sys, "stderr", err)
    weights = [3, 5]

    def task(k):
        def run(folder):
            if k == late:
                assert err.first_line.wait(60)
            return k
        return run

    got = spice.Pool(tmp_path, 2).map([task(0), task(1)], label="v", weights=weights)
    assert got == [0, 1]
    early = weights[1 - late]
    assert err.getvalue().splitlines() == [f"v: {early} of 8 points", "v: 8 of 8 points"]


@pytest.mark.parametrize("weights", [[1], [1, 2, 3], [1, -1], [1, 1.5], [1, True]])
def test_weights_must_be_one_count_per_task(tmp_path, weights):
    with pytest.raises(ValueError):
        spice.Pool(tmp_path, 1).map([lambda f: 1, lambda f: 2], label="v", weights=weights)


def test_failed_task_raises_and_cancels_the_queue(tmp_path, capsys):
    ran = []

    def bad(folder):
        raise RunFailed("ngspice exited 1", "d.sp", "d.log")

    def good(folder):
        ran.append(folder)
        return 1

    with pytest.raises(RunFailed) as e:
        spice.Pool(tmp_path, 1).map([bad, good, good], label="v", weights=[1, 1, 1])
    assert "d.sp" in str(e.value)
    assert ran == []                                  # queued tasks never started
    assert capsys.readouterr().err == ""              # a failed task counts no points


@pytest.mark.parametrize("names", [("a.sp", "b.sp"), ("b.sp", "a.sp")])
def test_two_failures_raise_the_first_task_s(tmp_path, names):
    """Both tasks start, both fail: the error raised is the first task's, in both orders."""
    both = threading.Barrier(2)

    def bad(name):
        def run(folder):
            both.wait(60)
            raise RunFailed("ngspice exited 1", name)
        return run

    with pytest.raises(RunFailed) as e:
        spice.Pool(tmp_path, 2).map([bad(n) for n in names])
    assert f"deck {names[0]}" in str(e.value)


# ---- stopping ngspice -------------------------------------------------------------------------------

LONG_DECK = """* long RC transient (about 25 s of ngspice): stopped by the tests before it ends
V1 in 0 SIN(0 1 1e6)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
tran 1n 5m
echo "DONE" > res.txt
.endc
.end
"""


def ngspice_in(folder):
    """pids of the ngspice processes whose command line or working folder lies under folder."""
    folder = str(Path(folder).resolve())
    pids = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            cmd = (d / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
            cwd = os.readlink(d / "cwd")
        except OSError:                    # ended meanwhile, or not ours to read
            continue
        if "ngspice" in cmd and (folder in cmd or cwd.startswith(folder)):
            pids.append(int(d.name))
    return pids


def wait_for_ngspice(folder, proc, polls=1200):
    """Poll (at most `polls` times, 0.025 s apart) until an ngspice runs under folder; fail if the
    program under test ends first or none starts."""
    for _ in range(polls):
        if ngspice_in(folder):
            return
        assert proc.poll() is None, proc.communicate()
        time.sleep(0.025)
    raise AssertionError(f"no ngspice started under {folder}")


def end_leftovers(folder):
    """Kill, by pid, any ngspice the tests started that is still running (after the assertion)."""
    for pid in ngspice_in(folder):
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def test_stop_all_with_nothing_running():
    assert spice.stop_all() == 0
    spice.resume()


def test_no_run_starts_while_stopping(tmp_path):
    need_tools()
    deck = tmp_path / "long.sp"
    deck.write_text(LONG_DECK)
    spice.stop_all()
    try:
        with pytest.raises(RunFailed) as e:
            spice.run(deck, "res.txt")
        assert "interrupted" in str(e.value)
        assert ngspice_in(tmp_path) == []
    finally:
        spice.resume()


RUN_SCRIPT = """
import sys
from pathlib import Path
from chardrift import spice
deck = Path(sys.argv[1])
try:
    spice.run(deck, "res.txt")
except KeyboardInterrupt:
    print("stopped", file=sys.stderr)
    sys.exit(130)
"""


def test_interrupt_stops_a_run_in_the_main_thread(tmp_path, root):
    need_tools()
    deck = tmp_path / "long.sp"
    deck.write_text(LONG_DECK)
    proc = subprocess.Popen([sys.executable, "-c", RUN_SCRIPT, str(deck)], cwd=root,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            preexec_fn=default_sigint)
    try:
        wait_for_ngspice(tmp_path, proc)
        proc.send_signal(signal.SIGINT)
        out, err = proc.communicate()
        assert proc.returncode == 130, err
        assert err.splitlines()[-1] == "stopped"
        assert ngspice_in(tmp_path) == []
        assert not (tmp_path / "res.txt").exists()
    finally:
        if proc.poll() is None:
            proc.kill()
            proc.wait()
        end_leftovers(tmp_path)


# ---- a killed parent -------------------------------------------------------------------------------

KILL_POLLS = 200           # polls 0.025 s apart after the kill -9, before the test fails

KILLED_SCRIPT = """
import sys
from pathlib import Path
from chardrift import spice

root, where = Path(sys.argv[1]), sys.argv[2]
text = Path(sys.argv[3]).read_text()


def task(folder):
    deck = folder / "long.sp"
    deck.write_text(text)
    return spice.run(deck, "res.txt")


if where == "main thread":
    (root / "main").mkdir()
    task(root / "main")
else:
    spice.Pool(root / "runs", 2).map([task, task])
"""


def no_ngspice_within(folder, polls):
    for _ in range(polls):
        if not ngspice_in(folder):
            return True
        time.sleep(0.025)
    return False


@pytest.mark.parametrize("where", ["main thread", "pool"])
def test_kill_9_of_the_parent_ends_its_ngspice(tmp_path, root, where):
    """ngspice started from the main thread, and from two pool workers: after a kill -9 of the
    Python process (no handler runs), none is left within KILL_POLLS polls."""
    need_tools()
    deck = tmp_path / "long.txt"
    deck.write_text(LONG_DECK)
    proc = subprocess.Popen([sys.executable, "-c", KILLED_SCRIPT, str(tmp_path), where, str(deck)], cwd=root,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    try:
        wait_for_ngspice(tmp_path, proc)
        if where == "pool":
            for _ in range(1200):
                if len(ngspice_in(tmp_path)) == 2:
                    break
                time.sleep(0.025)
            assert len(ngspice_in(tmp_path)) == 2
        proc.kill()
        proc.wait()
        assert no_ngspice_within(tmp_path, KILL_POLLS), ngspice_in(tmp_path)
    finally:
        if proc.poll() is None:
            proc.kill()
            proc.wait()
        end_leftovers(tmp_path)


def test_a_child_whose_parent_is_gone_ends_before_ngspice(tmp_path):
    """The parent died between the fork and the prctl (here: a parent pid that is not ours):
    the child kills itself, and ngspice never runs."""
    need_tools()
    deck = tmp_path / "long.sp"
    deck.write_text(LONG_DECK)
    import functools
    proc = subprocess.Popen([spice.ngspice(), "-b", str(deck)], cwd=tmp_path, stdout=subprocess.DEVNULL,
                            stderr=subprocess.DEVNULL, process_group=0,
                            preexec_fn=functools.partial(spice._die_with, -1, spice._prctl()))
    assert proc.wait(60) == -signal.SIGKILL
    assert ngspice_in(tmp_path) == []


def test_a_failed_prctl_fails_the_run(tmp_path, monkeypatch):
    need_tools()
    deck = tmp_path / "long.sp"
    deck.write_text(LONG_DECK)
    monkeypatch.setattr(spice, "_prctl", lambda: lambda *args: -1)
    with pytest.raises(RunFailed) as e:
        spice.run(deck, "res.txt")
    assert str(e.value).startswith("ngspice did not start: ") and "long.sp" in str(e.value)
    assert ngspice_in(tmp_path) == []
    assert spice._running == set()
