"""Listed misses: a test that fails its recorded assertion while its row stands in signoff/pending.

A row names the test, gives the reason with the measured figure, and ends with the start of the
assertion message that the miss raises:

    test:tests/test_vth.py::test_shift  threshold moves by 46.0 mV, limit 50 +- 2 mV (run: the test itself)  assert: threshold moves by 46.0 mV

The first `assert:` standing alone after the reason starts the recorded message, so the reason must
not hold one. The test counts as a listed miss (xfailed, naming the row) only when its call raises
an AssertionError whose message begins with the recorded text, with every run of white space and
line ends taken as one space. We match the message because a test whose subprocess crashes and
which then asserts the exit code raises an AssertionError too, and that is not the miss of the row.

Everything else about a listed test fails the run with a message that names the row:
- an assertion with another message, any other exception in the call (RunFailed, KeyError, a
  missing tool from `require`, pytest.fail), and any setup or teardown error;
- a pass, so that the row comes off the list;
- a skip in setup, call or teardown (a fixture calling pytest.skip, a skip or xfail marker);
- a row that names no test of this run's collection (rule in `ListedMisses.check_rows`), and a
  garbled row, such as one without `assert: <message>`. These stop the run after collection.

The conftest registers the plugin with the project's pending file, and a temporary project in
tests/test_listed_misses.py registers it with its own.
"""

import os
import re
import shutil
from pathlib import Path
from typing import NamedTuple

import pytest

ASSERT_MARK = re.compile(r"(?:^|\s)assert:(?:\s|$)")
SHOWN = 160


class ToolMissing(RuntimeError):
    """A program or a setting a test needs is missing. Not an AssertionError, so that a listed test
    that cannot run is never taken for a listed miss."""


class Row(NamedTuple):
    line: int
    reason: str
    message: str


def require(programs, variables):
    """Raise ToolMissing for the first program not on PATH or environment variable unset or empty."""
    for program in programs:
        if not shutil.which(program):
            raise ToolMissing(f"{program} is not on PATH")
    for name in variables:
        if not os.environ.get(name):
            raise ToolMissing(f"{name} is not set")


def flat(text):
    return " ".join(str(text).split())


def read_rows(pending):
    """The `test:` rows of the pending file: ({node id: Row}, [garbled row messages]).

    A missing file has no rows, and then no failure is excused. A row is garbled when its node id
    has no `::`, it has no reason or no recorded message, or its node id stands on an earlier row.
    """
    rows, garbled = {}, []
    pending = Path(pending)
    if not pending.is_file():
        return rows, garbled
    for number, line in enumerate(pending.read_text().splitlines(), start=1):
        if not line.startswith("test:"):
            continue
        fields = line[len("test:"):].split(None, 1)
        nodeid = fields[0] if fields else ""
        text = fields[1].strip() if len(fields) == 2 else ""
        mark = ASSERT_MARK.search(text)
        reason = text[:mark.start()].strip() if mark else text
        message = flat(text[mark.end():]) if mark else ""
        where = f"line {number} row {line.strip()!r}"
        if "::" not in nodeid:
            garbled.append(f"{where}: the node id has no '::' "
                           "(expected test:<file>::<test>  <reason>  assert: <message>)")
        elif not text:
            garbled.append(f"{where}: no reason after the node id")
        elif not mark:
            garbled.append(f"{where}: no 'assert: <message>' after the reason")
        elif not reason:
            garbled.append(f"{where}: no reason before 'assert:'")
        elif not message:
            garbled.append(f"{where}: no message after 'assert:'")
        elif nodeid in rows:
            garbled.append(f"{where}: the node id stands on line {rows[nodeid].line} too")
        else:
            rows[nodeid] = Row(number, reason, message)
    return rows, garbled


def shown(message):
    return message if len(message) <= SHOWN else message[:SHOWN] + " ..."


def fail(rep, text):
    rep.outcome = "failed"
    rep.longrepr = text
    if hasattr(rep, "wasxfail"):
        del rep.wasxfail


class ListedMisses:
    """The pytest plugin; `pending` is the pending file, `label` its name in reports."""

    def __init__(self, pending, label):
        self.pending = Path(pending)
        self.label = label
        self.rows, self.garbled = read_rows(self.pending)
        self.children = {}      # collector node id -> {child node id: child is a test item}
        self.deselected = set()

    # ---- the rows against this session's collection ----

    @pytest.hookimpl(hookwrapper=True, trylast=True)
    def pytest_make_collect_report(self, collector):
        # Innermost wrapper: sees each collector's children before --lf or --ff filter them. The
        # set is taken now because the last-failed plugin filters the same list in place later.
        outcome = yield
        rep = outcome.get_result()
        if rep.passed:
            self.children[rep.nodeid] = {n.nodeid: isinstance(n, pytest.Item) for n in rep.result}

    def pytest_deselected(self, items):
        self.deselected.update(item.nodeid for item in items)

    def pytest_collection_finish(self, session):
        problems = self.garbled + self.check_rows(session.config.rootpath,
                                                  [i.nodeid for i in session.items])
        if problems:
            pytest.exit(f"{self.label}: " + "; ".join(problems),
                        returncode=pytest.ExitCode.TESTS_FAILED)

    def check_rows(self, rootpath, selected):
        """Rows that name no test of this run, as messages.

        Rule: a row whose file does not exist fails always. A row whose file gave no test item to
        this session (selected or deselected) is out of this run and is not looked at, so that
        `pytest tests/test_x.py` and --lf runs do not fail on rows elsewhere. Otherwise the row is
        looked up under its deepest ancestor (module or class) that pytest collected in full: the
        next node on the row's path must be among that ancestor's children, and if that node is
        the row itself it must be a test item. A node under a class that this run did not enter
        (`pytest tests/test_x.py::TestA::test_b` with a row under TestC) is out of this run.
        """
        in_run = {nodeid.split("::")[0] for nodeid in list(selected) + list(self.deselected)}
        problems = []
        for nodeid, row in self.rows.items():
            where = f"line {row.line} test:{nodeid}"
            parts = nodeid.split("::")
            if not (Path(rootpath) / parts[0]).is_file():
                problems.append(f"{where}: no file {parts[0]}")
                continue
            if parts[0] not in in_run:
                continue
            for depth in range(len(parts) - 1, 0, -1):
                ancestor = "::".join(parts[:depth])
                if ancestor in self.children:
                    break
            else:
                problems.append(f"{where}: pytest did not collect {parts[0]} in full")
                continue
            child = "::".join(parts[:depth + 1])
            kids = self.children[ancestor]
            if child not in kids:
                problems.append(f"{where}: {ancestor} holds no {parts[depth]}")
            elif child == nodeid and not kids[child]:
                problems.append(f"{where}: names a collector, not a test")
        return problems

    # ---- the listed test's own outcome ----

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_makereport(self, item, call):
        outcome = yield
        rep = outcome.get_result()
        row = self.rows.get(item.nodeid)
        if row is None:
            return
        name = f"{self.label} line {row.line} test:{item.nodeid}"

        # skips in any phase, xfail markers included
        if rep.skipped:
            fail(rep, f"{name}: skipped in {rep.when}, but a listed test must run and fail its "
                 "recorded assertion")
            return
        if rep.when != "call":
            return

        if rep.passed:
            fail(rep, f"{name}: the test passes, so its row comes off the list")
            return

        # failed call: only the recorded assertion is the listed miss
        error = call.excinfo.value if call.excinfo is not None else None
        if not isinstance(error, AssertionError):
            kind = call.excinfo.typename if call.excinfo is not None else "no exception"
            note = (f"{name}: the test raised {kind}, not an AssertionError, and the row covers "
                    "only its recorded failed assertion")
        elif not flat(error).startswith(row.message):
            note = (f"{name}: the assertion message does not begin with the recorded one\n"
                    f"  recorded: {row.message}\n  raised:   {shown(flat(error))}")
        else:
            rep.outcome = "skipped"
            rep.wasxfail = f"listed miss, {name}: {row.reason}"
            return
        rep.sections.append(("listed miss", note))


def register(config, pending):
    """Register the plugin for `pending`, named in reports by its path from the rootdir."""
    pending = Path(pending)
    try:
        label = pending.resolve().relative_to(config.rootpath.resolve()).as_posix()
    except ValueError:
        label = str(pending)
    config.pluginmanager.register(ListedMisses(pending, label), "listed-misses")
