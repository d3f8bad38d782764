"""Liberty writer (Liberty's own names), derate table and the aged view's report."""

import math

import numpy as np

from . import kit
from .limits import EXTRAPOLATION_NOTE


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


def write_liberty(view, corner, header, results, comment=()):
    """The whole library text of one view."""
    out = ["/*"]
    out += [f" * {c}" for c in comment]
    out += [f" * header units and thresholds from the kit's {kit.KIT_LIB_NAME}; index grids from",
            " * the kit cell named in cells.yaml (plus its committed extra points); every table value",
            " * from chardrift's own ngspice runs.",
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
    a(f"    default_max_transition : {_f(max(r.index_1[-1] for r in results))};")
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
        out += _cell(r, grids[(tuple(r.index_1), tuple(r.index_2))], corner)
    a("}")
    return "\n".join(out) + "\n"


def _cell(r, tmpl, corner):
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
              f"            max_transition : {_f(r.index_1[-1])};",
              '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
              "        }"]
    for out_pin, fn in c.outputs.items():
        L += [f'        pin ("{out_pin}") {{', '            direction : "output";',
              f'            function : "{fn}";',
              f"            max_capacitance : {_f(r.index_2[-1])};",
              '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        for g, t in r.groups:
            if g.out != out_pin:
                continue
            L += ["            timing () {", f'                related_pin : "{g.pin}";',
                  f'                timing_sense : "{g.sense}";', '                timing_type : "combinational";']
            if g.when:
                L.append(f'                when : "{g.when}";')
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += _table(16, name, tmpl, r.index_1, r.index_2, t[name])
            L.append("            }")
        for g, t in r.groups:
            if g.out != out_pin:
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


def derate_rows(fresh, aged):
    """Per cell, arc, table and index: fresh, aged and their ratio aged/fresh."""
    rows = []
    by_name = {r.cell.name: r for r in fresh}
    for ra in aged:
        rf = by_name[ra.cell.name]
        fg = {(g.out, g.pin, g.when): t for g, t in rf.groups}
        for g, ta in ra.groups:
            tf = fg[(g.out, g.pin, g.when)]
            for name in TIMING_TABLES:
                for i, s in enumerate(ra.index_1):
                    for j, c in enumerate(ra.index_2):
                        f, a = float(tf[name][i, j]), float(ta[name][i, j])
                        rows.append((ra.cell.name, g.out, g.pin, g.when, name, i, j, s, c, f, a, ratio(a, f)))
    return rows


def ratio(aged, fresh):
    """aged / fresh; a fresh value of zero or below has no ratio (nan, written as such)."""
    if fresh <= 0.0:
        return float("nan")
    return aged / fresh


def derate_csv(rows):
    out = ["# derate table: aged/fresh per cell, arc, table and index; generated by chardrift char",
           "cell,pin,related_pin,when,table,i,j,index_1_ns,index_2_pF,fresh,aged,ratio"]
    for r in rows:
        out.append(",".join([r[0], r[1], r[2], r[3], r[4], str(r[5]), str(r[6]),
                             f"{r[7]:.7g}", f"{r[8]:.7g}", f"{r[9]:.7g}", f"{r[10]:.7g}",
                             "nan" if math.isnan(r[11]) else f"{r[11]:.6f}"]))
    return "\n".join(out) + "\n"


def _shift_table(shifts):
    L = ["| cell | device | gate | stress duty | dVth (mV) | trap reference (mV) | difference (mV) | delvto (V) |",
         "|---|---|---|---|---|---|---|---|"]
    for cell, dev, gate, duty, dv, ref in shifts:
        L.append(f"| {cell} | {dev} | {gate} | {duty:.4f} | {dv:.3f} | {ref:.3f} | {dv - ref:+.3f} | "
                 f"{-dv / 1000:.6f} |")
    return L


def report_md(view, mission, method, age_s, corner, traps, seed, shifts, hot, cpu_s, wall_s, npoints):
    L = [f"# Aged view {view}", "",
         "Generated by `chardrift char`; every figure here is from that run.", "",
         f"- mission: {mission.name} ({mission.path}), age {age_s:g} s",
         f"- method: {method}; trap set {traps.path}; seed {seed}",
         f"- corner: {corner.name} (process {corner.process}, {corner.vdd:g} V, {corner.temp_c:g} C)"]
    if hot:
        L.append(f"- {EXTRAPOLATION_NOTE}; the cells are simulated at the corner's temperature")
    if method == "trap":
        L.append("- misses: none (the trap-driven view is the reference itself)")
    else:
        worst = max(abs(r[4] - r[5]) for r in shifts) if shifts else 0.0
        L.append(f"- misses: none; every shift is within 1 mV of the trap reference (worst {worst:.3f} mV)")
    L += [f"- ngspice CPU time: {cpu_s:.1f} s for {npoints} table points "
          f"({1000 * cpu_s / max(npoints, 1):.1f} ms a point, probes, operating points and capacitance included); "
          f"wall {wall_s:.1f} s", ""]
    L += _shift_table(shifts)
    L.append("")
    L.append("NMOS devices carry no shift (no PBTI model).")
    return "\n".join(L) + "\n"


def withheld_md(view, mission, method, age_s, traps, seed, shifts, misses, limit_mV):
    L = [f"# Withheld view {view}", "",
         "Generated by `chardrift char`; every figure here is from that run.", "",
         f"The {method} CET map gives {len(misses)} of {len(shifts)} PMOS shifts more than {limit_mV:g} mV off "
         f"the trap reference at the same age and duty, so nothing is written under the name {view}.", "",
         f"- mission: {mission.name} ({mission.path}), age {age_s:g} s",
         f"- method: {method}; trap set {traps.path}; seed {seed}", "",
         "Misses:", ""]
    for cell, dev, gate, duty, dv, ref in misses:
        L.append(f"- {cell} {dev} (duty {duty:.4f}): {dv:.3f} mV against {ref:.3f} mV, {dv - ref:+.3f} mV")
    L += ["", "All shifts:", ""] + _shift_table(shifts)
    return "\n".join(L) + "\n"
