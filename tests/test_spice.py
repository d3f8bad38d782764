"""The ngspice runner: a garbled deck, a missing results file and a value that does not parse fail."""

import pytest

from chardrift import spice
from chardrift.errors import RunFailed
from conftest import need_tools


def test_fill_needs_every_placeholder():
    assert spice.fill("R1 a b @{r}", {"r": 5}) == "R1 a b 5"
    with pytest.raises(KeyError):
        spice.fill("R1 a b @{r} @{c}", {"r": 5})


def test_garbled_deck_fails_with_deck_and_log(tmp_path):
    need_tools()
    deck = tmp_path / "bad.sp"
    deck.write_text("* garbled\nR1 a 0 1k\nXU1 a b nosuchsubckt\n.control\nop\n"
                    "echo \"X $&v(a)\" > res.txt\n.endc\n.end\n")
    with pytest.raises(RunFailed) as e:
        spice.run(deck, "res.txt")
    assert "bad.sp" in str(e.value) and "bad.log" in str(e.value)


def test_missing_results_fail(tmp_path):
    need_tools()
    deck = tmp_path / "quiet.sp"
    deck.write_text("* no results\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RunFailed) as e:
        spice.run(deck, "res.txt")
    assert "no results" in str(e.value)


@pytest.mark.parametrize("tok", ["dly", "nan", "inf", "-inf", ""])
def test_unparsed_or_infinite_value_fails(tok):
    with pytest.raises(RunFailed):
        spice.parse_number(tok, "d.sp", "d.log")


def test_a_number_parses():
    assert spice.parse_number("1.25e-10", "d.sp", "d.log") == 1.25e-10
