import math

import numpy as np
import pytest

from havic.errors import HavicError
from havic.sizing import engine, model


def device(gm=0.0, gds=0.0, cgg=0.0, cdd=0.0, css=0.0):
    """A device with only self capacitances, so that nodes do not couple."""
    return model.Device(gm=gm, gmb=0.0, gds=gds, cdd=cdd, cdg=0.0, cds=0.0, cgd=0.0,
                        cgg=cgg, cgs=0.0, csd=0.0, csg=0.0, css=css)


def two_stage(gm1=100e-6, go4=1e-6, c1=100e-15, gm6=1e-3, go67=20e-6, c2=2e-12,
              cc=1e-18, rz=1.0):
    """The core with ideal pair and mirror, so its loop gain is worked by hand.

    The pair has no output conductance and no body effect, the tail no
    conductance, the mirror diode is fast, the cascode holds node OC at
    ground, and Cc is negligible, which leaves the poles go4/C1 at X and
    go67/C2 at OUT, with go67 and C2 on M6.
    """
    tiny = 1e-21
    devices = {
        "M1": device(gm=gm1, css=tiny),
        "M2": device(gm=gm1),
        "M3": device(gm=1e-3, cdd=tiny),
        "M4": device(gm=1e-3, gds=go4),
        "M5": device(),
        "M6": device(gm=gm6, gds=go67, cgg=c1, cdd=c2),
        "M7": device(),
        "M7C": device(gm=1.0, css=tiny),
    }
    return model.Network(devices=devices, rz=rz, cc=cc, load=0.0)


# HAND CALCULATIONS

def test_dc_gain_is_gm1_r1_gm6_r2():
    network = two_stage()
    hand = 20 * math.log10(100e-6 / 1e-6 * 1e-3 / 20e-6)
    assert model.dc_gain_db(network) == pytest.approx(hand, abs=0.01)


def test_two_pole_crossover_and_margin_by_hand():
    network = two_stage(c1=50e-15)
    gain, first, second = 100 * 50, 1e-6 / 50e-15, 20e-6 / 2e-12
    # |T| = 1 where gain^2 = (1 + (w/a)^2)(1 + (w/b)^2), a quadratic in w^2
    a, b = first ** 2, second ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * (1 - gain ** 2) * a * b)) / 2
    unity = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    found_unity, found_margin = model.crossover(network)
    assert found_unity == pytest.approx(unity, rel=1e-3)
    assert found_margin == pytest.approx(margin, abs=0.05)
    poles, _ = model.roots(network)
    assert abs(poles[0]) == pytest.approx(second, rel=1e-3)
    assert abs(poles[1]) == pytest.approx(first, rel=1e-3)


def test_positive_feedback_is_refused():
    network = two_stage()
    network.devices["M6"] = device(gm=-1e-3, gds=20e-6, cgg=100e-15, cdd=2e-12)
    with pytest.raises(HavicError, match="not a negative feedback gain"):
        model.crossover(network)


def test_nulling_zero_moves_to_the_left_half_plane_above_one_over_gm6():
    for rz, side in ((500.0, 1), (2000.0, -1)):
        network = two_stage(cc=300e-15, rz=rz)
        zero = model.nulling_zero(network)
        hand = 1 / (300e-15 * (1 / 1e-3 - rz))
        assert math.copysign(1, zero.real) == side
        assert abs(zero) == pytest.approx(abs(hand), rel=0.05)


# SECOND-ORDER FORMULAS

def test_damping_of_a_known_margin():
    # zeta = 0.5 gives wc/wn = sqrt(sqrt(1.25) - 0.5) and atan(1/that)
    margin = math.degrees(math.atan(1 / math.sqrt(math.sqrt(1.25) - 0.5)))
    assert margin == pytest.approx(51.83, abs=0.01)
    assert model.damping(margin) == pytest.approx(0.5, abs=1e-6)


def test_more_margin_is_more_damping():
    assert model.damping(45) < model.damping(65) < model.damping(80)


@pytest.mark.parametrize("margin", [0, -5, 90, 120])
def test_margin_outside_the_formulas_is_refused(margin):
    with pytest.raises(HavicError, match="outside 0 to 90"):
        model.damping(margin)


def test_overshoot_and_settling_by_hand():
    assert model.overshoot(0.5) == pytest.approx(math.exp(-math.pi * 0.5 / math.sqrt(0.75)))
    assert 100 * model.overshoot(0.5) == pytest.approx(16.30, abs=0.01)
    assert model.overshoot(1.0) == 0.0
    assert model.settling(0.5, 1e6) == pytest.approx(9.2e-6)


# TAGS

@pytest.mark.parametrize("moves, expected", [((1.1, 1.01), 0), ((1.01, 1.1), 1)])
def test_the_root_that_moves_most_is_tagged(moves, expected):
    before = [complex(-1e6), complex(-1e8)]
    after = [before[0] * moves[0], before[1] * moves[1]]
    assert model.most_moved(before, after, "tag") == expected


def test_an_ambiguous_tag_is_refused():
    before = [complex(-1e6), complex(-1e8)]
    after = [before[0] * 1.10, before[1] * 1.06]
    with pytest.raises(HavicError, match="tag is ambiguous"):
        model.most_moved(before, after, "tag")


def test_a_mirror_node_without_capacitance_names_the_untagged_root():
    network = two_stage(cc=300e-15, rz=2000.0)
    network.devices["M3"] = device(gm=1e-3)
    found = model.tagged(network)
    assert found["mirror_pole"] is None
    assert found["ambiguous"]["mirror_pole"] == (
        "the mirror pole tag has no mirror node capacitance to move, 0 F")
    assert found["zero"] is not None


def test_a_change_of_root_count_names_the_tag():
    before = [complex(-1e6), complex(-1e8)]
    with pytest.raises(HavicError, match="the mirror pole tag has 2 roots before the change "
                                         "and 1 after"):
        model.paired(before, before[:1], "mirror pole tag")
    with pytest.raises(HavicError, match="the p2 tag has 0 roots before the change and 0 after"):
        model.most_moved([], [], "p2 tag")


def test_roots_that_do_not_move_are_not_tagged():
    before = [complex(-1e6), complex(-1e8)]
    with pytest.raises(HavicError, match="the p2 tag finds no root that moves"):
        model.most_moved(before, list(before), "p2 tag")


def test_a_complex_pair_appears_once():
    network = two_stage(cc=300e-15, rz=1500.0)
    numerator, denominator = model.coefficients(network)
    every = np.roots(np.trim_zeros(denominator, "f"))
    poles, _ = model.roots(network)
    assert len(poles) == sum(1 for r in every if r.imag >= 0)


# PASSIVES AND SLEW

def test_passive_units_match_the_readme_hand_values():
    assert 2 * engine.unit_resistance(1, 8) == pytest.approx(4250.6, abs=0.5)
    assert 8 * engine.unit_capacitance(5, 5) == pytest.approx(306.4e-15, abs=0.1e-15)
    assert engine.unit_resistance(1, 8, "bcs") < engine.unit_resistance(1, 8)
    assert engine.unit_capacitance(5, 5, "wcs") > engine.unit_capacitance(5, 5)


class Slewing:
    def __init__(self, tail, out, cc=400e-15):
        self.network = two_stage(cc=cc)
        self.currents = {"tail": tail, "out": out}


@pytest.mark.parametrize("out, falling", [
    # I7 above I_tail (1 + C2 / Cc): X slews, both edges at I_tail / Cc
    (60e-6, 10e-6 / 400e-15),
    # I7 below: M7 pulls OUT down at (I7 - I_tail) / C2
    (40e-6, 30e-6 / 2e-12),
])
def test_slew_rates_by_hand(out, falling):
    rising, found = engine.slew_rates(Slewing(10e-6, out))
    assert rising == pytest.approx(10e-6 / 400e-15, rel=1e-3)
    assert found == pytest.approx(falling, rel=1e-3)
