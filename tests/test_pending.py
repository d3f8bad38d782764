"""The pending rows against compare's miss lines and the withheld views, and CI's sign-off verdicts."""

import os
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from chardrift import compare, pending
from chardrift.report import withheld_md

ROOT = Path(__file__).resolve().parent.parent
RUN = "(run: chardrift compare missions/ --ref trap --seed 11 --traps tests/cases/traps_sky130_pfet.csv)"
RMS_REASON = "CET map (ea) on the barrier trap set against its trap reference: {} " + RUN
VIEW = "hot_cycle_ea_barrier"


def rms_line(rms=17.28, name="hot_cycle"):
    figure = compare.Figures(2880, 2880, 0, rms, 100.0)
    return compare.rms_miss_line(name, "ea", figure, trap_set="barrier")


def mv_line(worst=1.243):
    return compare.mv_miss_line("hot_cycle", "perm", compare.MvCheck(2880, 161, worst), trap_set="barrier")


def row_of(line):
    key, text = line.split(None, 1)
    return f"{key}  {RMS_REASON.format(text)}"


def compare_output(lines, rms=1, mv=1, stopped=0):
    stops = f", {stopped} stopped (perm: a target beyond reach)" if stopped else ""
    head = ["chardrift compare missions/: 2 missions in 1 groups; reference: trap", "",
            "Per mission and method (report points), each trap set",
            "hot_cycle                      ea     barrier   2880      0    17.28     100.0", ""]
    summary = (f"runs: 12 of 12 done{stops}; {rms} misses of the 10 % gate and {mv} of the 1 mV check "
               "(findings of the method, for signoff/pending)")
    return "\n".join(head + [summary] + lines) + "\n"


def shift(device, duty, model, reference):
    return SimpleNamespace(cell="sky130_fd_sc_hd__inv_1", device=device, gate="A", w=1.0, l=0.15, duty=duty,
                           dvth_mV=model, dvth_age_mV=model / 2, ref_mV=reference, dvt_V=0.0)


def withheld_text(shifts, view=VIEW):
    mission = SimpleNamespace(name="hot_cycle", path="missions/hot_cycle.yaml")
    traps = SimpleNamespace(path="tests/cases/traps_sky130_pfet_barrier.csv")
    return withheld_md(view, mission, "ea", 86400.0, traps, 11, shifts, shifts, 1.0, hot=False)


DEFAULT_SHIFTS = [shift("XMP0", 0.9, 36.221, 40.261), shift("XMP1", 0.1, 27.849, 29.044)]


def view_row(worst="-4.040", view=VIEW):
    return (f"view:{view}  aged view withheld: 2 of 2 PMOS shifts more than 1 mV off, worst {worst} mV "
            "(inv_1 XMP0: 36.221 against 40.261 mV)")


def project(tmp_path, rows=None, lines=None, withheld=None, rms=1, mv=1):
    """pending, compare output and withheld folder in tmp_path; the defaults match."""
    lines = [rms_line(), mv_line()] if lines is None else lines
    rows = ([row_of(line) for line in lines] + [view_row()]) if rows is None else rows
    withheld = {VIEW: withheld_text(DEFAULT_SHIFTS)} if withheld is None else withheld
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "pending").write_text("# pending\nplan:sheet  not built yet\n"
                                      "test:tests/test_a.py::test_b  1.5 %  assert: x\n"
                                      + "".join(row + "\n" for row in rows)
                                      + "sdf:bus2:disable  no disable delay in the SDF\n"
                                      + "sheet:verilog_per_corner  tool: no {corner}\n"
                                      + "bench:ci_cpu  143 minutes against 100\n")
    (tmp_path / "compare.txt").write_text(compare_output(lines, rms, mv))
    folder = tmp_path / "cet"
    folder.mkdir()
    for view, text in withheld.items():
        (folder / f"withheld_{view}.md").write_text(text)
    return ["--pending", str(tmp_path / "pending"), "--compare", str(tmp_path / "compare.txt"),
            "--withheld", str(folder)]


def run(capsys, argv):
    code = pending.main(argv)
    return code, capsys.readouterr().out


# ---- figures ----

def test_numbers_stand_on_their_own():
    text = "17.28 % over 2880 points, limit 10 % (sky130 1mV -4.040 mV +1.195, 1e-3, 0.79/0.15, v1.2.3)"
    assert pending.numbers(text) == ["17.28", "2880", "10", "-4.040", "+1.195", "1e-3", "0.79", "0.15"]


def test_figures_held_as_one_unbroken_run_in_order():
    assert pending.holds(["17.28", "2880", "10", "11"], ["17.28", "2880", "10"])
    assert pending.holds(["5", "17.28", "2880", "10"], ["17.28", "2880", "10"])
    assert not pending.holds(["17.28", "5", "2880", "10"], ["17.28", "2880", "10"])
    assert not pending.holds(["2880", "17.28", "10"], ["17.28", "2880", "10"])
    assert pending.holds(["4.040"], ["+4.040"]) and not pending.holds(["4.040"], ["-4.040"])


# ---- both ways ----

def test_a_matching_set_passes(tmp_path, capsys):
    code, out = run(capsys, project(tmp_path))
    assert code == 0, out
    assert out.splitlines() == [
        f"pending: 2 mission and group rows against 2 miss lines of {tmp_path / 'compare.txt'}, 1 view row "
        f"against 1 withheld file in {tmp_path / 'cet'}, 5 plan, test, sdf, sheet and bench rows not judged here; 0 mismatches, "
        "0 garbled rows"]


def test_a_miss_line_without_its_row_fails(tmp_path, capsys):
    code, out = run(capsys, project(tmp_path, rows=[row_of(rms_line()), view_row()]))
    assert code == 1
    assert ("compare.txt:8: mission:hot_cycle:perm:barrier:1mV: compare prints this miss and the pending "
            "file has no row for it (161 of 2880 points beyond 1 mV, worst 1.243 mV)") in out
    assert "1 mismatch," in out


def test_a_row_without_its_miss_line_fails(tmp_path, capsys):
    code, out = run(capsys, project(tmp_path, lines=[rms_line()], mv=0,
                                    rows=[row_of(rms_line()), row_of(mv_line()), view_row()]))
    assert code == 1
    assert "pending:5: mission:hot_cycle:perm:barrier:1mV: nothing misses under this row" in out


@pytest.mark.parametrize("figure", ["17.29", "17.27", "17.281", "17.279", "17.280"])
def test_a_row_figure_just_past_the_printed_digits_fails(tmp_path, capsys, figure):
    row = row_of(rms_line()).replace("17.28 %", f"{figure} %")
    code, out = run(capsys, project(tmp_path, rows=[row, row_of(mv_line()), view_row()]))
    assert code == 1
    assert (f"mission:hot_cycle:ea:barrier:rms: the row's figures ({figure} 2880 10 11) do not hold "
            "compare's (17.28 2880 10) in order") in out


@pytest.mark.parametrize("worst", ["1.244", "1.242"])
def test_a_worst_figure_one_digit_off_fails(tmp_path, capsys, worst):
    row = row_of(mv_line()).replace("worst 1.243", f"worst {worst}")
    code, out = run(capsys, project(tmp_path, rows=[row_of(rms_line()), row, view_row()]))
    assert code == 1
    assert "(161 2880 1 1.243) in order" in out


def test_lines_of_one_key_pair_in_any_order(tmp_path, capsys):
    # a group of Table 7.1's layout prints one line a column, all under one key
    none = compare.Figures(3, 0, 3, float("nan"), float("nan"))
    lines = [compare.group_miss_line("const_300K", "ea", none, column="1d"),
             compare.group_miss_line("const_300K", "ea", compare.Figures(6, 0, 6, 0.0, 0.0), column="1w")]
    swapped = [row_of(lines[1]), row_of(lines[0]), view_row()]
    code, out = run(capsys, project(tmp_path, lines=lines, rows=swapped, rms=2, mv=0))
    assert code == 0, out

    one_wrong = [row_of(lines[0]), row_of(lines[0]), view_row()]
    code, out = run(capsys, project(tmp_path / "wrong", lines=lines, rows=one_wrong, rms=2, mv=0))
    assert code == 1
    assert "do not hold compare's (0.1 6 6 10)" in out


# ---- views ----

def test_a_view_row_whose_worst_differs_fails(tmp_path, capsys):
    for worst in ("-4.041", "-4.039", "4.040", "-1.195"):
        folder = tmp_path / worst
        code, out = run(capsys, project(folder, rows=[row_of(rms_line()), row_of(mv_line()),
                                                      view_row(worst)]))
        assert code == 1
        assert f"worst {worst} mV, but the withheld file's worst is -4.040 mV" in out


def test_a_view_row_without_its_withheld_file_fails(tmp_path, capsys):
    code, out = run(capsys, project(tmp_path, withheld={}))
    assert code == 1
    assert f"view:{VIEW}: no withheld file withheld_{VIEW}.md" in out


def test_a_withheld_file_without_a_row_fails(tmp_path, capsys):
    code, out = run(capsys, project(tmp_path, rows=[row_of(rms_line()), row_of(mv_line())]))
    assert code == 1
    assert f"view {VIEW} is withheld and has no view:{VIEW} row" in out


@pytest.mark.parametrize("shifts, expected", [
    ([shift("XMP0", 0.9, 36.221, 40.261), shift("XMP1", 0.1, 30.239, 29.044)], "-4.040"),
    ([shift("XMP1", 0.1, 30.239, 29.044), shift("XMP0", 0.9, 36.221, 40.261)], "-4.040"),
    ([shift("XMP0", 0.9, 44.301, 40.261), shift("XMP1", 0.1, 27.849, 29.044)], "+4.040"),
    ([shift("XMP1", 0.1, 27.849, 29.044), shift("XMP0", 0.9, 44.301, 40.261)], "+4.040"),
])
def test_the_worst_is_the_largest_magnitude_in_either_order(tmp_path, capsys, shifts, expected):
    # a larger negative and a smaller positive difference, and the reverse, in both line orders
    withheld = {VIEW: withheld_text(shifts)}
    code, out = run(capsys, project(tmp_path, withheld=withheld, rows=[
        row_of(rms_line()), row_of(mv_line()), view_row(expected)]))
    assert code == 0, out
    other = "-1.195" if expected == "+4.040" else "+1.195"
    code, out = run(capsys, project(tmp_path / "other", withheld=withheld, rows=[
        row_of(rms_line()), row_of(mv_line()), view_row(other)]))
    assert code == 1
    assert f"the withheld file's worst is {expected} mV" in out


def test_a_worst_tied_across_signs_is_undecided(tmp_path, capsys):
    shifts = [shift("XMP0", 0.9, 36.221, 40.261), shift("XMP1", 0.1, 44.301, 40.261)]
    code, out = run(capsys, project(tmp_path, withheld={VIEW: withheld_text(shifts)}))
    assert code == 1
    assert "the worst difference is undecided" in out


# ---- bad input ----

@pytest.mark.parametrize("row, message", [
    ("mission:hot_cycle:ea:barrier:rms", "mission:hot_cycle:ea:barrier:rms: no reason after the key"),
    ("accuracy:arcs  a reason", "accuracy:arcs: not a key of the form"),
    ("mission:hot_cycle:ea:barrier:RMS  17.28 %", "mission:hot_cycle:ea:barrier:RMS: not a key of the form"),
    (f"view:{VIEW}  aged view withheld, worst figure not given", f"view:{VIEW}: the reason must give one 'worst <figure> mV', it gives 0"),
    (f"view:{VIEW}  worst -4.040 mV, before the fix worst -3.900 mV",
     f"view:{VIEW}: the reason must give one 'worst <figure> mV', it gives 2"),
    ("  mission:hot_cycle:ea:rms  17.28 %", "row: starts with white space"),
])
def test_a_garbled_row_is_bad_input(tmp_path, capsys, row, message):
    rows = [row_of(rms_line()), row_of(mv_line()), view_row(), row]
    code, out = run(capsys, project(tmp_path, rows=rows))
    assert code == 2
    assert f"pending:7: {message}" in out


def test_a_view_on_two_rows_is_bad_input(tmp_path, capsys):
    code, out = run(capsys, project(tmp_path, rows=[row_of(rms_line()), row_of(mv_line()), view_row(),
                                                    view_row()]))
    assert code == 2
    assert f"pending:7: view:{VIEW}: the view stands on line 6 too" in out


@pytest.mark.parametrize("text, message", [
    ("", "compare output: empty"),
    ("\n\n", "compare output: empty"),
    (compare_output([rms_line(), mv_line()]).split("runs:")[0], "summary: no 'runs: ... done' line"),
    (compare_output([rms_line()]), "summary: counts 2 misses and stops, but 1 miss lines are printed"),
    (compare_output([rms_line(), mv_line()]) + "run failed: mission hot_cycle, ea: KeyError\n",
     "run: compare reports a failed run"),
    (compare_output([rms_line(), "mission:hot_cycle:perm:barrier:1mV"]), "miss line"),
])
def test_bad_compare_output_is_bad_input(tmp_path, capsys, text, message):
    argv = project(tmp_path)
    (tmp_path / "compare.txt").write_text(text)
    code, out = run(capsys, argv)
    assert code == 2
    assert out.startswith("pending: input error: ") and message in out


@pytest.mark.parametrize("name", ["pending", "compare.txt", "cet"])
def test_a_missing_file_is_bad_input(tmp_path, capsys, name):
    argv = project(tmp_path)
    target = tmp_path / name
    if target.is_dir():
        for item in target.iterdir():
            item.unlink()
        target.rmdir()
    else:
        target.unlink()
    code, out = run(capsys, argv)
    assert code == 2
    assert out.startswith(f"pending: input error: {target}")


def test_a_garbled_withheld_file_is_bad_input(tmp_path, capsys):
    text = withheld_text(DEFAULT_SHIFTS).replace("-4.040 mV\n", "-4.040\n", 1)
    code, out = run(capsys, project(tmp_path, withheld={VIEW: text}))
    assert code == 2
    assert f"withheld_{VIEW}.md:" in out and "miss line" in out

    wrong_title = withheld_text(DEFAULT_SHIFTS, view="hot_cycle_perm")
    code, out = run(capsys, project(tmp_path / "title", withheld={VIEW: wrong_title}))
    assert code == 2
    assert f"expected '# Withheld view {VIEW}'" in out

    no_misses = withheld_text(DEFAULT_SHIFTS).replace("Misses:", "Shifts:")
    code, out = run(capsys, project(tmp_path / "misses", withheld={VIEW: no_misses}))
    assert code == 2
    assert "no 'Misses:' section" in out


# ---- CI sign-off verdicts ----

FAKE_SIGNOFF = r"""#!/usr/bin/env bash
config=$(basename "$2" .toml)
mode_name="MODE_$config"
case "${!mode_name:-pass}" in
    pass) echo "liberty: pass"; echo "SIGNOFF PASS $config: 7 passed; not applicable: spec, goals" ;;
    bare) echo "SIGNOFF PASS" ;;
    open) echo "faults: fail (on the pending list)"; echo "SIGNOFF OPEN $config: 6 passed, 1 open" ;;
    fail) echo "SIGNOFF FAIL"; exit 1 ;;
    killed) echo "arcs: running"; kill -9 $$ ;;
    silent) ;;
    blank) echo "SIGNOFF PASS"; echo ;;
    pass_exit_1) echo "SIGNOFF PASS"; exit 1 ;;
    two) echo "SIGNOFF OPEN"; echo "SIGNOFF PASS" ;;
    glued) echo "SIGNOFF PASSED" ;;
    quoted) echo "note: SIGNOFF PASS" ;;
    partial) echo "SIGNOFF PARTIAL" ;;
esac
"""


def signoff_stage(tmp_path, modes):
    """The sign-off stage of .ci/run with a fake signoff on PATH: (exit status, output)."""
    text = (ROOT / ".ci" / "run").read_text()
    configs = re.search(r"^CONFIGS=\(.*\)$", text, re.M).group(0)
    helpers = "\n".join(re.findall(r"^(?:cpu|begin|stage)\(\) .*$", text, re.M))
    stage = text[text.index('echo "== sign-off'):]
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "signoff").write_text(FAKE_SIGNOFF)
    (tools / "signoff").chmod(0o755)
    (tmp_path / "build").mkdir()
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}",
               **{f"MODE_{config}": mode for config, mode in modes.items()})
    script = "set -euo pipefail\nstart=$(date +%s)\n" + helpers + "\n" + configs + "\n" + stage
    done = subprocess.run(["bash", "-c", script], cwd=tmp_path, env=env, capture_output=True, text=True,
                          timeout=60)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("mode, code, message", [
    ("pass", 0, None),
    ("bare", 0, None),
    ("open", 0, None),
    ("fail", 1, "CI: signoff chardrift_cet exited 1"),
    ("killed", 1, "CI: signoff chardrift_cet exited 137"),
    ("silent", 1, "CI: signoff chardrift_cet: the last line is empty, no verdict"),
    ("blank", 1, "CI: signoff chardrift_cet: the last line is empty, no verdict"),
    ("pass_exit_1", 1, "CI: signoff chardrift_cet exited 1"),
    ("two", 1, "CI: signoff chardrift_cet printed 2 verdict lines, not one"),
    ("glued", 1, "CI: signoff chardrift_cet printed 0 verdict lines, not one"),
    ("quoted", 1, "CI: signoff chardrift_cet printed 0 verdict lines, not one"),
    ("partial", 1, "CI: signoff chardrift_cet did not pass: SIGNOFF PARTIAL"),
])
def test_ci_takes_one_verdict_and_the_exit_status_of_each_configuration(tmp_path, mode, code, message):
    status, out = signoff_stage(tmp_path, {"chardrift_cet": mode})
    assert status == code, out
    if message:
        assert message in out


def test_ci_runs_every_configuration_after_a_killed_one(tmp_path):
    status, out = signoff_stage(tmp_path, {"chardrift": "killed"})
    assert status == 1
    assert "CI: signoff chardrift exited 137" in out
    assert "CI stage: signoff chardrift_cet" in out and "CI: signoff chardrift_cet" not in out


def test_a_ps_lut_miss_is_matched_by_its_row(tmp_path, capsys):
    line = compare.mv_miss_line("duty_change_300K_1d_1Hz", "pslut", compare.MvCheck(144, 6, 1.402))
    assert line.startswith("mission:duty_change_300K_1d_1Hz:pslut:1mV  6 of 144 points beyond 1 mV, worst 1.402 mV")
    args = project(tmp_path, lines=[line], rms=0, mv=1)
    assert pending.main(args) == 0, capsys.readouterr().out
    args = project(tmp_path / "other", rows=[f"{line.split()[0]}  6 of 144 points beyond 1 mV, worst 1.401 mV",
                                             view_row()], lines=[line], rms=0, mv=1)
    assert pending.main(args) == 1
