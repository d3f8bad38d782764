"""Mapped gate-level netlists as Yosys writes them: their instances, their ports, and a logic run."""

import re
from dataclasses import dataclass

import numpy as np

from . import cells as cellmod
from .errors import InputError, RunFailed


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict          # pin -> net
    source: str = "netlist"


def parse_netlist(text, source="netlist"):
    """Instances of a Yosys-written netlist (write_verilog -noexpr): one `cell name (.P(net), ...);` each."""
    if re.search(r"^\s*assign\b", text, re.M):
        raise InputError(source, 0, "assign", "the netlist has an assign; only instances are read")
    out = []
    for m in re.finditer(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\\?\S+)\s*\((.*?)\);", text, re.M | re.S):
        if m.group(1) in ("module", "input", "output", "wire", "reg"):
            continue
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", m.group(3)))
        out.append(Instance(m.group(1), m.group(2).lstrip("\\"), {p: n.strip() for p, n in pins.items()}, str(source)))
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


def library_functions(lib_cells, source):
    """{cell: {output: (function, three-state condition or None)}} of the cells that liberty.read_cells
    read from the library `source`, each parsed once. A garbled function, or one that names a pin the
    cell has no input for, fails naming the library, the cell and the pin."""
    out = {}
    for cell in lib_cells:
        out[cell.name] = {}
        for pin, (function, three_state) in cell.outputs.items():
            try:
                out[cell.name][pin] = (cellmod.function_of(function, cell.inputs),
                                       cellmod.function_of(three_state, cell.inputs) if three_state else None)
            except ValueError as e:
                raise InputError(source, 0, f"{cell.name}/{pin}", str(e)) from None
    return out


def _parsed(function, inst, out):
    if isinstance(function, cellmod.Function):
        return function
    try:
        return cellmod.function(function)
    except ValueError as e:
        raise InputError("library", 0, f"{inst.cell}/{out}", str(e)) from None


def _drivers(instances, functions):
    """{net: [(instance, output, function, three-state condition or None)]}, each function's pins checked
    against the instance's own."""
    drivers = {}
    for inst in instances:
        if inst.cell not in functions:
            raise InputError(inst.source, 0, inst.name, f"cell {inst.cell} is not in the library")
        for out, (function, three_state) in functions[inst.cell].items():
            if out not in inst.pins:
                continue
            function = _parsed(function, inst, out)
            three_state = _parsed(three_state, inst, out) if three_state else None
            named = function.pins | (three_state.pins if three_state else set())
            missing = sorted(named - set(inst.pins))
            if missing:
                raise InputError(inst.source, 0, f"{inst.name}.{missing[0]}",
                                 f"{inst.cell}/{out} reads pin {missing[0]}, which the instance does not connect")
            drivers.setdefault(inst.pins[out], []).append((inst, out, function, three_state))
    return drivers


def evaluate(instances, functions, values):
    """Every net over a batch of vectors: values maps each input port to a bool array, functions is
    library_functions() of the library (Liberty texts are parsed here too). A three-state net takes the
    value of its one enabled driver; with none or two it is unknown. Returns ({net: array}, {net: known
    array})."""
    size = len(next(iter(values.values())))
    net_value = {n: v.copy() for n, v in values.items()}
    known = {n: np.ones(size, bool) for n in values}
    drivers = _drivers(instances, functions)
    for _ in range(len(instances) + 2):
        changed = False
        for net, drv in drivers.items():
            value, ok, enabled_count = np.zeros(size, bool), np.ones(size, bool), np.zeros(size, int)
            for inst, out, function, three_state in drv:
                env = {p: net_value.get(n, np.zeros(size, bool)) for p, n in inst.pins.items()}
                ok_in = np.ones(size, bool)
                for p, n in inst.pins.items():
                    if p != out:
                        ok_in &= known.get(n, np.zeros(size, bool))
                v = _batch(function(env), size)
                if three_state is None:
                    value, ok = v, ok_in
                    enabled_count += 1
                else:
                    on = ~_batch(three_state(env), size)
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


def _batch(value, size):
    """A function's value as a bool array of the batch (a constant function gives a scalar)."""
    return np.array(np.broadcast_to(np.asarray(value, bool), (size,)))
