"""Defaults found from the package's own repository, so that an installed chardrift runs from any
folder: the committed trap sets (tests/cases), the missions (missions/) and the document's figures
(doc/thesis_tables.csv). The package is installed from its repository (`pip install -e .`); if
these files are not beside it, the command says so (exit 2) and `--traps` or a path names them.
"""

from pathlib import Path

from .errors import OptionError

ROOT = Path(__file__).resolve().parent.parent
TRAPS = ROOT / "tests" / "cases" / "traps_sky130_pfet.csv"
MISSIONS = ROOT / "missions"
THESIS_TABLES = ROOT / "doc" / "thesis_tables.csv"


def default(path, option, what):
    """A default file of the repository; missing: an input error that names the option to use."""
    if not path.exists():
        raise OptionError(option, f"no {what} at {path} (the package's repository); name one with {option}")
    return path
