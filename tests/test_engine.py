import math
import tomllib
from types import SimpleNamespace

import pytest

from conftest import ROOT, run_havic
from havic.errors import HavicError
from havic.sizing import engine, ngspice, tables

BIAS = ROOT / "benches" / "bias.spice"
CELL = ROOT / "netlists" / "beta_ref.spice"
SCALES = ROOT / "havic" / "sizing" / "bias_scales.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    tables.build(folder, jobs=2)
    return folder


@pytest.fixture(scope="module")
def sizer(built):
    return engine.Engine(tables.load(built), engine.read_targets())


@pytest.fixture(scope="module")
def design(sizer):
    return engine.read_design(engine.DESIGN, sizer.targets)[1]


def scales_copy(tmp_path, old, new):
    text = SCALES.read_text()
    assert old in text
    path = tmp_path / "bias_scales.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def read_copy(path):
    return engine.read_bias(path, ["tt", "ff_bcs"], (27.0, 125.0), 4)


# BIAS FROM THE REFERENCE

def test_the_bias_is_the_copy_current_over_its_units():
    found = read_copy(SCALES)
    hot = found["ff_bcs", 125.0]
    # 8.3764 uA and 8.2466 uA over 4 units, VBC 477.20 mV, the reference 20.842 uA
    assert hot.tail_unit == pytest.approx(2.0941e-6)
    assert hot.cascode_unit == pytest.approx(2.06165e-6)
    assert (hot.vbc, hot.reference) == (pytest.approx(0.4772), pytest.approx(20.842e-6))


@pytest.mark.parametrize("old, new, says", [
    ('{corner = "ff_bcs",        temp = 125,', '{corner = "ff_bcs",        temp = 85,',
     "has no bias for ff_bcs, 125 C"),
    ("vbc_mv = 477.20, ", "", "missing or garbled entry 'vbc_mv'"),
    ("tail_ua = 8.3764,", 'tail_ua = "8.3764 uA",', "missing or garbled entry"),
    ("reference_ua = 20.842,", "reference_ua = -20.842,", "not a positive number"),
    ("reference_ua = 20.842,", "reference_ua = nan,", "not a positive number"),
    ("point = [", "points = [", "missing or garbled entry 'point'"),
])
def test_a_bad_scales_file_is_refused(tmp_path, old, new, says):
    with pytest.raises(HavicError, match=says):
        read_copy(scales_copy(tmp_path, old, new))


def test_a_point_given_twice_is_refused(tmp_path):
    line = next(line for line in SCALES.read_text().splitlines()
                if line.startswith('    {corner = "tt",') and "temp = 27," in line)
    path = scales_copy(tmp_path, line, line + "\n" + line)
    with pytest.raises(HavicError, match="tt, 27 C is given twice"):
        read_copy(path)


def test_a_missing_scales_file_is_refused(tmp_path):
    with pytest.raises(HavicError, match="bias scales file .* not found"):
        read_copy(tmp_path / "absent.toml")


# SUPPLY AND SLEW FLOOR BY HAND

def test_supply_at_a_point_by_hand(sizer, design):
    # (n5 8.3764 / 4 + n7 8.2466 / 4 + 20.842) uA and 3 sigma of 1.8 % at 125 C
    hand = (design.n5 * 8.3764 / 4 + design.n7 * 8.2466 / 4 + 20.842) * 1.054e-6
    assert sizer.supply(design, "ff_bcs", 125.0) == pytest.approx(hand, rel=1e-6)
    # 3.9 % at -40 C
    hand = (design.n5 * 3.0669 / 4 + design.n7 * 3.1364 / 4 + 8.0369) * 1.117e-6
    cold = sizer.bias("ss_wcs", -40.0)
    assert cold.reference == pytest.approx(8.0369e-6, rel=1e-4)
    assert sizer.supply(design, "ss_wcs", -40.0) == pytest.approx(hand, rel=1e-4)


def test_the_slew_floor_takes_the_point_that_needs_most(sizer):
    t = sizer.targets
    cap_bcs = 10 * engine.unit_capacitance(t.cap_w, t.cap_l, "bcs")
    ratios = [bias.tail_unit / bias.cascode_unit for bias in t.bias.values()]
    hand = math.ceil(1.2 * 8 * max(ratios) * (1 + t.cload / cap_bcs) - 1e-9)
    assert sizer.least_sink(8, 10) == hand
    # The tail copy runs 1.8 % under the cascoded one at ss_bcs_lowvdd, -40 C
    # and 1.6 % over it at ff_bcs, 125 C, so the typical ratio alone sizes low
    assert max(ratios) > 1.01 > 0.99 > min(ratios)


# NODE OC AGAINST THE BIAS BENCH

def test_node_oc_matches_the_bias_bench(sizer, tmp_path):
    # The bench's cascoded copy runs four M7 units under four M7C units at
    # the core's density, with its drain at 0.5 V
    corner = ngspice.corner("ff_bcs")
    bench = ngspice.run(BIAS, CELL, corner, tmp_path / "bias", temp=125,
                        expect=("oc_mv", "vbc_mv", "icasc_low_ua"))
    t = sizer.targets
    oc, _ = sizer.cascode_source(t.corners["ff_bcs"], 125.0, bench["vbc_mv"] * 1e-3, 0.5,
                                 bench["icasc_low_ua"] * 1e-6, 4 * t.cascode_w)
    assert oc * 1e3 == pytest.approx(bench["oc_mv"], abs=5)


def test_the_tables_hold_the_cascode_at_every_point(sizer, design):
    grid = tables.Grid()
    assert f"{sizer.targets.cascode_l:g}" in grid.lengths_um
    drains = [float(value) for value in grid.vds]
    for name, temp in sizer.model_points():
        point = sizer.point(design, name, temp)
        assert not point.failure, point.failure
        for vds in (sizer.targets.vcm - point.voltages["oc"],
                    sizer.targets.low_level - point.voltages["oc"]):
            # The cascode's VDS lies between grid points 0.1 V apart
            above = min(value for value in drains if value > vds)
            below = max(value for value in drains if value <= vds)
            assert above - below <= 0.1 + 1e-9, (name, temp, vds)


# WORST POINTS

class Fixed(engine.Engine):
    """An engine whose figures at each point are given."""

    def __init__(self, targets, figures):
        super().__init__(None, targets)
        self.given = figures

    def point(self, sizing, name, temp, scale=None, cc_units=None):
        return SimpleNamespace(failure="", corner=name, temp=temp, m7_margin=0.1)

    def figures(self, point):
        return dict(self.given[point.corner], doublet=10.0, alpha=3.0)

    def supply(self, sizing, name, temp):
        return 100e-6


@pytest.mark.parametrize("order", [("ss_wcs", "ff_bcs"), ("ff_bcs", "ss_wcs")])
def test_the_worst_point_is_picked_in_either_order(order):
    targets = SimpleNamespace(corners={name: None for name in order}, temps=[27.0],
                              supply_most=150e-6, alpha_least=2, doublet_factor=5,
                              ugf_least=22e6, pm_least=65, gain_least=63,
                              saturation_margin=0.05, supply_sigmas=3)
    given = {"ss_wcs": {"ugf": 21e6, "pm": 70.0, "gain": 62.0},
             "ff_bcs": {"ugf": 30e6, "pm": 64.0, "gain": 66.0}}
    given.setdefault("tt", given["ss_wcs"])
    worst, failures, misses = Fixed(targets, given).judge(None)
    assert failures == []
    assert (worst["ugf"][1], worst["pm"][1], worst["gain"][1]) == (
        "ss_wcs, 27 C", "ff_bcs, 27 C", "ss_wcs, 27 C")
    assert [key for key, _ in misses] == ["ugf", "pm", "gain"]


@pytest.mark.parametrize("pm, missed", [(65.0, False), (64.99, True)])
def test_phase_margin_just_past_its_target_is_a_miss(pm, missed):
    targets = SimpleNamespace(corners={"tt": None}, temps=[27.0], supply_most=150e-6,
                              alpha_least=2, doublet_factor=5, ugf_least=22e6, pm_least=65,
                              gain_least=63, saturation_margin=0.05, supply_sigmas=3)
    given = {"tt": {"ugf": 30e6, "pm": pm, "gain": 70.0}}
    _, _, misses = Fixed(targets, given).judge(None)
    assert ("pm" in [key for key, _ in misses]) is missed


def test_supply_just_past_the_row_is_a_failure():
    targets = SimpleNamespace(corners={"tt": None}, temps=[27.0], supply_most=99.99e-6,
                              alpha_least=2, doublet_factor=5, ugf_least=22e6, pm_least=65,
                              gain_least=63, saturation_margin=0.05, supply_sigmas=3)
    given = {"tt": {"ugf": 30e6, "pm": 70.0, "gain": 70.0}}
    _, failures, _ = Fixed(targets, given).judge(None)
    assert failures and failures[0].startswith("supply current 100.0 uA")


def test_the_committed_design_names_its_worst_points():
    with open(engine.DESIGN, "rb") as handle:
        worst = tomllib.load(handle)["worst"]
    corners = ngspice.corners()
    for key in ("pm", "dc_gain", "ugf", "supply", "m7_margin"):
        assert worst[f"{key}_corner"] in corners
        assert worst[f"{key}_temp"] in (-40, 27, 125)


# COMMAND

def test_the_engine_reproduces_the_committed_design(tmp_path, built):
    out = tmp_path / "miller_opamp.toml"
    run = run_havic("size", "--tables", built, "--out", out)
    assert run.returncode == 0, run.stdout + run.stderr
    assert out.read_text() == engine.DESIGN.read_text()


def test_an_impossible_supply_names_its_constraint_and_writes_nothing(tmp_path, built):
    targets = tmp_path / "targets.toml"
    text = engine.TARGETS.read_text()
    assert "supply_sigmas = 3\n" in text
    targets.write_text(text.replace("supply_sigmas = 3\n", "supply_sigmas = 300\n"))
    out = tmp_path / "miller_opamp.toml"
    run = run_havic("size", "--tables", built, "--targets", targets, "--out", out)
    assert run.returncode == 1
    assert "meets the hard constraints" in run.stderr, run.stderr
    assert "supply current" in run.stderr and "slew floor of DR-4" in run.stderr, run.stderr
    assert not out.exists() and not list(tmp_path.glob("*.part"))


def test_an_impossible_unity_gain_frequency_names_the_supply_and_writes_nothing(tmp_path, built):
    targets = tmp_path / "targets.toml"
    text = engine.TARGETS.read_text()
    # About 2 GHz, the row's 20 MHz with its margin, puts the first tail
    # over the supply row at every Cc
    impossible = text.replace("ugf_model_margin_pct = 10\n", "ugf_model_margin_pct = 9000\n")
    assert impossible != text
    targets.write_text(impossible)
    out = tmp_path / "miller_opamp.toml"
    run = run_havic("size", "--tables", built, "--targets", targets, "--out", out)
    assert run.returncode == 1
    assert "supply current" in run.stderr and "above 150 uA" in run.stderr, run.stderr
    assert not out.exists() and not list(tmp_path.glob("*.part"))


class Drawing(engine.Engine):
    """An engine whose supply at each point is given."""

    def __init__(self, targets, supplies):
        super().__init__(None, targets)
        self.supplies = supplies

    def supply(self, sizing, name, temp):
        return self.supplies[name]


@pytest.mark.parametrize("order", [("ss_wcs", "ff_bcs"), ("ff_bcs", "ss_wcs")])
def test_the_most_supply_is_picked_in_either_order(order):
    targets = SimpleNamespace(corners={name: None for name in order}, temps=[125.0])
    supplies = {"ss_wcs": 98e-6, "ff_bcs": 141e-6}
    value, where, place = Drawing(targets, supplies).most_supply(None)
    assert (value, where, place) == (141e-6, "ff_bcs, 125 C", ("ff_bcs", 125.0))


@pytest.mark.parametrize("old, new, says", [
    ('"125" = 1.8}', '"85" = 1.8}', "no sigma_pct at 125 C"),
    ("copy_units = 4", "copy_units = 0", "copy_units is 0"),
    ('scales = "havic/sizing/bias_scales.toml"', 'scales = "havic/sizing/absent.toml"',
     "bias scales file .* not found"),
    ("ugf_model_margin_pct = 10", "ugf_model_margin_pct = ten", r"targets\.toml: "),
    ("cc_units = 12", "cc_units = 0", "cc_units 0 is not a unit count"),
    ("cc_units = 12", "cc_units = 17", "cc_units 17 is not a unit count"),
    ("cc_units = 12", "cc_units = 10.5", "cc_units 10.5 is not a unit count"),
])
def test_a_bad_targets_file_is_refused(tmp_path, old, new, says):
    text = engine.TARGETS.read_text()
    assert old in text
    path = tmp_path / "targets.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(HavicError, match=says):
        engine.read_targets(path)


# COUNT DECIDED BY SIMULATION

class Judged(engine.Engine):
    """An engine whose judgement of any sizing is given."""

    def __init__(self, targets, judgement):
        super().__init__(None, targets)
        self.judgement = judgement
        self.judged = []

    def judge(self, sizing):
        self.judged.append(sizing)
        return self.judgement


def proposal():
    return engine.Sizing(n1=10, n3=7, n5=8, n6=84, n7=48, cc=15, rz=10, pmos_l=0.3,
                         pair_l=1.5)


def test_the_decided_count_replaces_the_proposal_and_keeps_broken_rules_as_misses():
    targets = SimpleNamespace(cc_units_decided=11)
    worst = {"supply": (100e-6, "tt, 27 C", ("tt", 27.0))}
    judged = Judged(targets, (worst, ["nulling zero 1.45 times the closed-loop real part"],
                              [("pm", "phase margin 59.1 deg")]))
    sizing, found, misses = engine.decide(judged, proposal())
    assert sizing.cc == 11 and judged.judged == [sizing]
    assert sizing.n7 == 48 and sizing.rz == 10
    assert found is worst
    assert misses == [("pm", "phase margin 59.1 deg"),
                      ("rule_1", "nulling zero 1.45 times the closed-loop real part")]


def test_a_decided_count_the_model_cannot_judge_is_refused():
    targets = SimpleNamespace(cc_units_decided=11)
    judged = Judged(targets, ({}, ["no headroom for M5 at ss_wcs, -40 C"], []))
    with pytest.raises(HavicError, match="decided 11 cap_cmim units .* no headroom"):
        engine.decide(judged, proposal())


def test_the_committed_design_keeps_the_proposed_count_beside_the_decided_one():
    with open(engine.DESIGN, "rb") as handle:
        capacitor = tomllib.load(handle)["capacitor"]
    assert capacitor["units"] == engine.read_targets().cc_units_decided
    assert capacitor["proposed_units"] > capacitor["units"]
