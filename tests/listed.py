"""Listed misses: a test that fails its assertion while its node id stands in signoff/pending.

A row `test:<node id>  <reason with the measured figure>` in the pending file turns that test's
failed assertion into an expected failure (xfailed) that names the row. Everything else about a
listed test fails the run:
- any other exception in the call phase (RunFailed, KeyError, FileNotFoundError, a missing tool
  from `require`, pytest.fail), and any setup or teardown error: reported as failed or error, as
  for any test;
- a pass, or a skip: the row has to come off the list, or the test has to run;
- a row that names no test of this run's collection (rule in `ListedMisses.check_rows`), and a
  garbled row: the run stops after collection with a message naming the row.

The conftest registers the plugin with the project's pending file; a temporary project registers it
with its own (tests/test_listed_misses.py).
"""

import os
import shutil
from pathlib import Path

import pytest


class ToolMissing(RuntimeError):
    """A program or a setting a test needs is missing. Not an AssertionError, so that a listed test
    that cannot run is never taken for a listed miss."""


def require(programs, variables):
    """Raise ToolMissing for the first program not on PATH or environment variable unset or empty."""
    for program in programs:
        if not shutil.which(program):
            raise ToolMissing(f"{program} is not on PATH")
    for name in variables:
        if not os.environ.get(name):
            raise ToolMissing(f"{name} is not set")


def read_rows(pending):
    """The `test:` rows of the pending file: ({node id: (line, reason)}, [garbled row messages]).

    A missing file has no rows (then no failure is excused). A row is garbled when its node id has
    no `::`, its reason is empty, or its node id stands on an earlier row too.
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
        reason = fields[1].strip() if len(fields) == 2 else ""
        where = f"line {number} row {line.strip()!r}"
        if "::" not in nodeid:
            garbled.append(f"{where}: the node id has no '::' (expected test:<file>::<test>  <reason>)")
        elif not reason:
            garbled.append(f"{where}: no reason after the node id")
        elif nodeid in rows:
            garbled.append(f"{where}: the node id stands on line {rows[nodeid][0]} too")
        else:
            rows[nodeid] = (number, reason)
    return rows, garbled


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
        for nodeid, (number, _) in self.rows.items():
            where = f"line {number} test:{nodeid}"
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
        if rep.when != "call" or item.nodeid not in self.rows:
            return
        reason = self.rows[item.nodeid][1]
        if rep.failed and call.excinfo is not None and call.excinfo.errisinstance(AssertionError):
            rep.outcome = "skipped"
            rep.wasxfail = f"listed miss in {self.label}: {reason}"
        elif rep.failed:
            # Stays failed; the note says why the row does not cover it.
            kind = call.excinfo.typename if call.excinfo is not None else "an error"
            rep.sections.append(("listed miss", f"{item.nodeid} stands in {self.label}, but it "
                                 f"raised {kind}, not an AssertionError: the row covers only a "
                                 "failed assertion, so this fails the run"))
        elif rep.passed:
            rep.outcome = "failed"
            rep.longrepr = (f"{item.nodeid} passes but stands in {self.label} as a listed miss: "
                            "take its row off the list")
        else:
            rep.outcome = "failed"
            rep.longrepr = (f"{item.nodeid} stands in {self.label} as a listed miss but was "
                            "skipped: a listed test must run and fail its assertion")
            if hasattr(rep, "wasxfail"):
                del rep.wasxfail


def register(config, pending):
    """Register the plugin for `pending`, named in reports by its path from the rootdir."""
    pending = Path(pending)
    try:
        label = pending.resolve().relative_to(config.rootpath.resolve()).as_posix()
    except ValueError:
        label = str(pending)
    config.pluginmanager.register(ListedMisses(pending, label), "listed-misses")
