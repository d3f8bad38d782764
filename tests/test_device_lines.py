"""Cell netlists' device lines are checked when the cells are loaded, for fresh and aged views alike, and an
ngspice log that names a bad instance parameter fails its run."""

import re
import shutil

import pytest

from chardrift import cells, char, cli, devices, kit, spice
from chardrift.cells import Device
from chardrift.errors import InputError, RunFailed
from conftest import need_tools

INV = "sky130_fd_sc_hd__inv_1"
PMOS = "XMP0 Y A VPWR VPB chardrift_pfet_01v8_hvt w=1.0 l=0.15"


def _cells_copy(tmp_path, root, pmos_line):
    folder = tmp_path / "cells"
    shutil.copytree(root / "cells", folder)
    netlist = folder / f"{INV}.spice"
    text = netlist.read_text()
    assert PMOS in text
    netlist.write_text(text.replace(PMOS, pmos_line))
    line = next(n for n, ln in enumerate(netlist.read_text().splitlines(), 1) if ln.startswith("XMP0"))
    return folder, netlist, line


# ---- chardrift char stops before any run --------------------------------------------------------------

@pytest.mark.parametrize("mission", [[], ["--mission", "hot_cycle"]], ids=["fresh", "aged"])
@pytest.mark.parametrize("params,field", [
    ("w=1.0 l=", "XMP0.l"),            # blank l, the case that gave a fresh library with l = 1 um
    ("w=abc l=0.15", "XMP0.w"),        # not a number
    ("l=0.15", "XMP0.w"),              # no w
])
def test_a_broken_device_line_is_exit_2_with_no_library(tmp_path, root, capsys, mission, params, field):
    folder, netlist, line = _cells_copy(tmp_path, root, f"XMP0 Y A VPWR VPB chardrift_pfet_01v8_hvt {params}")
    out, build = tmp_path / "out", tmp_path / "build"
    code = cli.main(["char", str(folder), "--cells", INV, "--out", str(out), "--build", str(build), "--jobs", "1",
                     *mission])
    assert code == 2
    assert f"{netlist}:{line}: {field}:" in capsys.readouterr().err
    assert not list(out.rglob("*.lib"))
    assert not (build / "runs").exists()


# ---- the limits of each field -------------------------------------------------------------------------

NET = """.subckt c1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB chardrift_nfet_01v8 w=0.65 l=0.15
XP Y A VPWR VPB chardrift_pfet_01v8_hvt {params}
.ends
"""


def _load(tmp_path, params):
    (tmp_path / "cells.yaml").write_text("cells:\n  c1: {inputs: [A], outputs: {Y: '!A'}, grid: g, area: 1}\n")
    (tmp_path / "c1.spice").write_text(NET.format(params=params))
    return cells.load_cells(tmp_path)[0]


@pytest.mark.parametrize("params,w,l", [
    ("w=0.001 l=0.15", 0.001, 0.15),              # just inside w > 0
    ("w=1 l=1e-6", 1.0, 1e-6),                    # just inside l > 0
    ("w=1e308 l=0.15", 1e308, 0.15),              # just inside finite
    ("W=1.0 L=.15", 1.0, 0.15),                   # SPICE names are case-blind
    ("w=1 l=0.15 nf=1 mult=2", 1.0, 0.15),        # other parameters of the derived devices
])
def test_a_good_device_line_loads(tmp_path, params, w, l):
    cell = _load(tmp_path, params)
    p = cell.pmos()[0]
    assert (p.w, p.l) == (w, l)
    assert char.device_size(cell, p) == (w, l)


@pytest.mark.parametrize("params,field,message", [
    ("w=0 l=0.15", "XP.w", "not positive"),
    ("w=1 l=-0.15", "XP.l", "not positive"),
    ("w=1 l=0", "XP.l", "not positive"),
    ("w=nan l=0.15", "XP.w", "not a number"),
    ("w=inf l=0.15", "XP.w", "not a number"),
    ("w=1e309 l=0.15", "XP.w", "not a finite number"),
    ("w=1 l=", "XP.l", "blank"),
    ("w= l=0.15", "XP.w", "blank"),
    ("w=1", "XP.l", "missing"),
    ("w=1 l=0.15 w=2", "XP.w", "twice"),
    ("w=1 l=0.15 L=0.2", "XP.l", "twice"),
    ("w=1u l=0.15", "XP.w", "not a number"),           # a unit suffix would be metres here
    ("w=1_0 l=0.15", "XP.w", "not a number"),
    ("w=1 l=0.15 nf=", "XP.nf", "blank"),
    ("w=1 l=0.15 nf=two", "XP.nf", "not a number"),
    ("w=1 l=0.15 foo=3", "XP.foo", "not a parameter"),  # ngspice would ignore it without a word
    ("w=1 l=0.15 =3", "XP.=3", "not name=number"),
    ("w = 1 l=0.15", "XP", "expected d g s b"),
    ("w=1 l=0.15 dvt=-0.02", "XP.dvt", "set by chardrift char"),
])
def test_a_device_field_past_its_limit_fails(tmp_path, params, field, message):
    with pytest.raises(InputError, match=message) as e:
        _load(tmp_path, params)
    assert e.value.file == str(tmp_path / "c1.spice") and e.value.line == 3 and e.value.field == field


def test_every_accepted_name_is_a_parameter_of_both_derived_devices():
    """ngspice drops a name the subcircuit lacks without a word, so each accepted one must be there."""
    text = devices.devices_text("tt")
    accepted = kit.KITS["sky130"].instance_params
    for name in devices.derived_names(kit.KITS["sky130"]).values():
        body = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S).group(0)
        head = body.split("\n.param", 1)[0] + "\n" + "\n".join(
            ln for ln in body.splitlines() if ln.startswith((".param", "+")))
        declared = {k.lower() for k in re.findall(r"(\w+)\s*=", head)}
        assert accepted <= declared, (name, accepted - declared)


def test_device_size_of_a_device_built_without_sizes():
    cell = cells.Cell("x", ["A"], {"Y": "!A"}, "", "g", 1.0, "x.spice")
    assert char.device_size(cell, Device("XP", "p", "Y", "A", "VPWR", "VPB", "w=1 l=0.15", 4)) == (1.0, 0.15)
    with pytest.raises(InputError) as e:
        char.device_size(cell, Device("XP", "p", "Y", "A", "VPWR", "VPB", "w=1 l=", 4))
    assert (e.value.file, e.value.line, e.value.field) == ("x.spice", 4, "XP.l")


# ---- ngspice's own word on a parameter ------------------------------------------------------------------

FAILING = [
    "  unknown parameter (foo) ",                                        # a device instance
    " Mismatch: 15 formal but 14 actual params.",                        # a blank last one on a subcircuit
    "Undefined parameter [abc]",                                         # a value that is no number
    "doAnalyses: no such parameter on this device or parameter is missing",
]
ORDINARY = [
    "Checking parameters for BSIM 4.5 model xdut.xmp0:phighvt_model.37",
    "Warning: A2 = 1 is larger than 1. A2 is set to 1 and A1 is set to 0.",
    "Note: No compatibility mode selected!",
    "dly                 =  1.000900e-10 targ=  1.584233e-10 trig=  5.833333e-11",
]


def _fake_ngspice(tmp_path, monkeypatch, line):
    """An ngspice stand-in that prints one log line, writes its results and exits 0."""
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{line}\nEOF\necho 'R 1' > res.txt\n")
    script.chmod(0o755)
    monkeypatch.setattr(spice, "ngspice", lambda: str(script))
    deck = tmp_path / "d.sp"
    deck.write_text("* stand-in\n.end\n")
    return deck


@pytest.mark.parametrize("line", FAILING)
def test_a_log_that_names_a_bad_parameter_fails_the_run(tmp_path, monkeypatch, line):
    deck = _fake_ngspice(tmp_path, monkeypatch, line)
    with pytest.raises(RunFailed) as e:
        spice.run(deck, "res.txt")
    assert e.value.deck == deck and e.value.log == deck.with_suffix(".log")


@pytest.mark.parametrize("line", ORDINARY)
def test_an_ordinary_log_line_passes(tmp_path, monkeypatch, line):
    deck = _fake_ngspice(tmp_path, monkeypatch, line)
    rows, _ = spice.run(deck, "res.txt")
    assert rows == ["R 1"]


def test_ngspice_runs_on_after_an_ignored_parameter_and_the_run_fails(tmp_path):
    """alter names a parameter the device lacks: ngspice says so, simulates and exits 0."""
    need_tools()
    deck = tmp_path / "alter.sp"
    deck.write_text("* alter of a parameter the device lacks\n.model pm pmos level=54 version=4.5\n"
                    "Vdd vdd 0 1.8\nVin in 0 0\nM1 out in vdd vdd pm w=1u l=0.15u\nRl out 0 1meg\n"
                    ".control\nalter m1 foo=3\nop\necho \"V $&v(out)\" > res.txt\n.endc\n.end\n")
    with pytest.raises(RunFailed, match="no such parameter") as e:
        spice.run(deck, "res.txt")
    assert e.value.deck == deck and (tmp_path / "res.txt").is_file()
