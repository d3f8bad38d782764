"""The sg13g2 kit: PSP devices derived from the kit's text, their calibration, the five twins and
`chardrift char --kit sg13g2`."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from chardrift import calib, cells, char, devices, kit, traps
from chardrift.errors import InputError, OptionError
from conftest import need_tools
from listed import require

TWINS = ("sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_nand2_1", "sg13g2_nand3_1", "sg13g2_buf_1")


@pytest.fixture
def sg13g2():
    need_tools()
    with kit.using("sg13g2") as k:
        yield k


@pytest.fixture
def psp_devices(sg13g2, tmp_path):
    return devices.write_devices(tmp_path / "build", "mos_tt")


def _kit_models():
    return kit.model_file().parent / "sg13g2_moslv_mod.lib"


# ---- the derivation -------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sg13_lv_pmos", "sg13_lv_nmos"])
def test_every_psp_instance_takes_dvt(sg13g2, name):
    path = _kit_models()
    first, sub = devices.psp_subckt(path.read_text(), name, path)
    instances = [ln for ln in sub if ln.strip().lower().startswith("n")]
    written = [ln for ln in sub if re.search(r"\bdelvto\s*=\s*0\b", ln)]
    assert len(instances) == 6 and len(written) == 6
    text, n_instances, n_rewritten = devices.derive_psp(sub, name, "chardrift_" + name, path, first)
    print(f"{name}: {n_instances} PSP instances, {n_rewritten} delvto lines rewritten")
    assert n_instances == n_rewritten == len(instances)
    assert len(re.findall(r"^\s*\+\s*delvto=dvt\s*$", text, re.M)) == len(instances)
    assert "delvto=0" not in text
    includes = re.findall(r"^\.include\s+(.+)$", text, re.M)
    assert includes and all(Path(p.strip('"')).is_absolute() and Path(p.strip('"')).is_file() for p in includes)
    lines = text.strip().splitlines()
    assert lines[0].startswith(f".subckt chardrift_{name} d g s b") and lines[0].endswith(" dvt=0")
    assert lines[-1] == f".ends chardrift_{name}"


def test_every_accepted_name_is_a_parameter_of_both_derived_devices(sg13g2):
    """ngspice drops a name the subcircuit lacks without a word, so each accepted one must be there."""
    text = devices.devices_text("mos_tt")
    for name in (sg13g2.pmos, sg13g2.nmos):
        body = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S).group(0)
        head = "\n".join(ln for ln in body.splitlines() if ln.startswith((".subckt", "+")))
        assert sg13g2.instance_params <= {k.lower() for k in re.findall(r"(\w+)\s*=", head)}, name


PSP = """.subckt kitdev d g s b
+ w=1u l=1u ng=1
.include parm.lib
.if (ng == 1)
    Nkitdev d g s b model_psp
      + w=w
      + delvto=0
.else
    Nkitdev d g s b model_psp
      + w=w
      + delvto=0
.endif
.ends
"""


def _psp(tmp_path, text):
    (tmp_path / "parm.lib").write_text("* models\n")
    path = tmp_path / "mod.lib"
    path.write_text(text)
    first, sub = devices.psp_subckt(text, "kitdev", path)
    return devices.derive_psp(sub, "kitdev", "newdev", path, first)


def test_psp_derivation_of_a_small_subckt(tmp_path):
    text, n, rewritten = _psp(tmp_path, PSP)
    assert (n, rewritten) == (2, 2)
    assert f'.include "{tmp_path / "parm.lib"}"' in text
    assert text.rstrip().endswith(".ends newdev")


@pytest.mark.parametrize("change,line,field", [
    (("      + delvto=0\n.else", "      + factuo=1\n.else"), 5, "delvto"),         # an instance without it
    (("      + w=w\n      + delvto=0\n.else", "      + delvto=0\n      + delvto=0\n.else"), 7, "delvto"),
    ((".include parm.lib", ".include gone.lib"), 3, ".include"),
    ((".ends\n", ".ends otherdev\n"), 13, ".ends"),
    ((".ends\n", ""), 1, ".ends"),
])
def test_a_garbled_psp_subckt_fails(tmp_path, change, line, field):
    with pytest.raises(InputError) as e:
        _psp(tmp_path, PSP.replace(*change))
    assert (e.value.line, e.value.field) == (line, field)
    assert e.value.file == str(tmp_path / "mod.lib")


def test_a_missing_psp_subckt_fails(tmp_path):
    with pytest.raises(InputError, match="not found"):
        devices.psp_subckt(PSP, "otherdev", tmp_path / "mod.lib")


def _op_currents(tmp_path, devices_file, lines, probes):
    deck = ["* derived PSP devices against the kit's"] + kit.model_lines("mos_tt") + [
        f'.include "{devices_file}"', ".temp 25", *lines,
        ".control", "set numdgt=15", "op", "print " + " ".join(f"i({p})" for p in probes) + " > op.txt", ".endc",
        ".end"]
    (tmp_path / "op.sp").write_text("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:]
    got = dict(re.findall(r"^i\((\w+)\)\s*=\s*(\S+)\s*$", (tmp_path / "op.txt").read_text(), re.M))
    assert sorted(got) == sorted(p.lower() for p in probes)
    return [abs(float(got[p.lower()])) for p in probes]


def test_dvt_zero_equals_the_kit_device(psp_devices, tmp_path):
    """At Vsg = 0.5 V, Vsd = 0.6 V (PMOS) and the same bias on an NMOS, W/L = 1/0.13 um."""
    lines = ["VS s 0 1.2", "VGP gp 0 0.7", "VGN gn 0 0.5", "VDP1 s dpk 0.6", "VDP2 s dpa 0.6",
             "VDN1 dnk 0 0.6", "VDN2 dna 0 0.6",
             "XPK dpk gp s s sg13_lv_pmos w=1u l=0.13u", "XPA dpa gp s s chardrift_sg13_lv_pmos w=1u l=0.13u dvt=0",
             "XNK dnk gn 0 0 sg13_lv_nmos w=1u l=0.13u", "XNA dna gn 0 0 chardrift_sg13_lv_nmos w=1u l=0.13u dvt=0"]
    pk, pa, nk, na = _op_currents(tmp_path, psp_devices, lines, ["VDP1", "VDP2", "VDN1", "VDN2"])
    print(f"PMOS |Id| {pk:.6e} A (kit) and {pa:.6e} A (derived); NMOS {nk:.6e} A and {na:.6e} A")
    assert pk > 1e-7 and nk > 1e-7
    assert pa == pytest.approx(pk, rel=1e-9) and na == pytest.approx(nk, rel=1e-9)


def test_psp_delvto_has_the_opposite_sense_of_bsim4(psp_devices, tmp_path):
    """+50 mV lowers |Id| of the PMOS, -50 mV raises it (design review, fourth round, P4)."""
    lines = ["VS s 0 1.2", "VG g 0 0.7"] + [
        f"VD{k} s d{k} 0.6\nX{k} d{k} g s s chardrift_sg13_lv_pmos w=1u l=0.13u dvt={dvt}"
        for k, dvt in enumerate((0.0, 0.05, -0.05))]
    i0, up, down = _op_currents(tmp_path, psp_devices, lines, ["VD0", "VD1", "VD2"])
    print(f"|Id| at Vsg = 0.5 V, Vsd = 0.6 V: {1e6 * i0:.3f} uA; dvt +50 mV {1e6 * up:.3f} uA; "
          f"-50 mV {1e6 * down:.3f} uA")
    assert up < i0 < down


# ---- calibration --------------------------------------------------------------------------------

def _sweep_thresholds(tmp_path, devices_file, dvts, w, l, vds, step):
    """Constant-current thresholds (V) of the derived PMOS at each dvt, from a separate DC sweep."""
    deck = ["* sg13g2 calibration check"] + kit.model_lines("mos_tt") + [
        f'.include "{devices_file}"', ".temp 25", "VS s 0 1.2", "VSG s g 0"]
    for k, dvt in enumerate(dvts):
        deck += [f"VD{k} s d{k} {vds}", f"X{k} d{k} g s s chardrift_sg13_lv_pmos w={w}u l={l}u dvt={dvt:.12e}"]
    deck += [".control", "set num_threads=1", f"dc VSG 0 1.2 {step}",
             "wrdata sweep.txt " + " ".join(f"i(VD{k})" for k in range(len(dvts))), ".endc", ".end"]
    (tmp_path / "sweep.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, check=True, capture_output=True)
    a = np.loadtxt(tmp_path / "sweep.txt")
    vg, icrit, out = a[:, 0], calib.I_PER_SQUARE * w / l, []
    for k in range(len(dvts)):
        i = np.abs(a[:, 2 * k + 1])
        j = int(np.argmax(i >= icrit))
        assert j > 0 and i[j] >= icrit, "current never crosses the criterion"
        f = (np.log(icrit) - np.log(i[j - 1])) / (np.log(i[j]) - np.log(i[j - 1]))
        out.append(vg[j - 1] + f * (vg[j] - vg[j - 1]))
    return out


def test_calibrated_30mV_moves_the_threshold_by_30mV(psp_devices, tmp_path):
    """inv_1's PMOS (1.12/0.13 um): the calibrated dvt of a 30 mV shift moves the constant-current
    threshold by 30 mV within the calibration's tolerance, measured by a separate sweep at the
    calibration's step; the raw delvto of 30 mV is printed beside it."""
    w, l = 1.12, 0.13
    dvt = calib.calibrate(30.0, w, l, "mos_tt", 25.0, 1.2, folder=tmp_path / "runs", devices_path=psp_devices)
    v0, vc, vr = _sweep_thresholds(tmp_path, psp_devices, [0.0, dvt, 0.030], w, l, kit.active().calib_vds,
                                   calib.SWEEP_STEP)
    print(f"calibrated dvt {1000 * dvt:.4f} mV: threshold shift {1000 * (vc - v0):.4f} mV; raw dvt = +30 mV: "
          f"{1000 * (vr - v0):.4f} mV ({100 * (vr - v0) / 0.030:.1f}%)")
    assert dvt > 0
    assert abs(1000 * (vc - v0) - 30.0) <= calib.TOLERANCE_MV


def test_calibration_takes_the_gate_count(sg13g2, tmp_path, monkeypatch):
    """inv_4's PMOS has four gates: its deck, key and cache entry carry ng=4; one gate carries none."""
    monkeypatch.setattr(calib, "_memory", {})
    decks = []

    def fake_run(deck_path, results_name):
        decks.append(deck_path.read_text())
        dvts = [float(x) for x in re.findall(r"^X\d+ .* dvt=(\S+)$", deck_path.read_text(), re.M)]
        return [f"vt{k} = {0.4 + 1.004 * d:.10e}" for k, d in enumerate(dvts)], deck_path.with_suffix(".log")
    monkeypatch.setattr(calib.spice, "run", fake_run)
    dev = tmp_path / "devices.spice"
    dev.write_text("* stand-in devices\n")
    out = calib.calibrate_all([(4.48, 0.13, 30.0, 4), (1.12, 0.13, 30.0)], "mos_tt", 25.0, 1.2,
                              tmp_path / "build", dev, ["* no models"], calib_pool(tmp_path))
    assert abs(1000 * out[(4.48, 0.13, 30.0, 4)] - 30.0 / 1.004) < calib.TOLERANCE_MV
    assert any(re.search(r"chardrift_sg13_lv_pmos w=4.48u l=0.13u ng=4 dvt=", d) for d in decks)
    assert any(re.search(r"chardrift_sg13_lv_pmos w=1.12u l=0.13u dvt=", d) for d in decks)
    cache = (tmp_path / "build" / "calib" / "mos_tt_25C_1.2V.json").read_text()
    assert '"w=4.48 l=0.13 ng=4 vds=0.6 dvth_mV=30.000000"' in cache
    assert '"w=1.12 l=0.13 vds=0.6 dvth_mV=30.000000"' in cache


def calib_pool(tmp_path):
    from chardrift import spice
    return spice.Pool(tmp_path / "runs", 1)


# ---- cells --------------------------------------------------------------------------------------

def _kit_netlist(k_root, name):
    text = (k_root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()
    m = re.search(r"^\.subckt " + name + r" .*?^\.ends", text, re.M | re.S)
    assert m, name
    return [ln.split() for ln in m.group(0).splitlines()[1:-1]]


def _metres(text):
    return float(text[:-1]) * {"u": 1e-6, "n": 1e-9}[text[-1]]


@pytest.mark.parametrize("name", TWINS)
def test_each_twin_copies_the_kit_sizes(sg13g2, root, name):
    """Every device's kind, w, l and ng as the kit's netlist gives them; the kit's ad, as, pd and ps
    equal what the derived device computes from w and ng (z1 = 0.34 um, z2 = 0.38 um)."""
    (cell,) = cells.load_cells(root / "cells" / "sg13g2", [name])
    ours = sorted((d.kind, round(d.w, 6), round(d.l, 6), d.ng) for d in cell.devices)
    theirs, z1, z2 = [], 0.34e-6, 0.38e-6
    for f in _kit_netlist(kit.pdk_root(), name):
        p = dict(t.split("=") for t in f[6:])
        w, l, ng = _metres(p["w"]), _metres(p["l"]), int(p["ng"])
        theirs.append(({"sg13_lv_pmos": "p", "sg13_lv_nmos": "n"}[f[5]], round(w * 1e6, 6), round(l * 1e6, 6), ng))
        finger = w / ng
        if ng % 2:
            source = drain = finger * (z1 + (ng - 1) / 2 * z2)
        else:
            source, drain = finger * (2 * z1 + max(0, (ng - 2) / 2) * z2), finger * z2 / 2 * ng
        assert float(p["as"]) == pytest.approx(source, rel=2e-3) and float(p["ad"]) == pytest.approx(drain, rel=2e-3)
    assert ours == sorted(theirs)


def test_cells_yaml_follows_the_kit(sg13g2, root):
    """Pins, function (by truth table), grid cell and the LEF area of every twin."""
    lef = (kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef").read_text()
    lib = kit.kit_liberty().read_text()
    listed = cells.load_cells(root / "cells" / "sg13g2")
    assert [c.name for c in listed] == list(TWINS)
    for c in listed:
        assert c.grid == c.name
        m = re.search(r"^MACRO " + c.name + r"\n.*?SIZE ([0-9.]+) BY ([0-9.]+)", lef, re.M | re.S)
        assert c.area == pytest.approx(float(m.group(1)) * float(m.group(2)), abs=1e-9)
        block = lib[lib.index(f"cell ({c.name})"):]
        block = block[:block.index("\n  cell (")]
        for out, fn in c.outputs.items():
            theirs = re.search(r"pin \(" + out + r"\) \{\s*direction : \"output\";\s*function : \"([^\"]+)\"",
                               block).group(1)
            for vec in cells.vectors(c.inputs):
                assert cells.evaluate(fn, vec) == cells.evaluate(theirs.replace("*", "&"), vec), (c.name, vec)
        for pin in c.inputs:
            assert re.search(r"pin \(" + pin + r"\) \{\s*direction : \"input\"", block), (c.name, pin)


@pytest.mark.parametrize("params,field,message", [
    ("w=1.12 l=0.13u", "XP0.w", "needs the suffix u"),
    ("w=1.12u l=130n", "XP0.l", "needs the suffix u"),
    ("w=1.12u l=0.13u ng=1.5", "XP0.ng", "whole number"),
    ("w=1.12u l=0.13u ng=0", "XP0.ng", "whole number"),
    ("w=1.12u l=0.13u nf=2", "XP0.nf", "not a parameter"),
])
def test_a_twin_device_field_past_its_limit_fails(sg13g2, tmp_path, params, field, message):
    (tmp_path / "cells.yaml").write_text("cells:\n  c1:\n    inputs: [A]\n    outputs: {Y: \"!A\"}\n"
                                         "    grid: sg13g2_inv_1\n    area: 1.0\n")
    (tmp_path / "c1.spice").write_text(".subckt c1 A VGND VNB VPB VPWR Y\n"
                                       "XN0 Y A VGND VNB chardrift_sg13_lv_nmos w=0.74u l=0.13u\n"
                                       f"XP0 Y A VPWR VPB chardrift_sg13_lv_pmos {params}\n.ends\n")
    with pytest.raises(InputError, match=message) as e:
        cells.load_cells(tmp_path)
    assert (e.value.line, e.value.field) == (3, field)


def test_the_other_kits_devices_fail(root):
    with kit.using("sg13g2"), pytest.raises(InputError, match="not chardrift_sg13_lv_pmos"):
        cells.load_cells(root / "cells", ["sky130_fd_sc_hd__inv_1"])
    with pytest.raises(InputError, match="not chardrift_pfet_01v8_hvt"):
        cells.load_cells(root / "cells" / "sg13g2", ["sg13g2_inv_1"])


# ---- the kit's Liberty and the kit names ---------------------------------------------------------

def test_header_units_and_leakage_of_the_kit(sg13g2):
    header = kit.kit_header()
    lv = kit.levels(header)
    assert header["leakage_power_unit"] == '"1pW"' and lv.leakage_per_watt == 1e12
    assert (lv.input_rise, lv.output_fall, lv.slew_lower_rise, lv.slew_upper_fall, lv.derate) == (0.5, 0.5, 0.2, 0.8, 1.0)
    assert kit.typical_corner() == kit.Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0)
    assert kit.kit_grid("sg13g2_inv_1") == ([0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
                                            [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3])
    assert kit.kit_max_capacitance("sg13g2_inv_4", "Y").value == 1.2


def test_a_corner_the_kit_does_not_characterise_is_an_option_error(sg13g2):
    for name in ("tt_025C_1v80", "slow_1p08V_125C"):
        with pytest.raises(OptionError) as e:
            kit.corner(name)
        assert e.value.option == "--corner"


def test_operating_conditions_of_another_corner_fail(sg13g2, tmp_path, monkeypatch):
    text = kit.kit_liberty().read_text().replace("operating_conditions (sg13g2_stdcell_typ_1p20V_25C)",
                                                 "operating_conditions (sg13g2_stdcell_typ_1p50V_25C)", 1)
    copy = tmp_path / "typ.lib"
    copy.write_text(text)
    monkeypatch.setattr(kit, "kit_liberty", lambda corner=None: copy)
    with pytest.raises(InputError) as e:
        kit.corner("typ_1p20V_25C")
    assert e.value.field == "operating_conditions"


def test_an_init_without_osdi_lines_fails(sg13g2, tmp_path):
    init = tmp_path / ".spiceinit"
    init.write_text("* no models\nset ngbehavior=hsa\n")
    with pytest.raises(InputError, match="no osdi line"):
        kit.osdi_files(init)
    init.write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/gone.osdi'\n")
    with pytest.raises(InputError) as e:
        kit.osdi_files(init)
    assert (e.value.line, e.value.field) == (1, "osdi")


def test_views_of_the_kit_carry_no_corner_or_trap_set_name(sg13g2, root):
    corner = kit.typical_corner()
    assert char.view_name("hot_cycle", "trap", corner) == "hot_cycle"
    assert char.view_name(None, "trap", corner) == "fresh_typ_1p20V_25C"
    assert char.traps_tag(root / "tests" / "cases" / "traps_sg13g2_lv_pmos.csv") == ""
    assert traps.default_traps_path() == root / "tests" / "cases" / "traps_sg13g2_lv_pmos.csv"


def test_select_puts_the_kit_back():
    with kit.using("sg13g2"):
        assert kit.active().name == "sg13g2"
    assert kit.active().name == "sky130"
    with pytest.raises(OptionError) as e:
        kit.select("nokit")
    assert e.value.option == "--kit" and kit.active().name == "sky130"


# ---- the command ----------------------------------------------------------------------------------

def _chardrift(root, *words, env=None):
    return subprocess.run([sys.executable, "-m", "chardrift", *words], cwd=root, env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("command", [["char", "cells/sg13g2/"], ["check", "aging", "cells/sg13g2/"]])
def test_a_kit_that_is_not_on_the_machine_is_exit_2(root, tmp_path, command):
    r = _chardrift(root, *command, "--kit", "nokit", "--build", str(tmp_path / "build"))
    assert r.returncode == 2 and "option --kit" in r.stderr and "nokit" in r.stderr, r.stderr
    assert not (tmp_path / "build").exists()


def test_a_pdk_root_without_the_kit_is_exit_2(root, tmp_path):
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))
    r = _chardrift(root, "char", "cells/sg13g2/", "--kit", "sg13g2", "--out", str(tmp_path / "out"),
                   "--build", str(tmp_path / "build"), env=env)
    assert r.returncode == 2 and "no sg13g2 kit here" in r.stderr, r.stderr
    assert not (tmp_path / "out").exists()


def test_char_writes_the_fresh_view_under_the_kits_folder(sg13g2, root, tmp_path):
    r = _chardrift(root, "char", "cells/sg13g2/", "--kit", "sg13g2", "--cells", "sg13g2_inv_1", "--jobs", "2",
                   "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build"))
    assert r.returncode == 0, r.stderr[-2000:]
    lib = tmp_path / "out" / "sg13g2" / "fresh_typ_1p20V_25C.lib"
    text = lib.read_text()
    head = text.split("cell (")[0]
    assert 'leakage_power_unit : "1pW";' in head and 'time_unit : "1ns";' in head
    assert "nom_voltage : 1.2;" in head and "from the kit's sg13g2_stdcell_typ_1p20V_25C.lib" in head
    assert "--kit sg13g2" in head
    from chardrift.liberty import library_grids
    # the kit's points and the extra points of cells.yaml, no other
    index_1, index_2 = library_grids(lib)["sg13g2_inv_1"]
    twin = cells.load_cells(root / "cells" / "sg13g2", ["sg13g2_inv_1"])[0]
    for written, kit_points, extra in ((index_1, kit.kit_grid("sg13g2_inv_1")[0], twin.extra_index_1),
                                       (index_2, kit.kit_grid("sg13g2_inv_1")[1], twin.extra_index_2)):
        assert written == pytest.approx(sorted(set(kit_points) | set(extra)))
    assert (tmp_path / "build" / "models" / "chardrift_devices_sg13g2.spice").is_file()


# ---- the sheet, its checks and the report at sg13g2 -----------------------------------------------

SAMPLE = "libraries/fresh_tt_025C_1v80.lib"
FLOW_CELLS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1")


def _corner_copy(root, tmp_path, corner, name="copy.lib"):
    """The sky130 fresh sample with another default_operating_conditions, and that line's number."""
    text = (root / SAMPLE).read_text()
    old = 'default_operating_conditions : "tt_025C_1v80";'
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, f'default_operating_conditions : "{corner}";', 1))
    return path, text[:text.index(old)].count("\n") + 1


def test_a_library_picks_the_kit_of_its_corner(root, tmp_path):
    from chardrift import sheet
    assert sheet.library_kit(root / SAMPLE).name == "sky130"
    assert sheet.library_kit(root / "libraries" / "hot_cycle.lib").name == "sky130"
    lib, _ = _corner_copy(root, tmp_path, "typ_1p20V_25C")
    assert sheet.library_kit(lib).name == "sg13g2"
    with kit.using("sg13g2"):
        assert sheet.kit_cells() == root / "cells" / "sg13g2"
    assert sheet.kit_cells() == root / "cells"


def test_the_sheet_of_an_sg13g2_corner_reads_the_sg13g2_cell_folder(root, tmp_path):
    """The sky130 cells under the sg13g2 corner: the sheet looks them up in cells/sg13g2/cells.yaml, the
    folder of the library's kit, and fails there before any tool."""
    lib, _ = _corner_copy(root, tmp_path, "typ_1p20V_25C")
    r = _chardrift(root, "sheet", "--lib", str(lib), "--out", str(tmp_path / "out"), "--build",
                   str(tmp_path / "build"), "--no-plots")
    assert r.returncode == 2, r.stderr
    assert r.stderr == (f"chardrift: input error: {root / 'cells' / 'sg13g2' / 'cells.yaml'}: cells: not in "
                        "cells.yaml: chardrift__einvp_1\n")
    assert not (tmp_path / "out" / "sheet").exists()


@pytest.mark.parametrize("command", [["sheet", "--no-plots"], ["check", "sheet"]])
def test_a_library_of_no_known_kit_is_exit_2(root, tmp_path, command):
    lib, line = _corner_copy(root, tmp_path, "nokit_025C_1v80")
    r = _chardrift(root, *command, "--lib", str(lib), "--out", str(tmp_path / "out"),
                   "--build", str(tmp_path / "build"))
    assert r.returncode == 2, r.stderr
    assert r.stderr.startswith(f"chardrift: input error: {lib}:{line}: default_operating_conditions: "
                               "nokit_025C_1v80 is a corner of no kit chardrift knows"), r.stderr
    assert "typ_1p20V_25C (sg13g2)" in r.stderr
    assert not (tmp_path / "out" / "sheet").exists()


def test_check_sheet_with_a_fresh_library_of_the_other_kit_is_exit_2(root, tmp_path):
    fresh, line = _corner_copy(root, tmp_path, "typ_1p20V_25C")
    r = _chardrift(root, "check", "sheet", "--lib", str(root / "libraries" / "hot_cycle.lib"), "--fresh",
                   str(fresh), "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build"))
    assert r.returncode == 2, r.stderr
    assert f"{fresh}:{line}: default_operating_conditions: a corner of the kit sg13g2" in r.stderr, r.stderr


@pytest.fixture(scope="module")
def sg13g2_sheet(root, tmp_path_factory):
    """A fresh sg13g2 view of inv_1, buf_1 and nand2_1 from chardrift char, and its sheet."""
    need_tools()
    require(("yosys", "sta", "iverilog", "vvp"), ())
    base = tmp_path_factory.mktemp("sg13g2_sheet")
    r = _chardrift(root, "char", "cells/sg13g2/", "--kit", "sg13g2", "--cells", ",".join(FLOW_CELLS),
                   "--jobs", "2", "--out", str(base / "out"), "--build", str(base / "build"))
    assert r.returncode == 0, r.stderr[-2000:]
    lib = base / "out" / "sg13g2" / "fresh_typ_1p20V_25C.lib"
    r = _chardrift(root, "sheet", "--lib", str(lib), "--out", str(base / "out"), "--build", str(base / "build"),
                   "--no-plots")
    assert r.returncode == 0, r.stderr[-2000:]
    return lib, base / "out" / "sheet" / "fresh_typ_1p20V_25C"


def test_the_sheet_maps_adder8_with_the_sg13g2_cells(sg13g2_sheet):
    _, folder = sg13g2_sheet
    assert sorted(p.name for p in (folder / "verilog").glob("*.v")) == sorted(f"{c}.v" for c in FLOW_CELLS)
    md = (folder / "sheet.md").read_text()
    print(md)
    assert "| adder8 | yes |" in md and "| bus2 | no: the library has no chardrift__einvp_1" in md
    assert "the middle of the kit's grid of inv_1 at typ_1p20V_25C" in md
    # the middle of sg13g2_inv_1's kit grid
    assert "Designs driven by 0.3294 ns ramps and loaded by 0.0648 pF" in md
    chosen = re.search(r"Cells abc chose for adder8: (.*)\.", md).group(1)
    assert chosen and all(re.fullmatch(r"\d+ sg13g2_\w+", item) for item in chosen.split(", ")), chosen
    netlist = (folder / "adder8.v").read_text()
    assert "sky130" not in netlist and re.search(r"^\s*sg13g2_nand2_1 ", netlist, re.M)


def test_opensta_and_icarus_read_the_sg13g2_sheet(sg13g2_sheet):
    """OpenSTA reads the library, netlist and SDF without a warning; Icarus on the SDF and on the specify
    delays meets the sum along the path, and on the maximum values OpenSTA's arrival."""
    from chardrift import sheetcheck
    lib, folder = sg13g2_sheet
    with kit.using("sg13g2"):
        rows = sheetcheck.check_sheet(lib, folder.parent.parent)
        arrivals = sheetcheck.check_arrivals(lib, folder.parent.parent)
    print(sheetcheck.report(rows))
    print(sheetcheck.report_arrivals(arrivals))
    assert len(rows) == 2 and all(r.passed for r in rows)
    assert len(arrivals) == 2 and all(r.passed for r in arrivals)


# ---- the aged view's report at each kit ------------------------------------------------------------

def _report(cells_of_view):
    from types import SimpleNamespace
    from chardrift import report
    shifts = [char.Shift(c, "XP0", "A", 1.12, 0.13, 0.9, 30.0, 23.0, 30.0, 0.03) for c in cells_of_view]
    mission = SimpleNamespace(name="hot_cycle", path="missions/hot_cycle.yaml")
    traps = SimpleNamespace(path="tests/cases/traps.csv")
    key = (cells_of_view[0], "Y", "A", "", "combinational", "cell_rise")
    derate = [(*key, 0, 0, 0.1, 0.001, 0.1, 0.11, 1.1, 10.0)]
    return report.report_md("hot_cycle", mission, "trap", 86400.0, kit.typical_corner(), traps, 11, shifts,
                            False, 1.0, 1.0, 1, derate)


@pytest.mark.parametrize("name,vds,twin", [("sky130", "0.9", "sky130_fd_sc_hd__inv_1"),
                                           ("sg13g2", "0.6", "sg13g2_inv_1")])
def test_the_report_gives_the_kits_vds_and_knows_its_twins(name, vds, twin):
    with kit.using(name):
        if name == "sg13g2":
            need_tools()
        text = _report([twin, "chardrift__oai22_1"])
        alone = _report([twin])
    assert f"(|Id| = 100 nA x W/L at |Vds| = {vds} V)" in text
    assert "the own cells (chardrift__oai22_1) have no kit table" in text
    assert "own cells" not in alone and "kit tables" not in alone


def test_a_twin_of_the_other_kit_is_an_own_cell():
    with kit.using("sky130"):
        assert "the own cells (sg13g2_inv_1) have no kit table" in _report(["sg13g2_inv_1"])


# ---- plots: the corner and trap set of an sg13g2 library ------------------------------------------

def _header_only(tmp_path, lines):
    path = tmp_path / "header.lib"
    path.write_text("/*\n" + "".join(f" * {line}\n" for line in lines) + " */\nlibrary (\"x\") {\n}\n")
    return path


def test_plots_read_an_sg13g2_header_at_its_kit(root, tmp_path):
    from chardrift import plots
    aged = _header_only(tmp_path, ["aged view hot_cycle: mission hot_cycle, age 86400 s (1d), method trap",
                                   "trap set tests/cases/traps_sg13g2_lv_pmos.csv, seed 11, corner typ_1p20V_25C"])
    with kit.using("sg13g2"):
        aging = plots.library_aging(aged)
    assert aging.corner == "typ_1p20V_25C" and aging.traps.path.endswith("traps_sg13g2_lv_pmos.csv")
    with pytest.raises(InputError, match="with the kit sky130") as e:
        plots.library_aging(aged)
    assert (e.value.field, e.value.line) == ("corner", 3)
    fresh = _header_only(tmp_path, ["fresh view at typ_1p20V_25C"])
    with kit.using("sg13g2"):
        aging = plots.library_aging(fresh)
    assert aging.traps.path == str(root / "tests" / "cases" / "traps_sg13g2_lv_pmos.csv")
    assert "traps_sg13g2_lv_pmos.csv" in aging.notes[0]
