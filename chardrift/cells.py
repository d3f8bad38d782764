"""Cells: cells.yaml (pins, function, grid source, area) and each cell's own SPICE netlist."""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .errors import InputError

PFET = "chardrift_pfet_01v8_hvt"
NFET = "chardrift_nfet_01v8"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
CELL_KEYS = {"inputs", "outputs", "three_state", "grid", "area", "extra_index_1", "extra_index_2",
             "arc_when", "disable"}
DISABLE_KEYS = {"hold_vdd", "current_pct"}


@dataclass
class Device:
    name: str
    kind: str          # "p" or "n"
    d: str
    g: str
    s: str
    b: str
    params: str
    line: int


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict      # output pin -> Liberty function
    three_state: str   # "" or the Liberty condition under which the (single) output is high impedance
    grid: str
    area: float
    netlist: Path
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    subckt_text: str = ""
    extra_index_1: list = field(default_factory=list)
    extra_index_2: list = field(default_factory=list)
    arc_when: bool = False      # every timing group carries its sensitising condition as `when`
    disable: dict = field(default_factory=dict)   # three_state_disable definition: hold_vdd, current_pct

    def pmos(self):
        return [d for d in self.devices if d.kind == "p"]


# ---- boolean functions in Liberty syntax: ! & | ^ ( ) and juxtaposition-free names ----------

def _tokens(expr):
    return re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()']|\S", expr)


def evaluate(expr, values):
    """Value (0/1) of a Liberty function for a dict of pin values; raises ValueError if garbled."""
    toks = _tokens(expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        t = peek()
        pos[0] += 1
        return t

    def primary():
        t = take()
        if t == "!":
            return 1 - primary()
        if t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"unbalanced parenthesis in {expr!r}")
            return v
        if t is None or not re.match(r"[A-Za-z_]", t):
            raise ValueError(f"unexpected {t!r} in {expr!r}")
        if t not in values:
            raise ValueError(f"unknown pin {t!r} in {expr!r}")
        return int(values[t])

    def andx():
        v = primary()
        while peek() == "&":
            take()
            v = v & primary()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v = v ^ andx()
        return v

    def orx():
        v = xorx()
        while peek() == "|":
            take()
            v = v | xorx()
        return v

    v = orx()
    if peek() is not None:
        raise ValueError(f"trailing {peek()!r} in {expr!r}")
    return v


def vectors(inputs):
    """Every input vector as a dict, in binary order (first input most significant)."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


# ---- netlists ------------------------------------------------------------------------------

def parse_netlist(path, name):
    text = Path(path).read_text()
    lines = text.splitlines()
    ports, devices, body, inside = None, [], [], False
    for n, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            if inside:
                body.append(raw)
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            f = line.split()
            if len(f) < 2 or f[1] != name:
                raise InputError(path, n, ".subckt", f"expected subcircuit {name}")
            ports = [p for p in f[2:] if "=" not in p]
            inside = True
            body.append(raw)
            continue
        if not inside:
            continue
        body.append(raw)
        if low.startswith(".ends"):
            inside = False
            break
        if line.startswith("+"):
            raise InputError(path, n, "line", "continuation lines are not used in cell netlists")
        f = line.split()
        if f[0][0] in "Xx":
            model = [t for t in f[1:] if "=" not in t]
            if len(model) != 5:
                raise InputError(path, n, f[0], "expected d g s b and a device name")
            d, g, s, b, dev = model
            if dev == PFET:
                kind = "p"
            elif dev == NFET:
                kind = "n"
            else:
                raise InputError(path, n, f[0], f"device {dev} is not {PFET} or {NFET}")
            params = " ".join(t for t in f[1:] if "=" in t)
            if re.search(r"\bdvt\s*=", params):
                raise InputError(path, n, f[0], "dvt is set by chardrift char, not in the netlist")
            devices.append(Device(f[0], kind, d, g, s, b, params, n))
        else:
            raise InputError(path, n, f[0], "only subcircuit instances of the derived devices")
    if ports is None:
        raise InputError(path, 0, ".subckt", f"no subcircuit {name}")
    if inside:
        raise InputError(path, len(lines), ".ends", "missing")
    return ports, devices, "\n".join(body) + "\n"


def load_cells(cells_dir, only=None):
    cells_dir = Path(cells_dir)
    path = cells_dir / "cells.yaml"
    if not path.is_file():
        raise InputError(path, 0, "cells.yaml", "missing")
    try:
        doc = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        raise InputError(path, (mark.line + 1) if mark else 0, "yaml", str(e).splitlines()[0])
    if not isinstance(doc, dict) or not isinstance(doc.get("cells"), dict):
        raise InputError(path, 0, "cells", "expected a mapping 'cells'")
    out = []
    wanted = None if only is None else list(only)
    for name, spec in doc["cells"].items():
        if wanted is not None and name not in wanted:
            continue
        if not isinstance(spec, dict):
            raise InputError(path, 0, f"cells.{name}", "expected a mapping")
        unknown = set(spec) - CELL_KEYS
        if unknown:
            raise InputError(path, 0, f"cells.{name}.{sorted(unknown)[0]}", "unknown key")
        for key in ("inputs", "outputs", "grid", "area"):
            if key not in spec:
                raise InputError(path, 0, f"cells.{name}.{key}", "missing")
        net = cells_dir / f"{name}.spice"
        if not net.is_file():
            raise InputError(net, 0, "netlist", "missing")
        ports, devices, sub = parse_netlist(net, name)
        pins = list(spec["inputs"]) + list(spec["outputs"])
        for p in pins + list(SUPPLIES):
            if p not in ports:
                raise InputError(net, 0, f".subckt {name}", f"port {p} missing")
        for out_pin, fn in spec["outputs"].items():
            try:
                for v in vectors(spec["inputs"]):
                    evaluate(fn, v)
            except ValueError as e:
                raise InputError(path, 0, f"cells.{name}.outputs.{out_pin}", str(e))
        ts = spec.get("three_state", False)
        if ts is False:
            ts = ""
        elif not isinstance(ts, str) or not ts.strip():
            raise InputError(path, 0, f"cells.{name}.three_state", "false, or the condition under which the "
                             "output is high impedance (a Liberty expression of the inputs)")
        else:
            if len(spec["outputs"]) != 1:
                raise InputError(path, 0, f"cells.{name}.three_state", "a three-state cell has one output")
            try:
                for v in vectors(spec["inputs"]):
                    evaluate(ts, v)
            except ValueError as e:
                raise InputError(path, 0, f"cells.{name}.three_state", str(e))
        disable = spec.get("disable", {}) or {}
        if ts:
            if not isinstance(disable, dict) or set(disable) != DISABLE_KEYS:
                raise InputError(path, 0, f"cells.{name}.disable", f"a three-state cell needs {sorted(DISABLE_KEYS)}")
            try:
                disable = {k: float(v) for k, v in disable.items()}
            except (TypeError, ValueError):
                raise InputError(path, 0, f"cells.{name}.disable", "numbers expected") from None
            if not 0 < disable["hold_vdd"] < 1 or not 0 < disable["current_pct"] < 100:
                raise InputError(path, 0, f"cells.{name}.disable", "0 < hold_vdd < 1 and 0 < current_pct < 100")
        elif disable:
            raise InputError(path, 0, f"cells.{name}.disable", "only for a three-state cell")
        out.append(Cell(name, list(spec["inputs"]), dict(spec["outputs"]), ts,
                        spec["grid"], float(spec["area"]), net, ports, devices, sub,
                        [float(x) for x in spec.get("extra_index_1", [])],
                        [float(x) for x in spec.get("extra_index_2", [])],
                        bool(spec.get("arc_when", False)), disable))
    if wanted is not None:
        missing = set(wanted) - {c.name for c in out}
        if missing:
            raise InputError(path, 0, "cells", f"not in cells.yaml: {sorted(missing)[0]}")
    if not out:
        raise InputError(path, 0, "cells", "no cells")
    return out


def view_netlist(cell, dvt):
    """The cell's subcircuit with each device's dvt (V) added: dvt maps device name -> volts."""
    out = []
    for raw in cell.subckt_text.splitlines():
        f = raw.split()
        if f and f[0][0] in "Xx" and f[0] in dvt:
            raw = raw.rstrip() + f" dvt={dvt[f[0]]:.6e}"
        out.append(raw)
    return "\n".join(out) + "\n"
