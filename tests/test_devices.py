"""Derived devices: dvt = 0 is the kit device; the calibrated dvt for 50 mV raises the PMOS
constant-current threshold by 50 mV."""

import subprocess

import numpy as np
import pytest

from chardrift import calib, devices, kit
from conftest import need_tools


def _sweep(tmp_path, devices_file, dvt):
    need_tools()
    deck = ["* derived device against the kit device, DC sweep"] + kit.model_lines("tt") + [
        f'.include "{devices_file}"', ".temp 25",
        "VDK dk 0 -0.9", "VDA da 0 -0.9", "VG g 0 0",
        "XK dk g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        f"XA da g 0 0 chardrift_pfet_01v8_hvt w=1 l=0.15 dvt={dvt}",
        ".control", "set num_threads=1", "dc VG 0 -1.8 -0.005",
        "wrdata sweep.txt i(VDK) i(VDA)", ".endc", ".end"]
    (tmp_path / "d.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, check=True, capture_output=True)
    a = np.loadtxt(tmp_path / "sweep.txt")
    vg = a[:, 0]
    return vg, np.abs(a[:, 1]), np.abs(a[:, 3])


def _vt_cc(vg, i, icrit):
    """Constant-current threshold: |Vgs| where |Id| crosses icrit (log-linear interpolation)."""
    v = np.abs(vg)
    k = int(np.argmax(i >= icrit))
    assert k > 0, "current never crosses the criterion"
    f = (np.log(icrit) - np.log(i[k - 1])) / (np.log(i[k]) - np.log(i[k - 1]))
    return v[k - 1] + f * (v[k] - v[k - 1])


def test_dvt_zero_equals_kit_device(tmp_path, devices_file):
    vg, ik, ia = _sweep(tmp_path, devices_file, 0.0)
    on = ik > 1e-12
    assert on.sum() > 100
    assert np.max(np.abs(ia[on] - ik[on]) / ik[on]) < 1e-6


def test_dvt_minus_50mV_raises_vth_by_50mV(tmp_path, devices_file):
    """The product's dvt for a 50 mV shift (chardrift.calib, tt, 25 C) against the kit device."""
    need_tools()
    dvt = calib.calibrate(50.0, 1.0, 0.15, "tt", 25.0, 1.8, folder=tmp_path / "calib",
                          devices_path=devices_file)
    icrit = 1e-7 * 1.0 / 0.15          # 100 nA x W/L
    vg, ik, ir = _sweep(tmp_path, devices_file, -0.05)
    raw = _vt_cc(vg, ir, icrit) - _vt_cc(vg, ik, icrit)
    vg, ik, ia = _sweep(tmp_path, devices_file, dvt)
    shift = _vt_cc(vg, ia, icrit) - _vt_cc(vg, ik, icrit)
    print(f"constant-current threshold shift: {1000 * shift:.2f} mV with the calibrated dvt "
          f"{1000 * dvt:.3f} mV; {1000 * raw:.2f} mV with dvt = -50 mV")
    assert abs(shift - 0.050) < 0.002


def test_derive_adds_dvt_once():
    sub = "\n".join([".subckt  kitdev  d g s b  mult=1", "M1 d g s b m l=1 w=1",
                     "+ delvto = {a+b}", ".ends kitdev"])
    out = devices.derive(sub, "kitdev", "newdev")
    assert out.splitlines()[0].endswith("dvt=0")
    assert "+ delvto = {a+b+dvt}" in out
    assert out.rstrip().endswith(".ends newdev")


def test_derive_refuses_a_subckt_without_delvto():
    import pytest
    from chardrift.errors import InputError
    sub = "\n".join([".subckt  kitdev  d g s b", "M1 d g s b m l=1 w=1", ".ends kitdev"])
    with pytest.raises(InputError):
        devices.derive(sub, "kitdev", "newdev")


def test_dvt_moves_bsim4_vth_by_dvt(tmp_path, devices_file):
    """BSIM4's own threshold (operating-point vth) moves by dvt: the parameter reaches vth0."""
    need_tools()
    deck = ["* BSIM4 vth of the derived device, dvt 0 and -0.05"] + kit.model_lines("tt") + [
        f'.include "{devices_file}"', ".temp 25", "VD d 0 -0.9", "VG g 0 -0.9",
        "X0 d g 0 0 chardrift_pfet_01v8_hvt w=1 l=0.15 dvt=0",
        "X1 d g 0 0 chardrift_pfet_01v8_hvt w=1 l=0.15 dvt=-0.05",
        ".control", "op", "echo VTH $&@m.x0.msky130_fd_pr__pfet_01v8_hvt[vth] "
        "$&@m.x1.msky130_fd_pr__pfet_01v8_hvt[vth] > vth.txt", ".endc", ".end"]
    (tmp_path / "d.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, check=True, capture_output=True)
    f = (tmp_path / "vth.txt").read_text().split()
    assert f[0] == "VTH"
    v0, v1 = abs(float(f[1])), abs(float(f[2]))
    print(f"BSIM4 |vth|: {v0:.5f} V fresh, {v1:.5f} V with dvt = -0.05")
    assert abs((v1 - v0) - 0.050) < 0.0005


# per kit: the sign of dvt
BIAS = {"sky130": ("tt", 1.8, 0.9, 0.9, "w=1 l=0.15"), "sg13g2": ("mos_tt", 1.2, 0.5, 0.6, "w=1u l=0.13u")}


@pytest.mark.parametrize("name", sorted(BIAS))
def test_the_dvt_of_a_positive_shift_lowers_id(tmp_path, name):
    """dvt = sign x 50 mV, the kit's sign of a PMOS |Vth| increase, lowers |Id| at a fixed bias."""
    need_tools()
    process, vdd, vsg, vsd, size = BIAS[name]
    with kit.using(name) as k:
        devices_file = devices.write_devices(tmp_path / "build", process)
        deck = ["* the sign of dvt"] + kit.model_lines(process) + [
            f'.include "{devices_file}"', ".temp 25", f"VS s 0 {vdd}", f"VG g 0 {vdd - vsg}",
            f"VD0 s d0 {vsd}", f"X0 d0 g s s {k.pmos} {size} dvt=0",
            f"VD1 s d1 {vsd}", f"X1 d1 g s s {k.pmos} {size} dvt={k.dvt_sign * 0.05}",
            ".control", "set numdgt=12", "op", "echo ID $&i(VD0) $&i(VD1) > id.txt", ".endc", ".end"]
    (tmp_path / "d.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, check=True, capture_output=True)
    f = (tmp_path / "id.txt").read_text().split()
    assert f[0] == "ID"
    fresh, shifted = abs(float(f[1])), abs(float(f[2]))
    print(f"{name}: |Id| {1e6 * fresh:.3f} uA at dvt = 0, {1e6 * shifted:.3f} uA at dvt = "
          f"{1000 * k.dvt_sign * 0.05:+.0f} mV (Vsg = {vsg} V, Vsd = {vsd} V)")
    assert fresh > 1e-7 and shifted < fresh
