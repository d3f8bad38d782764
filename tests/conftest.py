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
# signoff/pending as a row `test:<node id>  <reason with the measured figure>`; its failed
# assertion is reported as an expected failure (xfailed) that names the row, and does not fail CI.
# Any other exception (a crash, a missing tool, RunFailed, a setup error) fails the run; so does a
# listed test that passes (its row comes off the list) or is skipped. A row naming a test that is
# not collected fails the run: always when its file does not exist; otherwise when its file is in
# this run (some test of the file selected or deselected) and pytest collected the row's module or
# class without finding it. Rows for files outside a partial run (`pytest tests/test_x.py`) are not
# looked at. The logic and the full rule are in tests/listed.py.

def pytest_configure(config):
    listed.register(config, ROOT / "signoff" / "pending")
