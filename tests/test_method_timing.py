"""The timing study (tools/method_timing.py): method errors and mapping band against hand estimates."""

import dataclasses
import importlib.util
import subprocess

import pytest

from chardrift import cells as cellmod
from chardrift import kit, repo
from chardrift.errors import InputError
from conftest import ROOT, need_tools

INV = "sky130_fd_sc_hd__inv_1"
BARRIER = repo.TRAPS.with_name("traps_sky130_pfet_barrier.csv")


def _tool():
    spec = importlib.util.spec_from_file_location("method_timing", ROOT / "tools" / "method_timing.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def barrier_rows(tmp_path_factory):
    need_tools()
    rows = _tool().run("hot_cycle", [BARRIER], jobs=1, build=tmp_path_factory.mktemp("method_timing"), cells=(INV,))
    return {r["method"]: r for r in rows}


def test_ea_on_the_barrier_set_against_a_hand_estimate(barrier_rows):
    trap, ea = barrier_rows["trap"], barrier_rows["ea"]
    assert trap["dv_err"] == 0.0 and trap["d_err_ps"] == 0.0
    # aging slows the rising output: the trap view is slower than fresh
    assert trap["delay_ns"] > trap["fresh_ns"]
    # the hand estimate: (d_trap - d_fresh) / dVth_trap x (dVth_ea - dVth_trap)
    per_mV = (trap["delay_ns"] - trap["fresh_ns"]) / trap["dvth"]
    est = 1000 * per_mV * (ea["dvth"] - trap["dvth"])
    assert est == pytest.approx(ea["est_ps"], rel=1e-12)
    assert abs(ea["dv_err"]) > 1.0                      # a shift error large enough to be seen
    assert ea["d_err_ps"] * est > 0                      # same sign
    assert 0.8 < ea["d_err_ps"] / est < 1.25             # neither a factor of 2 nor its half
    assert ea["d_err_pct"] == pytest.approx(100 * ea["d_err_ps"] / (1000 * trap["delay_ns"]), rel=1e-9)


def _drive_losses(row, devices_file, folder):
    """Loss of effective drive current, (I(|Vgs| = VDD, |Vds| = VDD/2) + I(VDD/2, VDD)) / 2, of the row's
    PMOS under each mapping against the fresh device: a separate deck, not the tool's netlists."""
    vdd, dvth = 1.8, row["dvth"] / 1000
    size = f"w={row['w']:g} l={row['l']:g}"
    mappings = {"fresh": ("g", 0.0), "calibrated": ("g", row["dvt"]), "raw": ("g", -dvth), "rigid": ("gs", 0.0)}
    currents = {}
    for vgs, vds in ((vdd, vdd / 2), (vdd / 2, vdd)):
        lines = ["* effective drive current under each mapping"] + kit.model_lines("tt") + [
            f'.include "{devices_file}"', ".temp 25", f"VG g 0 {-vgs:g}", f"VSH gs g {dvth:.12e}"]
        for name, (gate, dvt) in mappings.items():
            lines += [f"VD{name} d{name} 0 {-vds:g}",
                      f"X{name} d{name} {gate} 0 0 chardrift_pfet_01v8_hvt {size} dvt={dvt:.12e}"]
        lines += [".control", "set num_threads=1", "op",
                  "print " + " ".join(f"i(VD{name})" for name in mappings), ".endc", ".end"]
        deck = folder / f"drive_{vgs:g}_{vds:g}.sp"
        deck.write_text("\n".join(lines) + "\n")
        out = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True,
                             text=True).stdout
        for name in mappings:
            found = [ln for ln in out.splitlines() if ln.strip().lower().startswith(f"i(vd{name})")]
            assert len(found) == 1, f"{deck}: no current of {name}"
            currents.setdefault(name, []).append(abs(float(found[0].split("=")[1])))
    effective = {name: sum(i) / 2 for name, i in currents.items()}
    return {name: effective["fresh"] - effective[name] for name in ("calibrated", "rigid", "raw")}


def test_rigid_and_raw_shifts_against_the_calibrated_one_scaled_by_drive_current(barrier_rows, devices_file,
                                                                                  tmp_path):
    trap = barrier_rows["trap"]
    shifted = trap["aged_minus_fresh_ps"]
    loss = _drive_losses(trap, devices_file, tmp_path)
    print(f"aged - fresh: calibrated {shifted['calibrated']:.3f} ps, rigid {shifted['rigid']:.3f} ps, raw "
          f"{shifted['raw']:.3f} ps; drive current loss calibrated {1e6 * loss['calibrated']:.3f} uA, rigid "
          f"{1e6 * loss['rigid']:.3f} uA, raw {1e6 * loss['raw']:.3f} uA")
    # in strong inversion the calibrated dvt costs the most current, so it slows the edge the most
    assert loss["calibrated"] > loss["raw"] > loss["rigid"] > 0
    assert shifted["calibrated"] > shifted["raw"] > shifted["rigid"] > 0
    assert trap["band_ps"] == pytest.approx(shifted["calibrated"] - shifted["rigid"], rel=1e-12)
    for mapping in ("rigid", "raw"):
        estimate = shifted["calibrated"] * loss[mapping] / loss["calibrated"]
        assert 0.8 < shifted[mapping] / estimate < 1.25, (mapping, shifted[mapping], estimate)


# ---- the derived netlists and the band, without ngspice ---------------------------------------------

@pytest.fixture(scope="module")
def nand3():
    return cellmod.load_cells(ROOT / "cells", ["sky130_fd_sc_hd__nand3_1"])[0]


def test_rigid_netlist_raises_each_shifted_gate_by_its_own_source(nand3):
    text = _tool().rigid_netlist(nand3, {"XMPA": 30.0, "XMPB": 40.5})
    lines = {ln.split()[0]: ln.split() for ln in text.splitlines() if ln and ln[0] in "XV"}
    # V(n+) - V(n-) = value: the new gate node sits dVth above the pin, so |Vgs| drops by dVth
    assert lines["VXMPA_shift"][1:] == ["XMPA_shifted_gate", "A", "3.000000000e-02"]
    assert lines["VXMPB_shift"][1:] == ["XMPB_shifted_gate", "B", "4.050000000e-02"]
    assert lines["XMPA"][2] == "XMPA_shifted_gate" and lines["XMPB"][2] == "XMPB_shifted_gate"
    assert lines["XMPC"][2] == "C" and "VXMPC_shift" not in lines
    assert all(f[-1] == "dvt=0" for name, f in lines.items() if name.startswith("X"))
    assert text.splitlines()[0] == nand3.subckt_text.splitlines()[0]


def test_raw_netlist_takes_minus_dvth_without_calibration(nand3):
    text = _tool().raw_netlist(nand3, {"XMPA": 30.0})
    dvt = {ln.split()[0]: ln.split()[-1] for ln in text.splitlines() if ln.startswith("X")}
    assert dvt["XMPA"] == "dvt=-3.000000e-02"
    assert {dvt[d] for d in ("XMPB", "XMPC", "XMNA", "XMNB", "XMNC")} == {"dvt=0.000000e+00"}


def test_rigid_netlist_of_an_nmos_or_an_unknown_device_fails(nand3):
    for name in ("XMNA", "XMPZ"):
        with pytest.raises(InputError) as e:
            _tool().rigid_netlist(nand3, {name: 30.0})
        assert e.value.field == name


def test_rigid_netlist_with_a_garbled_gate_or_a_taken_node_fails(nand3):
    garbled = dataclasses.replace(nand3, subckt_text=nand3.subckt_text.replace("XMPB Y B", "XMPB Y C"))
    with pytest.raises(InputError) as e:
        _tool().rigid_netlist(garbled, {"XMPB": 30.0})
    assert e.value.field == "XMPB" and e.value.line > 0
    taken = dataclasses.replace(nand3, subckt_text=nand3.subckt_text.replace(" n1 ", " XMPA_shifted_gate "))
    with pytest.raises(InputError):
        _tool().rigid_netlist(taken, {"XMPA": 30.0})


def test_band_is_largest_minus_smallest_in_either_order():
    band = _tool().band
    assert band([5.0, 4.0, 4.5]) == 1.0
    assert band([4.0, 5.0, 4.5]) == 1.0
    assert band([4.5, 4.0, 5.0]) == 1.0
    assert band([-1.0, 2.0]) == band([2.0, -1.0]) == 3.0
    with pytest.raises(ValueError):
        band([])


# ---- bad input: exit 2 before any run ---------------------------------------------------------------

def test_jobs_below_one_is_an_input_error(tmp_path, capsys):
    assert _tool().main(["--jobs", "0", "--build", str(tmp_path)]) == 2
    assert "--jobs" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("args, named", [
    (["--traps", "no_such_traps.csv"], "no_such_traps.csv"),
    (["--mission", "no_such_mission"], "no_such_mission.yaml"),
    (["--traps", str(BARRIER), "--traps", str(BARRIER)], "--traps"),
])
def test_a_missing_input_or_a_repeated_set_is_an_input_error(args, named, tmp_path, capsys):
    assert _tool().main(args + ["--jobs", "1", "--build", str(tmp_path)]) == 2
    assert named in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
