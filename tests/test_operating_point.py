import pytest

from conftest import CASES, ROOT
from havic.errors import HavicError
from havic.sizing import ngspice

DECK = ROOT / "benches" / "operating_point.spice"
FIGURES = ("vbn_mv", "vbc_mv", "tail_mv", "mirror_mv", "x_mv", "oc_mv", "out_mv", "idd_ua",
           "first_stage_db", "second_stage_db")
# The bias ladders are the same in both stand-ins
LADDERS = {"vbn_mv": 300, "vbc_mv": 500, "tail_mv": 350, "mirror_mv": 800, "oc_mv": 250}
# Worked out beside each stand-in
HAND = {
    "operating_point_stand_in": {**LADDERS, "x_mv": 5.998, "out_mv": 599.810,
                                 "idd_ua": 130.041, "first_stage_db": 30.0,
                                 "second_stage_db": 40.0},
    "operating_point_gains_reversed": {**LADDERS, "x_mv": 18.968, "out_mv": 599.810,
                                       "idd_ua": 130.171, "first_stage_db": 40.0,
                                       "second_stage_db": 30.0},
}
GAIN_TOLERANCE_DB = 0.01
RELATIVE_TOLERANCE = 1e-4


def matches(found, hand, name):
    if name.endswith("_db"):
        return found == pytest.approx(hand, abs=GAIN_TOLERANCE_DB)
    return found == pytest.approx(hand, rel=RELATIVE_TOLERANCE)


# FIGURES ON IDEAL STAND-INS

@pytest.mark.parametrize("stand_in", HAND)
def test_figures_match_the_hand_figures(stand_in, tt, tmp_path):
    found = ngspice.run(DECK, CASES / f"{stand_in}.spice", tt, tmp_path, expect=FIGURES)
    for name, hand in HAND[stand_in].items():
        assert matches(found[name], hand, name), f"{name} = {found[name]}, by hand {hand}"


@pytest.mark.parametrize("stand_in", HAND)
def test_deck_with_its_stage_figures_swapped_misses(stand_in, tt, tmp_path):
    text = DECK.read_text()
    swapped = (text.replace("let first_stage_db", "let stage_one_db")
               .replace("let second_stage_db", "let first_stage_db")
               .replace("let stage_one_db", "let second_stage_db"))
    assert swapped != text
    deck = tmp_path / DECK.name
    deck.write_text(swapped)
    found = ngspice.run(deck, CASES / f"{stand_in}.spice", tt, tmp_path / "run",
                        expect=FIGURES)
    for name in ("first_stage_db", "second_stage_db"):
        assert not matches(found[name], HAND[stand_in][name], name), name


# BROKEN STAND-INS

@pytest.mark.parametrize("stand_in", ["operating_point_without_x",
                                      "operating_point_without_core"])
def test_stand_in_without_the_node_x_stops_the_run(stand_in, tt, tmp_path):
    with pytest.raises(HavicError, match=r"xdut\.xcore\.x"):
        ngspice.run(DECK, CASES / f"{stand_in}.spice", tt, tmp_path)
    assert "x_mv =" not in (tmp_path / "operating_point.log").read_text()


def test_missing_stand_in_stops_the_run(tt, tmp_path):
    with pytest.raises(HavicError, match="DUT netlist .* not found"):
        ngspice.run(DECK, CASES / "operating_point_absent.spice", tt, tmp_path)
