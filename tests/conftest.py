from pathlib import Path

import pytest

import listed
from listed import require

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
    """The simulation tests need ngspice and the kit; a missing one fails (never a skip). It raises
    listed.ToolMissing, not an AssertionError, so a listed test cannot pass it off as a listed miss."""
    require(("ngspice",), ("PDK_ROOT",))


# ---- listed misses ------------------------------------------------------------------------------
# A test that fails stays in. Where its failure is a known, measured miss, it stands in
# signoff/pending as a row `test:<node id>  <reason with the measured figure>  assert: <message>`,
# and <message> is the start of the assertion message that the miss gives (runs of white space and
# line ends count as one space). Only a failed assertion whose message begins with it is reported as
# an expected failure (xfailed) that names the row, and it does not fail CI. Another message (for
# example an exit-code check after a crashed subprocess), any other exception, a setup or teardown
# error, a skip in setup, call or teardown, and a pass all fail the run, and so does a row without
# `assert:`. A row naming a test that is not collected fails the run: always when its file does not
# exist, otherwise when its file is in this run (some test of the file selected or deselected) and
# pytest collected the row's module or class without finding it. Rows for files outside a partial
# run (`pytest tests/test_x.py`) are not looked at. The logic and the full rule are in
# tests/listed.py.

def pytest_configure(config):
    listed.register(config, ROOT / "signoff" / "pending")
