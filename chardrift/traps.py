"""Trap set: the assumed NBTI trap population of a sky130 pfet_01v8_hvt, and the Arrhenius law.

A trap set is a CSV file (numpy only, no pandas) with `#` header lines and the column line
`tau_c_s,tau_e_s,eta_mV,ea_c_eV,ea_e_eV`:

    tau_c_s, tau_e_s   capture time under stress, emission time in recovery, at T0 (s)
    eta_mV             threshold step when the trap is charged (mV)
    ea_c_eV, ea_e_eV   activation energies of capture and emission (eV)

Header lines of the form `# key: value` carry `T0_K` and `stress_voltage_V`; both are required.
A trap is permanent when its emission time at T0 exceeds TAU_PERM: a fixed flag of the trap, the
same at every temperature.

The file is read in blocks of rows, never as a whole, so its memory stays near the arrays' size.

`arrhenius` is the one Arrhenius function of the project: every method (the switching-trap
reference, the CET map and both temperature transformations) scales its time constants with it.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import InputError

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
    """The selected kit's committed trap set, found from the package's repository (any working
    folder): tests/cases/traps_sky130_pfet.csv for sky130."""
    from . import kit, repo
    k = kit.active()
    what = "trap set" if k.name == kit.DEFAULT_KIT else f"trap set of the kit {k.name}"
    return repo.default(repo.ROOT / k.traps, "--traps", what)


def _header_number(path, lineno, key, text):
    try:
        value = float(text)
    except ValueError:
        raise InputError(path, lineno, key, f"not a number: {text!r}") from None
    if not np.isfinite(value):
        raise InputError(path, lineno, key, f"not a finite number: {text!r}")
    return value


HEADER_KEYS = ("T0_K", "stress_voltage_V")
BLOCK_CHARS = 1 << 17  # characters read and parsed at a time
# checks of a row, in the order a row's fault is named
CHECKS = tuple((name, "not a finite number", lambda v: ~np.isfinite(v)) for name in COLUMNS) + (
    ("tau_c_s", "a time must be positive", lambda v: v <= 0),
    ("tau_e_s", "a time must be positive", lambda v: v <= 0),
    ("eta_mV", "a step must not be negative", lambda v: v < 0),
    ("ea_c_eV", "an activation energy must not be negative", lambda v: v < 0),
    ("ea_e_eV", "an activation energy must not be negative", lambda v: v < 0))


def _comment(path, lineno, stripped, header):
    m = re.match(r"#\s*([A-Za-z0-9_]+)\s*:\s*(\S+)\s*$", stripped)
    if m and m.group(1) in HEADER_KEYS:
        header[m.group(1)] = (_header_number(path, lineno, m.group(1), m.group(2)), lineno)


def _number(cell):
    # numpy's reader refuses the digit separators that float() takes
    if "_" in cell:
        return False
    try:
        float(cell)
    except ValueError:
        return False
    return True


def _fault(path, columns, rows):
    """Raise the InputError for the first row of (line number, text) that numpy cannot read."""
    for lineno, text in rows:
        cells = text.split("#", 1)[0].split(",")
        if len(cells) != len(columns):
            raise InputError(path, lineno, "columns", f"{len(cells)} fields, expected {len(columns)}")
        for name, cell in zip(columns, cells):
            if not _number(cell):
                raise InputError(path, lineno, name, f"not a number: {cell.strip()!r}")
        try:
            np.loadtxt([text], delimiter=",", dtype=np.float64, ndmin=2)
        except ValueError:
            raise InputError(path, lineno, "columns", f"row could not be read: {text!r}") from None
    raise InputError(path, rows[0][0], "traps", "rows could not be read")


def _slow_block(path, first, lines, columns, header):
    """Rows of a block that holds comment or blank lines, or a fault: (table, line numbers)."""
    rows = []
    for lineno, line in enumerate(lines, start=first):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            _comment(path, lineno, stripped, header)
            continue
        rows.append((lineno, stripped))
    if not rows:
        return None, None
    try:
        table = np.loadtxt([text for _, text in rows], delimiter=",", dtype=np.float64, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape != (len(rows), len(columns)):
        _fault(path, columns, rows)
    return table, np.array([lineno for lineno, _ in rows])


def _check_block(path, table, where, lines):
    """Every value finite and within its rule; the first row at fault is named."""
    worst = None
    for name, rule, test in CHECKS:
        bad = test(table[:, where[name]])
        if bad.any():
            i = int(np.argmax(bad))
            if worst is None or i < worst[0]:
                worst = (i, name, rule)
    if worst is not None:
        i, name, rule = worst
        raise InputError(path, lines(i), name, f"{rule}: {float(table[i, where[name]])}")


def _read(path, fh):
    header = {}
    lineno = 0
    columns = None
    seen_text = False

    # header comments up to the column line
    while columns is None:
        line = fh.readline()
        if not line:
            break
        lineno += 1
        stripped = line.strip()
        if not stripped:
            continue
        seen_text = True
        if stripped.startswith("#"):
            _comment(path, lineno, stripped, header)
        else:
            columns = [c.strip() for c in stripped.split(",")]
            column_line = lineno

    if columns is None:
        if not seen_text:
            raise InputError(path, 0, "traps", "the file is empty")
        raise InputError(path, 0, "traps", "the file is empty: comment lines only, no column line "
                         "and no trap rows (" + ",".join(COLUMNS) + ")")
    for name in COLUMNS:
        if name not in columns:
            raise InputError(path, column_line, name, "column missing")
    if len(set(columns)) != len(columns):
        raise InputError(path, column_line, "columns", "a column name appears twice")
    where = {name: columns.index(name) for name in COLUMNS}

    # The columns grow by an eighth at a time and are cut to length at the end, so the peak
    # stays near the arrays' own size. Doubling would allow twice that.
    store = [np.empty(0) for _ in COLUMNS]
    count = 0
    while True:
        block = fh.read(BLOCK_CHARS)
        if not block:
            break
        if not block.endswith("\n"):
            block += fh.readline()
        lines = block.split("\n")
        if not lines[-1]:
            lines.pop()
        first = lineno + 1
        lineno += len(lines)
        if block.isspace():
            continue

        table = None
        if "#" not in block:
            try:
                table = np.loadtxt(lines, delimiter=",", dtype=np.float64, ndmin=2)
            except ValueError:
                table = None
            if table is not None and table.shape != (len(lines), len(columns)):
                table = None
        if table is not None:
            _check_block(path, table, where, lambda i: first + i)
        else:
            table, numbers = _slow_block(path, first, lines, columns, header)
            if table is None:
                continue
            _check_block(path, table, where, lambda i: int(numbers[i]))
        del block, lines

        rows = table.shape[0]
        if count + rows > store[0].size:
            size = max(count + rows, store[0].size + store[0].size // 8)
            for column in store:
                column.resize(size, refcheck=False)
        for name, column in zip(COLUMNS, store):
            column[count:count + rows] = table[:, where[name]]
        count += rows

    if count == 0:
        raise InputError(path, 0, "traps", "the file is empty: a column line and no trap rows")
    for key in HEADER_KEYS:
        if key not in header:
            raise InputError(path, 0, key, f"header line '# {key}: <value>' missing")
    T0_file, T0_line = header["T0_K"]
    if T0_file <= 0:
        raise InputError(path, T0_line, "T0_K", f"a temperature must be positive: {T0_file}")

    for column in store:
        column.resize(count, refcheck=False)
    tau_c, tau_e, eta_mV, ea_c, ea_e = store
    return TrapSet(tau_c=tau_c, tau_e=tau_e, eta_mV=eta_mV, ea_c=ea_c, ea_e=ea_e,
                   permanent=tau_e > TAU_PERM, path=str(path), T0=T0_file,
                   stress_voltage_V=header["stress_voltage_V"][0])


def load_traps(path):
    """Read a trap set CSV; every fault is an InputError naming file, line and field."""
    path = Path(path)
    try:
        with open(path, encoding="utf-8") as fh:
            return _read(path, fh)
    except FileNotFoundError:
        raise InputError(path, 0, "traps", "trap set file not found") from None
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(path, 0, "traps", f"cannot read: {e}") from None
