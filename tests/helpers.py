"""Small builders shared by the tests: a trap set from numbers, a mission file from phases."""

import numpy as np

from chardrift.missions import load_mission
from chardrift.traps import TAU_PERM, TrapSet


def make_traps(tau_c, tau_e, eta, ea_c=0.0, ea_e=0.0, n=1):
    """A TrapSet at T0 = 300 K, -1.8 V; scalars are repeated to the longest array (or n)."""
    arrays = [np.atleast_1d(np.asarray(v, dtype=np.float64)) for v in (tau_c, tau_e, eta, ea_c, ea_e)]
    size = max([n] + [a.size for a in arrays])
    tau_c, tau_e, eta, ea_c, ea_e = (np.broadcast_to(a, (size,)).copy() for a in arrays)
    return TrapSet(tau_c=tau_c, tau_e=tau_e, eta_mV=eta, ea_c=ea_c, ea_e=ea_e,
                   permanent=tau_e > TAU_PERM, path="(test)", T0=300.0, stress_voltage_V=-1.8)


def make_mission(tmp_path, phases, age=None, name="m"):
    """A mission file of (temperature_K, frequency_Hz, duty, duration) phases, loaded."""
    text = f"name: {name}\ngroup: g\nstress_voltage_V: -1.8\n"
    if age:
        text += f"age: {age}\n"
    text += "phases:\n" + "".join(
        f"  - {{temperature_K: {T}, frequency_Hz: {f}, duty: {d}, duration: {dur}}}\n"
        for T, f, d, dur in phases)
    p = tmp_path / f"{name}.yaml"
    p.write_text(text)
    return load_mission(p)


def fresh_ops(tmp, cell_names, devices_file):
    """The cells' fresh netlists (dvt 0) in tmp and chardrift's `.op` of them: (cells, {name: Ops})."""
    from pathlib import Path

    from chardrift import cells, char, kit, spice
    root = Path(__file__).resolve().parent.parent
    cl = cells.load_cells(root / "cells", list(cell_names))
    nets = {}
    for c in cl:
        nets[c.name] = tmp / f"{c.name}.spice"
        nets[c.name].write_text(cells.view_netlist(c, {}))
    ops = char.run_ops(spice.Pool(tmp / "runs", 2), cl, "t", char.KIT_CORNER, nets, kit.model_lines("tt"),
                       devices_file)
    return cl, ops


def default_sigint():
    """preexec_fn of a child that a test interrupts. A shell that starts the tests in the background
    without job control leaves SIGINT ignored, and a Python started that way never raises
    KeyboardInterrupt; the child gets the default disposition back."""
    import signal
    signal.signal(signal.SIGINT, signal.SIG_DFL)
