"""Trap set: the assumed NBTI trap population of a sky130 pfet_01v8_hvt, and the Arrhenius law.

A trap set is a CSV file (numpy only, no pandas) with `#` header lines and the column line
`tau_c_s,tau_e_s,eta_mV,ea_c_eV,ea_e_eV`:

    tau_c_s, tau_e_s   capture time under stress, emission time in recovery, at T0 (s)
    eta_mV             threshold step when the trap is charged (mV)
    ea_c_eV, ea_e_eV   activation energies of capture and emission (eV)

Header lines of the form `# key: value` carry `T0_K` and `stress_voltage_V`; both are required.
A trap is permanent when its emission time at T0 exceeds TAU_PERM: a fixed flag of the trap, the
same at every temperature.

`arrhenius` is the one Arrhenius function of the project: every method (the switching-trap
reference, the CET map and both temperature transformations) scales its time constants with it.
"""

import io
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import InputError
from .fileio import read_input

K_B_EV = 8.617333262e-5  # Boltzmann constant, eV/K
T0 = 300.0  # reference temperature of the trap set, K
TAU_PERM = 1e4  # emission time at T0 above which a trap counts as permanent, s

COLUMNS = ("tau_c_s", "tau_e_s", "eta_mV", "ea_c_eV", "ea_e_eV")


def arrhenius(ea_eV, T, T0=T0):
    """Factor by which a time constant at T0 is multiplied at temperature T (K)."""
    return np.exp(ea_eV / K_B_EV * (1.0 / T - 1.0 / T0))


@dataclass
class TrapSet:
    tau_c: np.ndarray  # s at T0
    tau_e: np.ndarray  # s at T0
    eta_mV: np.ndarray
    ea_c: np.ndarray  # eV
    ea_e: np.ndarray  # eV
    permanent: np.ndarray  # bool: tau_e at T0 > TAU_PERM, fixed for the trap
    path: str
    T0: float
    stress_voltage_V: float

    def __len__(self):
        return int(self.tau_c.size)

    def times_at(self, T):
        """(tau_c, tau_e) at temperature T, each trap scaled by its own activation energies."""
        return (self.tau_c * arrhenius(self.ea_c, T, self.T0),
                self.tau_e * arrhenius(self.ea_e, T, self.T0))


DEFAULT_SET = "default"
SET_PREFIX = "traps_sky130_pfet_"


def set_name(path):
    """A trap set's name in views, tables and miss keys: 'default' for the repository's default
    file, else the file's stem after traps_sky130_pfet_, or the whole stem."""
    from . import repo
    p = Path(path)
    if p.resolve() == repo.TRAPS.resolve():
        return DEFAULT_SET
    stem = p.stem
    return stem[len(SET_PREFIX):] if stem.startswith(SET_PREFIX) and stem != SET_PREFIX else stem


def default_traps_path():
    """The committed trap set, found from the package's repository (any working folder)."""
    from . import repo
    return repo.default(repo.TRAPS, "--traps", "trap set")


def _header_number(path, lineno, key, text):
    try:
        value = float(text)
    except ValueError:
        raise InputError(path, lineno, key, f"not a number: {text!r}") from None
    if not np.isfinite(value):
        raise InputError(path, lineno, key, f"not a finite number: {text!r}")
    return value


def load_traps(path):
    """Read a trap set CSV; every fault is an InputError naming file, line and field."""
    path = Path(path)
    text = read_input(path, "traps", "trap set file not found")

    header = {}
    columns = None
    column_line = 0
    data_lines = []  # (line number, text)
    for lineno, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            m = re.match(r"#\s*([A-Za-z0-9_]+)\s*:\s*(\S+)\s*$", stripped)
            if m and m.group(1) in ("T0_K", "stress_voltage_V"):
                header[m.group(1)] = (_header_number(path, lineno, m.group(1), m.group(2)), lineno)
            continue
        if columns is None:
            columns = [c.strip() for c in stripped.split(",")]
            column_line = lineno
            continue
        data_lines.append((lineno, stripped))

    for key in ("T0_K", "stress_voltage_V"):
        if key not in header:
            raise InputError(path, 0, key, f"header line '# {key}: <value>' missing")
    if columns is None:
        raise InputError(path, 0, "columns", "no column line (" + ",".join(COLUMNS) + ")")
    for name in COLUMNS:
        if name not in columns:
            raise InputError(path, column_line, name, "column missing")
    if len(set(columns)) != len(columns):
        raise InputError(path, column_line, "columns", "a column name appears twice")
    if not data_lines:
        raise InputError(path, column_line, "traps", "no trap rows")

    ncol = len(columns)
    table = None
    try:
        table = np.loadtxt(io.StringIO("\n".join(t for _, t in data_lines)), delimiter=",",
                           dtype=np.float64, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape != (len(data_lines), ncol):
        # slow path only to name the offending line and field
        for lineno, t in data_lines:
            cells = t.split(",")
            if len(cells) != ncol:
                raise InputError(path, lineno, "columns", f"{len(cells)} fields, expected {ncol}")
            for name, cell in zip(columns, cells):
                try:
                    float(cell)
                except ValueError:
                    raise InputError(path, lineno, name, f"not a number: {cell.strip()!r}") from None
        raise InputError(path, column_line, "traps", "table could not be read")

    cols = {name: table[:, columns.index(name)] for name in COLUMNS}
    linenos = np.array([n for n, _ in data_lines])
    for name in COLUMNS:
        v = cols[name]
        bad = ~np.isfinite(v)
        if bad.any():
            i = int(np.argmax(bad))
            raise InputError(path, linenos[i], name, f"not a finite number: {float(v[i])}")
    for name, rule, test in (("tau_c_s", "a time must be positive", lambda v: v <= 0),
                             ("tau_e_s", "a time must be positive", lambda v: v <= 0),
                             ("eta_mV", "a step must not be negative", lambda v: v < 0),
                             ("ea_c_eV", "an activation energy must not be negative", lambda v: v < 0),
                             ("ea_e_eV", "an activation energy must not be negative", lambda v: v < 0)):
        bad = test(cols[name])
        if bad.any():
            i = int(np.argmax(bad))
            raise InputError(path, linenos[i], name, f"{rule}: {float(cols[name][i])}")

    T0_file, T0_line = header["T0_K"]
    if T0_file <= 0:
        raise InputError(path, T0_line, "T0_K", f"a temperature must be positive: {T0_file}")
    tau_e = cols["tau_e_s"].copy()
    return TrapSet(tau_c=cols["tau_c_s"].copy(), tau_e=tau_e, eta_mV=cols["eta_mV"].copy(),
                   ea_c=cols["ea_c_eV"].copy(), ea_e=cols["ea_e_eV"].copy(),
                   permanent=tau_e > TAU_PERM, path=str(path), T0=T0_file,
                   stress_voltage_V=header["stress_voltage_V"][0])
