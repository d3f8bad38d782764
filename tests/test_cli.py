"""The command line: help texts, option values, messages, the interrupt and SIGTERM (exit 130
and 143, every ngspice child stopped, no output file left), the output and build folders."""

import argparse
import os
import re
import signal
import subprocess
import sys
import time

import pytest

from chardrift import cli, fileio, lock
from chardrift.errors import InputError, OptionError, RunFailed
from helpers import default_sigint
from conftest import need_tools
from test_folders import hold, let_go, run_read_only
from test_spice import KILL_POLLS, LONG_DECK, end_leftovers, ngspice_in, no_ngspice_within, wait_for_ngspice

PROGRESS = re.compile(r"^\S.*: \d+ of \d+ points$")


def _subparsers(parser):
    return next((a for a in parser._actions if isinstance(a, argparse._SubParsersAction)), None)


def _commands():
    """name -> subparser, from the parser itself (a new command is walked too); a command with
    commands of its own (check) gives one entry each, named "check aging"."""
    out = {}
    for name, sp in _subparsers(cli._parser()).choices.items():
        inner = _subparsers(sp)
        if inner is None:
            out[name] = sp
        else:
            out.update({f"{name} {what}": isp for what, isp in inner.choices.items()})
    return out


def _argv(name, parser, *extra):
    """A command line of `name` with a placeholder for each positional and required option."""
    argv = name.split()
    for a in parser._actions:
        if not a.option_strings:
            argv.append(a.choices[0] if a.choices else "x")
        elif a.required:
            argv += [a.option_strings[0], "x"]
    return argv + list(extra)


def _with_option(option):
    return [n for n, sp in _commands().items()
            if any(option in a.option_strings for a in sp._actions)]


# ---- help texts -----------------------------------------------------------------------------------

def test_every_option_of_every_command_has_help():
    commands = _commands()
    assert {"mission", "compare", "char", "check aging", "check sheet", "sheet"} <= set(commands)
    for name, sp in commands.items():
        for a in sp._actions:
            label = a.option_strings[0] if a.option_strings else a.dest
            assert a.help and a.help != argparse.SUPPRESS and a.help.strip(), f"{name} {label}"


def test_every_command_has_help():
    helps = {}
    for name, sp in _subparsers(cli._parser()).choices.items():
        outer = _subparsers(cli._parser())
        helps[name] = next(c.help for c in outer._choices_actions if c.dest == name)
        inner = _subparsers(sp)
        if inner is not None:
            helps.update({f"{name} {c.dest}": c.help for c in inner._choices_actions})
    assert set(_commands()) <= set(helps)
    assert all(h and h.strip() for h in helps.values())


def test_each_check_lists_only_its_own_options():
    aging = {a.option_strings[0] if a.option_strings else a.dest for a in _commands()["check aging"]._actions}
    sheet = {a.option_strings[0] if a.option_strings else a.dest for a in _commands()["check sheet"]._actions}
    assert {"--aged", "--view", "--cells", "cells_dir"} <= aging and not {"--lib", "--out"} & aging
    assert {"--lib", "--out"} <= sheet and not {"--aged", "--view", "--cells", "cells_dir"} & sheet
    args = cli._parser().parse_args(["check", "sheet", "--lib", "x.lib"])
    assert (args.what, args.lib) == ("sheet", "x.lib")


def test_an_option_of_the_other_check_is_argparse_exit_2(capsys):
    with pytest.raises(SystemExit) as e:
        cli.main(["check", "sheet", "--lib", "x.lib", "--aged", "y.lib"])
    assert e.value.code == 2
    assert "unrecognized arguments: --aged y.lib" in capsys.readouterr().err


def test_help_names_the_values_and_defaults():
    char = {a.dest: a.help for a in _commands()["char"]._actions}
    assert "1mo" in char["age"] and "default the mission's own `age`" in char["age"]
    assert "PCG64" in char["seed"] and "default 11" in char["seed"]
    assert "trap" in char["method"] and "ea" in char["method"] and "perm" in char["method"]
    assert "kit" in char["corner"]
    assert "tests/cases/traps_sky130_pfet.csv" in char["traps"]
    assert "default the CPUs this process may run on" in char["jobs"]
    assert "from 0 to 1" in {a.dest: a.help for a in _commands()["mission"]._actions}["duty"]


@pytest.mark.parametrize("cpus", [{2}, {0, 3, 4}])
def test_jobs_help_gives_the_default_of_this_process(monkeypatch, cpus):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(cpus))
    for command in ("compare", "char", "check aging", "check sheet"):
        jobs = {a.dest: a.help for a in _commands()[command]._actions}["jobs"]
        assert f"(its affinity, {len(cpus)} here)" in jobs, (command, jobs)


def test_mission_and_compare_take_a_name_or_nothing():
    mission = {a.dest: a.help for a in _commands()["mission"]._actions}["mission"]
    assert "missions/<name>.yaml" in mission and "hot_cycle" in mission
    assert cli._parser().parse_args(["compare"]).missions_dir is None


# ---- messages ---------------------------------------------------------------------------------------

def test_an_input_error_names_its_line_only_where_one_applies():
    assert str(InputError("m.yaml", 4, "phases[0].duty", "1.5 is outside 0 to 1")) == \
        "m.yaml:4: phases[0].duty: 1.5 is outside 0 to 1"
    assert str(InputError("m.yaml", 0, "mission", "empty file")) == "m.yaml: mission: empty file"
    assert str(InputError("m.yaml", None, "mission", "empty file")) == "m.yaml: mission: empty file"


def test_an_option_error_names_the_option_or_the_argument():
    assert str(OptionError("--age", "7 has no unit")) == "option --age: 7 has no unit"
    assert str(OptionError("mission", "not found")) == "argument mission: not found"


def test_errors_cross_a_process_boundary_whole():
    """A worker process sends its error back by pickle; the message, file, line and option survive."""
    import pickle
    e = pickle.loads(pickle.dumps(InputError("m.yaml", 4, "phases[0].duty", "1.5 is outside 0 to 1")))
    assert (str(e), e.file, e.line, e.field) == ("m.yaml:4: phases[0].duty: 1.5 is outside 0 to 1", "m.yaml", 4,
                                                 "phases[0].duty")
    o = pickle.loads(pickle.dumps(OptionError("--age", "7 has no unit")))
    assert (str(o), o.option) == ("option --age: 7 has no unit", "--age")


def test_no_numpy_repr_in_messages():
    """A numpy scalar printed with !r reads np.float64(...); the comparison says the number."""
    import numpy as np

    from chardrift import compare
    with pytest.raises(ValueError) as e:
        compare.figures(np.array([1.0, np.nan]), np.array([1.0, 1.0]))
    assert str(e.value) == "model point 1 is not a finite number: nan"


# ---- option values ----------------------------------------------------------------------------------

def test_jobs_is_on_every_command_that_runs_workers():
    assert set(_with_option("--jobs")) == {"compare", "char", "check aging", "check sheet", "sheet", "pslut build"}


@pytest.mark.parametrize("command", ["compare", "char", "check aging", "check sheet", "sheet", "pslut build"])
@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_is_exit_2_naming_jobs(capsys, command, jobs):
    argv = _argv(command, _commands()[command], "--jobs", jobs)
    assert cli.main(argv) == 2
    err = capsys.readouterr().err
    assert err.startswith("chardrift: input error: option --jobs: "), err
    assert len(err.splitlines()) == 1


@pytest.mark.parametrize("command", ["compare", "char", "check aging", "check sheet"])
def test_one_job_and_no_jobs_pass_the_check(command):
    sp = _commands()[command]
    for extra in (["--jobs", "1"], []):
        args = cli._parser().parse_args(_argv(command, sp, *extra))
        cli._check_options(args)
    assert cli._parser().parse_args(_argv(command, sp)).jobs is None


@pytest.mark.parametrize("command", ["compare", "char", "check aging", "check sheet"])
@pytest.mark.parametrize("jobs", ["x", "1.5", ""])
def test_jobs_not_an_integer_is_argparse_exit_2(capsys, command, jobs):
    with pytest.raises(SystemExit) as e:
        cli.main(_argv(command, _commands()[command], "--jobs", jobs))
    assert e.value.code == 2
    assert "argument --jobs: invalid int value" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["mission", "compare", "char"])
def test_seed_below_zero_is_exit_2_naming_seed(capsys, command):
    assert cli.main(_argv(command, _commands()[command], "--seed", "-1")) == 2
    assert capsys.readouterr().err.startswith("chardrift: input error: option --seed: ")
    args = cli._parser().parse_args(_argv(command, _commands()[command], "--seed", "0"))
    cli._check_options(args)


def test_char_out_naming_a_file_is_exit_2_before_any_run(capsys, tmp_path, root, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("a simulation started")
    monkeypatch.setattr("chardrift.spice.run", no_run)
    taken = tmp_path / "out"
    taken.write_text("a file\n")
    argv = ["char", str(root / "cells"), "--cells", "sky130_fd_sc_hd__inv_1", "--out", str(taken),
            "--build", str(tmp_path / "build")]
    assert cli.main(argv) == 2
    assert capsys.readouterr().err.startswith("chardrift: input error: option --out: ")
    assert taken.read_text() == "a file\n"
    assert cli.main(argv + ["--mission", "hot_cycle"]) == 2


@pytest.mark.parametrize("duty", ["x", "", "0.9x", "nan", "inf"])
def test_duty_not_a_number_is_argparse_exit_2(capsys, duty):
    with pytest.raises(SystemExit) as e:
        cli.main(["mission", "m.yaml", "--duty", duty])
    assert e.value.code == 2
    assert "argument --duty: " in capsys.readouterr().err


@pytest.mark.parametrize("duty,value", [("0.9", 0.9), ("1e-3", 0.001), ("1.5", 1.5), ("0", 0.0)])
def test_duty_parses_as_a_number(duty, value):
    """The parser reads the number; its range, 0 to 1, is the missions code's check."""
    assert cli._parser().parse_args(["mission", "m.yaml", "--duty", duty]).duty == value
    assert cli._parser().parse_args(["mission", "m.yaml"]).duty is None


# ---- interrupt -----------------------------------------------------------------------------------

def test_interrupt_is_one_line_and_exit_130(capsys, monkeypatch):
    from chardrift import compare

    def interrupted(args):
        raise KeyboardInterrupt

    monkeypatch.setattr(compare, "cmd_compare", interrupted)
    assert cli.main(["compare", "missions"]) == 130
    cap = capsys.readouterr()
    assert cap.err == "chardrift: interrupted\n" and cap.out == ""


@pytest.mark.parametrize("command", ["char", "check aging"])
def test_sigterm_is_exit_143_for_the_ngspice_commands(capsys, monkeypatch, tmp_path, command):
    """The TERM is sent to this process only once the handler is seen in place (a missing handler
    fails the test instead of ending it); afterwards the handler before is back."""
    import importlib
    module = importlib.import_module({"char": "chardrift.char", "check aging": "chardrift.checks"}[command])
    before = signal.getsignal(signal.SIGTERM)

    def terminated(args):
        assert signal.getsignal(signal.SIGTERM) is cli._terminate
        os.kill(os.getpid(), signal.SIGTERM)
        time.sleep(30)
        raise AssertionError("no Terminated within 30 s of the signal")

    monkeypatch.setattr(module, f"cmd_{command.split()[0]}", terminated)
    assert cli.main(_argv(command, _commands()[command], "--build", str(tmp_path / "build"))) == 143
    cap = capsys.readouterr()
    assert cap.err == "chardrift: terminated\n" and cap.out == ""
    assert signal.getsignal(signal.SIGTERM) is before
    assert not (tmp_path / "build").exists()                # the lock went with the run


def test_no_sigterm_handler_for_commands_without_ngspice(monkeypatch, tmp_path):
    from chardrift import missions_cli
    before = signal.getsignal(signal.SIGTERM)
    seen = []
    monkeypatch.setattr(missions_cli, "cmd_mission", lambda args: seen.append(signal.getsignal(signal.SIGTERM)) or 0)
    assert cli.main(["mission", "hot_cycle", "--out", str(tmp_path)]) == 0
    assert seen == [before]


def test_write_interrupted_before_the_rename_leaves_nothing(tmp_path, monkeypatch):
    (tmp_path / "kept.lib").write_text("old\n")

    def interrupted(src, dst):
        raise KeyboardInterrupt

    monkeypatch.setattr(fileio.os, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        fileio.write_atomic(tmp_path / "new.lib", "library (x) {}\n")
    with pytest.raises(KeyboardInterrupt):
        fileio.write_atomic(tmp_path / "kept.lib", "new\n")
    assert sorted(p.name for p in tmp_path.iterdir()) == ["kept.lib"]
    assert (tmp_path / "kept.lib").read_text() == "old\n"


def test_write_interrupted_mid_text_leaves_nothing(tmp_path, monkeypatch):
    real_fdopen = fileio.os.fdopen

    class HalfFile:
        def __init__(self, fh):
            self.fh = fh

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            self.fh.close()

        def write(self, text):
            self.fh.write(text[:len(text) // 2])
            self.fh.flush()
            raise KeyboardInterrupt

    monkeypatch.setattr(fileio.os, "fdopen", lambda fd, mode: HalfFile(real_fdopen(fd, mode)))
    with pytest.raises(KeyboardInterrupt):
        fileio.write_atomic(tmp_path / "out" / "v.lib", "library (v) {}\n" * 100)
    assert [p for p in tmp_path.rglob("*") if p.is_file()] == []


def test_a_write_gives_the_file_and_nothing_beside_it(tmp_path):
    fileio.write_atomic(tmp_path / "a" / "v.lib", "text\n")
    assert [p.name for p in (tmp_path / "a").iterdir()] == ["v.lib"]
    assert (tmp_path / "a" / "v.lib").read_text() == "text\n"


def _read_until_progress(proc):
    """stderr lines of proc up to and with its first progress line; fails at the end of stderr."""
    lines = []
    for line in proc.stderr:
        lines.append(line.rstrip("\n"))
        if PROGRESS.match(lines[-1]):
            return lines
    proc.wait()
    raise AssertionError(f"exit {proc.returncode} without a progress line:\n" + "\n".join(lines))


POOL_SCRIPT = """
import sys
from pathlib import Path
from chardrift import spice

root = Path(sys.argv[1])
QUICK = '''* quick
R1 a 0 1k
V1 a 0 1
.control
set num_threads=1
op
echo "DONE" > res.txt
.endc
.end
'''


def task(name, text):
    def run(folder):
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        return spice.run(deck, "res.txt")
    return run


tasks = [task("quick", QUICK)] + [task(f"long{k}", Path(sys.argv[2]).read_text()) for k in range(3)]
try:
    spice.Pool(root / "runs", 2).map(tasks, label="standin", weights=[1, 100, 100, 100])
except KeyboardInterrupt:
    print("chardrift: interrupted", file=sys.stderr)
    sys.exit(130)
"""


def test_interrupt_stops_the_pool_stand_in(tmp_path, root):
    """spice.Pool directly, two workers: a quick run, then three long ones. At the first progress
    line, SIGINT: every ngspice under the folder is gone, the third long run never started."""
    need_tools()
    long_deck = tmp_path / "long.txt"
    long_deck.write_text(LONG_DECK)
    proc = subprocess.Popen([sys.executable, "-c", POOL_SCRIPT, str(tmp_path), str(long_deck)],
                            cwd=root, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True,
                            preexec_fn=default_sigint)
    try:
        assert _read_until_progress(proc)[-1] == "standin: 1 of 301 points"
        wait_for_ngspice(tmp_path, proc)
        proc.send_signal(signal.SIGINT)
        err = proc.stderr.read()
        proc.wait()
        assert proc.returncode == 130, err
        assert err.splitlines() == ["chardrift: interrupted"], err
        assert ngspice_in(tmp_path) == []
        started = sorted((tmp_path / "runs").rglob("long*.sp"))
        assert len(started) == 2, started                 # the third was queued: cancelled
        for deck in started:                               # both stopped before their end
            log = deck.with_suffix(".log").read_text(errors="replace")
            assert "No. of Data Rows" not in log, deck
    finally:
        if proc.poll() is None:
            proc.kill()
            proc.wait()
        end_leftovers(tmp_path)


@pytest.mark.parametrize("sig,code,word", [(signal.SIGINT, 130, "interrupted"), (signal.SIGTERM, 143, "terminated")],
                         ids=["SIGINT", "SIGTERM"])
def test_a_signal_stops_char(tmp_path, root, sig, code, word):
    """`chardrift char` of inv_1 on two workers, SIGINT or SIGTERM (as `timeout` sends it) once an ngspice
    runs: the signal's exit code, one line, no ngspice left running a deck under the build folder (each
    sits in its own process group, so only chardrift can stop it), no file under the output folder."""
    need_tools()
    out, build = tmp_path / "out", tmp_path / "build"
    proc = subprocess.Popen([sys.executable, "-m", "chardrift", "char", "cells/",
                             "--cells", "sky130_fd_sc_hd__inv_1", "--jobs", "2",
                             "--out", str(out), "--build", str(build)],
                            cwd=root, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True,
                            preexec_fn=default_sigint)
    try:
        _read_until_progress(proc)
        wait_for_ngspice(build, proc)
        proc.send_signal(sig)
        err = proc.stderr.read()
        proc.wait()
        assert proc.returncode == code, err
        assert err.splitlines()[-1] == f"chardrift: {word}", err
        assert err.count(word) == 1 and "Traceback" not in err, err
        assert ngspice_in(build) == []
        assert [p for p in out.rglob("*") if p.is_file()] == []
    finally:
        if proc.poll() is None:
            proc.kill()
            proc.wait()
        end_leftovers(build)


def test_kill_9_of_char_leaves_no_ngspice(tmp_path, root):
    """`chardrift char` of inv_1 on two workers, kill -9 once an ngspice runs: no handler of ours
    runs, and every ngspice under the build folder is gone within KILL_POLLS polls."""
    need_tools()
    build = tmp_path / "build"
    proc = subprocess.Popen([sys.executable, "-m", "chardrift", "char", "cells/",
                             "--cells", "sky130_fd_sc_hd__inv_1", "--jobs", "2",
                             "--out", str(tmp_path / "out"), "--build", str(build)],
                            cwd=root, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    try:
        _read_until_progress(proc)
        wait_for_ngspice(build, proc)
        proc.kill()
        proc.wait()
        assert no_ngspice_within(build, KILL_POLLS), ngspice_in(build)
    finally:
        if proc.poll() is None:
            proc.kill()
            proc.wait()
        end_leftovers(build)


# ---- output and build folders ----------------------------------------------------------------------

def _folder_argv(command, tmp_path, **given):
    """A command line of `command` with --out and --build (those it has) in tmp_path, or as given."""
    options = {a.option_strings[0] for a in _commands()[command]._actions if a.option_strings}
    extra = []
    for option in ("--out", "--build"):
        if option in options:
            extra += [option, str(given.get(option[2:], tmp_path / option[2:]))]
    return _argv(command, _commands()[command], *extra)


def _no_work(monkeypatch):
    def work(args):
        raise AssertionError("the command started")
    monkeypatch.setattr(cli, "_run", work)


def test_the_commands_with_folders():
    assert set(_with_option("--out")) == {"mission", "char", "check sheet", "sheet", "pslut study", "pslut build"}
    assert set(_with_option("--build")) == {"char", "check aging", "check sheet", "sheet"}


@pytest.mark.parametrize("command,option", [(c, o) for o in ("--out", "--build")
                                            for c in ("mission", "char", "check aging", "check sheet", "sheet",
                                                      "pslut study", "pslut build")
                                            if (c, o) not in {("check aging", "--out"), ("mission", "--build"),
                                                              ("pslut study", "--build"), ("pslut build", "--build")}])
def test_an_unwritable_folder_is_exit_2_before_any_work(capsys, monkeypatch, tmp_path, command, option):
    """A folder under a regular file cannot be made, by root either."""
    _no_work(monkeypatch)
    (tmp_path / "file").write_text("a file\n")
    bad = tmp_path / "file" / "folder"
    assert cli.main(_folder_argv(command, tmp_path, **{option[2:]: bad})) == 2
    assert capsys.readouterr().err == (f"chardrift: input error: option {option}: {bad} cannot be made: "
                                       f"{tmp_path / 'file'} is a file, not a folder\n")
    assert [p.name for p in tmp_path.iterdir()] == ["file"]


@pytest.mark.parametrize("command", ["char", "check aging", "check sheet", "sheet"])
def test_a_build_folder_in_use_is_exit_2_before_any_work(capsys, monkeypatch, tmp_path, command):
    _no_work(monkeypatch)
    build = tmp_path / "build"
    build.mkdir()
    holder = hold(build / lock.NAME)
    try:
        assert cli.main(_folder_argv(command, tmp_path)) == 2
    finally:
        let_go(holder)
    assert capsys.readouterr().err == (f"chardrift: input error: option --build: {build} is in use by another "
                                       f"chardrift run (process {holder.pid}); a build folder holds one run "
                                       "at a time\n")


@pytest.mark.parametrize("command", ["mission", "compare"])
def test_commands_without_a_build_folder_take_no_lock(monkeypatch, tmp_path, command):
    def no_lock(folder):
        raise AssertionError(f"{command} locked {folder}")
    monkeypatch.setattr(cli, "BuildLock", no_lock)
    monkeypatch.setattr(cli, "_run", lambda args: 0)
    assert cli.main(_folder_argv(command, tmp_path)) == 0


@pytest.mark.parametrize("end", [0, 1, InputError("m.yaml", 3, "age", "bad"), RunFailed("ngspice exited 1"),
                                 KeyboardInterrupt()], ids=["exit 0", "exit 1", "input error", "run failed",
                                                            "interrupt"])
def test_the_build_lock_goes_with_every_end_of_a_run(capsys, monkeypatch, tmp_path, end):
    build = tmp_path / "build"
    build.mkdir()
    seen = []

    def run(args):
        seen.append((build / lock.NAME).read_text())
        if isinstance(end, BaseException):
            raise end
        return end

    monkeypatch.setattr(cli, "_run", run)
    cli.main(_folder_argv("char", tmp_path))
    assert seen == [f"{os.getpid()}\n"]
    assert list(build.iterdir()) == []
    with lock.BuildLock(build):
        pass


READ_ONLY_CASES = {
    "char, read-only --out": ["char", "cells/", "--cells", "sky130_fd_sc_hd__inv_1", "--jobs", "1",
                              "--out", "{ro}", "--build", "{tmp}/build"],
    "char, --out under a read-only folder": ["char", "cells/", "--cells", "sky130_fd_sc_hd__inv_1", "--jobs", "1",
                                             "--out", "{ro}/out", "--build", "{tmp}/build"],
    "char, read-only --build": ["char", "cells/", "--cells", "sky130_fd_sc_hd__inv_1", "--jobs", "1",
                                "--out", "{tmp}/out", "--build", "{ro}"],
    "mission, read-only --out": ["mission", "hot_cycle", "--out", "{ro}"],
    "mission, --out under a read-only folder": ["mission", "hot_cycle", "--out", "{ro}/out"],
}


@pytest.mark.parametrize("case", list(READ_ONLY_CASES))
def test_a_read_only_folder_is_exit_2_before_any_work(tmp_path, root, case):
    """The folder is a read-only bind mount (see test_folders), which root cannot write either. One
    line naming the option and the folder, no traceback, and nothing made for the run."""
    ro = tmp_path / "ro"
    ro.mkdir()
    argv = [a.format(ro=ro, tmp=tmp_path) for a in READ_ONLY_CASES[case]]
    option = next(a for a, value in zip(argv, argv[1:]) if value.startswith(str(ro)))
    folder = argv[argv.index(option) + 1]
    r = run_read_only(ro, [sys.executable, "-m", "chardrift", *argv], root)
    assert r.returncode == 2, r.stderr
    assert r.stderr.startswith(f"chardrift: input error: option {option}: {folder} cannot be written")
    assert r.stderr.endswith(": Read-only file system\n") and len(r.stderr.splitlines()) == 1, r.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["ro"]


def _lib(folder):
    return (folder / "fresh_tt_025C_1v80.lib").read_text()


def test_two_chars_on_one_build_folder(tmp_path, root):
    """Two runs of inv_1's fresh view started together on one build folder: one exits 2 while the
    other still runs, naming the folder and the other's pid, and the other's library equals that of
    a run alone on its own build folder."""
    need_tools()
    char = [sys.executable, "-m", "chardrift", "char", "cells/", "--cells", "sky130_fd_sc_hd__inv_1", "--jobs", "2"]
    alone = subprocess.run(char + ["--out", str(tmp_path / "alone"), "--build", str(tmp_path / "alone_build")],
                           cwd=root, capture_output=True, text=True)
    assert alone.returncode == 0, alone.stderr

    build = tmp_path / "build"
    runs = [subprocess.Popen(char + ["--out", str(tmp_path / f"out{k}"), "--build", str(build)], cwd=root,
                             stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True) for k in range(2)]
    try:
        while all(r.poll() is None for r in runs):
            time.sleep(0.025)
        second = next(k for k, r in enumerate(runs) if r.poll() is not None)
        first = 1 - second
        assert runs[first].poll() is None, "the first run ended as early as the second"
        err = runs[second].stderr.read()
        assert runs[second].returncode == 2, err
        assert err == (f"chardrift: input error: option --build: {build} is in use by another chardrift run "
                       f"(process {runs[first].pid}); a build folder holds one run at a time\n")
        assert not (tmp_path / f"out{second}").exists()

        err = runs[first].stderr.read()
        runs[first].wait()
        assert runs[first].returncode == 0, err
        assert _lib(tmp_path / f"out{first}") == _lib(tmp_path / "alone")
    finally:
        for r in runs:
            if r.poll() is None:
                r.kill()
                r.wait()
        end_leftovers(build)
