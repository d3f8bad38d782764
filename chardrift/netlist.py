"""Mapped gate-level netlists as Yosys writes them: their instances, their ports, and a logic run."""

import re
from dataclasses import dataclass

import numpy as np

from .errors import InputError, RunFailed


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict          # pin -> net


def parse_netlist(text, source="netlist"):
    """Instances of a Yosys-written netlist (write_verilog -noexpr): one `cell name (.P(net), ...);` each."""
    if re.search(r"^\s*assign\b", text, re.M):
        raise InputError(source, 0, "assign", "the netlist has an assign; only instances are read")
    out = []
    for m in re.finditer(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\\?\S+)\s*\((.*?)\);", text, re.M | re.S):
        if m.group(1) in ("module", "input", "output", "wire", "reg"):
            continue
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", m.group(3)))
        out.append(Instance(m.group(1), m.group(2).lstrip("\\"), {p: n.strip() for p, n in pins.items()}))
    if not out:
        raise InputError(source, 0, "netlist", "no instance")
    return out


def design_ports(text):
    """(inputs, outputs) of a Yosys-written netlist as bit names (a[0] ...), in declaration order."""
    ports = {"input": [], "output": []}
    for kind, hi, lo, name in re.findall(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", text, re.M):
        if hi:
            step = -1 if int(hi) >= int(lo) else 1
            ports[kind] += [f"{name}[{k}]" for k in range(int(hi), int(lo) + step, step)]
        else:
            ports[kind].append(name)
    return ports["input"], ports["output"]


def _compile(expr):
    """A Liberty function as a Python expression over numpy bool arrays."""
    return compile(re.sub(r"!", "~", expr), "<function>", "eval")


def evaluate(instances, lib_outputs, values):
    """Every net over a batch of vectors: values maps each input port to a bool array. A three-state
    net takes the value of its one enabled driver; with none or two it is unknown. Returns ({net:
    array}, {net: known array})."""
    size = len(next(iter(values.values())))
    net_value = {n: v.copy() for n, v in values.items()}
    known = {n: np.ones(size, bool) for n in values}
    drivers = {}
    for inst in instances:
        for out, (fn, ts) in lib_outputs[inst.cell].items():
            drivers.setdefault(inst.pins[out], []).append((inst, out, _compile(fn), _compile(ts) if ts else None))
    for _ in range(len(instances) + 2):
        changed = False
        for net, drv in drivers.items():
            value, ok, enabled_count = np.zeros(size, bool), np.ones(size, bool), np.zeros(size, int)
            for inst, out, fn, ts in drv:
                env = {p: net_value.get(n, np.zeros(size, bool)) for p, n in inst.pins.items()}
                ok_in = np.ones(size, bool)
                for p, n in inst.pins.items():
                    if p != out:
                        ok_in &= known.get(n, np.zeros(size, bool))
                v = eval(fn, {}, env)
                if ts is None:
                    value, ok = v, ok_in
                    enabled_count += 1
                else:
                    on = ~eval(ts, {}, env)
                    value = np.where(on, v, value)
                    ok &= ok_in
                    enabled_count += on
            ok &= enabled_count == 1
            if net not in net_value or not (np.array_equal(net_value[net], value) and np.array_equal(known[net], ok)):
                net_value[net], known[net] = value, ok
                changed = True
        if not changed:
            return net_value, known
    raise RunFailed("the netlist does not settle (a loop)")
