"""Calibrated delvto: the threshold criterion, the bisection, the cache and failed runs."""

import re
import subprocess

import numpy as np
import pytest

from chardrift import calib, kit, spice
from chardrift.errors import InputError, RunFailed
from conftest import need_tools

ICRIT = 1e-7 * 1.0 / 0.15          # 100 nA x W/L at w = 1.0, l = 0.15


def _vt_cc(vg, i, icrit):
    """|Vgs| where |Id| first reaches icrit, log-linear interpolation between sweep points."""
    v = np.abs(vg)
    k = int(np.argmax(i >= icrit))
    assert k > 0 and i[k] >= icrit, "current never crosses the criterion"
    f = (np.log(icrit) - np.log(i[k - 1])) / (np.log(i[k]) - np.log(i[k - 1]))
    return v[k - 1] + f * (v[k] - v[k - 1])


def test_calibrated_dvt_equals_rigid_gate_shift(tmp_path, devices_file):
    """At 23.5 mV the calibrated dvt and a DC source of 23.5 mV in series with the gate of the
    plain device give the same constant-current threshold within 0.1 mV (a separate deck)."""
    need_tools()
    dvth = 23.5
    dvt = calib.calibrate(dvth, 1.0, 0.15, "tt", 25.0, 1.8, folder=tmp_path / "runs",
                          devices_path=devices_file)
    deck = ["* calibrated dvt against a rigid gate shift"] + kit.model_lines("tt") + [
        f'.include "{devices_file}"', ".temp 25", "VG g 0 0",
        "VD0 d0 0 -0.9", "X0 d0 g 0 0 chardrift_pfet_01v8_hvt w=1 l=0.15 dvt=0",
        "VDC dc 0 -0.9", f"XC dc g 0 0 chardrift_pfet_01v8_hvt w=1 l=0.15 dvt={dvt:.12e}",
        "VDR dr 0 -0.9", f"XR dr g 0 0 chardrift_pfet_01v8_hvt w=1 l=0.15 dvt={-dvth / 1000:.12e}",
        "VDS ds 0 -0.9", f"VSH gs g {dvth / 1000:.12e}",
        "XS ds gs 0 0 chardrift_pfet_01v8_hvt w=1 l=0.15 dvt=0",
        ".control", "set num_threads=1", "dc VG 0 -1.8 -0.0005",
        "wrdata sweep.txt i(VD0) i(VDC) i(VDR) i(VDS)", ".endc", ".end"]
    (tmp_path / "rigid.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "rigid.sp"], cwd=tmp_path, check=True, capture_output=True)
    a = np.loadtxt(tmp_path / "sweep.txt")
    vg = a[:, 0]
    v0, vc, vr, vs = (_vt_cc(vg, np.abs(a[:, c]), ICRIT) for c in (1, 3, 5, 7))
    print(f"dvt {1000 * dvt:.4f} mV: threshold shift {1000 * (vc - v0):.4f} mV; rigid gate shift "
          f"{1000 * (vs - v0):.4f} mV; raw dvt = -{dvth} mV: {1000 * (vr - v0):.4f} mV "
          f"({100 * (vr - v0) / (dvth / 1000):.1f}%)")
    assert abs(vc - vs) < 1e-4


def test_vth_cc_without_a_crossing_fails(tmp_path, devices_file):
    """A sweep that never reaches the criterion current (VDD 0.3 V) is a failed run, not a value."""
    need_tools()
    with pytest.raises(RunFailed) as e:
        calib.vth_cc(1.0, 0.15, 0.0, "tt", 25.0, 0.3, 0.1, folder=tmp_path, devices_path=devices_file)
    assert e.value.deck is not None and e.value.log is not None


# ---- the bisection, on stubs -------------------------------------------------------------------

def test_step_count_just_past_each_width():
    assert calib.step_count(0.05) == 0
    assert calib.step_count(0.0500001) == 1
    assert calib.step_count(0.1) == 1
    assert calib.step_count(0.1000001) == 2
    assert calib.step_count(0.3 * 23.5) == 8        # 7.05 mV / 2^8 = 0.0275 mV
    assert calib.step_count(0.3 * 50.0) == 9        # 15 mV / 2^8 = 0.0586 mV


class Linear:
    """vth(dvt) = 0.8 V - ratio x dvt, counting calls and points."""

    def __init__(self, ratio):
        self.ratio, self.calls, self.points = ratio, 0, 0

    def __call__(self, dvts):
        self.calls += 1
        self.points += len(dvts)
        return [0.8 - self.ratio * d for d in dvts]


@pytest.mark.parametrize("dvth", [23.5, 30.8, 50.0, -10.0])
def test_bisection_finds_the_linear_stub_in_the_computed_steps(dvth):
    steps = calib.step_count(0.3 * abs(dvth))
    one = Linear(0.92)
    dvt, done, vth0 = calib.search(one, dvth, steps_per_run=1)
    assert done == steps and one.calls == steps and one.points == 3 + steps
    assert abs(1000 * dvt - (-dvth / 0.92)) < 0.05
    assert vth0 == 0.8
    batch = Linear(0.92)
    dvt_b, done_b, _ = calib.search(batch, dvth)
    assert done_b == steps
    assert batch.calls == -(-steps // calib.STEPS_PER_RUN)
    assert dvt_b == pytest.approx(dvt, abs=1e-12)      # the same bisection, fewer runs


@pytest.mark.parametrize("dvth", [23.5, -23.5])
def test_bisection_keeps_the_side_that_holds_the_root_in_both_orders(dvth):
    """A curved stub; a positive shift has the bracket end below the target first, a negative
    shift the end above it."""
    c = 3.0

    def curved(dvts):
        return [0.8 - 0.92 * d - c * d * d for d in dvts]
    # root of 0.92 d + c d^2 = -dvth/1000 next to -dvth/920
    roots = np.roots([c, 0.92, dvth / 1000])
    want = roots[np.argmin(np.abs(roots + dvth / 920))].real
    dvt, _, _ = calib.search(curved, dvth)
    assert abs(1000 * (dvt - want)) < 0.05


@pytest.mark.parametrize("ratio,holds", [(1 / 1.26, False), (1 / 1.24, True),
                                         (1 / 0.94, False), (1 / 0.96, True)])
def test_bracket_just_past_each_end(ratio, holds):
    stub = Linear(ratio)
    if holds:
        dvt, _, _ = calib.search(stub, 23.5)
        assert abs(1000 * dvt - (-23.5 / ratio)) < 0.05
    else:
        with pytest.raises(RunFailed, match="does not hold"):
            calib.search(stub, 23.5)
        assert stub.calls == 1


def test_zero_shift_is_zero_without_a_run():
    stub = Linear(0.92)
    assert calib.search(stub, 0.0) == (0.0, 0, None)
    assert stub.calls == 0


# ---- the product path on a stand-in for ngspice -------------------------------------------------

class FakeNgspice:
    """Stands in for spice.run: reads the dvt of each instance from the deck and answers
    vt<k> = 0.8 - 0.92 dvt; counts runs. `garble` replaces the result lines."""

    def __init__(self, garble=None):
        self.runs = []
        self.garble = garble

    def __call__(self, deck_path, results_name):
        self.runs.append(deck_path)
        dvts = [float(x) for x in re.findall(r"^X\d+ .* dvt=(\S+)$", deck_path.read_text(), re.M)]
        lines = [f"vt{k} = {0.8 - 0.92 * d:.10e}" for k, d in enumerate(dvts)]
        if self.garble:
            lines = self.garble(lines)
        return lines, deck_path.with_suffix(".log")


@pytest.fixture
def fake(monkeypatch, tmp_path):
    monkeypatch.setattr(calib, "_memory", {})
    f = FakeNgspice()
    monkeypatch.setattr(spice, "run", f)
    dev = tmp_path / "devices.spice"
    dev.write_text("* stand-in devices\n")
    return f, dev


def test_deck_has_one_instance_and_drain_source_per_dvt(fake, tmp_path):
    f, dev = fake
    v = calib.thresholds(tmp_path, "d", [0.0, -0.01, -0.02], 1.0, 0.15, "tt", 25.0, 1.8,
                         devices_path=dev, models_lines=["* no models"])
    assert v == pytest.approx([0.8, 0.8092, 0.8184])
    text = (tmp_path / "d.sp").read_text()
    assert len(re.findall(r"^VD\d+ s d\d+ 0.9$", text, re.M)) == 3
    assert "foreach k 0 1 2" in text and "print vt0 vt1 vt2 > d.txt" in text
    assert "set num_threads=1" in text and "dc VSG 0 1.8 0.001" in text


def test_second_call_reads_the_cache(fake, tmp_path, monkeypatch):
    f, dev = fake
    args = dict(folder=tmp_path / "runs", devices_path=dev, models_lines=["* no models"],
                build=tmp_path / "build")
    dvt = calib.calibrate(23.5, 1.0, 0.15, "tt", 25.0, 1.8, **args)
    assert len(f.runs) == 2
    assert (tmp_path / "build" / "calib" / "tt_25C_1.8V.json").is_file()
    monkeypatch.setattr(calib, "_memory", {})                 # a second char run: disk only
    assert calib.calibrate(23.5, 1.0, 0.15, "tt", 25.0, 1.8, **args) == dvt
    assert calib.calibrate(23.5 + 4e-7, 1.0, 0.15, "tt", 25.0, 1.8, **args) == dvt
    assert len(f.runs) == 2
    calib.calibrate(23.5 + 6e-7, 1.0, 0.15, "tt", 25.0, 1.8, **args)   # another shift
    assert len(f.runs) == 4
    calib.calibrate(23.5, 1.0, 0.15, "tt", 100.0, 1.8, **args)        # another temperature
    assert len(f.runs) == 6
    assert calib.calibrate(0.0, 1.0, 0.15, "tt", 25.0, 1.8, **args) == 0.0
    assert len(f.runs) == 6


def test_changed_devices_are_not_read_from_the_cache(fake, tmp_path, monkeypatch):
    f, dev = fake
    args = dict(folder=tmp_path / "runs", devices_path=dev, models_lines=["* no models"],
                build=tmp_path / "build")
    calib.calibrate(23.5, 1.0, 0.15, "tt", 25.0, 1.8, **args)
    monkeypatch.setattr(calib, "_memory", {})
    dev.write_text("* other devices\n")
    calib.calibrate(23.5, 1.0, 0.15, "tt", 25.0, 1.8, **args)
    assert len(f.runs) == 4


def test_garbled_cache_file_fails(fake, tmp_path):
    f, dev = fake
    path = tmp_path / "build" / "calib" / "tt_25C_1.8V.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"signature": "x", "entries": ')
    with pytest.raises(InputError):
        calib.calibrate(23.5, 1.0, 0.15, "tt", 25.0, 1.8, folder=tmp_path, devices_path=dev,
                        models_lines=["* no models"], build=tmp_path / "build")


def test_calibrate_all_runs_each_uncached_request_once(fake, tmp_path, monkeypatch):
    f, dev = fake
    reqs = [(1.0, 0.15, 23.5), (0.79, 0.15, 23.5), (1.0, 0.15, 23.5), (1.0, 0.15, 0.0)]
    pool = spice.Pool(tmp_path / "runs", 2)
    out = calib.calibrate_all(reqs, "tt", 25.0, 1.8, tmp_path / "build", dev, ["* no models"], pool)
    assert set(out) == {(1.0, 0.15, 23.5), (0.79, 0.15, 23.5), (1.0, 0.15, 0.0)}
    assert out[(1.0, 0.15, 0.0)] == 0.0
    assert abs(1000 * out[(1.0, 0.15, 23.5)] - (-23.5 / 0.92)) < 0.05
    assert len(f.runs) == 4
    monkeypatch.setattr(calib, "_memory", {})
    again = calib.calibrate_all(reqs, "tt", 25.0, 1.8, tmp_path / "build", dev, ["* no models"], pool)
    assert again == out and len(f.runs) == 4


def test_calibrate_all_keeps_finished_results_when_one_fails(fake, tmp_path, monkeypatch):
    f, dev = fake
    pool = spice.Pool(tmp_path / "runs", 1)
    reqs = [(1.0, 0.15, 23.5), (1.0, 0.15, 30.8)]
    real = f.__call__

    def fail_on_30(deck_path, results_name):
        if "30.800000mV" in deck_path.name:
            raise RunFailed("ngspice exited 1", deck_path, deck_path.with_suffix(".log"))
        return real(deck_path, results_name)
    monkeypatch.setattr(spice, "run", fail_on_30)
    with pytest.raises(RunFailed):
        calib.calibrate_all(reqs, "tt", 25.0, 1.8, tmp_path / "build", dev, ["* no models"], pool)
    monkeypatch.setattr(calib, "_memory", {})
    monkeypatch.setattr(spice, "run", f)
    n = len(f.runs)
    calib.calibrate_all(reqs[:1], "tt", 25.0, 1.8, tmp_path / "build", dev, ["* no models"], pool)
    assert len(f.runs) == n


@pytest.mark.parametrize("garble", [
    lambda ls: ls[:1] + ["vt1 = **garbled**"] + ls[2:],     # a value that does not parse
    lambda ls: ls[:1] + ["vt1 8.1e-01"] + ls[2:],           # a line that does not parse
    lambda ls: ls[:-1],                                      # a missing line
    lambda ls: [ls[1], ls[0]] + ls[2:],                      # lines out of order
    lambda ls: ls[:1] + ["vt1 = nan"] + ls[2:],              # not a number
])
def test_garbled_result_fails(monkeypatch, tmp_path, garble):
    monkeypatch.setattr(calib, "_memory", {})
    monkeypatch.setattr(spice, "run", FakeNgspice(garble))
    dev = tmp_path / "devices.spice"
    dev.write_text("* stand-in devices\n")
    with pytest.raises(RunFailed) as e:
        calib.calibrate(23.5, 1.0, 0.15, "tt", 25.0, 1.8, folder=tmp_path, devices_path=dev,
                        models_lines=["* no models"])
    assert e.value.deck is not None


# ---- the sg13g2 bracket: PSP's positive dvt, [0.9, 1.1] x dVth ------------------------------------

class Positive(Linear):
    """vth(dvt) = 0.4 V + ratio x dvt: PSP's sense on a PMOS."""

    def __call__(self, dvts):
        self.calls += 1
        self.points += len(dvts)
        return [0.4 + self.ratio * d for d in dvts]


@pytest.mark.parametrize("dvth", [30.0, -30.0])
@pytest.mark.parametrize("ratio,holds", [(1 / 0.89, False), (1 / 0.91, True), (1 / 1.09, True),
                                         (1 / 1.11, False)])
def test_sg13g2_bracket_just_past_each_end(ratio, holds, dvth):
    stub = Positive(ratio)
    with kit.using("sg13g2"):
        if holds:
            dvt, done, _ = calib.search(stub, dvth)
            assert abs(1000 * dvt - dvth / ratio) < calib.TOLERANCE_MV
            assert done == calib.step_count(0.2 * abs(dvth))
        else:
            with pytest.raises(RunFailed, match="does not hold"):
                calib.search(stub, dvth)
            assert stub.calls == 1


def test_the_sky130_sense_finds_no_root_in_the_sg13g2_bracket():
    """The stub of BSIM4's sense (threshold up for a negative dvt) against PSP's bracket: no root, a
    failed run, never a value (design review, fourth round, P4)."""
    with kit.using("sg13g2"), pytest.raises(RunFailed, match="does not hold"):
        calib.search(Linear(0.92), 23.5)
