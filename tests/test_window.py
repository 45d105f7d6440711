import tomllib
from types import SimpleNamespace

import pytest

from conftest import ROOT
from havic.errors import HavicError
from havic.sizing import engine, tables, window

DESIGN = ROOT / "designs" / "miller_opamp.toml"


class Model:
    """A stand-in engine whose unity-gain frequency is a power law of the bias.

    ugf = full * scale ** exponent, and above `headroom` the point fails, as
    the real model does at high bias.
    """

    def __init__(self, laws, headroom=1.5, temps=(27.0,), draws=None):
        self.laws = laws
        self.headroom = headroom
        self.draws = draws or {}
        self.targets = SimpleNamespace(temps=list(temps), corners={name: None for name in laws})

    def point(self, sizing, corner, temp, scale):
        failure = "headroom" if scale > self.headroom else ""
        return SimpleNamespace(failure=failure, corner=corner, scale=scale)

    def figures(self, point):
        full, exponent = self.laws[point.corner]
        return {"ugf": full * point.scale ** exponent}

    def copy_current(self, corner, temp):
        return 5e-6

    def draw(self, sizing, corner, temp):
        return self.draws.get(corner, 84.25e-6)


# LEAST SCALE

def test_least_scale_matches_the_power_law_by_hand():
    # 30 MHz * s ** 0.8 = 20 MHz gives s = (2 / 3) ** 1.25 = 0.60238
    model = Model({"tt": (30e6, 0.8)})
    scale = window.least_scale(model, None, "tt", 27.0, 20e6)
    assert scale == pytest.approx((2 / 3) ** 1.25, rel=1e-6)


def test_least_scale_sits_just_above_the_floor():
    model = Model({"tt": (30e6, 0.8)})
    scale = window.least_scale(model, None, "tt", 27.0, 20e6)
    assert model.figures(model.point(None, "tt", 27.0, scale))["ugf"] >= 20e6
    assert model.figures(model.point(None, "tt", 27.0, scale * 0.999))["ugf"] < 20e6


def test_a_floor_out_of_reach_below_the_headroom_fails():
    # 10 MHz * 1.5 = 15 MHz at the last scale with headroom
    model = Model({"tt": (10e6, 1.0)})
    with pytest.raises(HavicError, match="does not reach 20 MHz at tt, 27 C"):
        window.least_scale(model, None, "tt", 27.0, 20e6)


# WINDOW

@pytest.mark.parametrize("laws", [
    {"ss_wcs": (25e6, 1.0), "ff_bcs": (40e6, 1.0)},
    {"ff_bcs": (40e6, 1.0), "ss_wcs": (25e6, 1.0)},
])
def test_the_window_takes_the_corner_that_needs_the_most_bias(laws):
    # ss_wcs needs 20 / 25 = 0.8, ff_bcs 0.5, so the least is 0.8 * 5 uA
    found = window.bounds(Model(laws), None, 20e6, 150e-6)
    assert [(bound.corner, bound.least_ua) for bound in found] == [("ss_wcs", 4.0)]
    assert found[0].scale == pytest.approx(0.8, rel=1e-6)


def test_the_most_is_the_supply_row_over_the_draw_per_microamp():
    # 84.25 uA at 5 uA is 16.85 uA a microamp, and 150 / 16.85 = 8.902
    found = window.bounds(Model({"tt": (30e6, 1.0)}), None, 20e6, 150e-6)
    assert found[0].most_ua == 8.90


@pytest.mark.parametrize("draws", [
    {"ss_wcs": 84.25e-6, "ff_bcs": 90e-6},
    {"ff_bcs": 90e-6, "ss_wcs": 84.25e-6},
])
def test_the_most_takes_the_corner_that_draws_most(draws):
    # 90 uA at 5 uA is 18 uA a microamp, and 150 / 18 = 8.333
    laws = {name: (30e6, 1.0) for name in draws}
    found = window.bounds(Model(laws, draws=draws), None, 20e6, 150e-6)
    assert found[0].most_ua == 8.33


def test_the_least_is_rounded_up_and_the_most_down():
    # 20 / 30 = 0.66667 gives 3.3333 uA, rounded up to 3.34
    found = window.bounds(Model({"tt": (30e6, 1.0)}), None, 20e6, 150e-6)
    assert found[0].least_ua == 3.34


# COMMAND

def test_a_missing_design_file_fails(tmp_path, capsys):
    assert window.run(tmp_path / "absent.toml", tmp_path, engine.TARGETS) == 1
    assert "design file" in capsys.readouterr().err


def test_a_garbled_design_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(DESIGN.read_text().replace("[devices.M5]", "[devices.M5"))
    assert window.run(garbled, tmp_path, engine.TARGETS) == 1
    assert "havic: error" in capsys.readouterr().err


def test_missing_tables_fail(tmp_path, capsys):
    assert window.run(DESIGN, tmp_path / "no_tables", engine.TARGETS) == 1
    assert "havic: error" in capsys.readouterr().err


def test_the_sized_design_gives_the_documented_window(tmp_path, capsys):
    tables.build(tmp_path, jobs=2)
    assert window.run(DESIGN, tmp_path, engine.TARGETS) == 0
    text = capsys.readouterr().out
    assert "| -40 C | ss_wcs | 0.4723 | 2.34 | 8.85 |" in text
    assert "| 27 C | ss_wcs | 0.6247 | 3.09 | 8.95 |" in text
    assert "| 125 C | ss_wcs | 0.8865 | 4.39 | 9.03 |" in text
    # The rows keep the window of the search's proposal of 15 units of Cc,
    # which lies inside this one
    rows = {spec["name"]: spec for spec in tomllib.loads(
        (ROOT / "signoff" / "opamp.toml").read_text())["spec"]}
    for line, name in zip(text.splitlines()[2:5], ("beta_ref_current_cold",
                                                    "beta_ref_current_room",
                                                    "beta_ref_current_hot")):
        least, most = (float(cell) for cell in line.strip("|").split("|")[3:5])
        assert least <= rows[name]["min"] and rows[name]["max"] <= most, name
