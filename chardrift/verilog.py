"""Verilog models of a written library's cells: the function of cells.yaml and a specify path per arc."""

from dataclasses import dataclass

from . import cells
from .errors import InputError

LOAD_FACTOR = 4.0       # the named load: nearest index to this many times the largest input capacitance
POLARITY = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


@dataclass
class Entry:
    """One specify delay: the table it comes from and its value (ns)."""
    table: str
    i: int
    j: int
    value: float

    def label(self):
        return f"{self.table}[{self.i}][{self.j}]"


def verilog_expr(function):
    """A Liberty function (text) as a Verilog expression with every operation in brackets, so that it
    binds as in OpenSTA whatever Verilog's own precedence; a garbled text raises ValueError."""
    return cells.function(function).verilog()


def same_function(library_text, own_text, inputs, source, field):
    """Whether a library's function equals cells.yaml's on every input vector. Texts are compared by
    value, because a space is an AND in Liberty and "A B" is not "AB"."""
    try:
        library_function = cells.function_of(library_text, inputs)
    except ValueError as e:
        raise InputError(source, 0, field, str(e)) from None
    own = cells.function(own_text)
    return all(library_function(v) == own(v) for v in cells.vectors(inputs))


def named_point(lib_cell):
    """(i, j): the first slew index and the load index nearest LOAD_FACTOR x the cell's largest input
    capacitance, on the grid of the cell's first timing table (a tie takes the smaller load)."""
    grids = [(t.tables[n][0], t.tables[n][1]) for t in lib_cell.timings for n in ("cell_rise", "cell_fall")
             if n in t.tables]
    if not grids:
        raise ValueError("no delay table")
    index_1, index_2 = grids[0]
    if any(g != (index_1, index_2) for g in grids):
        raise ValueError("the delay tables do not share one grid")
    target = LOAD_FACTOR * max(lib_cell.inputs.values())
    j = min(range(len(index_2)), key=lambda k: (abs(index_2[k] - target), k))
    return 0, j


def _entry(timing, table, i, j):
    if table not in timing.tables:
        raise ValueError(f"{timing.pin}->{timing.out} {timing.timing_type}: no {table}")
    return Entry(table, i, j, float(timing.tables[table][2][i][j]))


def specify_paths(lib_cell):
    """[(condition, pin, polarity, out, [Entry])]: two delays (rise, fall) on a combinational path, six
    (01, 10, 0z, z1, 1z, z0) on a three-state one from its enable and disable groups."""
    i, j = named_point(lib_cell)
    paths = []
    three_state = {}
    for t in lib_cell.timings:
        if t.timing_type == "combinational":
            paths.append((t.when, t.pin, POLARITY[t.sense], t.out,
                          [_entry(t, "cell_rise", i, j), _entry(t, "cell_fall", i, j)]))
        elif t.timing_type in ("three_state_enable", "three_state_disable"):
            three_state.setdefault((t.pin, t.out), {})[t.timing_type] = t
        else:
            raise ValueError(f"{t.pin}->{t.out}: timing_type {t.timing_type} has no specify path here")
    for (pin, out), groups in three_state.items():
        if set(groups) != {"three_state_enable", "three_state_disable"}:
            raise ValueError(f"{pin}->{out}: a three-state path needs its enable and its disable group")
        enable, disable = groups["three_state_enable"], groups["three_state_disable"]
        z1, z0 = _entry(enable, "cell_rise", i, j), _entry(enable, "cell_fall", i, j)
        zero_z, one_z = _entry(disable, "cell_rise", i, j), _entry(disable, "cell_fall", i, j)
        paths.append(("", pin, "=>", out, [z1, z0, zero_z, z1, one_z, z0]))
    return paths


def module(cell, lib_cell, library, source):
    """The Verilog text of one cell: cell from cells.yaml (pins, function, three_state), lib_cell its
    entry in the written library `library` (read from the file `source`)."""
    if set(lib_cell.inputs) != set(cell.inputs):
        raise InputError(source, 0, cell.name, "input pins differ from cells.yaml")
    for out, function in cell.outputs.items():
        if out not in lib_cell.outputs:
            raise InputError(source, 0, f"{cell.name}/{out}", "output pin missing")
        if not same_function(lib_cell.outputs[out][0], function, cell.inputs, source, f"{cell.name}/{out}"):
            raise InputError(source, 0, f"{cell.name}/{out}", "function differs from cells.yaml")
    try:
        i, j = named_point(lib_cell)
        paths = specify_paths(lib_cell)
    except ValueError as e:
        raise InputError(source, 0, cell.name, str(e)) from None
    grid = next(t.tables["cell_rise"] for t in lib_cell.timings if "cell_rise" in t.tables)
    slew, load = grid[0][i], grid[1][j]
    largest = max(lib_cell.inputs.values())
    ports = list(cell.inputs) + list(cell.outputs)
    L = [f"// {cell.name} of the library \"{library}\" ({source}), written by chardrift sheet.",
         f"// Each specify delay is the library's table entry at index_1[{i}] = {slew:g} ns and index_2[{j}] =",
         f"// {load:g} pF, the load index nearest {LOAD_FACTOR:g} x the largest input capacitance ({largest:g} pF).",
         "`timescale 1ns/1fs",
         "`celldefine",
         f"module {cell.name} ({', '.join(ports)});"]
    L += [f"  input {p};" for p in cell.inputs]
    L += [f"  output {p};" for p in cell.outputs]
    L.append("")
    for out, function in cell.outputs.items():
        if cell.three_state:
            L.append(f"  bufif1 ({out}, {verilog_expr(function)}, ~({verilog_expr(cell.three_state)}));")
        else:
            L.append(f"  assign {out} = {verilog_expr(function)};")
    L += ["", "  specify"]
    for when, pin, polarity, out, entries in paths:
        L.append("    // " + ", ".join(e.label() for e in entries))
        try:
            condition = f"if ({verilog_expr(when)}) " if when else ""
        except ValueError as e:
            raise InputError(source, 0, f"{cell.name}/{out}/{pin}", f"when: {e}") from None
        L.append(f"    {condition}({pin} {polarity} {out}) = ({', '.join(f'{e.value:.7f}' for e in entries)});")
    L += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(L)
