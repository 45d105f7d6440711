import math
import re
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT
from havic.errors import HavicError
from havic.sizing import ngspice

LOOP = ROOT / "benches" / "loop.spice"
STEP = ROOT / "benches" / "step.spice"
LOOP_FIGURES = ("dc_gain_db", "ugf_mhz", "pm_deg")
STEP_FIGURES = ("overshoot_pct", "overshoot_rise_pct", "overshoot_fall_pct", "settle_ns",
                "settle_rise_ns", "settle_fall_ns", "slew_rise_vus", "slew_fall_vus")
STEP_CASES = tomllib.loads((CASES / "step_waveforms.toml").read_text())["case"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


# STEP BENCH ON WRITTEN WAVEFORMS

def stand_in(points, path):
    """A miller_opamp whose OUT follows the written points."""
    pwl = " ".join(f"{t}n {v}" for t, v in points)
    path.write_text(".subckt miller_opamp VDD VSS INP INN OUT\n"
                    f"VOUT OUT VSS pwl({pwl})\n.ends\n")
    return path


@pytest.mark.parametrize("case", STEP_CASES, ids=[case["name"] for case in STEP_CASES])
def test_step_figures_match_the_hand_figures(case, tt, tmp_path):
    dut = stand_in(case["points"], tmp_path / "stand_in.spice")
    found = ngspice.run(STEP, dut, tt, tmp_path / "run")
    absent = case.get("absent", [])
    assert sorted(name for name in STEP_FIGURES if name in found) == \
        sorted(name for name in STEP_FIGURES if name not in absent)
    for name, hand in case["figures"].items():
        assert found[name] == pytest.approx(hand, abs=1e-3), name
    if absent:
        with pytest.raises(HavicError, match=f"{', '.join(absent)} not printed"):
            ngspice.run(STEP, dut, tt, tmp_path / "expect", expect=absent)


# LOOP BENCH ON LINEAR NETWORKS

def subckt_values(path):
    """The default parameters of a stand-in's .subckt line, in SI units."""
    line = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    values = {}
    for name, number, suffix in re.findall(r"(\w+)=([0-9.]+)([a-z]*)", line):
        values[name] = float(number) * SCALE.get(suffix, 1)
    return values


def loop_gain(values, cload, frequency):
    """Return ratio of the stand-in in unity feedback: gm1 Z1 (trap) gm2 Zout."""
    s = 2j * np.pi * np.asarray(frequency)
    v = values
    first = 1 / (1 / v["r1"] + s * v["c1"])
    trap = 1
    if "lt" in v:
        tank = 1 / (1 / (s * v["lt"]) + s * v["ct"] + 1 / v["rp"])
        trap = v["rt"] / (v["rt"] + tank)
    # RIN ends on INP, which is AC ground, so it loads OUT beside R2
    output = 1 / (1 / v["r2"] + 1 / v["rin"] + s * (v["c2"] + v["cin"] + cload))
    return v["gm1"] * first * trap * v["gm2"] * output


def two_pole_figures(values, cload):
    """DC gain, crossover and margin of a two-pole loop gain in closed form."""
    a0 = abs(loop_gain(values, cload, 0.0))
    w1 = 1 / (values["r1"] * values["c1"])
    w2 = (1 / values["r2"] + 1 / values["rin"]) / (values["c2"] + values["cin"] + cload)
    # |T|^2 = 1 is a quadratic in w^2
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1 ** 2 + 1 / w2 ** 2, 1 - a0 ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / w1) + math.atan(crossover / w2))
    gain = 20 * math.log10(abs(loop_gain(values, cload, 1.0)))
    return gain, crossover / (2 * math.pi) / 1e6, margin


def crossing_figures(values, cload):
    """The same figures on a dense grid: the last crossing, the least margin."""
    frequency = np.logspace(-1, 10, 2_000_001)
    gain = loop_gain(values, cload, frequency)
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = np.nonzero(np.diff(np.sign(level)))[0]
    crossings = []
    for index in found:
        share = level[index] / (level[index] - level[index + 1])
        at = frequency[index] + share * (frequency[index + 1] - frequency[index])
        crossings.append((at, 180 + phase[index] + share * (phase[index + 1] - phase[index])))
    dc_gain = 20 * math.log10(abs(loop_gain(values, cload, 1.0)))
    return dc_gain, crossings[-1][0] / 1e6, min(margin for _, margin in crossings), crossings


@pytest.mark.parametrize("network, margin", [("two_pole_pm45", 45), ("two_pole_pm75", 75)])
def test_loop_figures_match_the_two_pole_network(network, margin, tt, tmp_path):
    values = subckt_values(CASES / f"{network}.spice")
    gain, crossover, phase_margin = two_pole_figures(values, tt.params["cload"])
    assert phase_margin == pytest.approx(margin, abs=1)
    found = ngspice.run(LOOP, CASES / f"{network}.spice", tt, tmp_path, expect=LOOP_FIGURES)
    assert found["dc_gain_db"] == pytest.approx(gain, abs=0.1)
    assert found["ugf_mhz"] == pytest.approx(crossover, rel=0.01)
    assert found["pm_deg"] == pytest.approx(phase_margin, abs=1)


def test_closed_form_agrees_with_the_dense_grid(tt):
    values = subckt_values(CASES / "two_pole_pm45.spice")
    closed = two_pole_figures(values, tt.params["cload"])
    dense = crossing_figures(values, tt.params["cload"])
    assert dense[:3] == pytest.approx(closed, rel=1e-4)


def test_loop_takes_the_last_crossing_and_the_least_margin(tt, tmp_path):
    values = subckt_values(CASES / "two_pole_trap.spice")
    gain, crossover, least, crossings = crossing_figures(values, tt.params["cload"])
    # The trap's lower edge has the least margin, the last crossing more
    assert len(crossings) == 3
    assert least == pytest.approx(crossings[0][1]) and crossings[-1][1] > least + 20
    found = ngspice.run(LOOP, CASES / "two_pole_trap.spice", tt, tmp_path,
                        expect=LOOP_FIGURES)
    assert found["dc_gain_db"] == pytest.approx(gain, abs=0.1)
    assert found["ugf_mhz"] == pytest.approx(crossover, rel=0.01)
    assert found["pm_deg"] == pytest.approx(least, abs=1)


@pytest.mark.parametrize("network", ["two_pole_inverted", "one_pole_wideband"])
def test_loop_without_a_negative_crossover_prints_no_figure(network, tt, tmp_path):
    dut = CASES / f"{network}.spice"
    found = ngspice.run(LOOP, dut, tt, tmp_path / "run")
    assert not set(found) & set(LOOP_FIGURES)
    with pytest.raises(HavicError, match="dc_gain_db, ugf_mhz, pm_deg not printed"):
        ngspice.run(LOOP, dut, tt, tmp_path / "expect", expect=LOOP_FIGURES)


# RUNNER

def test_corner_reads_the_limits_file():
    slow = ngspice.corner("ss_wcs")
    assert (slow.process, slow.res, slow.cap, slow.vdd, slow.temp) == \
        ("ss", "wcs", "wcs", 1.08, 27)
    assert slow.params == {"vcm": 0.6, "cload": 2e-12, "vstep": 0.1}


def test_missing_passive_corners_are_typical():
    skewed = ngspice.corner("sf")
    assert (skewed.process, skewed.res, skewed.cap) == ("sf", "typ", "typ")


def test_unknown_corner_is_refused():
    with pytest.raises(HavicError, match="unknown corner 'nokit_slow'"):
        ngspice.corner("nokit_slow")


def test_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(HavicError, match="not found"):
        ngspice.corner("tt", tmp_path / "absent.toml")


def test_corner_with_an_unknown_process_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "odd"\nprocess = "xx"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(HavicError, match="unknown process 'xx'"):
        ngspice.corner("odd", limits)


def test_header_takes_the_corner_and_its_overrides():
    lines = ngspice.header(CASES / "two_pole_pm45.spice", ngspice.corner("ff_bcs"),
                           params={"vstep": 0.01}, temp=-40)
    assert lines[0].endswith("cornerMOSlv.lib mos_ff")
    assert lines[1].endswith("cornerRES.lib res_bcs")
    assert lines[2].endswith("cornerCAP.lib cap_bcs")
    assert lines[3] == ".param vdd=1.32 vcm=0.6 cload=2e-12 vstep=0.01"
    assert lines[4] == ".temp -40"
    assert lines[5] == f".include {CASES / 'two_pole_pm45.spice'}"


def test_run_folder_holds_the_spiceinit_and_the_deck(tt, tmp_path):
    ngspice.run(LOOP, CASES / "two_pole_pm45.spice", tt, tmp_path)
    init = (tmp_path / ".spiceinit").read_text().splitlines()
    assert init[0] == "set num_threads=1"
    assert [line.rsplit("/", 1)[1] for line in init[1:]] == ["psp103.osdi'", "r3_cmc.osdi'"]
    deck = (tmp_path / "loop.spice").read_text().splitlines()
    assert deck[0] == LOOP.read_text().splitlines()[0]
    assert deck[6].startswith(".include ")


def test_missing_dut_is_refused(tt, tmp_path):
    with pytest.raises(HavicError, match="DUT netlist .* not found"):
        ngspice.run(LOOP, tmp_path / "absent.spice", tt, tmp_path)


def test_dut_without_the_cell_stops_ngspice(tt, tmp_path):
    # A real netlist that defines no miller_opamp
    dut = ROOT / "netlists" / "cmim_array_w5u_n8.spice"
    with pytest.raises(HavicError, match="exit code 1"):
        ngspice.run(LOOP, dut, tt, tmp_path)


@pytest.mark.parametrize("deck, message", [
    ("syntax_error.spice", "not a valid resistor instance line"),
    ("unknown_command.spice", "no such command"),
    ("failed_measure.spice", "failed"),
    ("garbled_figure.spice", "cannot read the value of pm_deg"),
    ("nan_figure.spice", "cannot read the value of ugf_mhz"),
    ("twice_printed.spice", "dc_gain_db is printed twice"),
    ("nodeset_missing_node.spice", "Nodeset on non-existent node - nothere"),
])
def test_bad_deck_is_refused(deck, message, tt, tmp_path):
    with pytest.raises(HavicError, match=message):
        ngspice.run(CASES / deck, CASES / "two_pole_pm45.spice", tt, tmp_path)


def test_expected_figure_that_is_not_printed_is_refused(tt, tmp_path):
    with pytest.raises(HavicError, match="gain_margin_db not printed"):
        ngspice.run(LOOP, CASES / "two_pole_pm45.spice", tt, tmp_path,
                    expect=("dc_gain_db", "gain_margin_db"))


def test_figure_lines_are_read_and_other_lines_left():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "v(out) = 6.000000e-01\n"
            "pm_deg = 6.234000e+01\n"
            "rise_final          =  6.500000e-01\n")
    assert ngspice.figures(text, "test") == {"pm_deg": 62.34, "rise_final": 0.65}


# SMOKE RUN ON THE PROVISIONAL OP-AMP

@pytest.fixture(scope="module")
def provisional(tmp_path_factory, tt):
    folder = tmp_path_factory.mktemp("provisional")
    dut = CASES / "two_stage_opamp.spice"
    return {**ngspice.run(LOOP, dut, tt, folder / "loop", expect=LOOP_FIGURES),
            **ngspice.run(STEP, dut, tt, folder / "step", expect=STEP_FIGURES)}


@pytest.mark.parametrize("name, low, high", [
    pytest.param("dc_gain_db", 60, 70, marks=pytest.mark.xfail(
        strict=True, reason="the provisional op-amp has 57.4 dB, which its stage gains "
        "confirm; the range was a guess made before it was simulated")),
    ("ugf_mhz", 10, 100),
    ("pm_deg", 40, 80),
])
def test_provisional_opamp_loop_figures_are_in_the_expected_range(provisional, name, low,
                                                                   high):
    assert low <= provisional[name] <= high


def test_provisional_opamp_gain_matches_its_stage_gains(provisional, tt, tmp_path):
    # gm/gds of M2 with M4 and of M6 with M7 at the same operating point
    found = ngspice.run(CASES / "stage_gains.spice", CASES / "two_stage_opamp.spice", tt,
                        tmp_path, expect=("stage_gain_db",))
    assert provisional["dc_gain_db"] == pytest.approx(found["stage_gain_db"], abs=0.5)


def test_provisional_opamp_steps_are_followed(provisional):
    assert 0 < provisional["overshoot_pct"] < 50
    assert 0 < provisional["settle_ns"] < 800
    assert provisional["slew_rise_vus"] > 1 and provisional["slew_fall_vus"] > 1
