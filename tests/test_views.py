"""View names (design review O3): one file a (mission, age, method, corner, trap set), fresh_<corner>
for fresh; an age other than the mission's own goes into the name (second review, R8)."""

from pathlib import Path

from chardrift import char
from chardrift.cells import Cell

HOT = char.Corner("tt_127C_1v80", "tt", 1.8, 127.0)


def test_view_names_are_distinct():
    names = {
        char.view_name("hot_cycle", "trap", char.KIT_CORNER),
        char.view_name("hot_cycle", "perm", char.KIT_CORNER),
        char.view_name("hot_cycle", "trap", HOT),
        char.view_name("hot_cycle", "ea", HOT),
        char.view_name(None, "trap", char.KIT_CORNER),
        char.view_name(None, "trap", HOT),
    }
    assert names == {"hot_cycle", "hot_cycle_perm", "hot_cycle_tt_127C_1v80", "hot_cycle_ea_tt_127C_1v80",
                     "fresh_tt_025C_1v80", "fresh_tt_127C_1v80"}


def test_netlist_folder_is_the_signoff_corner():
    c = Cell("sky130_fd_sc_hd__inv_1", ["A"], {"Y": "!A"}, False, "g", 1.0, Path("x"))
    assert char.netlist_path("build", "fresh_tt_025C_1v80", c) == \
        Path("build/netlists/tt_025C_1v80/sky130_fd_sc_hd__inv_1.spice")
    assert char.netlist_path("build", "hot_cycle", c) == Path("build/netlists/hot_cycle/sky130_fd_sc_hd__inv_1.spice")


def test_age_and_trap_set_go_into_the_name():
    assert char.view_name("hot_cycle", "trap", char.KIT_CORNER, "1w") == "hot_cycle_1w"
    assert char.view_name("hot_cycle", "ea", HOT, "1w", "barrier") == "hot_cycle_1w_ea_tt_127C_1v80_barrier"
    assert char.view_name("hot_cycle", "ea", char.KIT_CORNER, "", "barrier") == "hot_cycle_ea_barrier"


def test_traps_tag_of_the_default_and_another_set(tmp_path):
    from chardrift import repo
    assert char.traps_tag(repo.TRAPS) == ""
    assert char.traps_tag(tmp_path / "traps_sky130_pfet_barrier.csv") == "barrier"
    assert char.traps_tag(tmp_path / "mine.csv") == "mine"


# ---- files named relative to the repository -----------------------------------------------------

def _aged_header_and_report():
    from chardrift import missions, repo, report, traps
    mission = missions.load_mission(repo.mission_path("hot_cycle", "--mission"))
    trap_set = traps.load_traps(traps.default_traps_path())
    shifts = [char.Shift("sky130_fd_sc_hd__inv_1", "XMP0", "A", 1.0, 0.15, 0.9, 30.8, 23.4, 30.8, -0.03)]
    comment = char.aged_comment("hot_cycle", mission, "trap", 86400.0, trap_set, 11, char.KIT_CORNER, shifts,
                                [], "chardrift char cells/")
    rows = [("sky130_fd_sc_hd__inv_1", "Y", "A", "", "combinational", "cell_rise", 0, 0, 0.01, 0.0005, 0.02,
             0.021, 1.05, 1.0)]
    text = report.report_md("hot_cycle", mission, "trap", 86400.0, char.KIT_CORNER, trap_set, 11, shifts,
                            False, 1.0, 2.0, 4, rows)
    return comment, text


def test_the_aged_header_and_report_name_the_default_trap_set_and_mission_in_the_repository():
    from chardrift import repo
    comment, text = _aged_header_and_report()
    assert "trap set tests/cases/traps_sky130_pfet.csv, seed 11, corner tt_025C_1v80" in comment
    assert "- mission: hot_cycle (missions/hot_cycle.yaml)" in text
    assert "trap set tests/cases/traps_sky130_pfet.csv;" in text
    assert str(repo.ROOT) not in "\n".join(comment) + text


def test_a_file_outside_the_repository_keeps_its_path_as_given(tmp_path):
    from chardrift import repo
    from chardrift.repo import repo_path
    outside = tmp_path / "traps_mine.csv"
    assert repo_path(outside) == str(outside)
    assert repo_path(repo.TRAPS) == "tests/cases/traps_sky130_pfet.csv"
    assert repo_path(str(repo.CELLS) + "/") == "cells/"


def test_the_generated_by_command_names_its_files_relative_to_the_repository():
    import argparse
    from chardrift import repo
    args = argparse.Namespace(cells_dir=str(repo.CELLS) + "/", cells=None, mission=str(repo.MISSIONS / "hot_cycle.yaml"),
                              age=None, method="trap", corner="kit", seed=11, traps=str(repo.TRAPS))
    assert char._command(args) == ("chardrift char cells/ --mission missions/hot_cycle.yaml --method trap "
                                   "--corner kit --seed 11 --traps tests/cases/traps_sky130_pfet.csv")
