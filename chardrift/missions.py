"""Mission profiles: YAML scenarios of temperature, stress frequency and duty, validated on load.

    name: hot_cycle
    group: short_300_400K            # compare tables gather missions by group
    stress_voltage_V: -1.8           # must equal the trap set's; recorded, not scaled
    age: 1d                          # optional: the mission's length (default: one pass)
    phases:                          # repeated in order until the age
      - {temperature_K: 300, frequency_Hz: 1, duty: 0.9, duration: 1min}
      - {temperature_K: 400, frequency_Hz: 1, duty: 0.9, duration: 1min}

Durations carry a unit: s, min, h, d, w, mo (30 d), y (365 d); a bare number is an input error.
A phase is a whole number of periods of its frequency (relative tolerance 1e-9). Each period
starts with its stress part (duty times the period, PMOS gate low), then recovers. The duty runs
from 0 (recovery only) to 1 (DC stress), both ends included, as `--duty` takes it.

Age rule: the phases repeat in order until the age; if the age falls inside a phase, that phase
is cut at the age, and the cut must be a whole number of its periods.

Every fault is an InputError naming the file, the line (from the YAML node marks) and the field
(e.g. `phases[1].duty`).
"""

import dataclasses
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .errors import InputError
from .fileio import read_input

T_MIN_K = 200.0
T_MAX_K = 450.0
REL_TOL = 1e-9

UNITS = {"s": 1.0, "min": 60.0, "h": 3600.0, "d": 86400.0, "w": 7 * 86400.0,
         "mo": 30 * 86400.0, "y": 365 * 86400.0}
_DURATION = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*([a-z]+)\s*$")

MISSION_KEYS = ("name", "group", "stress_voltage_V", "phases", "age")
REQUIRED_KEYS = ("name", "group", "stress_voltage_V", "phases")
PHASE_KEYS = ("temperature_K", "frequency_Hz", "duty", "duration")
_NAME = re.compile(r"^[A-Za-z0-9_.-]+$")


@dataclass(frozen=True)
class Phase:
    temperature_K: float
    frequency_Hz: float
    duty: float  # share of each period under stress, the first part of the period
    duration_s: float
    n_periods: int
    line: int  # line of the phase in its file

    @property
    def period_s(self):
        return 1.0 / self.frequency_Hz


@dataclass(frozen=True)
class Mission:
    name: str
    group: str
    stress_voltage_V: float
    phases: tuple
    age_s: float | None  # None: one pass of the phases
    path: str
    lines: dict = field(default_factory=dict, compare=False)  # field name -> line

    @property
    def cycle_s(self):
        return sum(p.duration_s for p in self.phases)


def parse_duration(text, file=None, line=0, field="duration"):
    """'1min', '1.5h', '1d' -> seconds.

    Anything else: ValueError with the reason, or, when `file` is given, InputError(file, line,
    field, reason).
    """
    if file is not None:
        try:
            return parse_duration(text)
        except ValueError as e:
            raise InputError(file, line, field, str(e)) from None
    if isinstance(text, bool) or not isinstance(text, str):
        raise ValueError(f"{text!r} has no unit: write a number with one of "
                         + ", ".join(UNITS) + " (e.g. 1min, 1.5h, 1d)")
    try:
        float(text)
    except ValueError:
        pass
    else:
        raise ValueError(f"a bare number ({text.strip()}) is no duration: add a unit, one of "
                         + ", ".join(UNITS) + " (e.g. 1min, 1.5h, 1d)")
    m = _DURATION.match(text)
    if not m:
        raise ValueError(f"{text!r} is not a duration (a number and one of " + ", ".join(UNITS) + ")")
    value, unit = float(m.group(1)), m.group(2)
    if unit not in UNITS:
        raise ValueError(f"unknown unit {unit!r} in {text!r} (use one of " + ", ".join(UNITS) + ")")
    seconds = value * UNITS[unit]
    if not math.isfinite(seconds) or seconds <= 0:
        raise ValueError(f"{text!r}: a duration must be positive")
    return seconds


def whole_periods(duration_s, frequency_Hz, abs_tol_s=0.0):
    """Number of whole periods in a duration, or None when it is not whole (rel. tol. 1e-9)."""
    x = duration_s * frequency_Hz
    n = round(x)
    if n < 1 or abs(x - n) > max(REL_TOL * x, abs_tol_s * frequency_Hz):
        return None
    return int(n)


def _line(node):
    return node.start_mark.line + 1


def _scalar(loader, node, path, fieldname):
    if not isinstance(node, yaml.ScalarNode):
        raise InputError(path, _line(node), fieldname, "expected a single value")
    return loader.construct_object(node)


def _number(loader, node, path, fieldname):
    v = _scalar(loader, node, path, fieldname)
    if isinstance(v, bool) or v is None:
        raise InputError(path, _line(node), fieldname, f"not a number: {node.value!r}")
    if isinstance(v, str):
        try:
            v = float(v)
        except ValueError:
            raise InputError(path, _line(node), fieldname, f"not a number: {node.value!r}") from None
    if not isinstance(v, (int, float)):
        raise InputError(path, _line(node), fieldname, f"not a number: {node.value!r}")
    v = float(v)
    if not math.isfinite(v):
        raise InputError(path, _line(node), fieldname, f"not a finite number: {node.value!r}")
    return v


def _duration(loader, node, path, fieldname):
    v = _scalar(loader, node, path, fieldname)
    if isinstance(v, (int, float)) and not isinstance(v, bool):
        raise InputError(path, _line(node), fieldname,
                         f"a bare number ({node.value}) is no duration: add a unit, one of "
                         + ", ".join(UNITS) + " (e.g. 1min, 1.5h, 1d)")
    try:
        return parse_duration(v)
    except ValueError as e:
        raise InputError(path, _line(node), fieldname, str(e)) from None


def _text(loader, node, path, fieldname):
    v = _scalar(loader, node, path, fieldname)
    if not isinstance(v, (str, int)) or isinstance(v, bool):
        raise InputError(path, _line(node), fieldname, f"expected a name, got {node.value!r}")
    v = str(v)
    if not _NAME.match(v):
        raise InputError(path, _line(node), fieldname,
                         f"{v!r}: use letters, digits, '_', '-' and '.' only")
    return v


def _mapping(loader, node, path, fieldname, allowed):
    """{key: (key node, value node)}; unknown and repeated keys are input errors."""
    if not isinstance(node, yaml.MappingNode):
        raise InputError(path, _line(node), fieldname, "expected a mapping of key: value")
    out = {}
    for knode, vnode in node.value:
        key = knode.value if isinstance(knode, yaml.ScalarNode) else None
        where = f"{fieldname}.{key}" if fieldname else str(key)
        if key not in allowed:
            raise InputError(path, _line(knode), where,
                             "unknown key (allowed: " + ", ".join(allowed) + ")")
        if key in out:
            raise InputError(path, _line(knode), where, f"key repeated (first on line {_line(out[key][0])})")
        out[key] = (knode, vnode)
    return out


def _phase(loader, node, path, i):
    where = f"phases[{i}]"
    items = _mapping(loader, node, path, where, PHASE_KEYS)
    for key in PHASE_KEYS:
        if key not in items:
            raise InputError(path, _line(node), f"{where}.{key}", "missing field")
    T = _number(loader, items["temperature_K"][1], path, f"{where}.temperature_K")
    if not T_MIN_K <= T <= T_MAX_K:
        raise InputError(path, _line(items["temperature_K"][0]), f"{where}.temperature_K",
                         f"{T} K is outside {T_MIN_K:g} to {T_MAX_K:g} K")
    f = _number(loader, items["frequency_Hz"][1], path, f"{where}.frequency_Hz")
    if f <= 0:
        raise InputError(path, _line(items["frequency_Hz"][0]), f"{where}.frequency_Hz",
                         f"{f} Hz: a frequency must be positive")
    d = _number(loader, items["duty"][1], path, f"{where}.duty")
    if not 0.0 <= d <= 1.0:
        raise InputError(path, _line(items["duty"][0]), f"{where}.duty",
                         f"{d:.12g} is outside 0 to 1 (0 recovery only, 1 DC stress)")
    dur = _duration(loader, items["duration"][1], path, f"{where}.duration")
    n = whole_periods(dur, f)
    if n is None:
        raise InputError(path, _line(items["duration"][0]), f"{where}.duration",
                         f"{items['duration'][1].value} at {f:g} Hz is {dur * f:.12g} periods: "
                         "a phase must be a whole number of periods")
    return Phase(temperature_K=T, frequency_Hz=f, duty=d, duration_s=dur, n_periods=n,
                 line=_line(node))


def load_mission(path):
    """Read and validate one mission file; InputError (file, line, field) on any fault."""
    path = Path(path)
    text = read_input(path, "mission", "mission file not found")

    loader = yaml.SafeLoader(text)
    try:
        try:
            root = loader.get_single_node()
        except yaml.YAMLError as e:
            mark = getattr(e, "problem_mark", None) or getattr(e, "context_mark", None)
            reason = getattr(e, "problem", None) or str(e).splitlines()[0]
            raise InputError(path, mark.line + 1 if mark else 0, "yaml",
                             f"not valid YAML: {reason}") from None
        if root is None:
            raise InputError(path, 0, "mission", "empty file")
        items = _mapping(loader, root, path, "", MISSION_KEYS)
        for key in REQUIRED_KEYS:
            if key not in items:
                raise InputError(path, _line(root), key, "missing field")
        lines = {key: _line(knode) for key, (knode, _) in items.items()}
        name = _text(loader, items["name"][1], path, "name")
        group = _text(loader, items["group"][1], path, "group")
        volt = _number(loader, items["stress_voltage_V"][1], path, "stress_voltage_V")
        pnode = items["phases"][1]
        if not isinstance(pnode, yaml.SequenceNode) or not pnode.value:
            raise InputError(path, _line(items["phases"][0]), "phases",
                             "expected a list of one or more phases")
        phases = tuple(_phase(loader, n, path, i) for i, n in enumerate(pnode.value))
        age = None
        if "age" in items:
            age = _duration(loader, items["age"][1], path, "age")
    finally:
        loader.dispose()

    mission = Mission(name=name, group=group, stress_voltage_V=volt, phases=phases,
                      age_s=age, path=str(path), lines=lines)
    if age is not None:
        schedule(mission, age, field="age")  # the age must end on a whole period
    return mission


def age_text(seconds):
    """An age as the largest whole unit (86400 -> '1d', 604800 -> '1w'), else seconds."""
    for unit, s in (("y", 365 * 86400.0), ("mo", 30 * 86400.0), ("w", 7 * 86400.0), ("d", 86400.0),
                    ("h", 3600.0), ("min", 60.0)):
        if seconds >= s and abs(seconds / s - round(seconds / s)) < 1e-9:
            return f"{round(seconds / s)}{unit}"
    return f"{seconds:.12g}s"


def with_duty(mission, duty):
    """A copy of the mission whose every phase has this duty (a PMOS's own stress duty)."""
    duty = float(duty)
    if not 0.0 <= duty <= 1.0:
        raise ValueError(f"duty {duty} is outside 0 to 1")
    phases = tuple(dataclasses.replace(p, duty=duty) for p in mission.phases)
    return dataclasses.replace(mission, phases=phases)


def with_age(mission, age_s, field="--age"):
    """A copy of the mission with another age; the age must end on a whole period."""
    schedule(mission, age_s, field=field)
    return dataclasses.replace(mission, age_s=float(age_s))


def schedule(mission, age_s=None, field="age"):
    """The mission as (cycle, n_cycles, tail).

    cycle: [(phase index, n_periods)] for each phase of one pass; n_cycles: number of whole
    passes; tail: [(phase index, n_periods)] after them, the last segment possibly a phase cut at
    the age. age_s None: the mission's own age; no age at all: one pass.
    """
    cycle = [(k, p.n_periods) for k, p in enumerate(mission.phases)]
    if age_s is None:
        age_s = mission.age_s
    if age_s is None:
        return cycle, 1, []
    age_s = float(age_s)
    line = mission.lines.get("age", 0) if field == "age" else 0
    if not math.isfinite(age_s) or age_s <= 0:
        raise InputError(mission.path, line, field, f"age {age_s:g} s: must be positive")
    tol = REL_TOL * age_s
    C = mission.cycle_s
    m = int(math.floor((age_s + tol) / C))
    r = age_s - m * C
    if r <= tol:
        return cycle, m, []
    tail = []
    start = 0.0
    for k, p in enumerate(mission.phases):
        end = start + p.duration_s
        if r >= end - tol:
            tail.append((k, p.n_periods))
            if abs(r - end) <= tol:
                break
            start = end
            continue
        n = whole_periods(r - start, p.frequency_Hz, abs_tol_s=tol)
        if n is None:
            x = (r - start) * p.frequency_Hz
            raise InputError(mission.path, line or p.line, field,
                             f"age {age_s:.12g} s ends inside phases[{k}] after {x:.12g} periods "
                             f"of {p.frequency_Hz:g} Hz: the age must end on a whole period")
        tail.append((k, n))
        break
    return cycle, m, tail


def segments(mission, age_s=None):
    """Every phase instance in order, as (phase index, n_periods)."""
    cycle, m, tail = schedule(mission, age_s)
    for _ in range(m):
        yield from cycle
    yield from tail


def total_periods(mission, age_s=None):
    cycle, m, tail = schedule(mission, age_s)
    return m * sum(n for _, n in cycle) + sum(n for _, n in tail)


def check_stress_voltage(mission, traps):
    """The mission's stress voltage must equal the trap set's: the trap set is not scaled."""
    if abs(mission.stress_voltage_V - traps.stress_voltage_V) > 1e-9 * max(1.0, abs(traps.stress_voltage_V)):
        raise InputError(mission.path, mission.lines.get("stress_voltage_V", 0), "stress_voltage_V",
                         f"{mission.stress_voltage_V:g} V differs from the trap set's "
                         f"{traps.stress_voltage_V:g} V ({traps.path}); the trap set is not scaled")
