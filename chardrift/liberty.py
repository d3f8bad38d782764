"""Liberty writer (Liberty's own names), derate table, and reading written libraries back."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from liberty.parser import parse_liberty

from . import kit
from .errors import InputError


def _f(x):
    return f"{x:.10g}"


def _vals(arr):
    rows = [", ".join(f"{v:.7f}" for v in row) for row in np.asarray(arr)]
    return "values(" + ", \\\n".join(f'"{r}"' for r in rows) + ");"


def _index(name, values):
    return f'{name}("' + ", ".join(f"{v:.10g}" for v in values) + '");'


def _table(ind, name, template, i1, i2, arr):
    pad = " " * ind
    return [f'{pad}{name} ("{template}") {{',
            f"{pad}    {_index('index_1', i1)}",
            f"{pad}    {_index('index_2', i2)}",
            *[f"{pad}    {ln}" for ln in _vals(arr).split("\n")],
            f"{pad}}}"]


def cell_limits(limits, cell, index_1, index_2):
    """(max_transition, {output: max_capacitance}) of a cell's pins, from the kit's limits (kit.Limits).

    A kit limit above the last point of the cell's grid fails: STA would accept a slew or a load
    past the written tables and extrapolate.
    """
    slew = limits.max_transition
    if slew.value > index_1[-1]:
        raise InputError(slew.path, slew.line, slew.field,
                         f"{slew.value:g} ns is above the last slew {index_1[-1]:g} ns of the grid of {cell.name}; "
                         "a limit must lie inside the written tables")
    caps = {}
    for pin in cell.outputs:
        load = limits.max_capacitance[cell.name][pin]
        if load.value > index_2[-1]:
            raise InputError(load.path, load.line, load.field,
                             f"{load.value:g} pF is above the last load {index_2[-1]:g} pF of the grid of "
                             f"{cell.name}.{pin}; a limit must lie inside the written tables")
        caps[pin] = load.value
    return slew.value, caps


def write_liberty(view, corner, header, results, limits, comment=()):
    """The whole library text of one view; limits: kit.Limits of the corner and cells."""
    pin_limits = {r.cell.name: cell_limits(limits, r.cell, r.index_1, r.index_2) for r in results}
    out = ["/*"]
    out += [f" * {c}" for c in comment]
    source = Path(getattr(header, "path", "") or kit.KIT_LIB_NAME).name
    out += [f" * units, thresholds and default_max_transition (on every input too) from the kit's {source};",
            " * index grids and each output's max_capacitance from the kit cell named in cells.yaml of that",
            " * corner (plus the committed extra points of the grid); every table value from chardrift's own",
            " * ngspice runs.",
            " */",
            f'library ("{view}") {{']
    a = out.append
    a('    technology ("cmos");')
    a('    delay_model : "table_lookup";')
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        a(f"    {key} : {header[key]};")
    a(f"    capacitive_load_unit ({header['capacitive_load_unit']});")
    for key in ("input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
                "output_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_derate_from_library"):
        a(f"    {key} : {header[key]};")
    a(f"    nom_process : 1.0;")
    a(f"    nom_temperature : {_f(corner.temp_c)};")
    a(f"    nom_voltage : {_f(corner.vdd)};")
    a(f'    default_operating_conditions : "{corner.name}";')
    a(f'    operating_conditions ("{corner.name}") {{')
    a(f"        process : 1.0;")
    a(f"        temperature : {_f(corner.temp_c)};")
    a(f"        voltage : {_f(corner.vdd)};")
    a('        tree_type : "balanced_tree";')
    a("    }")
    a(f"    default_max_transition : {_f(limits.max_transition.value)};")
    a("    default_fanout_load : 1.0;")
    a("    default_cell_leakage_power : 0.0;")
    a("    default_input_pin_cap : 0.0;")
    a("    default_output_pin_cap : 0.0;")
    a("    default_inout_pin_cap : 0.0;")
    a("    default_leakage_power_density : 0.0;")
    a(f'    voltage_map ("VPWR", {_f(corner.vdd)});')
    a('    voltage_map ("VGND", 0.0);')
    a(f'    voltage_map ("VPB", {_f(corner.vdd)});')
    a('    voltage_map ("VNB", 0.0);')
    grids = {}
    for r in results:
        key = (tuple(r.index_1), tuple(r.index_2))
        if key not in grids:
            grids[key] = f"del_{len(key[0])}x{len(key[1])}_{len(grids) + 1}"
    for (i1, i2), name in grids.items():
        a(f'    lu_table_template ("{name}") {{')
        a('        variable_1 : "input_net_transition";')
        a('        variable_2 : "total_output_net_capacitance";')
        a(f"        {_index('index_1', i1)}")
        a(f"        {_index('index_2', i2)}")
        a("    }")
        a(f'    power_lut_template ("p{name}") {{')
        a('        variable_1 : "input_transition_time";')
        a('        variable_2 : "total_output_net_capacitance";')
        a(f"        {_index('index_1', i1)}")
        a(f"        {_index('index_2', i2)}")
        a("    }")
    for r in results:
        out += _cell(r, grids[(tuple(r.index_1), tuple(r.index_2))], corner, *pin_limits[r.cell.name])
    a("}")
    return "\n".join(out) + "\n"


def _cell(r, tmpl, corner, max_transition, max_capacitance):
    c = r.cell
    L = [f'    cell ("{c.name}") {{', f"        area : {_f(c.area)};"]
    if r.leakage:
        mean = sum(v for _, v in r.leakage) / len(r.leakage)
        L.append(f"        cell_leakage_power : {mean:.7g};")
        for when, v in r.leakage:
            L += ["        leakage_power () {", f'            when : "{when}";', f"            value : {v:.7g};",
                  "        }"]
    for name, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        L += [f'        pg_pin ("{name}") {{', f'            pg_type : "{kind}";',
              f'            voltage_name : "{name}";', "        }"]
    for pin in c.inputs:
        rise, fall = r.pin_cap[pin]
        L += [f'        pin ("{pin}") {{', '            direction : "input";',
              f"            capacitance : {(rise + fall) / 2:.7f};",
              f"            rise_capacitance : {rise:.7f};",
              f"            fall_capacitance : {fall:.7f};",
              f"            max_transition : {_f(max_transition)};",
              '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
              "        }"]
    for out_pin, fn in c.outputs.items():
        L += [f'        pin ("{out_pin}") {{', '            direction : "output";',
              f'            function : "{fn}";']
        if c.three_state:
            rise, fall = r.pin_cap[out_pin]
            L += [f'            three_state : "{c.three_state}";',
                  f"            capacitance : {(rise + fall) / 2:.7f};",
                  f"            rise_capacitance : {rise:.7f};",
                  f"            fall_capacitance : {fall:.7f};"]
        L += [f"            max_capacitance : {_f(max_capacitance[out_pin])};",
              '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        for g, t in r.groups:
            if g.out != out_pin:
                continue
            L += ["            timing () {", f'                related_pin : "{g.pin}";',
                  f'                timing_sense : "{g.sense}";', f'                timing_type : "{g.timing_type}";']
            if g.when:
                L.append(f'                when : "{g.when}";')
            disable = g.timing_type == "three_state_disable"
            if disable:
                d = c.disable
                L += [f"                /* disable: the driver's own turn-off, from {g.pin} at its input threshold to the",
                      "                   moment the channel current of the output devices, the output held at "
                      f"{d['hold_vdd']:g} x VDD,",
                      f"                   stays below {d['current_pct']:g}% of its value before {g.pin} moved; "
                      "independent of the load, no transition */"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if name in t:
                    L += _table(16, name, tmpl, r.index_1, r.index_2, t[name])
                elif disable and name.endswith("_transition") and f"cell_{name[:-len('_transition')]}" in t:
                    L += [f'                {name} ("scalar") {{', '                    values("0.0000000");',
                          "                }"]
            L.append("            }")
        for g, t in r.groups:
            if g.out != out_pin or g.timing_type != "combinational":
                continue
            L += ["            internal_power () {", f'                related_pin : "{g.pin}";']
            if g.when:
                L.append(f'                when : "{g.when}";')
            L += _table(16, "rise_power", "p" + tmpl, r.index_1, r.index_2, t["rise_power"])
            L += _table(16, "fall_power", "p" + tmpl, r.index_1, r.index_2, t["fall_power"])
            L.append("            }")
        L.append("        }")
    L.append("    }")
    return L


# ---- derate -------------------------------------------------------------------------------------

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# A ratio is written only where the fresh value lies above this floor (ns). A delay crosses zero at a
# slow input and a small load, and there aged/fresh is no scale factor: it changes sign and grows
# without bound (-11.34 on inv_4 cell_fall at a fresh 0.33 ps).
RATIO_FLOOR_NS = 0.01

RATIO_NOTE = (f"ratio = aged / fresh, written only where fresh is above {RATIO_FLOOR_NS:g} ns and empty "
              "elsewhere, because near a delay's zero crossing (a slow input, a small load) the ratio is "
              "no scale factor; aged_minus_fresh_ps is written on every row")


def derate_rows(fresh, aged):
    """Per cell, arc, table and index: fresh, aged, their ratio aged/fresh (nan at or below the floor)
    and aged minus fresh in ps."""
    rows = []
    by_name = {r.cell.name: r for r in fresh}
    for ra in aged:
        rf = by_name[ra.cell.name]
        fg = {(g.out, g.pin, g.when, g.timing_type): t for g, t in rf.groups}
        for g, ta in ra.groups:
            tf = fg[(g.out, g.pin, g.when, g.timing_type)]
            for name in TIMING_TABLES:
                if name not in ta:
                    continue
                for i, s in enumerate(ra.index_1):
                    for j, c in enumerate(ra.index_2):
                        f, a = float(tf[name][i, j]), float(ta[name][i, j])
                        rows.append((ra.cell.name, g.out, g.pin, g.when, g.timing_type, name, i, j, s, c, f, a,
                                     ratio(a, f), (a - f) * 1000.0))
    return rows


def ratio(aged, fresh):
    """aged / fresh; nan (written empty) where fresh is at or below RATIO_FLOOR_NS."""
    if not fresh > RATIO_FLOOR_NS:
        return float("nan")
    return aged / fresh


def derate_csv(rows, notes=()):
    """The derate table's text; each note is one more comment line under the floor's."""
    out = ["# derate table: aged/fresh per cell, arc, table and index; generated by chardrift char",
           f"# {RATIO_NOTE}"]
    out += [f"# {n}" for n in notes]
    out.append("cell,pin,related_pin,when,timing_type,table,i,j,index_1_ns,index_2_pF,fresh,aged,ratio,"
               "aged_minus_fresh_ps")
    for r in rows:
        out.append(",".join([r[0], r[1], r[2], r[3], r[4], r[5], str(r[6]), str(r[7]),
                             f"{r[8]:.7g}", f"{r[9]:.7g}", f"{r[10]:.7g}", f"{r[11]:.7g}",
                             "" if math.isnan(r[12]) else f"{r[12]:.6f}", f"{r[13]:.4f}"]))
    return "\n".join(out) + "\n"


def derate_worst(rows):
    """Per cell, output, related pin, when, timing type and table, in the rows' order: (key, the row of
    the largest ratio or None where no ratio is written, the row of the largest aged minus fresh).
    The first row wins a tie."""
    worst = {}
    for r in rows:
        key = r[:6]
        best_ratio, best_diff = worst.get(key, (None, None))
        if not math.isnan(r[12]) and (best_ratio is None or r[12] > best_ratio[12]):
            best_ratio = r
        if best_diff is None or r[13] > best_diff[13]:
            best_diff = r
        worst[key] = (best_ratio, best_diff)
    return [(key, a, b) for key, (a, b) in worst.items()]


# ---- reading written libraries ------------------------------------------------------------------

def _strip(x):
    return str(x).strip().strip('"')


_parsed = {}


def _library(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, "library", "missing")
    st = path.stat()
    key = (str(path.resolve()), st.st_mtime_ns, st.st_size)     # a rewritten file is parsed again
    if key not in _parsed:
        try:
            _parsed[key] = parse_liberty(path.read_text())
        except Exception as e:                  # the parser raises its own error kinds
            raise InputError(path, 0, "library", f"does not parse: {e}")
    return _parsed[key]


def _axis(text, path, field, key):
    """The values of one index attribute; a value that is not a number, or one that does not rise
    above the value before it, fails naming the library and the field."""
    try:
        values = [float(x) for x in _strip(text).split(",")]
    except ValueError:
        raise InputError(path, 0, field, f"{key} is not a list of numbers") from None
    if not all(math.isfinite(v) for v in values):
        raise InputError(path, 0, field, f"{key} is not a list of numbers")
    for before, after in zip(values, values[1:]):
        if after == before:
            raise InputError(path, 0, field, f"{key} repeats the value {before}")
        if after < before:
            raise InputError(path, 0, field, f"{key} is not increasing: {after} follows {before}")
    return values


def _indices(table, path, field, when=""):
    """(index_1, index_2) of a parsed table group; a missing, garbled, non-increasing or repeated index
    fails naming the library and the table (field: cell/pin/related_pin, then the table and any when)."""
    name = f"{field}/{table.group_name}" + (f" when {when}" if when else "")
    out = []
    for key in ("index_1", "index_2"):
        if table[key] is None:
            raise InputError(path, 0, name, f"{key} missing")
        try:
            text = table[key][0]
        except IndexError:
            raise InputError(path, 0, name, f"{key} is not a list of numbers") from None
        out.append(_axis(text, path, name, key))
    return tuple(out)


def _cell_line(path, name, occurrence):
    """The line of the given occurrence (1 for the first) of a cell group in the library text; 0 if
    the text does not show it that many times."""
    pattern = re.compile(rf'\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)')
    seen = 0
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        if pattern.match(line):
            seen += 1
            if seen == occurrence:
                return number
    return 0


def _cells(path):
    """The cell groups of a written library, in file order. A cell defined twice fails at its second
    definition, ahead of Yosys, whose abc stops on an assertion over it."""
    seen = set()
    groups = _library(path).get_groups("cell")
    for c in groups:
        name = _strip(c.args[0])
        if name in seen:
            raise InputError(path, _cell_line(path, name, 2), name, "the cell is defined twice in the library")
        seen.add(name)
    return groups


def _check_templates(path):
    """The indices of a library's table templates, read after the cells' own tables so that a bad
    grid is named by a cell's table where it shows in one."""
    for template in _library(path).groups:
        if not template.group_name.endswith("_template"):
            continue
        field = f"{template.group_name}/{_strip(template.args[0]) if template.args else ''}"
        for key in ("index_1", "index_2", "index_3"):
            if template[key] is not None:
                _axis(template[key][0] if len(template[key]) else "", path, field, key)


def read_table(lib_path, cell, related_pin, table, out_pin, when="", timing_type="combinational"):
    """(index_1, index_2, values) of one table of a written Liberty file (the timing group of that
    related pin, `when` ("" for a group without one) and timing_type); a scalar table has empty
    indices and one value."""
    path = Path(lib_path)
    for c in _cells(path):
        if _strip(c.args[0]) != cell:
            continue
        for p in c.get_groups("pin"):
            if _strip(p.args[0]) != out_pin:
                continue
            for t in p.get_groups("timing"):
                if _strip(t["related_pin"]) != related_pin:
                    continue
                if (_strip(t["when"]) if t["when"] is not None else "") != when:
                    continue
                if (_strip(t["timing_type"]) if t["timing_type"] is not None else "combinational") != timing_type:
                    continue
                g = t.get_groups(table)
                if len(g) != 1:
                    break
                if g[0]["index_1"] is None and g[0]["index_2"] is None:     # a scalar table (a disable transition)
                    return [], [], g[0].get_array("values").tolist()
                i1, i2 = _indices(g[0], path, f"{cell}/{out_pin}/{related_pin}", when)
                return i1, i2, g[0].get_array("values").tolist()
    field = f"{cell}/{out_pin}/{related_pin}/{table}" + (f" when {when}" if when else "")
    raise InputError(path, 0, field, "no such table")


def tables_from_liberty(lib_path, results, tables):
    """CellResults with the same cells, groups and grids as `results`, their tables read from a
    written Liberty file (e.g. the fresh view beside an aged one characterised alone)."""
    out = []
    for r in results:
        fr = dataclasses.replace(r, pin_cap={}, leakage=[], groups=[])
        for g, own in r.groups:
            t = {}
            for name in tables:
                if name not in own:          # only the tables the view's group holds
                    continue
                i1, i2, vals = read_table(lib_path, r.cell.name, g.pin, name, g.out, g.when, g.timing_type)
                if len(i1) != len(r.index_1) or len(i2) != len(r.index_2) or \
                        any(abs(a - b) > 1e-9 * max(abs(b), 1e-12) for a, b in zip(i1 + i2, r.index_1 + r.index_2)):
                    raise InputError(lib_path, 0, f"{r.cell.name}/{g.out}/{g.pin}/{name}"
                                     + (f" when {g.when}" if g.when else ""),
                                     "index grid differs from the view's; characterise both views again")
                t[name] = np.asarray(vals)
            fr.groups.append((g, t))
        out.append(fr)
    return out


def library_grids(lib_path):
    """{cell: (index_1, index_2)} of the first delay table of each cell of a written Liberty file. Every
    table's index is read, so that a bad one fails here and not after the runs that need the library."""
    path = Path(lib_path)
    out = {}
    for c in _cells(path):
        name = _strip(c.args[0])
        for p in c.get_groups("pin"):
            for t in p.get_groups("timing"):
                field = f"{name}/{_strip(p.args[0])}/{_strip(t['related_pin'])}"
                when = _strip(t["when"]) if t["when"] is not None else ""
                grids = {g.group_name: _indices(g, path, field, when) for g in t.groups
                         if g["index_1"] is not None or g["index_2"] is not None}
                first = grids.get("cell_rise") or grids.get("cell_fall")
                if first is not None and name not in out:
                    out[name] = first
    _check_templates(path)
    return out


@dataclasses.dataclass
class LibTiming:
    out: str
    pin: str
    sense: str
    timing_type: str
    when: str
    tables: dict        # name -> (index_1, index_2, values); a scalar table has empty indices


@dataclasses.dataclass
class LibCell:
    name: str
    inputs: dict        # pin -> capacitance (pF)
    outputs: dict       # pin -> (function, three_state or "")
    timings: list       # [LibTiming]


def library_name(lib_path):
    return _strip(_library(lib_path).args[0])


def library_corner(lib_path):
    """The default_operating_conditions of a written library (the corner it was characterised at)."""
    value = _library(lib_path)["default_operating_conditions"]
    if value is None:
        raise InputError(lib_path, 0, "default_operating_conditions", "missing")
    return _strip(value)


def read_cells(lib_path):
    """Every cell of a written Liberty file, with its pins and timing groups, in file order."""
    path = Path(lib_path)
    out = []
    for c in _cells(path):
        name = _strip(c.args[0])
        inputs, outputs, timings = {}, {}, []
        for p in c.get_groups("pin"):
            pin = _strip(p.args[0])
            direction = _strip(p["direction"]) if p["direction"] is not None else ""
            if direction == "input":
                if p["capacitance"] is None:
                    raise InputError(path, 0, f"{name}/{pin}", "input pin without capacitance")
                inputs[pin] = float(p["capacitance"])
            elif direction == "output":
                if p["function"] is None:
                    raise InputError(path, 0, f"{name}/{pin}", "output pin without function")
                outputs[pin] = (_strip(p["function"]), _strip(p["three_state"]) if p["three_state"] is not None else "")
            else:
                raise InputError(path, 0, f"{name}/{pin}", f"direction {direction!r} is not input or output")
            for t in p.get_groups("timing"):
                when = _strip(t["when"]) if t["when"] is not None else ""
                tables = {}
                for g in t.groups:
                    if g["index_1"] is None and g["index_2"] is None:
                        tables[g.group_name] = ([], [], g.get_array("values").tolist())
                    else:
                        tables[g.group_name] = (*_indices(g, path, f"{name}/{pin}/{_strip(t['related_pin'])}", when),
                                                g.get_array("values").tolist())
                timings.append(LibTiming(
                    pin, _strip(t["related_pin"]),
                    _strip(t["timing_sense"]) if t["timing_sense"] is not None else "",
                    _strip(t["timing_type"]) if t["timing_type"] is not None else "combinational",
                    when, tables))
        out.append(LibCell(name, inputs, outputs, timings))
    if not out:
        raise InputError(path, 0, "library", "no cell")
    _check_templates(path)
    return out


def subset_text(text, keep, source):
    """A written library's text with only the cells named in keep (in the library's order), and a line in
    its header comment saying where they were taken from. A cell of keep that the library lacks fails."""
    lines = text.splitlines()
    out, inside, kept, names = [], None, set(), []
    for line in lines:
        m = re.match(r'    cell \("([^"]+)"\) \{$', line)
        if m:
            inside = m.group(1)
            names.append(inside)
        if inside is None or inside in keep:
            out.append(line)
            if inside is not None:
                kept.add(inside)
        if inside is not None and line == "    }":
            inside = None
    missing = [c for c in keep if c not in kept]
    if missing:
        raise InputError(source, 0, missing[0], "no such cell in the library")
    if not out or out[0] != "/*":
        raise InputError(source, 1, "header", "not a library that chardrift char wrote (no header comment)")
    out.insert(1, f" * the cells {', '.join(c for c in names if c in keep)} taken unchanged from {source}")
    return "\n".join(out) + "\n"
