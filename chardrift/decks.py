"""SPICE decks of a cell, filled from the templates in chardrift/decks/, and the runs that read them back."""

from pathlib import Path

from . import cells as cellmod
from . import kit, spice
from .arcs import enabled, when_of
from .errors import RunFailed

DELAY_T0_NS = 0.05         # input ramp starts here (ns)
STEPS_PER_WINDOW = 300      # transient step: at least this many steps across ramp plus expected
STEPS_PER_RESPONSE = 100    # response, and at least this many across the expected response alone


def _common(cell, view, corner, netlist, models_lines, devices_path, title):
    return {
        "title": title,
        "models": "\n".join(models_lines),
        "devices": str(devices_path.resolve()),
        "netlist": str(netlist.resolve()),
        "temp": f"{corner.temp_c:g}",
        "vdd": f"{corner.vdd:g}",
        "ports": " ".join(cell.ports),
        "cell": cell.name,
    }


def _sources(cell, vdd, driven_pin, state):
    lines = []
    for p in cell.inputs:
        if p == driven_pin:
            continue
        lines.append(f"V{p} {p} 0 {vdd if state.get(p, 0) else 0:g}")
    if driven_pin is not None:
        lines.append(f"VIN {driven_pin} 0 PWL(0 0 1n 0 1.1n {vdd:g})")
    return "\n".join(lines)


BUS_OPEN_OHM = 1e15     # the bus source's resistor while the cell drives its output (open)
BUS_HOLD_OHM = 1.0      # and while the output is disabled (the bus holds it)


def cell_nets(cell):
    """Every net of the cell's subcircuit: its ports, then the internal nets in device order."""
    nets = list(cell.ports)
    for d in cell.devices:
        for n in (d.d, d.g, d.s, d.b):
            if n not in nets:
                nets.append(n)
    return nets


def op_vectors(cell):
    """(key, vector, bus resistor) of the `.op` deck: the leakage vectors "L<k>" (inputs only; a
    three-state output left open), and, for a three-state cell, the stress vectors "S<k>" with one
    more bit, `bus`: the level of a source that holds the output through BUS_HOLD_OHM while it is
    disabled (low with probability d, like an input; an assumption stated in the report), so that no
    stress decision rests on a floating node. A cell without a three-state output takes its stress
    decisions from the leakage vectors."""
    out = [(f"L{k}", vec, BUS_OPEN_OHM) for k, vec in enumerate(cellmod.vectors(cell.inputs))]
    if cell.three_state:
        for k, vec in enumerate(cellmod.vectors(list(cell.inputs) + ["bus"])):
            out.append((f"S{k}", vec, BUS_OPEN_OHM if enabled(cell, vec) else BUS_HOLD_OHM))
    return out


def op_deck(cell, view, corner, netlist, models_lines, devices_path):
    common = _common(cell, view, corner, netlist, models_lines, devices_path, f"{cell.name} {view} op")
    pts, order = [], []
    probes = " ".join(f"$&v({_node(cell, n)})" for n in cell_nets(cell))
    for key, vec, r_bus in op_vectors(cell):
        alters = [f"alter V{p} {corner.vdd if v else 0:g}" for p, v in vec.items() if p != "bus"]
        if cell.three_state:
            alters += [f"alter VBUS {corner.vdd if vec.get('bus') else 0:g}", f"alter RBUS {r_bus:g}"]
        pts.append(spice.fill(spice.template("op_point.sp"),
                              {"alters": "\n".join(alters), "key": key, "probes": probes, "results": "results.txt"}))
        order.append((key, vec))
    sources = _sources(cell, corner.vdd, None, {})
    if cell.three_state:
        out = next(iter(cell.outputs))
        sources += f"\nRBUS {out} zbus {BUS_OPEN_OHM:g}\nVBUS zbus 0 0"
    deck = spice.fill(spice.template("op.sp"), {**common, "sources": sources, "points": "\n".join(pts)})
    return deck, order


def _node(cell, net):
    return net if net in cell.ports else f"xdut.{net}"


def _expected(probe, cload, column=1):
    """Expected response time (ns) at a load, interpolated between the probe's two loads: column 1
    the whole response (delay plus slew), column 2 (where a probe gives it) the delay alone."""
    (c0, e0), (c1, e1) = ((p[0], p[column]) for p in probe)
    e = e0 + (e1 - e0) * (cload - c0) / (c1 - c0)
    return max(e, 0.2 * e0, 1e-3)


def kit_levels():
    """Measurement levels of the kit corner's Liberty header (kit.levels)."""
    return kit.levels(kit.kit_header())


def delay_points(cell, arc, corner, points, probe, finer=1, levels=None):
    """Point lines of a delay deck: points are (key, slew_ns, cload_pF); finer divides the step.
    Levels (delay and slew thresholds, slew derate) are the header's (kit.Levels). A disable arc
    runs from the pin at its input threshold to the last moment the channel current of the output
    devices (channel_expression), counted in its direction before the pin moved, falls through the
    cell's current_pct of its value then."""
    lv = levels or kit_levels()
    vdd = corner.vdd
    v0, v1 = (0.0, vdd) if arc.in_edge == "rise" else (vdd, 0.0)
    lo, hi = (x * vdd for x in lv.slew_band(arc.out_edge))
    vs_trig, vs_targ = (lo, hi) if arc.out_edge == "rise" else (hi, lo)
    template = "disable_point.sp" if arc.kind == "disable" else "delay_point.sp"
    fraction = cell.disable.get("current_pct", 0.0) / 100.0
    channel = channel_expression(cell, arc.out) if arc.kind == "disable" else ""
    lines = []
    for key, slew, cl in points:
        ramp = lv.ramp(slew, arc.in_edge)
        est = _expected(probe, cl)
        t0 = DELAY_T0_NS
        window = ramp + est
        step = min(window / STEPS_PER_WINDOW, est / STEPS_PER_RESPONSE) / finer
        tstop = t0 + ramp + 4.0 * est + 0.05
        lines.append(spice.fill(spice.template(template), {
            "v0": f"{v0:g}", "v1": f"{v1:g}", "t0": f"{t0:.9g}", "t1": f"{t0 + ramp:.9g}",
            "cload": f"{cl:.8g}", "step": f"{step:.9g}", "tstop": f"{tstop:.9g}",
            "tend": f"{tstop - 2 * step:.9g}",
            "pin": arc.pin, "out": arc.out, "vin": f"{lv.input(arc.in_edge) * vdd:.9g}",
            "vout": f"{lv.output(arc.out_edge) * vdd:.9g}",
            "in_edge": arc.in_edge, "out_edge": arc.out_edge,
            "vs_trig": f"{vs_trig:.9g}", "vs_targ": f"{vs_targ:.9g}",
            "fraction": f"{fraction:.9g}", "channel": channel,
            "key": key, "results": "results.txt"}))
    return "\n".join(lines)


def output_channels(cell, out, inst="xdut", port_net=None):
    """(other terminal's voltage, channel current vector) of each device of the cell with exactly one
    of its drain and source on the output, as ngspice names them in a deck whose cell instance is inst
    and whose net of a port p is port_net(p) (the port's own name by default)."""
    k = kit.active()
    if not k.channel_current:
        raise RunFailed(f"{cell.name}: kit {k.name} gives the decks no channel current, which a "
                        f"three_state_disable arc is timed on")
    port_net = port_net or (lambda p: p)
    kit_device = {"p": k.kit_pmos, "n": k.kit_nmos}
    found = []
    for d in cell.devices:
        if (d.d == out) == (d.s == out):
            continue
        other = d.s if d.d == out else d.d
        found.append((f"v({port_net(other) if other in cell.ports else f'{inst}.{other}'})",
                      k.channel_current.format(inst=f"{inst}.{d.name.lower()}", kit_device=kit_device[d.kind])))
    if not found:
        raise RunFailed(f"{cell.name}: no device has a drain or source on {out}")
    return found


def channel_expression(cell, out, inst="xdut", port_net=None):
    """The channel current from the output into the cell, summed over its output devices. A MOSFET's
    channel carries current from its higher terminal to its lower one, so each device's magnitude is
    signed by whether the output is above or below its other terminal; the capacitive currents of the
    gates (coupling from the enable into the output) are not in it."""
    net = port_net(out) if port_net else out
    terms = []
    for other, vec in output_channels(cell, out, inst, port_net):
        dv = f"(v({net}) - {other})"
        terms.append(f"(({dv} gt 0) - ({dv} lt 0)) * abs({vec})")
    return " + ".join(terms)


def arc_fixture(cell, arc, vdd):
    """Netlist lines around the cell for one arc: an enabled output starts at the other rail
    (`.ic`); a disabled output is held by an ideal source at the cell's hold_vdd of VDD, and the
    channel currents of its output devices are saved."""
    if arc.kind == "enable":
        return f".ic v({arc.out})={0.0 if arc.out_edge == 'rise' else vdd:g}"
    if arc.kind == "disable":
        vectors = " ".join(vec for _, vec in output_channels(cell, arc.out))
        return f"VHOLD {arc.out} 0 {cell.disable['hold_vdd'] * vdd:.9g}\n.save all {vectors}"
    return ""


def delay_deck(cell, arc, view, corner, netlist, models_lines, devices_path, points, probe, finer=1,
               levels=None):
    common = _common(cell, view, corner, netlist, models_lines, devices_path,
                     f"{cell.name} {view} {arc.pin} {arc.in_edge} -> {arc.out} {arc.out_edge} "
                     f"when {when_of(arc.state) or '-'} ({arc.kind})")
    return spice.fill(spice.template("delay.sp"), {
        **common, "sources": _sources(cell, corner.vdd, arc.pin, arc.state), "out": arc.out,
        "fixture": arc_fixture(cell, arc, corner.vdd),
        "points": delay_points(cell, arc, corner, points, probe, finer, levels)})


def cap_deck(cell, pin, states, view, corner, netlist, models_lines, devices_path, slew, cload, levels=None):
    """One deck for a pin: a rising and a falling swing in each of its side states (dicts of the other
    inputs), keyed rise_<k> and fall_<k> for the k-th state."""
    common = _common(cell, view, corner, netlist, models_lines, devices_path, f"{cell.name} {view} {pin} cap")
    lv = levels or kit_levels()
    pts = []
    vdd = corner.vdd
    for k, state in enumerate(states):
        alters = "\n".join(f"alter V{p} {vdd if v else 0:g}" for p, v in state.items())
        for edge, (v0, v1) in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
            ramp = lv.ramp(slew, edge)
            pts.append(spice.fill(spice.template("cap_point.sp"), {
                "alters": alters, "v0": f"{v0:g}", "v1": f"{v1:g}", "t0": "0.05", "t1": f"{0.05 + ramp:.6g}",
                "step": f"{(ramp + 0.5) / STEPS_PER_WINDOW:.6g}", "tstop": f"{0.05 + ramp + 2.0:.6g}",
                "key": f"{edge}_{k}", "results": "results.txt"}))
    loads = "\n".join(f"CL{o} {o} 0 {cload:.8g}p" for o in cell.outputs if o != pin)
    return spice.fill(spice.template("cap.sp"), {
        **common, "sources": _sources(cell, vdd, pin, states[0]), "loads": loads, "points": "\n".join(pts)})


MIN_DRIVE_A = 1e-6      # a driven output sources or sinks far more into the mid-rail source


def check_drive(vals, deck):
    """A disable point's channel current before the pin moved (the fourth value of its line) must show
    a driven output; a smaller one means the cell never drove the holding source, and the run fails."""
    for key, v in vals.items():
        if not v[3] > MIN_DRIVE_A:
            raise RunFailed(f"disable point {key}: {v[3]:.3e} A of channel current before the pin "
                            f"moved (at most {MIN_DRIVE_A:g} A): the output was not driven", deck)


# ---- decks ------------------------------------------------------------------------------------


# ---- running ------------------------------------------------------------------------------------

def run_deck(folder, name, text, prefix):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    lines, log = spice.run(deck, "results.txt")
    out = []
    for ln in lines:
        f = ln.split()
        if not f or f[0] != prefix:
            raise RunFailed(f"unparsed result line {ln!r}", deck, log)
        out.append((f, deck, log))
    return out


def run_delay_deck(folder, name, deck, n):
    """Run one delay deck of n points; {key: (delay s, slew s, supply charge C, i_start A, i_end A,
    tstop ns)}. A point that gave no value, or a missing point, fails the run."""
    rows = run_deck(folder, name, deck, "POINT")
    if len(rows) != n:
        raise RunFailed(f"{len(rows)} of {n} points", *(rows[0][1:] if rows else (Path(folder) / f"{name}.sp",)))
    vals = {}
    for f, d, log in rows:
        if len(f) != 8:
            raise RunFailed(f"unparsed point line {' '.join(f)!r}", d, log)
        vals[f[1]] = tuple(spice.parse_number(x, d, log) for x in f[2:8])
    return vals
