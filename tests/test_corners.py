"""The kit's sign-off corners ss_100C_1v60 and ff_n40C_1v95: header and grids from that corner's kit
Liberty, the extra points carried over, calibration on that corner's models, the stress note, subsets, the
--corner values."""

import re
import subprocess
import sys

import pytest

from chardrift import arcs, calib, cells, devices, kit, liberty
from chardrift.errors import InputError, OptionError
from chardrift.limits import stress_note
from conftest import need_tools

SS = "libraries/fresh_ss_100C_1v60.lib"


def test_corner_supply_and_temperature_from_its_kit_liberty():
    assert kit.corner("ss_100C_1v60") == kit.Corner("ss_100C_1v60", "ss", 1.6, 100.0)
    assert kit.corner("ff_n40C_1v95") == kit.Corner("ff_n40C_1v95", "ff", 1.95, -40.0)


@pytest.mark.parametrize("name", ["nokit_025C_1v80", "ss_n40C_1v28", "tt_025C_1v8"])
def test_a_corner_chardrift_does_not_characterise_is_an_option_error(name):
    with pytest.raises(OptionError) as e:
        kit.corner(name)
    assert e.value.option == "--corner"


def test_char_with_a_corner_the_kit_does_not_have_is_exit_2(root, tmp_path):
    r = subprocess.run([sys.executable, "-m", "chardrift", "char", "cells/", "--corner", "nokit_025C_1v80",
                        "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build")],
                       cwd=root, capture_output=True, text=True)
    assert r.returncode == 2 and "option --corner" in r.stderr, r.stderr


def test_the_ss_grid_of_inv_1_with_the_extra_points_carried(root):
    """As sky130_fd_sc_hd__ss_100C_1v60.lib writes them, inv_1's slews run from 0.01 to 5.0 ns. The tt
    extra 0.08780345 ns is the middle of tt's 0.0531329 .. 0.122474, so at ss it is the middle of
    0.0793701 .. 0.223607, 0.15148855 ns. The kit's 7 points and the 6 carried ones on each axis are
    joined by ss's own points of corner_extra_index (0.916163 ns and 0.00075738 pF)."""
    (inv,) = cells.load_cells(root / "cells", ["sky130_fd_sc_hd__inv_1"])
    i1, i2 = arcs.grid_of(inv, "ss_100C_1v60")
    assert i1[0] == 0.01 and i1[-1] == 5.0
    assert any(abs(x - 0.15148855) < 1e-6 for x in i1)
    assert inv.corner_index["ss_100C_1v60"] == ([0.916163], [0.00075738])
    assert 0.916163 in i1 and 0.00075738 in i2 and len(i1) == 14 and len(i2) == 14
    written = liberty.library_grids(root / SS)["sky130_fd_sc_hd__inv_1"]
    assert written[0] == pytest.approx(i1) and written[1] == pytest.approx(i2)


def test_the_ss_sample_header_is_the_corners_own(root):
    head = (root / SS).read_text().split("cell (")[0]
    assert re.search(r"nom_voltage : 1.6;", head) and re.search(r"nom_temperature : 100;", head)
    assert 'default_operating_conditions : "ss_100C_1v60";' in head
    assert "from the kit's sky130_fd_sc_hd__ss_100C_1v60.lib" in head


def test_carried_points_keep_their_fraction_of_the_interval():
    assert arcs.carried([0.15, 0.25], [0.1, 0.2, 0.4], [1.0, 2.0, 6.0]) == [1.5, 3.0]
    assert arcs.carried([0.4], [0.1, 0.2, 0.4], [1.0, 2.0, 6.0]) == [6.0]          # the last interval's end
    with pytest.raises(ValueError, match="outside"):
        arcs.carried([0.5], [0.1, 0.2, 0.4], [1.0, 2.0, 6.0])
    with pytest.raises(ValueError, match="points"):
        arcs.carried([0.15], [0.1, 0.2, 0.4], [1.0, 2.0])


@pytest.mark.parametrize("vdd,verb", [(1.6, "overstate"), (1.95, "understate"), (1.8000001, "understate"),
                                      (1.7999999, "overstate")])
def test_the_stress_note_at_a_corner_of_another_supply(vdd, verb):
    assert f"they {verb} the stress" in stress_note(-1.8, vdd)


def test_no_stress_note_at_the_stress_voltage():
    assert stress_note(-1.8, 1.8) is None


def test_the_aged_corner_samples_carry_their_notes(root):
    ss = (root / "libraries/hot_cycle_ss_100C_1v60.lib").read_text().split("*/")[0]
    ff = (root / "libraries/hot_cycle_ff_n40C_1v95.lib").read_text().split("*/")[0]
    assert "at this corner's 1.6 V supply they overstate the stress" in ss
    assert "at this corner's 1.95 V supply they understate the stress" in ff
    assert "past the device models' 125 C" in ss and "past the device models' 125 C" in ff


@pytest.fixture(scope="module")
def calibrations(tmp_path_factory):
    """The dvt of a 30.8 mV shift on a 1.0/0.15 PMOS at tt and at ss, computed in both orders, each order in
    a build folder of its own (no cache shared)."""
    need_tools()
    out = {}
    for order in (("tt", "ss"), ("ss", "tt")):
        calib._memory.clear()
        build = tmp_path_factory.mktemp("calib_" + "_".join(order))
        dev = devices.write_devices(build, "tt")
        for process in order:
            c = kit.corner({"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}[process])
            folder = build / "runs" / process
            folder.mkdir(parents=True)
            out[(order, process)] = calib.calibrate(30.8, 1.0, 0.15, c.process, c.temp_c, c.vdd, folder=folder,
                                                    devices_path=dev, build=build)
    return out


def test_calibration_at_ss_differs_from_tt_in_both_orders(calibrations):
    first, second = ("tt", "ss"), ("ss", "tt")
    for process in ("tt", "ss"):
        assert calibrations[(first, process)] == calibrations[(second, process)]
    tt, ss = calibrations[(first, "tt")], calibrations[(first, "ss")]
    print(f"dvt of 30.8 mV: tt {tt}, ss {ss}")
    dvt = lambda v: v["dvt"] if isinstance(v, dict) else v
    assert dvt(tt) != dvt(ss)


# ---- subsets of a written library ---------------------------------------------------------------

def test_a_subset_keeps_the_named_cells_and_their_tables(root):
    text = (root / "libraries/hot_cycle.lib").read_text()
    keep = ["chardrift__einvp_1", "sky130_fd_sc_hd__inv_1"]
    sub = liberty.subset_text(text, keep, "libraries/hot_cycle.lib")
    assert re.findall(r'^    cell \("([^"]+)"\)', sub, re.M) == ["sky130_fd_sc_hd__inv_1", "chardrift__einvp_1"]
    block = lambda t, c: t[t.index(f'    cell ("{c}")'):].split("\n    }\n")[0]
    for c in keep:
        assert block(sub, c) == block(text, c)
    assert "taken unchanged from libraries/hot_cycle.lib" in sub.split("*/")[0]


def test_a_subset_naming_a_missing_cell_or_of_a_garbled_library_fails(root):
    text = (root / "libraries/hot_cycle.lib").read_text()
    with pytest.raises(InputError, match="no such cell"):
        liberty.subset_text(text, ["sky130_fd_sc_hd__nor2_1"], "x.lib")
    with pytest.raises(InputError, match="header"):
        liberty.subset_text(text.split("*/", 1)[1], ["sky130_fd_sc_hd__inv_1"], "x.lib")


# ---- the --corner values ------------------------------------------------------------------------

def test_the_corner_error_lists_every_value_that_help_accepts(root, tmp_path):
    r = subprocess.run([sys.executable, "-m", "chardrift", "char", "cells/", "--corner", "nokit",
                        "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build")],
                       cwd=root, capture_output=True, text=True)
    assert r.returncode == 2 and "option --corner" in r.stderr, r.stderr
    listed = r.stderr.split("give one of", 1)[1].strip()
    assert listed == "kit, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95", r.stderr
    h = subprocess.run([sys.executable, "-m", "chardrift", "char", "--help"], cwd=root, capture_output=True,
                       text=True)
    assert h.returncode == 0
    accepted = " ".join(h.stdout.rsplit("--corner CORNER", 1)[1].split("--seed SEED", 1)[0].split())
    for value in listed.split(", "):
        assert re.search(r"\b" + value + r"\b", accepted), (value, accepted)
    assert not (tmp_path / "out").exists() and not (tmp_path / "build").exists()


def test_kit_is_the_kits_typical_corner():
    assert kit.corner("kit") == kit.corner("tt_025C_1v80") == kit.Corner("tt_025C_1v80", "tt", 1.8, 25.0)



def test_the_header_comment_names_the_corners_kit_liberty():
    """The written comment keeps the kit Liberty's name on one line with "from the kit's"."""
    import numpy as np
    from chardrift import char
    cell = cells.Cell("x_inv", ["A"], {"Y": "!A"}, False, "g", 1.0, None)
    r = char.CellResult(cell, [0.01, 5.0], [0.001, 0.4], pin_cap={"A": (0.002, 0.002)})
    r.groups.append((arcs.arc_groups(cell)[0], {name: np.ones((2, 2)) for name in
                                                ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                 "rise_power", "fall_power")}))
    path = kit.kit_liberty("ss_100C_1v60")
    limits = kit.Limits(kit.kit_max_transition(path), {"x_inv": {"Y": kit.Limit(0.1, str(path), 1, "g/Y")}})
    head = liberty.write_liberty("v", kit.corner("ss_100C_1v60"), kit.kit_header(path), [r], limits).split("*/")[0]
    assert "from the kit's sky130_fd_sc_hd__ss_100C_1v60.lib" in head


def _with_corner_points(cell, corner, i1=(), i2=()):
    import dataclasses
    return dataclasses.replace(cell, corner_index={corner: (list(i1), list(i2))})


def test_corner_points_join_that_corner_only(root):
    """inv_1 with only a point of its own at ff on each axis: the ff grid gains them beside the kit's and
    the carried points, the tt and ss grids do not."""
    import dataclasses
    (inv,) = cells.load_cells(root / "cells", ["sky130_fd_sc_hd__inv_1"])
    bare = dataclasses.replace(inv, corner_index={})
    plain = {c: arcs.grid_of(bare, c) for c in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")}
    own = _with_corner_points(inv, "ff_n40C_1v95", [0.7], [0.0123])
    assert arcs.grid_of(own, "ff_n40C_1v95") == (sorted(plain["ff_n40C_1v95"][0] + [0.7]),
                                                 sorted(plain["ff_n40C_1v95"][1] + [0.0123]))
    for c in ("tt_025C_1v80", "ss_100C_1v60"):
        assert arcs.grid_of(own, c) == plain[c]


@pytest.mark.parametrize("corner,i1,i2,field", [
    ("tt_025C_1v80", [0.7], [], "cells.sky130_fd_sc_hd__inv_1.corner_extra_index.tt_025C_1v80"),  # the typical one
    ("nokit_corner", [0.7], [], "cells.sky130_fd_sc_hd__inv_1.corner_extra_index.nokit_corner"),
    ("ff_n40C_1v95", [1.6], [], "cells.sky130_fd_sc_hd__inv_1.corner_extra_index.ff_n40C_1v95.index_1"),  # past 1.5 ns
    ("ff_n40C_1v95", [], [0.0001], "cells.sky130_fd_sc_hd__inv_1.corner_extra_index.ff_n40C_1v95.index_2"),
])
def test_a_corner_point_of_no_corner_or_outside_its_grid_fails(root, corner, i1, i2, field):
    (inv,) = cells.load_cells(root / "cells", ["sky130_fd_sc_hd__inv_1"])
    with pytest.raises(InputError) as e:
        arcs.grid_of(_with_corner_points(inv, corner, i1, i2), "ff_n40C_1v95")
    assert e.value.field == field
