"""Mission profiles: YAML scenarios of temperature, stress frequency and duty, validated on load.

    name: hot_cycle
    group: short_300_400K            # compare tables gather missions by group
    age: 1d                          # optional: the mission's length (default: one pass)
    phases:                          # repeated in order until the age
      - {temperature_K: 300, frequency_Hz: 1, duty: 0.9, duration: 1min}
      - {temperature_K: 400, frequency_Hz: 1, duty: 0.9, duration: 1min}

Durations carry a unit: s, min, h, d, w, mo (30 d), y (365 d); a bare number is an input error.
A phase is a whole number of periods of its frequency (relative tolerance 1e-9). Each period
starts with its stress part (duty times the period, PMOS gate low), then recovers. The duty runs
from 0 (recovery only) to 1 (DC stress), both ends included, as `--duty` takes it.

A mission names no stress voltage: the trap set carries it, so one mission runs with the trap
set of either kit. A file may still give `stress_voltage_V`, and then it must equal the trap set's
(check_stress_voltage), because the trap set is not scaled to another voltage.

Age rule: the phases repeat in order until the age; if the age falls inside a phase, that phase
is cut at the age, and the cut must be a whole number of its periods.

Every fault is an InputError naming the file, the line (from the YAML node marks) and the field
(e.g. `phases[1].duty`).
"""

import dataclasses
import math
import re
from array import array
from dataclasses import dataclass, field
from itertools import islice
from pathlib import Path
from typing import NamedTuple

import numpy as np
import yaml
from yaml.composer import Composer
from yaml.constructor import SafeConstructor
from yaml.resolver import Resolver

from .errors import InputError
from .fileio import read_input

T_MIN_K = 200.0
T_MAX_K = 450.0
REL_TOL = 1e-9

UNITS = {"s": 1.0, "min": 60.0, "h": 3600.0, "d": 86400.0, "w": 7 * 86400.0,
         "mo": 30 * 86400.0, "y": 365 * 86400.0}
_DURATION = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*([a-z]+)\s*$")

MISSION_KEYS = ("name", "group", "stress_voltage_V", "phases", "age")
REQUIRED_KEYS = ("name", "group", "phases")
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


ROW_FIELDS = ("temperature_K", "frequency_Hz", "duty", "duration_s", "n_periods")
_CHUNK = 4096  # phases expanded at a time


class Phases:
    """The phases of a mission, read as a tuple of Phase.

    A year of one-minute phases lists a few kinds of phase half a million times, so the phases
    are held as a table of distinct rows (the Phase fields but the line) with a row number and a
    line per phase, and a Phase is made only when one is asked for.
    """

    __slots__ = ("rows", "row", "line", "_duration_s", "_hash")

    def __init__(self, rows, row, line):
        self.rows = tuple(tuple(r) for r in rows)
        self.row = np.asarray(row, dtype=np.int64)
        self.line = np.asarray(line, dtype=np.int64)
        self._duration_s = None
        self._hash = None

    @classmethod
    def of(cls, phases):
        if isinstance(phases, cls):
            return phases
        table = _Table()
        for p in phases:
            table.append(table.row_of(p), p.line)
        return table.phases()

    def __reduce__(self):
        return Phases, (self.rows, self.row, self.line)

    def __len__(self):
        return int(self.row.size)

    def __getitem__(self, k):
        if isinstance(k, slice):
            return Phases(self.rows, self.row[k], self.line[k])
        return Phase(*self.rows[self.row[k]], line=int(self.line[k]))

    def __iter__(self):
        rows = self.rows
        for start in range(0, len(self), _CHUNK):
            stop = start + _CHUNK
            for r, line in zip(self.row[start:stop].tolist(), self.line[start:stop].tolist()):
                yield Phase(*rows[r], line=line)

    def __eq__(self, other):
        if not isinstance(other, Phases):
            return NotImplemented
        if len(self) != len(other):
            return False
        if self.rows == other.rows:
            return bool(np.array_equal(self.row, other.row) and np.array_equal(self.line, other.line))
        return all(a == b for a, b in zip(self, other))

    def __hash__(self):
        if self._hash is None:
            self._hash = hash(tuple(hash(p) for p in self))
        return self._hash

    def __repr__(self):
        return f"Phases({len(self)} phases in {len(self.rows)} rows)"

    def rows_in_order(self):
        """The row number of every phase, in order, as Python ints."""
        for start in range(0, len(self), _CHUNK):
            yield from self.row[start:start + _CHUNK].tolist()

    def column(self, name):
        """One field of every phase as an array (float64; int64 for n_periods)."""
        i = ROW_FIELDS.index(name)
        dtype = np.int64 if name == "n_periods" else np.float64
        return np.array([r[i] for r in self.rows], dtype=dtype)[self.row]

    @property
    def duration_s(self):
        """One pass: the durations summed in order."""
        if self._duration_s is None:
            durations = [r[3] for r in self.rows]
            self._duration_s = sum(durations[r] for r in self.rows_in_order())
        return self._duration_s

    def map_rows(self, change):
        """A copy whose every row is change(row as a Phase of line 0), made once per row."""
        table = _Table()
        new = np.array([table.row_of(change(Phase(*r, line=0))) for r in self.rows], dtype=np.int64)
        return table.phases(new[self.row], self.line)


class _Table:
    """Distinct rows as they come, and a row number and a line per phase."""

    def __init__(self):
        self.ids = {}
        self.rows = []
        self.row = array("q")
        self.line = array("q")

    def row_of(self, phase):
        values = tuple(getattr(phase, f) for f in ROW_FIELDS)
        # repr keeps 0.0 and -0.0, and 300 and 300.0, in rows of their own, as separate Phases keep them
        key = tuple(map(repr, values))
        r = self.ids.get(key)
        if r is None:
            r = self.ids[key] = len(self.rows)
            self.rows.append(values)
        return r

    def append(self, row, line):
        self.row.append(row)
        self.line.append(line)

    def phases(self, row=None, line=None):
        if row is None:
            row = np.frombuffer(self.row, dtype=np.int64).copy() if len(self.row) else []
            line = np.frombuffer(self.line, dtype=np.int64).copy() if len(self.line) else []
        return Phases(self.rows, row, line)


@dataclass(frozen=True)
class Mission:
    name: str
    group: str
    stress_voltage_V: float | None  # None: the trap set's
    phases: Phases  # a tuple of Phase is taken too
    age_s: float | None  # None: one pass of the phases
    path: str
    lines: dict = field(default_factory=dict, compare=False)  # field name -> line

    def __post_init__(self):
        object.__setattr__(self, "phases", Phases.of(self.phases))

    @property
    def cycle_s(self):
        return self.phases.duration_s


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


try:
    from yaml.cyaml import CParser
except ImportError:  # PyYAML without libyaml
    LOADER = yaml.SafeLoader
else:
    class _CLoader(Composer, CParser, SafeConstructor, Resolver):
        """libyaml's parser under PyYAML's own composer, so that a node can be composed on its own."""

        def __init__(self, stream):
            CParser.__init__(self, stream)
            Composer.__init__(self)
            SafeConstructor.__init__(self)
            Resolver.__init__(self)

    LOADER = _CLoader

KNOWN_LIMIT = 4096  # phase texts remembered with their row


def _scalar_node(loader, event):
    tag = event.tag
    if tag is None or tag == "!":
        tag = loader.resolve(yaml.ScalarNode, event.value, event.implicit)
    return yaml.ScalarNode(tag, event.value, event.start_mark, event.end_mark, style=event.style)


class _PhaseReader:
    """The items of the phases list, read one at a time as the parser reaches them.

    A year of listed phases would compose to some gigabytes of nodes, so each item is validated
    and dropped. An item whose text repeats an earlier valid one takes that one's row without
    being composed. The first fault is kept and raised once the whole file has parsed, so that a
    YAML fault further down is still reported first.
    """

    def __init__(self, path):
        self.path = path
        self.node = None  # the list, without its items
        self.count = 0
        self.error = None
        self.table = _Table()
        self.known = {}

    def read(self, loader):
        start = loader.get_event()
        tag = start.tag
        if tag is None or tag == "!":
            tag = loader.resolve(yaml.SequenceNode, None, start.implicit)
        self.node = yaml.SequenceNode(tag, [], start.start_mark, None, flow_style=start.flow_style)
        while not loader.check_event(yaml.SequenceEndEvent):
            if self.error is not None:
                loader.compose_node(self.node, self.count)  # for its syntax only
                self.count += 1
                continue
            event = loader.peek_event()
            if isinstance(event, yaml.MappingStartEvent) and event.anchor is None and event.tag is None:
                self._flat(loader)
            else:
                self.add(loader, loader.compose_node(self.node, self.count))
        self.node.end_mark = loader.get_event().end_mark
        return self.node

    def _flat(self, loader):
        """An item that opens as a plain mapping: its scalars, and any other node composed."""
        start = loader.get_event()
        line = start.start_mark.line + 1
        parts = []
        plain = True
        while not loader.check_event(yaml.MappingEndEvent):
            event = loader.peek_event()
            if isinstance(event, yaml.ScalarEvent) and event.anchor is None and event.tag is None:
                parts.append(loader.get_event())
            else:
                plain = False
                parts.append(loader.compose_node(None, None))
        end = loader.get_event()
        signature = tuple((e.value, e.implicit) for e in parts) if plain else None
        row = self.known.get(signature) if plain else None
        if row is not None:
            self.table.append(row, line)
            self.count += 1
            return
        children = [_scalar_node(loader, x) if isinstance(x, yaml.ScalarEvent) else x for x in parts]
        tag = loader.resolve(yaml.MappingNode, None, start.implicit)
        node = yaml.MappingNode(tag, list(zip(children[0::2], children[1::2])), start.start_mark,
                                end.end_mark, flow_style=start.flow_style)
        row = self.add(loader, node)
        if plain and row is not None and len(self.known) < KNOWN_LIMIT:
            self.known[signature] = row

    def add(self, loader, node):
        """Validate one item's node; its row, or None after a fault."""
        i = self.count
        self.count += 1
        if self.error is not None:
            return None
        try:
            phase = _phase(loader, node, self.path, i)
        except Exception as e:
            self.error = e
            return None
        finally:
            loader.constructed_objects.clear()
        row = self.table.row_of(phase)
        self.table.append(row, phase.line)
        return row


def _compose(loader, reader):
    """The document's root node as Composer.get_single_node makes it, but with the items of the
    top-level phases list passed to `reader` instead of kept in the node."""
    loader.get_event()  # stream start
    root = None
    if not loader.check_event(yaml.StreamEndEvent):
        loader.get_event()  # document start
        event = loader.peek_event()
        if isinstance(event, yaml.MappingStartEvent) and event.anchor is None:
            root = _compose_top(loader, reader)
        else:
            root = loader.compose_node(None, None)
        loader.get_event()  # document end
        loader.anchors = {}
    if not loader.check_event(yaml.StreamEndEvent):
        event = loader.get_event()
        raise yaml.composer.ComposerError("expected a single document in the stream",
                                          root.start_mark, "but found another document",
                                          event.start_mark)
    loader.get_event()
    return root


def _compose_top(loader, reader):
    start = loader.get_event()
    tag = start.tag
    if tag is None or tag == "!":
        tag = loader.resolve(yaml.MappingNode, None, start.implicit)
    node = yaml.MappingNode(tag, [], start.start_mark, None, flow_style=start.flow_style)
    while not loader.check_event(yaml.MappingEndEvent):
        key = loader.compose_node(node, None)
        event = loader.peek_event()
        if (reader.node is None and isinstance(key, yaml.ScalarNode) and key.value == "phases"
                and isinstance(event, yaml.SequenceStartEvent) and event.anchor is None):
            value = reader.read(loader)
        else:
            value = loader.compose_node(node, key)
        node.value.append((key, value))
    node.end_mark = loader.get_event().end_mark
    return node


def load_mission(path):
    """Read and validate one mission file; InputError (file, line, field) on any fault."""
    path = Path(path)
    text = read_input(path, "mission", "mission file not found")

    loader = LOADER(text)
    reader = _PhaseReader(path)
    try:
        try:
            root = _compose(loader, reader)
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
        volt = None
        if "stress_voltage_V" in items:
            volt = _number(loader, items["stress_voltage_V"][1], path, "stress_voltage_V")

        # a list that an alias or an anchored root brought in whole
        pnode = items["phases"][1]
        if pnode is not reader.node and isinstance(pnode, yaml.SequenceNode):
            for item in pnode.value:
                reader.add(loader, item)
            reader.node = pnode
        if pnode is not reader.node or reader.count == 0:
            raise InputError(path, _line(items["phases"][0]), "phases",
                             "expected a list of one or more phases")
        if reader.error is not None:
            raise reader.error
        phases = reader.table.phases()
        age = None
        if "age" in items:
            age = _duration(loader, items["age"][1], path, "age")
    finally:
        loader.dispose()

    mission = Mission(name=name, group=group, stress_voltage_V=volt, phases=phases,
                      age_s=age, path=str(path), lines=lines)
    if age is not None:
        schedule_parts(mission, age, field="age")  # the age must end on a whole period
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
    return with_duties(mission, lambda _: duty)


def with_duties(mission, duty_of):
    """A copy of the mission whose phases take the duty duty_of(their duty), called once per
    distinct phase row."""
    phases = mission.phases.map_rows(lambda p: dataclasses.replace(p, duty=duty_of(p.duty)))
    return dataclasses.replace(mission, phases=phases)


def with_age(mission, age_s, field="--age"):
    """A copy of the mission with another age; the age must end on a whole period."""
    schedule_parts(mission, age_s, field=field)
    return dataclasses.replace(mission, age_s=float(age_s))


class Schedule(NamedTuple):
    passes: int  # whole passes of the phases
    whole: int  # then phases[:whole], each whole
    cut: int  # then phases[whole] for this many periods (0: none)


def schedule_parts(mission, age_s=None, field="age"):
    """The mission up to the age as a Schedule, without a list per phase. age_s None: the mission's
    own age; no age at all: one pass."""
    count = len(mission.phases)
    if age_s is None:
        age_s = mission.age_s
    if age_s is None:
        return Schedule(1, 0, 0)
    age_s = float(age_s)
    line = mission.lines.get("age", 0) if field == "age" else 0
    if not math.isfinite(age_s) or age_s <= 0:
        raise InputError(mission.path, line, field, f"age {age_s:g} s: must be positive")
    tol = REL_TOL * age_s
    C = mission.cycle_s
    m = int(math.floor((age_s + tol) / C))
    r = age_s - m * C
    if r <= tol:
        return Schedule(m, 0, 0)
    start = 0.0
    for k, p in enumerate(mission.phases):
        end = start + p.duration_s
        if r >= end - tol:
            if abs(r - end) <= tol:
                return Schedule(m, k + 1, 0)
            start = end
            continue
        n = whole_periods(r - start, p.frequency_Hz, abs_tol_s=tol)
        if n is None:
            x = (r - start) * p.frequency_Hz
            raise InputError(mission.path, line or p.line, field,
                             f"age {age_s:.12g} s ends inside phases[{k}] after {x:.12g} periods "
                             f"of {p.frequency_Hz:g} Hz: the age must end on a whole period")
        return Schedule(m, k, n)
    return Schedule(m, count, 0)


def pass_segments(mission, stop=None):
    """(phase index, n_periods) of the phases of one pass, up to phases[stop] (None: all)."""
    periods = [r[4] for r in mission.phases.rows]
    rows = mission.phases.rows_in_order()
    if stop is not None:
        rows = islice(rows, stop)
    for k, r in enumerate(rows):
        yield k, periods[r]


def tail_segments(mission, parts):
    """The segments after the whole passes of a Schedule."""
    yield from pass_segments(mission, parts.whole)
    if parts.cut:
        yield parts.whole, parts.cut


def schedule(mission, age_s=None, field="age"):
    """The mission as (cycle, n_cycles, tail).

    cycle: [(phase index, n_periods)] for each phase of one pass; n_cycles: number of whole
    passes; tail: [(phase index, n_periods)] after them, the last segment possibly a phase cut at
    the age. age_s None: the mission's own age; no age at all: one pass. A long mission is better
    walked with schedule_parts and segments, which make no list per phase.
    """
    parts = schedule_parts(mission, age_s, field)
    return list(pass_segments(mission)), parts.passes, list(tail_segments(mission, parts))


def segments(mission, age_s=None):
    """Every phase instance in order, as (phase index, n_periods)."""
    parts = schedule_parts(mission, age_s)
    for _ in range(parts.passes):
        yield from pass_segments(mission)
    yield from tail_segments(mission, parts)


def segment_count(mission, age_s=None):
    """Number of phase instances up to the age."""
    parts = schedule_parts(mission, age_s)
    return parts.passes * len(mission.phases) + parts.whole + (1 if parts.cut else 0)


def total_periods(mission, age_s=None):
    parts = schedule_parts(mission, age_s)
    phases = mission.phases
    counts = np.bincount(phases.row, minlength=len(phases.rows)).tolist()
    first = np.bincount(phases.row[:parts.whole], minlength=len(phases.rows)).tolist()
    periods = [r[4] for r in phases.rows]
    one_pass = sum(n * c for n, c in zip(periods, counts))
    return parts.passes * one_pass + sum(n * c for n, c in zip(periods, first)) + parts.cut


def check_stress_voltage(mission, traps):
    """A stress voltage that the mission still names must equal the trap set's: the trap set is not
    scaled. A mission without one takes the trap set's."""
    if mission.stress_voltage_V is None:
        return
    if abs(mission.stress_voltage_V - traps.stress_voltage_V) > 1e-9 * max(1.0, abs(traps.stress_voltage_V)):
        raise InputError(mission.path, mission.lines.get("stress_voltage_V", 0), "stress_voltage_V",
                         f"{mission.stress_voltage_V:g} V differs from the trap set's "
                         f"{traps.stress_voltage_V:g} V ({traps.path}); the trap set is not scaled")
