"""The listed-miss hook, run by pytest in temporary projects with their own pending file."""

from pathlib import Path

import pytest

from conftest import need_tools
from listed import ToolMissing, read_rows

pytest_plugins = ["pytester"]

LISTED = Path(__file__).with_name("listed.py")
CONFTEST = """\
import listed


def pytest_configure(config):
    listed.register(config, config.rootpath / "signoff" / "pending")
"""
REASON = "threshold moves by 46.0 mV, limit 50 +- 2 mV (run: the test itself)"
MESSAGE = "threshold moves by 46.0 mV"
NAME = "signoff/pending line 3 test:tests/test_a.py::test_miss"


def project(pytester, rows, files):
    """A temporary project: rootdir with the plugin, signoff/pending with `rows`, tests/<files>."""
    pytester.makeini("[pytest]\n")
    (pytester.path / "listed.py").write_text(LISTED.read_text())
    pytester.makeconftest(CONFTEST)
    (pytester.path / "signoff").mkdir()
    (pytester.path / "signoff" / "pending").write_text(
        "# pending\nplan:thing  not built yet\n" + "".join(r + "\n" for r in rows))
    (pytester.path / "tests").mkdir()
    for name, text in files.items():
        (pytester.path / "tests" / name).write_text(text)


def run(pytester, *args):
    return pytester.runpytest_subprocess("-rfEx", *args)


def row(nodeid="tests/test_a.py::test_miss", message=MESSAGE):
    return f"test:{nodeid}  {REASON}  assert: {message}"


MISS = ("def test_miss():\n    vth = 46.0\n"
        "    assert vth == pytest.approx(50.0, abs=2.0), f'threshold moves by {vth} mV'\n")
HEAD = "import pytest\n\n\n"
TWO = HEAD + MISS + "\n\ndef test_other():\n    assert 1 == 1\n"


# ---- (a) a listed failed assertion is a listed miss ----

def test_listed_assertion_failure_is_a_listed_miss(pytester):
    project(pytester, [row()], {"test_a.py": TWO})
    result = run(pytester)
    assert result.ret == 0
    assert result.parseoutcomes() == {"passed": 1, "xfailed": 1}
    result.stdout.fnmatch_lines([f"*XFAIL*test_miss*listed miss, {NAME}: {REASON}*"])


def test_listed_assertion_in_a_helper_is_a_listed_miss(pytester):
    # numpy's testing asserts raise AssertionError too; the failed check need not be a bare assert.
    # Its message spans lines, and the recorded one reads across the line end.
    text = HEAD + ("import numpy as np\n\n\ndef _check(x):\n"
                   "    np.testing.assert_allclose(x, 50.0, atol=2.0)\n\n\n"
                   "def test_miss():\n    _check(46.0)\n")
    recorded = "Not equal to tolerance rtol=1e-07, atol=2 Mismatched elements: 1 / 1"
    project(pytester, [row(message=recorded)], {"test_a.py": text})
    result = run(pytester)
    assert result.ret == 0
    assert result.parseoutcomes() == {"xfailed": 1}


def test_unlisted_assertion_failure_fails(pytester):
    project(pytester, [row("tests/test_a.py::test_other", "assert 1 == 2")],
            {"test_a.py": HEAD + MISS + "\n\ndef test_other():\n    assert 1 == 2\n"})
    result = run(pytester)
    assert result.ret == 1
    assert result.parseoutcomes() == {"failed": 1, "xfailed": 1}
    result.stdout.fnmatch_lines(["FAILED tests/test_a.py::test_miss*"])


# ---- (b) a listed test that raises anything else fails the run ----

@pytest.mark.parametrize("body, kind", [
    ("from chardrift.errors import RunFailed\n    raise RunFailed('no crossing', 'd.sp', 'd.log')",
     "RunFailed"),
    ("{}['vth']", "KeyError"),
    ("open('no-such-sweep.txt')", "FileNotFoundError"),
    ("1 / 0", "ZeroDivisionError"),
    ("pytest.fail('gave up')", "Failed"),
])
def test_listed_other_exception_fails(pytester, body, kind):
    text = HEAD + f"def test_miss():\n    {body}\n    assert 46.0 == 50.0\n"
    project(pytester, [row()], {"test_a.py": text})
    result = run(pytester)
    assert result.ret == 1
    assert result.parseoutcomes() == {"failed": 1}
    result.stdout.fnmatch_lines([f"*{NAME}: the test raised {kind}, not an AssertionError*"])


def test_listed_setup_error_fails(pytester):
    text = HEAD + ("@pytest.fixture\ndef sweep():\n    raise FileNotFoundError('sweep.txt')\n\n\n"
                   "def test_miss(sweep):\n    assert 46.0 == 50.0\n")
    project(pytester, [row()], {"test_a.py": text})
    result = run(pytester)
    assert result.ret == 1
    assert result.parseoutcomes() == {"errors": 1}


def test_listed_setup_assertion_fails(pytester):
    # An assertion in a fixture is a setup error, not the test's own failed check.
    text = HEAD + ("@pytest.fixture\ndef sweep():\n    assert False, 'no sweep'\n\n\n"
                   "def test_miss(sweep):\n    assert 46.0 == 50.0\n")
    project(pytester, [row()], {"test_a.py": text})
    result = run(pytester)
    assert result.ret == 1
    assert result.parseoutcomes() == {"errors": 1}


# ---- (c) a missing tool fails the run, listed or not ----

@pytest.mark.parametrize("call, message", [
    ("require(('chardrift-no-such-program',), ())", "chardrift-no-such-program is not on PATH"),
    ("require((), ('CHARDRIFT_NO_SUCH_VARIABLE',))", "CHARDRIFT_NO_SUCH_VARIABLE is not set"),
])
def test_listed_missing_tool_fails(pytester, call, message):
    text = ("from listed import require\n\n\n"
            f"def test_miss():\n    {call}\n    assert 46.0 == 50.0\n")
    project(pytester, [row()], {"test_a.py": text})
    result = run(pytester)
    assert result.ret == 1
    assert result.parseoutcomes() == {"failed": 1}
    result.stdout.fnmatch_lines([f"*ToolMissing: {message}*"])


def test_need_tools_missing_ngspice_is_not_an_assertion(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ToolMissing, match="^ngspice is not on PATH$") as info:
        need_tools()
    assert not isinstance(info.value, AssertionError)


@pytest.mark.parametrize("value", [None, ""])
def test_need_tools_unset_pdk_root_is_not_an_assertion(monkeypatch, tmp_path, value):
    program = tmp_path / "ngspice"
    program.write_text("#!/bin/sh\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(ToolMissing, match="^PDK_ROOT is not set$") as info:
        need_tools()
    assert not isinstance(info.value, AssertionError)


# ---- (d) a row that names no collected test fails the run ----

@pytest.mark.parametrize("nodeid, message", [
    ("tests/test_a.py::test_gone", "tests/test_a.py holds no test_gone"),
    ("tests/test_a.py::TestGone::test_x", "tests/test_a.py holds no TestGone"),
    ("tests/test_a.py::test_par", "tests/test_a.py holds no test_par"),
    ("tests/test_a.py::test_par[3]", "tests/test_a.py holds no test_par[3]"),
    ("tests/test_a.py::TestK", "names a collector, not a test"),
    ("tests/test_a.py::TestK::test_gone", "tests/test_a.py::TestK holds no test_gone"),
    ("tests/test_gone.py::test_x", "no file tests/test_gone.py"),
])
def test_row_not_collected_fails(pytester, nodeid, message):
    text = "\n".join([TWO, "",
                      "@pytest.mark.parametrize('n', [1, 2])",
                      "def test_par(n):", "    assert n > 0", "", "",
                      "class TestK:", "    def test_k(self):", "        assert 1 == 1", ""])
    project(pytester, [row(), row(nodeid)], {"test_a.py": text})
    result = run(pytester)
    assert result.ret == 1
    assert f"signoff/pending: line 4 test:{nodeid}: {message}" in result.stdout.str()
    assert "passed" not in result.parseoutcomes()


def test_row_with_missing_file_fails_in_a_partial_run(pytester):
    project(pytester, [row("tests/test_gone.py::test_x")],
            {"test_a.py": TWO, "test_b.py": TWO})
    result = run(pytester, "tests/test_b.py")
    assert result.ret == 1
    result.stdout.fnmatch_lines(["*line 3 test:tests/test_gone.py::test_x: no file*"])


@pytest.mark.parametrize("text, message", [
    ("test:tests/test_a.py::test_miss", "no reason after the node id"),
    ("test:tests/test_a.py  no test named", "the node id has no '::'"),
    (f"test:  {REASON}  assert: {MESSAGE}", "the node id has no '::'"),
    (f"test:tests/test_a.py::test_miss  {REASON}", "no 'assert: <message>' after the reason"),
    (f"test:tests/test_a.py::test_miss  {REASON}  assert:{MESSAGE}",
     "no 'assert: <message>' after the reason"),
    (f"test:tests/test_a.py::test_miss  assert: {MESSAGE}", "no reason before 'assert:'"),
    (f"test:tests/test_a.py::test_miss  {REASON}  assert: \t", "no message after 'assert:'"),
    (f"test:tests/test_a.py::test_miss\t{REASON}\tassert: {MESSAGE}",
     "the node id stands on line 3 too"),
])
def test_garbled_row_fails(pytester, text, message):
    project(pytester, [row(), text], {"test_a.py": TWO})
    result = run(pytester)
    assert result.ret == 1
    result.stdout.fnmatch_lines([f"*signoff/pending: line 4 row *: {message}*"])


@pytest.mark.parametrize("args, outcomes", [
    (["tests/test_a.py"], {"passed": 1}),                       # test_b.py not in the run
    (["tests/test_b.py::test_other"], {"passed": 1}),           # test_miss collected, not chosen
    (["-k", "test_other"], {"passed": 2, "deselected": 3}),     # test_miss deselected
    (["tests/test_b.py::TestK::test_k"], {"passed": 1}),        # TestM not entered
])
def test_partial_runs_keep_rows_of_other_tests(pytester, args, outcomes):
    text_b = TWO + ("\n\nclass TestK:\n    def test_k(self):\n        assert 1 == 1\n"
                    "\n\nclass TestM:\n    def test_m(self):\n        assert 1 == 2\n")
    project(pytester, [row("tests/test_b.py::test_miss"),
                       row("tests/test_b.py::TestM::test_m", "assert 1 == 2")],
            {"test_a.py": HEAD + "def test_other():\n    assert 1 == 1\n", "test_b.py": text_b})
    result = run(pytester, *args)
    assert result.ret == 0
    assert result.parseoutcomes() == outcomes


def test_rows_of_files_out_of_a_partial_run_are_not_looked_at(pytester):
    # The rule: a row is looked up only when its file gave this run a test; a row naming a test
    # that no longer exists in an existing file fails in any run that takes that file in.
    project(pytester, [row("tests/test_b.py::test_gone")],
            {"test_a.py": TWO.replace(MISS, ""), "test_b.py": TWO})
    assert run(pytester, "tests/test_a.py").ret == 0
    assert run(pytester, "tests/test_b.py::test_other").ret == 1


def test_last_failed_run_keeps_rows(pytester):
    # --lf drops passing tests from a file it collects and skips files without a failure.
    flaky = HEAD + ("from pathlib import Path\n\n\ndef test_flaky():\n"
                    "    assert not Path('flag').exists()\n\n\n") + MISS
    project(pytester, [row(), row("tests/test_b.py::test_miss")],
            {"test_a.py": flaky, "test_b.py": TWO})
    (pytester.path / "flag").write_text("")
    first = run(pytester)
    assert first.ret == 1
    assert first.parseoutcomes() == {"failed": 1, "passed": 1, "xfailed": 2}
    (pytester.path / "flag").unlink()
    second = run(pytester, "--lf")
    assert second.ret == 0
    assert second.parseoutcomes() == {"passed": 1}


# ---- (e) a listed test that passes, or does not run, fails the run ----

@pytest.mark.parametrize("marker", ["", "@pytest.mark.xfail(reason='known')\n"])
def test_listed_pass_fails(pytester, marker):
    text = HEAD + marker + "def test_miss():\n    assert 50.0 == pytest.approx(50.0)\n"
    project(pytester, [row()], {"test_a.py": text})
    result = run(pytester)
    assert result.ret == 1
    assert result.parseoutcomes() == {"failed": 1}
    result.stdout.fnmatch_lines([f"*{NAME}: the test passes, so its row comes off the list*"])


SKIPS = {
    "fixture": ("@pytest.fixture\ndef sweep():\n    pytest.skip('no sweep')\n\n\n"
                "def test_miss(sweep):\n    assert 46.0 == 50.0, 'threshold moves by 46.0 mV'\n"),
    "skip": "@pytest.mark.skip(reason='slow')\n" + MISS,
    "skipif": "@pytest.mark.skipif(True, reason='no kit')\n" + MISS,
    "not run": "@pytest.mark.xfail(run=False)\n" + MISS,
    "xfail": "@pytest.mark.xfail(reason='known')\n" + MISS,
    "call": "def test_miss():\n    pytest.importorskip('no_such_module_x')\n",
    "teardown": ("@pytest.fixture\ndef sweep():\n    yield\n    pytest.skip('late')\n\n\n"
                 "def test_miss(sweep):\n    assert 46.0 == 50.0, 'threshold moves by 46.0 mV'\n"),
}


@pytest.mark.parametrize("how, phase, outcomes", [
    ("fixture", "setup", {"errors": 1}),
    ("skip", "setup", {"errors": 1}),
    ("skipif", "setup", {"errors": 1}),
    ("not run", "setup", {"errors": 1}),
    ("xfail", "call", {"failed": 1}),
    ("call", "call", {"failed": 1}),
    ("teardown", "teardown", {"xfailed": 1, "errors": 1}),
])
def test_listed_skip_fails(pytester, how, phase, outcomes):
    project(pytester, [row()], {"test_a.py": HEAD + SKIPS[how]})
    result = run(pytester)
    assert result.ret == 1
    assert result.parseoutcomes() == outcomes
    result.stdout.fnmatch_lines([f"*{NAME}: skipped in {phase}, but a listed test must run and "
                                 "fail its recorded assertion*"])


# ---- (f) only the recorded assertion message is the listed miss ----

CRASH = HEAD + """import subprocess
import sys


def test_miss():
    sweep = subprocess.run([sys.executable, '-c', SCRIPT], capture_output=True, text=True)
    assert sweep.returncode == 0
    vth = float(sweep.stdout)
    assert vth == pytest.approx(50.0, abs=2.0), f'threshold moves by {vth} mV'
"""


def test_listed_crash_before_the_recorded_assertion_fails(pytester):
    # The sweep dies with a KeyError and the exit-code check fails first, with its own message.
    text = CRASH.replace("SCRIPT", repr("print({}['vth'])"))
    project(pytester, [row()], {"test_a.py": text})
    result = run(pytester)
    assert result.ret == 1
    assert result.parseoutcomes() == {"failed": 1}
    result.stdout.fnmatch_lines([f"{NAME}: the assertion message does not begin with the "
                                 "recorded one", f"  recorded: {MESSAGE}",
                                 "  raised:   assert 1 == 0 + where 1 = CompletedProcess(*"])


def test_listed_subprocess_reaching_the_recorded_assertion_is_a_listed_miss(pytester):
    project(pytester, [row()], {"test_a.py": CRASH.replace("SCRIPT", repr("print(46.0)"))})
    result = run(pytester)
    assert result.ret == 0
    assert result.parseoutcomes() == {"xfailed": 1}


@pytest.mark.parametrize("recorded, outcomes", [
    (MESSAGE, {"xfailed": 1}),
    ("threshold moves by 46", {"xfailed": 1}),
    ("threshold moves by 46.0 mV assert 46.0 == 50.0", {"xfailed": 1}),
    ("threshold moves by 46.1 mV", {"failed": 1}),
    ("Threshold moves by 46.0 mV", {"failed": 1}),
    ("threshold moves by 46.0 mV, limit 50 mV", {"failed": 1}),
    ("threshold moves by 46.0 mV assert 46.0 == 50.1", {"failed": 1}),
])
def test_listed_miss_needs_the_recorded_message(pytester, recorded, outcomes):
    project(pytester, [row(message=recorded)], {"test_a.py": HEAD + MISS})
    result = run(pytester)
    assert result.ret == (0 if "xfailed" in outcomes else 1)
    assert result.parseoutcomes() == outcomes
    if "failed" in outcomes:
        result.stdout.fnmatch_lines([f"{NAME}: the assertion message does not begin with the "
                                     "recorded one", f"  recorded: {recorded}",
                                     f"  raised:   {MESSAGE} assert 46.0 == *"])


# ---- the rows as read ----

def test_read_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"# test:comment\nplan:x  y\ntest:a.py::t  {REASON}  assert: {MESSAGE}\n"
                       "test:a.py::u\tsecond  reason \tassert:  two\t spaces \n"
                       "test:a.py::v  third reason assert: x assert: y\n")
    rows, garbled = read_rows(pending)
    assert rows == {"a.py::t": (3, REASON, MESSAGE), "a.py::u": (4, "second  reason", "two spaces"),
                    "a.py::v": (5, "third reason", "x assert: y")}
    assert garbled == []


def test_read_rows_missing_file_has_no_rows(tmp_path):
    assert read_rows(tmp_path / "pending") == ({}, [])
