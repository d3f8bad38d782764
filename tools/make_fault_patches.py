"""Writes the planted-fault patches under tests/faults/ from the current sources.

Each patch is a deliberate test bug: its first lines say so, and signoff applies it to a copy of
the project (never to the product). Run after a change to the lines a patch touches:

    python3 tools/make_fault_patches.py
"""

import argparse
import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FAULTS = {
    "arrhenius_sign": (
        "chardrift/traps.py",
        "    return np.exp(ea_eV / K_B_EV * (1.0 / T - 1.0 / T0))\n",
        "    return np.exp(-ea_eV / K_B_EV * (1.0 / T - 1.0 / T0))\n",
        "It flips the sign of the activation energy in the one Arrhenius function that every method\n"
        "uses, so a hot phase slows capture and emission instead of speeding them up."),
    "shift_on_nmos": (
        "chardrift/char.py",
        "        dvts[s.cell][s.device] = s.dvt_V\n",
        "        for other in next(c for c in cell_list if c.name == s.cell).devices:\n"
        "            if other.kind == \"n\" and other.g == s.gate:\n"
        "                dvts[s.cell][other.name] = s.dvt_V\n",
        "It applies each PMOS's threshold shift to the NMOS devices that share its gate, and leaves\n"
        "the PMOS unshifted."),
    "duty_complement": (
        "chardrift/stress.py",
        "        w *= d if bit == 0 else (1.0 - d)\n",
        "        w *= (1.0 - d) if bit == 0 else d\n",
        "It complements the stress duty: an input is taken as low with probability 1 - d instead of\n"
        "d, so a 90% mission ages its PMOS as a 10% one."),
    "aged_from_fresh_netlists": (
        "chardrift/char.py",
        "        netlists[cell.name] = path\n",
        "        netlists[cell.name] = netlist_path(build, f\"fresh_{corner.name}\", cell)\n",
        "It writes each aged view's netlists with their shifts but simulates the aged tables from the\n"
        "fresh netlists (\"chardrift: design review of the plan\", second round, case 1): every\n"
        "derate is then 1.00."),
}

CATCHES = {
    "aged_from_fresh_netlists": "The aging check (chardrift check aging) must then fail: the libraries show no aging\n"
                                "where separate ngspice runs of the aged netlists do.\n",
}


def render(root=ROOT):
    """{patch name: patch text} from the sources under root."""
    out = {}
    for name, (path, old, new, what) in FAULTS.items():
        text = (Path(root) / path).read_text()
        if text.count(old) != 1:
            raise ValueError(f"{name}: the line to change is not in {path} exactly once")
        bad = text.replace(old, new)
        diff = difflib.unified_diff(text.splitlines(keepends=True), bad.splitlines(keepends=True),
                                    f"a/{path}", f"b/{path}")
        catch = CATCHES.get(name, "The aged view hot_cycle must then differ from the committed sample: "
                                  "signoff's rebuilt\ncheck fails on aged arcs.\n")
        head = ("This is a deliberate test bug, planted by signoff in a copy of the project (never in\n"
                "the product); written by tools/make_fault_patches.py.\n" + what + "\n" + catch)
        out[name] = head + "".join(diff)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "tests" / "faults"),
                        help="folder for the patches; default tests/faults of the repository")
    args = parser.parse_args(argv)
    try:
        patches = render()
    except ValueError as e:
        sys.exit(str(e))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in patches.items():
        (out / f"{name}.patch").write_text(text)
        print(f"wrote {out / f'{name}.patch'}")


if __name__ == "__main__":
    main()
