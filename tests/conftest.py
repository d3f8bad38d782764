import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def devices_file(tmp_path_factory):
    """The derived devices, written once for the test session."""
    from chardrift import devices
    build = tmp_path_factory.mktemp("build")
    return devices.write_devices(build, "tt")


def need_tools():
    """The simulation tests need ngspice and the kit; a missing one fails (never a skip)."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


# ---- listed misses ------------------------------------------------------------------------------
# A test that fails stays in. Where its failure is a known, measured miss, it stands in
# signoff/pending as a row `test:<node id>  <reason with the measured figure>`; such a failure is
# reported as an expected failure (xfailed) that names the row, and does not fail CI. A listed test
# that passes fails the run, so that its row is taken off the list.

def _listed():
    rows = {}
    pending = ROOT / "signoff" / "pending"
    if pending.is_file():
        for line in pending.read_text().splitlines():
            if line.startswith("test:"):
                key, _, reason = line[len("test:"):].partition(" ")
                rows[key.strip()] = reason.strip()
    return rows


LISTED = _listed()


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if rep.when != "call" or item.nodeid not in LISTED:
        return
    if rep.failed:
        rep.outcome = "skipped"
        rep.wasxfail = f"listed miss in signoff/pending: {LISTED[item.nodeid]}"
    elif rep.passed:
        rep.outcome = "failed"
        rep.longrepr = (f"{item.nodeid} passes but stands in signoff/pending as a listed miss: "
                        "take its row off the list")
