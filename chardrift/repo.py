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
CELLS = ROOT / "cells"
DESIGNS = ROOT / "designs"
TCL = ROOT / "tcl"
THESIS_TABLES = ROOT / "doc" / "thesis_tables.csv"


def repo_path(path):
    """A file as headers, reports and CSV comments name it: from the repository's root when it lies
    inside it (so a committed sample does not carry the checkout that built it), otherwise as given."""
    text = str(path)
    try:
        inside = Path(text).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return text
    return inside + "/" if text.endswith("/") and inside != "." else inside


def default(path, option, what):
    """A default file of the repository; missing: an input error that names the option to use."""
    if not path.exists():
        raise OptionError(option, f"no {what} at {path} (the package's repository); name one with {option}")
    return path


def mission_path(text, option):
    """A mission given as a file, or by name as missions/<name>.yaml of the repository (the
    way `--mission hot_cycle` is written); neither: an input error naming the option or argument."""
    path = Path(text)
    if path.is_file():
        return path
    if len(path.parts) == 1 and path.suffix != ".yaml":
        named = MISSIONS / f"{text}.yaml"
        if named.is_file():
            return named
        raise OptionError(option, f"{text!r} is neither a mission file nor a mission of the package "
                                  f"(no {named})")
    raise OptionError(option, f"mission file not found: {path}")
