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
