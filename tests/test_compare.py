"""`chardrift compare`: the comparison figures against hand calculations, the gates at their limits,
the miss lines, bad input, small runs of the command, trap sets side by side and perm stops listed
as misses (finding R7)."""

import importlib.util
import inspect
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from chardrift import compare
from chardrift.cli import main
from chardrift.errors import OptionError, RunFailed
from chardrift.limits import EXTRAPOLATION_NOTE
from chardrift.traps import K_B_EV, load_traps

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_TRAPS = ROOT / "tests" / "cases" / "traps_sky130_pfet.csv"
TITLE = "Mission Scenario Aware Analysis of Threshold Voltage Degradation"


# ---- figures against a hand calculation ----

def test_rms_and_underestimation_three_points_hand_calculation():
    # reference 10, 20, 40 mV and a fourth point of 0.05 mV (below the 0.1 mV floor);
    # model 11, 18, 40 and 0.5 mV: above, below and equal to the reference.
    #   e = (11 - 10)/10 = 0.1, (18 - 20)/20 = -0.1, (40 - 40)/40 = 0
    #   mean e^2 = (0.01 + 0.01 + 0) / 3 = 0.0066667; sqrt = 0.0816497; RMS = 8.16497 %
    #   underestimation: one point of three has m < r (18 < 20): 33.333 %
    # the fourth point is counted, not used (its e = (0.5 - 0.05)/0.05 = 9 would give 450 %).
    f = compare.figures([11.0, 18.0, 40.0, 0.5], [10.0, 20.0, 40.0, 0.05])
    assert (f.n, f.used, f.below) == (4, 3, 1)
    assert f.rms_pct == pytest.approx(8.16497, abs=1e-5)
    assert f.under_pct == pytest.approx(33.3333, abs=1e-4)


def test_three_points_the_other_order_hand_calculation():
    # model below, then above: model 10, 20, 40 against reference 11, 18, 40 (and a point of
    # 0.0999 mV reference, not used):
    #   e = (10 - 11)/11 = -0.0909091, (20 - 18)/18 = 0.1111111, 0
    #   e^2 = 0.00826446, 0.01234568, 0; mean = 0.02061014 / 3 = 0.00687005
    #   sqrt = 0.0828857; RMS = 8.28857 % (not 8.16497: the error is relative to the reference)
    #   underestimation: 10 < 11 only: 33.333 %
    f = compare.figures([10.0, 20.0, 40.0, 0.0], [11.0, 18.0, 40.0, 0.0999])
    assert (f.n, f.used, f.below) == (4, 3, 1)
    assert f.rms_pct == pytest.approx(8.28857, abs=1e-5)
    assert f.under_pct == pytest.approx(33.3333, abs=1e-4)
    none = compare.figures([1.0], [0.05])
    assert (none.used, none.below) == (0, 1) and math.isnan(none.rms_pct)
    assert not compare.rms_passes(none)  # NaN is never a pass


# ---- each limit, just inside and just past ----

@pytest.mark.parametrize("model, passes", [(110.01, False), (109.99, True),
                                           (89.99, False), (90.01, True)])
def test_rms_gate_at_10_percent(model, passes):
    # one point, reference 100 mV: e = +-0.1001 -> 10.01 %, +-0.0999 -> 9.99 %
    f = compare.figures([model], [100.0])
    assert f.rms_pct == pytest.approx(10.01 if not passes else 9.99, abs=1e-9)
    assert compare.rms_passes(f) is passes


@pytest.mark.parametrize("model, beyond", [(11.001, 1), (10.999, 0), (8.999, 1), (9.001, 0),
                                           (11.0, 0)])
def test_one_mV_check(model, beyond):
    # reference 10 mV: 1.001 mV off fails, 0.999 passes, either side; exactly 1 mV passes
    chk = compare.mv_check([model, 10.0], [10.0, 10.0])
    assert (chk.n, chk.beyond) == (2, beyond)
    assert chk.worst_mV == pytest.approx(abs(model - 10.0), abs=1e-12)


@pytest.mark.parametrize("ref, used", [(0.1001, 1), (0.0999, 0), (0.1, 1)])
def test_reference_floor(ref, used):
    f = compare.figures([ref * 1.05], [ref])
    assert (f.used, f.below) == (used, 1 - used)


def test_miss_lines_exact_form():
    f = compare.figures([110.01], [100.0])
    assert compare.rms_miss_line("hot_cycle", "ea", f) == \
        "mission:hot_cycle:ea:rms  10.01 % over 1 points, limit 10 %"
    chk = compare.mv_check([11.001, 10.0], [10.0, 10.0])
    assert compare.mv_miss_line("hot_cycle", "perm", chk) == \
        "mission:hot_cycle:perm:1mV  1 of 2 points beyond 1 mV, worst 1.001 mV"
    # a miss never prints as the limit itself
    f = compare.figures([110.001], [100.0])
    assert "10.001 %" in compare.rms_miss_line("m", "ea", f)
    chk = compare.mv_check([11.0004], [10.0])
    assert "worst 1.0004 mV" in compare.mv_miss_line("m", "ea", chk)


# ---- nothing to judge is never a pass ----

def test_no_usable_point_fails_the_gate_and_says_why():
    # every reference point below 0.1 mV (0.0999 is just under it): no relative error is formed
    f = compare.figures([0.2, 0.05], [0.0999, 0.05])
    assert (f.n, f.used, f.below) == (2, 0, 2)
    assert math.isnan(f.rms_pct) and math.isnan(f.under_pct)
    assert compare.rms_passes(f) is False
    assert compare.rms_miss_line("cold", "ea", f) == (
        "mission:cold:ea:rms  no point with a reference of at least 0.1 mV "
        "(2 of 2 points below), limit 10 %")
    # no points at all
    empty = compare.figures([], [])
    assert (empty.n, empty.used) == (0, 0) and math.isnan(empty.rms_pct)
    assert compare.rms_passes(empty) is False
    assert compare.rms_miss_line("cold", "perm", empty) == (
        "mission:cold:perm:rms  no point with a reference of at least 0.1 mV "
        "(the trace has no points), limit 10 %")


@pytest.mark.parametrize("rms", [math.nan, math.inf])
def test_rms_gate_never_passes_nan_or_inf(rms):
    assert compare.rms_passes(compare.Figures(3, 3, 0, rms, 0.0)) is False


def test_group_miss_line_form():
    f = compare.figures([0.5, 0.2], [0.05, 0.0])
    assert compare.group_miss_line("g", "ea", f) == (
        "group:g:ea:rms  no mission with a final reference of at least 0.1 mV "
        "(2 of 2 missions below), limit 10 %")
    assert compare.group_miss_line("const_300K", "perm", f, column="1w").startswith(
        "group:const_300K:perm:rms  column 1w: no mission")


def test_mv_check_on_no_points_raises():
    with pytest.raises(ValueError, match="no point to compare"):
        compare.mv_check([], [])


@pytest.mark.parametrize("model, ref", [([10.0, 10.0], [10.0]), ([10.0], [10.0, 10.0]),
                                        ([], [10.0]), ([10.0], [])])
def test_unequal_lengths_raise(model, ref):
    with pytest.raises(ValueError, match="differ in length"):
        compare.mv_check(model, ref)
    with pytest.raises(ValueError, match="differ in length"):
        compare.figures(model, ref)


@pytest.mark.parametrize("model, ref, which", [([10.0, math.nan], [10.0, 10.0], "model"),
                                               ([10.0, 10.0], [math.nan, 10.0], "reference"),
                                               ([math.inf], [10.0], "model")])
def test_values_that_are_not_finite_raise(model, ref, which):
    # a NaN difference is never beyond 1 mV and a NaN reference is never at the floor:
    # both would pass unseen, so they are errors
    with pytest.raises(ValueError, match=f"{which} point"):
        compare.mv_check(model, ref)
    with pytest.raises(ValueError, match=f"{which} point"):
        compare.figures(model, ref)


def test_limits_come_from_the_limits_module():
    from chardrift import limits
    assert compare.RMS_LIMIT_PCT is limits.RMS_LIMIT_PCT and compare.MV_LIMIT is limits.MV_LIMIT
    for fn, limit in ((compare.rms_passes, limits.RMS_LIMIT_PCT), (compare.mv_check, limits.MV_LIMIT),
                      (compare.rms_miss_line, limits.RMS_LIMIT_PCT),
                      (compare.group_miss_line, limits.RMS_LIMIT_PCT),
                      (compare.mv_miss_line, limits.MV_LIMIT)):
        assert inspect.signature(fn).parameters["limit"].default is limit, fn.__name__


# ---- the document's tables ----

def test_committed_document_tables():
    path = ROOT / "doc" / "thesis_tables.csv"
    text = path.read_text()
    assert text.startswith("# Generated by tools/thesis_tables.py")
    assert TITLE in text and "Table 7.1" in text and "Tables 5.3, 5.4 and 5.5" in text
    doc = compare.load_doc_tables(path)
    for table in ("5.3", "5.4", "5.5"):
        for q in ("rms_rel_error_pct", "underestimation_pct"):
            for col in ("Ea", "dVthPerm"):
                assert (table, "CET", q, col) in doc
    for col in ("1d", "1w", "1m", "1Hz", "10Hz", "10%", "50%", "90%"):
        assert ("7.1", "CET", "rms_rel_error_pct", col) in doc
    # the groups beside them have the tables' temperatures
    temps = {"day_300_350K": "300-350", "day_300_400K": "300-400", "const_300K": "300"}
    for group, tables in compare.DOC_TABLES.items():
        for t in tables:
            assert doc[(t, "CET", "rms_rel_error_pct",
                        "Ea" if t != "7.1" else "1d")]["temperatures_K"] == temps[group]
    assert doc[("5.5", "CET", "rms_rel_error_pct", "Ea")]["technology"] == "130 nm"
    assert doc[("5.3", "CET", "rms_rel_error_pct", "Ea")]["technology"] == "22 nm"


SYNTHETIC = """
Figure 5.26: Simulated threshold voltage degradations for 22 nm technology, 1 Hz and
temperature conversions between 300 and 350 K based on 10 minute intervals.
Method Ea ∆VthP erm

CET RMS of rel. error [%] 1.25 2.5 Underestimation [%] 10 20 PS RMS of rel. error [%] 3 4

Underestimation [%] 30 40

Table 5.3: Root mean square of relative errors of the simulation results presented in Figure 5.26.
Figure 5.27: Simulated threshold voltage degradations for 22 nm technology and conversions
between 300 and 400 K. Representation corresponds to Figure 5.26.
Method Ea ∆VthP erm
CET RMS of rel. error [%] 5.5 6.5 Underestimation [%] 50 60
Table 5.4: Root mean square of relative errors of the simulation results presented in Figure 5.27.
Method Ea ∆VthP erm
CET RMS of rel. error [%] 7 8 Underestimation [%] 70 80
Table 5.5: Root mean square of relative errors of the simulation results presented in Figure 5.28.
Figure 5.28: Simulated threshold voltage degradations for 130 nm technology, conversions between
300 and 350 K.
Duration Frequency Duty cycle

1d 1w 1m 1Hz 10Hz 10% 50% 90%

CET RMS of rel. error [%] 1 2 3 4 5 6 7 8 Underestimation [%] 9 10 11 12 13 14 15 16 PS LUT RMS of rel. error [%] 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 Underestimation [%] 1 1 1 1 1 1 1 1

Table 7.1: Root mean square of relative errors of the simulation results presented in Figure 7.4.
Figure 7.4: Simulated threshold voltage degradations for 22 nm technology and scenarios with 300 K.
"""


def _thesis_tables():
    spec = importlib.util.spec_from_file_location("thesis_tables", ROOT / "tools" / "thesis_tables.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_table_script_parses_the_document_layout(tmp_path):
    # made-up figures in the document's text layout (the document itself is not read here)
    tt = _thesis_tables()
    rows = tt.parse(SYNTHETIC)
    got = {(r["table"], r["model"], r["quantity"], r["column"]): r for r in rows}
    assert got[("5.3", "CET", "rms_rel_error_pct", "Ea")]["value"] == "1.25"
    assert got[("5.3", "CET", "underestimation_pct", "dVthPerm")]["value"] == "20"
    assert got[("5.3", "PS", "underestimation_pct", "Ea")]["value"] == "30"
    assert got[("5.4", "CET", "rms_rel_error_pct", "dVthPerm")]["temperatures_K"] == "300-400"
    assert got[("5.5", "CET", "rms_rel_error_pct", "Ea")]["technology"] == "130 nm"
    assert got[("7.1", "CET", "underestimation_pct", "90%")]["value"] == "16"
    assert got[("7.1", "PS LUT", "rms_rel_error_pct", "1w")]["value"] == "0.2"
    assert ("7.1", "PS", "rms_rel_error_pct", "1w") not in got
    out = tmp_path / "t.csv"
    out.write_text(tt.render(rows))
    assert compare.load_doc_tables(out)[("7.1", "CET", "rms_rel_error_pct", "10Hz")]["value"] == "5"
    with pytest.raises(tt.ParseError):
        tt.parse(SYNTHETIC.replace("Table 5.4:", "Tabelle 5.4:"))
    with pytest.raises(tt.ParseError):
        tt.parse(SYNTHETIC.replace("CET RMS of rel. error [%] 5.5 6.5", "CET RMS of rel. error [%] 5.5"))


# ---- the command ----

@pytest.fixture
def _root(monkeypatch):
    monkeypatch.chdir(ROOT)


def _run(capsys, *args):
    rc = main(["compare", *map(str, args)])
    out, err = capsys.readouterr()
    return rc, out, err


def _short(folder, name="a", group="g", T=(300, 400), age="4min"):
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.yaml").write_text(
        f"name: {name}\ngroup: {group}\nstress_voltage_V: -1.8\nage: {age}\nphases:\n"
        f"  - {{temperature_K: {T[0]}, frequency_Hz: 1, duty: 0.9, duration: 1min}}\n"
        f"  - {{temperature_K: {T[1]}, frequency_Hz: 1, duty: 0.9, duration: 1min}}\n")
    return folder


GARBLED_TABLES = ("# x\ntable,section,figure,technology,temperatures_K,model,quantity,column,value\n"
                  "5.3,5.2.5.3,5.26,22 nm,300-350,CET,rms_rel_error_pct,Ea,sixteen\n")


@pytest.mark.parametrize("case, words", [
    ("no_folder", "not a folder"),
    ("empty_folder", "no mission files"),
    ("garbled_mission", "yaml"),
    ("empty_group", "option --group: group 'nokit_group' has no missions"),
    ("unknown_reference", "option --ref: unknown reference 'nokit'"),
    ("missing_reference", "trap set file not found"),
    ("unknown_method", "option --method: unknown method 'nokit'"),
    ("missing_tables", "tables file is missing"),
    ("garbled_tables", "not a number: 'sixteen'"),
    ("twice_the_name", "also in"),
])
def test_bad_input_exit_2(tmp_path, capsys, _root, case, words):
    folder = _short(tmp_path / "m")
    args = [folder, "--jobs", "1"]
    if case == "no_folder":
        args[0] = tmp_path / "nokit_missions"
    elif case == "empty_folder":
        args[0] = tmp_path / "empty"
        args[0].mkdir()
    elif case == "garbled_mission":
        (folder / "b.yaml").write_text("name: b\n  phases: [1, 2\n")
    elif case == "empty_group":
        args += ["--group", "nokit_group"]
    elif case == "unknown_reference":
        args += ["--ref", "nokit"]
    elif case == "missing_reference":
        args += ["--traps", tmp_path / "nokit_traps.csv"]
    elif case == "unknown_method":
        args += ["--method", "ea,nokit"]
    elif case == "missing_tables":
        args += ["--tables", tmp_path / "nokit_tables.csv"]
    elif case == "garbled_tables":
        (tmp_path / "t.csv").write_text(GARBLED_TABLES)
        args += ["--tables", tmp_path / "t.csv"]
    elif case == "twice_the_name":
        shutil.copy(folder / "a.yaml", folder / "a2.yaml")
    rc, out, err = _run(capsys, *args)
    assert rc == 2, (out, err)
    assert "input error" in err and words in err, err
    assert "Per mission" not in out  # nothing ran


def test_small_run_prints_every_table_and_gate(tmp_path, capsys, _root):
    folder = _short(tmp_path / "m", "a", "g")
    _short(folder, "b", "g", T=(300, 350))
    rc, out, err = _run(capsys, folder, "--ref", "trap", "--seed", "11", "--jobs", "1")
    assert rc == 0, err
    for name in ("a", "b"):
        for method in ("ea", "perm"):
            row = next(x for x in out.splitlines() if x.startswith(f"{name} ") and f" {method} " in x)
            assert row.split()[2] == "480"  # report points
            assert row.rstrip().endswith("pass     pass") or "MISS" in row
    assert "Group g: 2 missions" in out
    assert "CET RMS of rel. error [%]" in out and "CET Underestimation [%]" in out
    assert "the document gives no table for this group" in out
    assert "runs: 6 of 6 done" in out
    # a reaches 400 K, b only 350 K: one note, for a, under the per-mission table
    assert out.count(EXTRAPOLATION_NOTE) == 1
    lines = out.splitlines()
    note = lines.index(f"note for a: {EXTRAPOLATION_NOTE}")
    assert lines[note - 1].startswith("b ") and lines[note + 1] == ""


def test_the_note_once_for_each_hot_mission(tmp_path, capsys, _root):
    """Two trap sets side by side: still one note a mission; the boundary 398.15 K itself is not
    above it, 398.16 K is."""
    folder = _short(tmp_path / "m", "edge", "g", T=(300, 398.15))
    _short(folder, "past", "g", T=(398.16, 300))
    _short(folder, "hot", "g2", T=(400, 400))
    copy = tmp_path / "traps_sky130_pfet_copy.csv"
    shutil.copy(DEFAULT_TRAPS, copy)
    rc, out, err = _run(capsys, folder, "--traps", DEFAULT_TRAPS, "--traps", copy, "--jobs", "1")
    assert rc == 0, err
    notes = [x for x in out.splitlines() if EXTRAPOLATION_NOTE in x]
    assert notes == [f"note for hot: {EXTRAPOLATION_NOTE}", f"note for past: {EXTRAPOLATION_NOTE}"]
    rc, out, err = _run(capsys, folder, "--group", "g", "--jobs", "1")
    assert rc == 0, err
    assert [x for x in out.splitlines() if EXTRAPOLATION_NOTE in x] == [f"note for past: {EXTRAPOLATION_NOTE}"]


def test_no_folder_takes_the_package_missions(tmp_path, capsys, monkeypatch):
    folder = _short(tmp_path / "suite", "a", "g")
    monkeypatch.setattr(compare.repo, "MISSIONS", folder)
    monkeypatch.chdir(tmp_path)
    rc, out, err = _run(capsys, "--jobs", "1")
    assert rc == 0, err
    assert out.startswith(f"chardrift compare {folder}: 1 missions in 1 groups")
    monkeypatch.setattr(compare.repo, "MISSIONS", tmp_path / "nokit_missions")
    rc, out, err = _run(capsys, "--jobs", "1")
    assert rc == 2 and out == ""
    assert err.startswith("chardrift: input error: argument missions_dir: no missions folder at "), err


@pytest.mark.parametrize("cpus", [{5}, {1, 6}])
def test_jobs_default_to_the_cpus_this_process_may_use(tmp_path, capsys, _root, monkeypatch, cpus):
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(cpus))
    rc, out, err = _run(capsys, _short(tmp_path / "m"))
    assert rc == 0, err
    n = len(cpus)
    assert f"; {n} worker{'s' if n != 1 else ''}\n" in out


def test_document_figures_beside_ours(tmp_path, capsys, _root):
    folder = tmp_path / "m"
    folder.mkdir()
    for name in ("day_300_400K_p50_end400K", "const_300K_1d_1Hz_d50"):
        shutil.copy(ROOT / "missions" / f"{name}.yaml", folder)
    rc, out, err = _run(capsys, folder, "--jobs", "2")
    assert rc == 0, err
    doc = compare.load_doc_tables(ROOT / "doc" / "thesis_tables.csv")
    assert "layout of Tables 5.3 to 5.5" in out and "layout of Table 7.1" in out
    assert "T5.4 22 nm" in out
    assert doc[("5.4", "CET", "rms_rel_error_pct", "Ea")]["value"] in out
    assert doc[("5.4", "CET", "rms_rel_error_pct", "dVthPerm")]["value"] in out
    row = next(x for x in out.splitlines() if x.startswith("T7.1 22 nm CET RMS"))
    assert doc[("7.1", "CET", "rms_rel_error_pct", "1d")]["value"] in row
    assert out.count("never as a pass mark") == 2


def test_reference_below_the_floor_is_a_listed_miss(tmp_path, capsys, _root):
    # two traps of 0.05 and 0.04 mV: the reference never reaches 0.1 mV, so no relative error
    # is formed; each mission and method, each group figure and each Table 7.1 column with a
    # member is a miss with its reason, and the run still exits 0
    traps = tmp_path / "faint.csv"
    traps.write_text("# T0_K: 300\n# stress_voltage_V: -1.8\ntau_c_s,tau_e_s,eta_mV,ea_c_eV,ea_e_eV\n"
                     "10,20,0.05,0.6,0.5\n30,40,0.04,0.6,0.5\n")
    folder = _short(tmp_path / "m", "faint", "g")
    _short(folder, "flat", "const_300K", T=(300, 300))
    rc, out, err = _run(capsys, folder, "--traps", traps, "--jobs", "1")
    assert rc == 0, err
    lines = out.splitlines()
    for name in ("faint", "flat"):
        for method in ("ea", "perm"):
            row = next(x for x in lines if x.startswith(f"{name} ") and f" {method} " in x)
            assert "MISS" in row and row.endswith("no point with a reference of at least 0.1 mV")
            assert (f"mission:{name}:{method}:faint:rms  no point with a reference of at least "
                    "0.1 mV (480 of 480 points below), limit 10 %") in lines
    for method in ("ea", "perm"):
        assert (f"group:g:{method}:faint:rms  no mission with a final reference of at least 0.1 mV "
                "(1 of 1 missions below), limit 10 %") in lines
        for col in ("1Hz", "90%"):
            assert (f"group:const_300K:{method}:faint:rms  column {col}: no mission with a final "
                    "reference of at least 0.1 mV (1 of 1 missions below), limit 10 %") in lines
    assert not any(x.startswith("group:const_300K:") and "column 10Hz" in x for x in lines)
    assert "10 misses of the 10 % gate" in out
    assert out.count("none: no mission with a final reference of at least 0.1 mV") == 2


def test_unequal_trace_lengths_fail_the_comparison(tmp_path, capsys, _root, monkeypatch):
    # a method's trace one point short of the reference cannot be compared: a failed
    # comparison (exit 1, named), never a pass
    real = compare.cet_trace

    def short(traps, mission, method):
        tr = real(traps, mission, method)
        return tr._replace(dvth_mV=tr.dvth_mV[:-1]) if method == "perm" else tr

    monkeypatch.setattr(compare, "cet_trace", short)
    folder = _short(tmp_path / "m")
    rc, out, err = _run(capsys, folder, "--jobs", "1")
    assert rc == 1, (out, err)
    assert "run failed: mission a, perm: comparison against the reference: model and reference " \
           "differ in length: (479,) and (480,)" in out
    assert not any(x.startswith("mission:a:perm:") for x in out.splitlines())
    row = next(x for x in out.splitlines() if x.startswith("a ") and " ea " in x)
    assert row.split()[2] == "480"


def test_misses_are_listed_and_exit_0(tmp_path, capsys, _root):
    # three traps of 5 mV: the sampled reference moves in 5 mV steps, the map's expectation
    # smoothly, so points lie beyond 1 mV and the RMS is far above 10 %
    traps = tmp_path / "tiny.csv"
    traps.write_text("# T0_K: 300\n# stress_voltage_V: -1.8\ntau_c_s,tau_e_s,eta_mV,ea_c_eV,ea_e_eV\n"
                     "10,20,5,0.6,0.5\n30,40,5,0.6,0.5\n20,15,5,0.6,0.5\n")
    folder = _short(tmp_path / "m", "tiny", "g")
    rc, out, err = _run(capsys, folder, "--traps", traps, "--jobs", "1")
    assert rc == 0, err
    lines = out.splitlines()
    rms = [x for x in lines if x.startswith("mission:tiny:")and ":rms  " in x]
    mv = [x for x in lines if x.startswith("mission:tiny:") and ":1mV  " in x]
    assert {x.split(":")[2] for x in rms} == {"ea", "perm"}
    assert {x.split(":")[2] for x in mv} == {"ea", "perm"}
    for x in rms:  # the set 'tiny' (its file's stem) after the method
        assert re.fullmatch(r"mission:tiny:(ea|perm):tiny:rms  \d+\.\d{2,} % over \d+ points, "
                            r"limit 10 %", x), x
    for x in mv:
        m = re.fullmatch(r"mission:tiny:(ea|perm):tiny:1mV  (\d+) of 480 points beyond 1 mV, worst "
                         r"(\d+\.\d{3,}) mV", x)
        assert m and int(m.group(2)) > 0 and float(m.group(3)) > 1.0, x
    assert lines[-4:] == rms + mv  # at the end, one line per miss
    assert "MISS" in out


def _fill(tmp_path):
    """One permanent trap whose capture is strongly activated, and a day at 400 K then 300 K:
    dVth_perm 1.999869 mV at the change against 0.999998 mV that 300 K ever reaches (the hand
    calculation is in tests/test_transform.py)."""
    traps = tmp_path / "one.csv"
    traps.write_text("# T0_K: 300\n# stress_voltage_V: -1.8\ntau_c_s,tau_e_s,eta_mV,ea_c_eV,ea_e_eV\n"
                     "1e5,1e5,2.0,1.0,0.0\n")
    folder = tmp_path / "m"
    folder.mkdir()
    (folder / "fill.yaml").write_text(
        "name: fill\ngroup: g\nstress_voltage_V: -1.8\nphases:\n"
        "  - {temperature_K: 400, frequency_Hz: 1, duty: 0.5, duration: 1d}\n"
        "  - {temperature_K: 300, frequency_Hz: 1, duty: 0.5, duration: 1min}\n")
    return traps, folder


def test_a_perm_stop_is_a_listed_miss_exit_0(tmp_path, capsys, _root):
    traps, folder = _fill(tmp_path)
    rc, out, err = _run(capsys, folder, "--traps", traps, "--jobs", "1")
    assert rc == 0, (out, err)
    lines = out.splitlines()
    assert "runs: 2 of 3 done, 1 stopped (perm: a target beyond reach)" in out
    assert not any(x.startswith("run failed") for x in lines)
    stop = [x for x in lines if x.startswith("mission:fill:perm:one:stop  ")]
    assert len(stop) == 1 and "phases[1]" in stop[0]
    assert "dVth_perm 1.999869 mV exceeds 0.999998 mV" in stop[0]
    assert lines[-1] == stop[0]
    row = next(x for x in lines if x.startswith("fill ") and " perm " in x)
    assert "stopped (listed as a miss): perm: mission fill" in row
    ea_row = next(x for x in lines if x.startswith("fill ") and " ea " in x)
    assert "run failed" not in ea_row and "stopped" not in ea_row
    assert np.isfinite(float(ea_row.split()[5]))
    assert "left out of the figures, no value (listed at the end): fill dVthPerm one (perm stopped)" \
        in lines


def test_a_failed_run_exit_1(tmp_path, capsys, _root, monkeypatch):
    # any other RunFailed of a run is a failure of the run (exit 1, named), not a listed miss
    real = compare.cet_trace

    def fails(traps, mission, method):
        if method == "perm":
            raise RunFailed("perm: nokit failure")
        return real(traps, mission, method)

    monkeypatch.setattr(compare, "cet_trace", fails)
    folder = _short(tmp_path / "m")
    rc, out, err = _run(capsys, folder, "--jobs", "1")
    assert rc == 1, (out, err)
    assert "run failed: mission a, perm: perm: nokit failure" in out
    assert "runs: 2 of 3 done;" in out
    assert not any(x.startswith("mission:a:perm:") for x in out.splitlines())
    ea_row = next(x for x in out.splitlines() if x.startswith("a ") and " ea " in x)
    assert "run failed" not in ea_row
    assert np.isfinite(float(ea_row.split()[4]))


# ---- trap sets side by side ----

def _barrier_like(path):
    """The default set with each energy tied to its time, ea_x = k_B T0 ln(tau_x / 1e-12 s) kept
    within 0.1 to 2.0 eV: a second population for these tests (times and steps as the default)."""
    t = load_traps(DEFAULT_TRAPS)
    ea_c = np.clip(K_B_EV * t.T0 * np.log(t.tau_c / 1e-12), 0.1, 2.0)
    ea_e = np.clip(K_B_EV * t.T0 * np.log(t.tau_e / 1e-12), 0.1, 2.0)
    rows = "".join(f"{a:.17g},{b:.17g},{c:.17g},{d:.17g},{e:.17g}\n"
                   for a, b, c, d, e in zip(t.tau_c, t.tau_e, t.eta_mV, ea_c, ea_e))
    path.write_text(f"# T0_K: {t.T0:g}\n# stress_voltage_V: {t.stress_voltage_V:g}\n"
                    "tau_c_s,tau_e_s,eta_mV,ea_c_eV,ea_e_eV\n" + rows)
    return path


def test_set_names(tmp_path):
    assert compare.set_name(DEFAULT_TRAPS) == "default"
    assert compare.set_name(tmp_path / "traps_sky130_pfet_barrier.csv") == "barrier"
    assert compare.set_name(tmp_path / "other.csv") == "other"
    # a copy of the default file elsewhere is not the default set
    assert compare.set_name(tmp_path / "traps_sky130_pfet.csv") == "traps_sky130_pfet"
    assert compare.trap_sets([DEFAULT_TRAPS, tmp_path / "traps_sky130_pfet_barrier.csv"]) == [
        ("default", DEFAULT_TRAPS), ("barrier", tmp_path / "traps_sky130_pfet_barrier.csv")]


@pytest.mark.parametrize("case, words", [
    ("twice", "two trap sets named 'default'"),
    ("same_name", "two trap sets named 'barrier'"),
    ("colon", "may hold only letters"),
    ("blank", "may hold only letters"),
    ("named_default", "named 'default' from its file name"),
])
def test_bad_trap_set_names_exit_2(tmp_path, capsys, _root, case, words):
    folder = _short(tmp_path / "m")
    a = _barrier_like(tmp_path / "traps_sky130_pfet_barrier.csv")
    files = {"twice": [DEFAULT_TRAPS, DEFAULT_TRAPS],
             "same_name": [a, tmp_path / "barrier.csv"],
             "colon": [tmp_path / "a:b.csv"],
             "blank": [tmp_path / "a b.csv"],
             "named_default": [tmp_path / "default.csv"]}[case]
    for f in files:
        if not f.exists():
            shutil.copy(DEFAULT_TRAPS, f)
    args = [folder, "--jobs", "1"]
    for f in files:
        args += ["--traps", f]
    rc, out, err = _run(capsys, *args)
    assert rc == 2, (out, err)
    assert err.startswith("chardrift: input error: option --traps: ") and words in err, err
    assert "Per mission" not in out
    with pytest.raises(OptionError):
        compare.trap_sets(files)


def test_miss_keys_carry_the_set_name_but_the_default_keeps_its_form():
    f = compare.figures([110.01], [100.0])
    chk = compare.mv_check([11.001], [10.0])
    g = compare.figures([0.5], [0.05])
    for tset, mid in (("default", ""), ("barrier", ":barrier")):
        assert compare.rms_miss_line("hot_cycle", "ea", f, trap_set=tset) == \
            f"mission:hot_cycle:ea{mid}:rms  10.01 % over 1 points, limit 10 %"
        assert compare.mv_miss_line("hot_cycle", "perm", chk, trap_set=tset) == \
            f"mission:hot_cycle:perm{mid}:1mV  1 of 1 points beyond 1 mV, worst 1.001 mV"
        assert compare.group_miss_line("g", "ea", g, column="1w", trap_set=tset).startswith(
            f"group:g:ea{mid}:rms  column 1w: no mission")
        assert compare.stop_miss_line("hot_cycle", "perm", "perm: mission hot_cycle, x\ny",
                                      trap_set=tset) == \
            f"mission:hot_cycle:perm{mid}:stop  perm: mission hot_cycle, x y"


def _rows(out, name, method):
    return [x for x in out.splitlines() if x.startswith(f"{name} ") and f" {method} " in x]


def test_two_sets_side_by_side(tmp_path, capsys, _root):
    folder = _short(tmp_path / "m", "a", "g")
    _short(folder, "flat", "const_300K", T=(300, 300))
    barrier = _barrier_like(tmp_path / "traps_sky130_pfet_barrier.csv")
    rc, one, err = _run(capsys, folder, "--jobs", "1")
    assert rc == 0, err
    rc, out, err = _run(capsys, folder, "--traps", DEFAULT_TRAPS, "--traps", barrier, "--jobs", "2")
    assert rc == 0, err
    lines = out.splitlines()
    assert f"trap set default: {DEFAULT_TRAPS} (25000 traps)" in lines
    assert f"trap set barrier: {barrier} (25000 traps)" in lines
    assert "runs: 12 of 12 done;" in out
    for name in ("a", "flat"):
        for method in ("ea", "perm"):
            rows = _rows(out, name, method)
            assert [r.split()[2] for r in rows] == ["default", "barrier"]
            assert all(r.split()[3] == "480" for r in rows)
            # the default set's row holds the figures of the one-set run
            assert rows[0].split()[3:] == _rows(one, name, method)[0].split()[2:]
    # Table 5.3 to 5.5 layout: a column per set under each method
    i = lines.index("Group g: 1 mission, each mission's final value (layout of Tables 5.3 to 5.5, "
                    "Section 5.2.5.3)")
    assert lines[i + 1].split() == ["|", "Ea", "|", "dVthPerm"]
    assert lines[i + 2].split() == ["|", "default", "barrier", "|", "default", "barrier"]
    j = one.splitlines().index(lines[i])
    for k in (3, 4):  # RMS and underestimation rows: the default column as in the one-set run
        ours = lines[i + k].split("|")
        alone = one.splitlines()[j + k].split("|")
        assert ours[0] == alone[0]
        for col in (1, 2):
            assert ours[col].split()[0] == alone[col].split()[0]
    ea = lines[i + 3].split("|")[1].split()
    assert ea[0] != ea[1]  # the two populations move differently with temperature
    # Table 7.1 layout: each column holds the sets side by side; the document's figure once
    i = next(k for k, x in enumerate(lines) if x.startswith("Group const_300K"))
    assert lines[i + 3].split("|")[1].split() == ["default", "barrier"] * 3
    row = next(x for x in lines[i:] if x.startswith("CET Ea RMS of rel. error [%]"))
    assert row.split("|")[2].split() == ["0.00", "0.00", "-", "-"]  # 1Hz, 10Hz
    doc = next(x for x in lines[i:] if x.startswith("T7.1 22 nm CET RMS"))
    assert len(doc.split("|")[1].split()) == 3
    assert out.count("never as a pass mark") == 1


def r7_csv(path):
    """The one-trap set of finding R7: tau_c = 1e7 s, tau_e = 1e6 s at 300 K, eta 1 mV, barrier
    energies ea_x = k_B T0 ln(tau_x / 1e-12 s)."""
    ea_c = K_B_EV * 300.0 * math.log(1e7 / 1e-12)
    ea_e = K_B_EV * 300.0 * math.log(1e6 / 1e-12)
    path.write_text("# T0_K: 300\n# stress_voltage_V: -1.8\ntau_c_s,tau_e_s,eta_mV,ea_c_eV,ea_e_eV\n"
                    f"1e7,1e6,1.0,{ea_c!r},{ea_e!r}\n")
    return path


def test_r7_stop_is_a_miss_of_that_mission_method_and_set(tmp_path, capsys, _root):
    # 20 minutes at 400 K fill the trap to p = 0.614446; 300 K at duty 0.9 never passes 0.473684
    # (hand calculation in tests/test_transform.py): perm on the one-trap set stops at the change.
    # The ordinary mission (300 K then 400 K) and every run on the default set finish.
    onetrap = r7_csv(tmp_path / "traps_sky130_pfet_onetrap.csv")
    folder = tmp_path / "m"
    folder.mkdir()
    (folder / "beyond.yaml").write_text(
        "name: beyond\ngroup: g\nstress_voltage_V: -1.8\nage: 40min\nphases:\n"
        "  - {temperature_K: 400, frequency_Hz: 1, duty: 0.9, duration: 20min}\n"
        "  - {temperature_K: 300, frequency_Hz: 1, duty: 0.9, duration: 20min}\n")
    _short(folder, "ordinary", "g", T=(300, 400), age="2min")
    rc, out, err = _run(capsys, folder, "--traps", DEFAULT_TRAPS, "--traps", onetrap, "--jobs", "2")
    assert rc == 0, (out, err)
    lines = out.splitlines()
    assert "runs: 11 of 12 done, 1 stopped (perm: a target beyond reach);" in out
    assert not any(x.startswith("run failed") for x in lines)
    stops = [x for x in lines if re.match(r"mission:\S*:stop  ", x)]
    assert stops == [x for x in lines if x.startswith("mission:beyond:perm:onetrap:stop  ")]
    assert len(stops) == 1
    assert ("perm: mission beyond, phases[1] (line 7) at the change 400 K -> 300 K: dVth_perm "
            "0.614446 mV exceeds 0.473684 mV") in stops[0]
    for name, method, tset in [(n, x, s) for n in ("beyond", "ordinary") for x in ("ea", "perm")
                               for s in ("default", "onetrap")]:
        row = next(r for r in _rows(out, name, method) if r.split()[2] == tset)
        if (name, method, tset) == ("beyond", "perm", "onetrap"):
            assert "stopped (listed as a miss): perm: mission beyond" in row
        else:
            assert row.split()[3] == ("4800" if name == "beyond" else "240"), row
            assert np.isfinite(float(row.split()[7])), row
    assert ("left out of the figures, no value (listed at the end): beyond dVthPerm onetrap "
            "(perm stopped)") in lines
    # every miss line keeps the CI form: the key, two blanks, the reason
    for x in lines:
        if x.startswith(("mission:", "group:")):
            key, _, why = x.partition("  ")
            assert why and " " not in key, x


def test_two_sets_same_text_for_a_seed(tmp_path, capsys, _root):
    folder = _short(tmp_path / "m", "a", "g")
    _short(folder, "flat", "const_300K", T=(300, 300))
    barrier = _barrier_like(tmp_path / "traps_sky130_pfet_barrier.csv")
    args = [folder, "--seed", "11", "--traps", DEFAULT_TRAPS, "--traps", barrier, "--jobs", "2"]
    outs = [_run(capsys, *args) for _ in range(2)]
    assert [rc for rc, _, _ in outs] == [0, 0]
    assert outs[0][1] == outs[1][1]
    # the seed is used: another gives another reference
    rc, other, _ = _run(capsys, *[x if x != "11" else "12" for x in args])
    assert rc == 0 and other != outs[0][1]


# ---- the phase-space table's row ---------------------------------------------------------------------

def test_a_ps_lut_figure_against_a_calculation_on_three_points():
    # The table reports at the end of each 10-minute step; the reference also at the end of each
    # stress half, which is left out. At the three common points the relative errors are
    # (10.5 - 10) / 10 = 0.05, (19 - 20) / 20 = -0.05 and (41 - 40) / 40 = 0.025, so
    # RMS = 100 sqrt((0.0025 + 0.0025 + 0.000625) / 3) = 4.330127 % and one of three is below.
    model = (np.array([10.5, 19.0, 41.0]), np.array([600.0, 1200.0, 1800.0]))
    ref = (np.array([9.0, 10.0, 21.0, 20.0, 42.0, 40.0]),
           np.array([599.5, 600.0, 1199.5, 1200.0000000000002, 1799.5, 1800.0]))
    mv, r = compare._paired(model, ref, "pslut")
    assert mv.tolist() == [10.5, 19.0, 41.0] and r.tolist() == [10.0, 20.0, 40.0]
    fig = compare.figures(mv, r)
    assert fig.rms_pct == pytest.approx(100 * math.sqrt(0.005625 / 3), rel=1e-12)
    assert fig.rms_pct == pytest.approx(4.330127, abs=1e-6)
    assert fig.under_pct == pytest.approx(100 / 3)
    chk = compare.mv_check(mv, r)
    assert (chk.beyond, chk.worst_mV) == (0, 1.0)  # exactly 1 mV passes


@pytest.mark.parametrize("first, last", [(9.0, 10.0), (10.0, 9.0)])
def test_two_reference_points_at_one_time_take_the_last_in_either_order(first, last):
    # at duty 1 the stress half and the period end at the same time
    model = (np.array([9.5]), np.array([600.0]))
    ref = (np.array([first, last]), np.array([600.0, 600.0]))
    _, r = compare._paired(model, ref, "pslut")
    assert r.tolist() == [last]


@pytest.mark.parametrize("model", [[11.2, 20.0, 40.0], [10.0, 20.0, 38.7]])
def test_the_worst_ps_lut_point_in_either_place(model):
    times = np.array([600.0, 1200.0, 1800.0])
    mv, r = compare._paired((np.array(model), times), (np.array([10.0, 20.0, 40.0]), times), "pslut")
    chk = compare.mv_check(mv, r)
    assert chk.beyond == 1 and chk.worst_mV == pytest.approx(1.3 if model[2] == 38.7 else 1.2, abs=1e-12)


def test_no_common_point_fails_the_comparison():
    with pytest.raises(ValueError, match="no point of the model"):
        compare._paired((np.array([1.0]), np.array([600.0])), (np.array([1.0]), np.array([599.0])), "pslut")


def _pslut_place(tmp_path):
    """A working folder with a duty study under out/ and a folder of missions: two short T0 ones
    in the const_300K group, and hot_cycle, which the table cannot step."""
    from test_pslut_table import duties_file

    duties_file(tmp_path / "out")
    folder = tmp_path / "m"
    folder.mkdir()
    for name, f, duty in (("const_a", 1, 0.5), ("const_b", 10, 0.9)):
        (folder / f"{name}.yaml").write_text(
            f"name: {name}\ngroup: const_300K\nage: 30min\nphases:\n"
            f"  - {{temperature_K: 300, frequency_Hz: {f}, duty: {duty}, duration: 10min}}\n")
    shutil.copy(ROOT / "missions" / "hot_cycle.yaml", folder)
    return folder


def test_the_ps_lut_row_in_a_small_run(tmp_path, capsys, monkeypatch):
    folder = _pslut_place(tmp_path)
    monkeypatch.chdir(tmp_path)
    rc, out, err = _run(capsys, folder, "--method", "ea,pslut", "--jobs", "1")
    assert rc == 0, (out, err)
    lines = out.splitlines()
    for name in ("const_a", "const_b"):
        row = next(x for x in lines if x.startswith(f"{name} ") and " pslut " in x)
        assert row.split()[2] == "3"  # the end of each 10-minute step
        assert any(x.startswith(f"{name} ") and len(x.split()) == 8 for x in lines)  # its ps row
    assert not any(x.startswith("hot_cycle ") and " pslut " in x for x in lines)
    assert "not a pslut mission: hot_cycle: 60 s is not a whole number of 600 s steps" in lines
    assert any(x.startswith("PS LUT RMS of rel. error [%]") for x in lines)
    assert any(x.startswith("T7.1 22 nm PS LUT RMS of rel. error [%]") and "9.39" in x for x in lines)
    assert any(x.startswith("PS RMS of rel. error [%]") for x in lines)
    assert "runs: 10 of 10 done" in out
    assert (tmp_path / "build" / "pslut" / "default.npz").exists()


def test_ps_lut_needs_the_duty_study_of_a_set_compared(tmp_path, capsys, monkeypatch):
    folder = _pslut_place(tmp_path)
    monkeypatch.chdir(tmp_path)
    barrier = ROOT / "tests" / "cases" / "traps_sky130_pfet_barrier.csv"
    rc, out, err = _run(capsys, folder, "--method", "pslut", "--traps", barrier, "--jobs", "1")
    assert rc == 2 and "option --method: pslut: the duty study" in err and "default trap set" in err, err
    (tmp_path / "out" / "pslut" / "duties.txt").unlink()
    rc, out, err = _run(capsys, folder, "--method", "pslut", "--jobs", "1")
    assert rc == 2 and "duties: no duty study here" in err, err
    assert "Per mission" not in out
