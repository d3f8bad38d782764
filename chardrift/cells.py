"""Cells: cells.yaml (pins, function, grid source, area) and each cell's own SPICE netlist."""

import functools
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import kit
from .errors import InputError

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
CELL_KEYS = {"inputs", "outputs", "three_state", "grid", "area", "extra_index_1", "extra_index_2",
             "arc_when", "disable", "corner_extra_index"}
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
    w: float = None    # um, from params once parse_netlist has checked them
    l: float = None
    ng: int = 1        # gates (fingers) of an sg13g2 device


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
    corner_index: dict = field(default_factory=dict)  # corner -> (index_1, index_2) points chosen at that corner

    def pmos(self):
        return [d for d in self.devices if d.kind == "p"]


# ---- Liberty functions ------------------------------------------------------------------------

PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NESTING_LIMIT = 32


def _tokens(expr):
    return re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[0-9]+|[!'&*|+^()]|\S", expr)


class Function:
    """A Liberty function parsed once. Call it with {pin: 0 or 1} or {pin: numpy bool array}; a
    pin it names that the mapping lacks raises ValueError. The text is never run as code."""

    def __init__(self, text):
        self.text = text
        self.pins = set()
        tree = _Parser(text, self.pins).parse()
        self._run = _compile(tree)
        self._verilog = _verilog(tree)

    def __call__(self, values):
        missing = sorted(self.pins - set(values))
        if missing:
            raise ValueError(f"unknown pin {missing[0]!r} in {self.text!r}")
        return self._run(values)

    def verilog(self):
        """The function as a Verilog expression, every operation in brackets (A&B^C is (A & (B ^ C)))."""
        return self._verilog

    def __repr__(self):
        return f"Function({self.text!r})"


class _Parser:
    """Recursive descent over Liberty's operators into a tree of tuples: ("pin", name), ("constant",
    bool), ("not", node), and ("and" | "or" | "xor", [node, ...]). Binding, tightest first: ! and the
    postfix ', then ^, then AND (& * or a space between operands), then OR (| +). This is the order
    OpenSTA reads (A&B^C is A&(B^C)), so a function means here what it means in timing."""

    def __init__(self, text, pins):
        self.text = text
        self.tokens = _tokens(text)
        self.pos = 0
        self.pins = pins

    def peek(self):
        return self.tokens[self.pos] if self.pos < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.pos += 1
        return token

    def fail(self, what):
        return ValueError(f"{what} in {self.text!r}")

    def parse(self):
        node = self.disjunction(0)
        if self.peek() is not None:
            raise self.fail(f"unexpected {self.peek()!r}")
        return node

    def disjunction(self, depth):
        terms = [self.conjunction(depth)]
        while self.peek() in ("|", "+"):
            self.take()
            terms.append(self.conjunction(depth))
        return _group("or", terms)

    def conjunction(self, depth):
        terms = [self.exclusive(depth)]
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif not self.starts_operand(token):
                break
            terms.append(self.exclusive(depth))
        return _group("and", terms)

    def exclusive(self, depth):
        terms = [self.operand(depth)]
        while self.peek() == "^":
            self.take()
            terms.append(self.operand(depth))
        return _group("xor", terms)

    @staticmethod
    def starts_operand(token):
        return token is not None and (token in ("!", "(", "0", "1") or PIN_NAME.fullmatch(token) is not None)

    def operand(self, depth):
        # a hostile text could nest far enough to exhaust Python's stack, so the depth is capped
        if depth > NESTING_LIMIT:
            raise self.fail(f"nested deeper than {NESTING_LIMIT}")
        token = self.take()
        if token == "!":
            node = ("not", self.operand(depth + 1))
        elif token == "(":
            node = self.disjunction(depth + 1)
            if self.take() != ")":
                raise self.fail("unbalanced parenthesis")
        elif token in ("0", "1"):
            node = ("constant", token == "1")
        elif token is not None and PIN_NAME.fullmatch(token):
            self.pins.add(token)
            node = ("pin", token)
        elif token is None:
            raise self.fail("an operand is missing at the end")
        else:
            raise self.fail(f"unexpected {token!r}")
        inversions = 0
        while self.peek() == "'":
            self.take()
            inversions += 1
        return ("not", node) if inversions % 2 else node


def _group(kind, terms):
    return terms[0] if len(terms) == 1 else (kind, terms)


# evaluation and Verilog text of a tree

OPERATORS = {"and": lambda a, b: a & b, "or": lambda a, b: a | b, "xor": lambda a, b: a ^ b}
VERILOG_OPERATORS = {"and": " & ", "or": " | ", "xor": " ^ "}


def _compile(node):
    kind, body = node
    if kind == "pin":
        return lambda values: values[body]
    if kind == "constant":
        return lambda values: body
    if kind == "not":
        inner = _compile(body)
        return lambda values: inner(values) ^ True
    terms = [_compile(term) for term in body]
    operator = OPERATORS[kind]

    def run(values):
        out = terms[0](values)
        for term in terms[1:]:
            out = operator(out, term(values))
        return out
    return run


def _verilog(node):
    kind, body = node
    if kind == "pin":
        return body
    if kind == "constant":
        return "1'b1" if body else "1'b0"
    if kind == "not":
        inner = _verilog(body)
        # ~~A is not in the Verilog grammar (a unary operator takes a primary), so a double
        # inversion keeps its brackets
        return f"~({inner})" if body[0] == "not" else f"~{inner}"
    return "(" + VERILOG_OPERATORS[kind].join(_verilog(term) for term in body) + ")"


def function(text):
    """The parsed Function of a Liberty function text; a garbled text raises ValueError."""
    if not isinstance(text, str):
        raise ValueError(f"expected a Liberty expression, not {text!r}")
    return _parsed(text)


@functools.lru_cache(maxsize=None)
def _parsed(text):
    return Function(text)


def function_of(text, pins):
    """function(text), which must name only the given pins."""
    parsed = function(text)
    unknown = sorted(parsed.pins - set(pins))
    if unknown:
        raise ValueError(f"{unknown[0]!r} is not a pin of the cell, in {text!r}")
    return parsed


def evaluate(expr, values):
    """Value (0 or 1) of a Liberty function (text or Function) for a dict of pin values; raises
    ValueError if the function is garbled or names a pin that values lacks."""
    parsed = expr if isinstance(expr, Function) else function(expr)
    return int(parsed({pin: 1 if value else 0 for pin, value in values.items()}))


def vectors(inputs):
    """Every input vector as a dict, in binary order (first input most significant)."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


# ---- netlists ------------------------------------------------------------------------------

NUMBER = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")

def device_params(path, line, fields):
    """{name: value} of an instance line's name=number fields (names in lower case). Every device needs
    exactly one positive w= and l= (um); a blank, garbled, repeated or unknown parameter fails.

    At sky130 w and l are plain numbers in um. The sg13g2 devices take metres, so there w and l
    carry the suffix u (w=1.12u), and a bare number, which ngspice would read as metres, fails; ng
    must be a whole number of gates."""
    device = fields[0]
    # ngspice ignores an unknown name on a subcircuit instance without a word, so a misspelt one is
    # refused here against the derived devices' own (kit.Kit.instance_params)
    k = kit.active()
    allowed = k.instance_params
    params = {}
    for token in fields[1:]:
        if "=" not in token:
            continue
        key, _, value = token.partition("=")
        key = key.lower()
        where = f"{device}.{key or token}"
        if not key:
            raise InputError(path, line, where, f"{token!r} is not name=number (no spaces around =)")
        if key == "dvt":
            raise InputError(path, line, where, "dvt is set by chardrift char, not in the netlist")
        if key not in allowed:
            raise InputError(path, line, where,
                             f"not a parameter of the derived devices ({', '.join(sorted(allowed))})")
        if key in params:
            raise InputError(path, line, where, "given twice")
        if not value:
            raise InputError(path, line, where, "blank; a number is needed")
        if k.size_unit and key in ("w", "l"):
            if not value.endswith(k.size_unit):
                raise InputError(path, line, where, f"{value!r} needs the suffix {k.size_unit} (um): the "
                                 f"{k.name} devices read a bare number as metres")
            value = value[:-len(k.size_unit)]
        if not NUMBER.fullmatch(value):
            raise InputError(path, line, where, f"{value!r} is not a number")
        number = float(value)
        if not math.isfinite(number):
            raise InputError(path, line, where, f"{value!r} is not a finite number")
        params[key] = number
    if "ng" in params and (params["ng"] < 1 or params["ng"] != int(params["ng"])):
        raise InputError(path, line, f"{device}.ng", f"{params['ng']:g} is not a whole number of gates >= 1")
    for key in ("w", "l"):
        if key not in params:
            raise InputError(path, line, f"{device}.{key}", f"missing; every device needs {key}= (um)")
        if not params[key] > 0:
            raise InputError(path, line, f"{device}.{key}", f"{params[key]:g} um is not positive")
    return params


def _device(path, line, fields):
    nodes = [t for t in fields[1:] if "=" not in t]
    if len(nodes) != 5:
        raise InputError(path, line, fields[0], "expected d g s b, a device name and name=number parameters "
                         "(no spaces around =)")
    d, g, s, b, model = nodes
    k = kit.active()
    if model == k.pmos:
        kind = "p"
    elif model == k.nmos:
        kind = "n"
    else:
        raise InputError(path, line, fields[0], f"device {model} is not {k.pmos} or {k.nmos} (kit {k.name})")
    params = device_params(path, line, fields)
    return Device(fields[0], kind, d, g, s, b, " ".join(t for t in fields[1:] if "=" in t), line,
                  params["w"], params["l"], int(params.get("ng", 1)))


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
            devices.append(_device(path, n, f))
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
                function_of(fn, spec["inputs"])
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
                function_of(ts, spec["inputs"])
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
                        bool(spec.get("arc_when", False)), disable,
                        corner_points(spec.get("corner_extra_index", {}), path, name)))
    if wanted is not None:
        missing = set(wanted) - {c.name for c in out}
        if missing:
            raise InputError(path, 0, "cells", f"not in cells.yaml: {sorted(missing)[0]}")
    if not out:
        raise InputError(path, 0, "cells", "no cells")
    return out


def corner_points(spec, path, name):
    """{corner: (index_1, index_2)} of cells.yaml's `corner_extra_index`: points chosen at a corner other
    than the kit's typical one, added there to the kit's grid and the carried extra points. Each entry
    maps index_1 and/or index_2 to lists of positive numbers (ns, pF)."""
    field_name = f"cells.{name}.corner_extra_index"
    if spec in (None, {}):
        return {}
    if not isinstance(spec, dict):
        raise InputError(path, 0, field_name, "a mapping of corner to {index_1: [...], index_2: [...]}")
    out = {}
    for corner, axes in spec.items():
        where = f"{field_name}.{corner}"
        if not isinstance(axes, dict) or not axes or set(axes) - {"index_1", "index_2"}:
            raise InputError(path, 0, where, "a mapping of index_1 and/or index_2 to lists of numbers")
        got = []
        for axis in ("index_1", "index_2"):
            values = axes.get(axis, [])
            if not isinstance(values, list):
                raise InputError(path, 0, f"{where}.{axis}", "a list of numbers")
            xs = []
            for v in values:
                if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
                    raise InputError(path, 0, f"{where}.{axis}", f"{v!r} is not a positive number")
                xs.append(float(v))
            got.append(sorted(xs))
        out[str(corner)] = tuple(got)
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
