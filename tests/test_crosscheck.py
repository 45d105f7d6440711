import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import FIXTURES, ROOT
from havic.errors import HavicError
from havic.sizing import crosscheck, schematic, tables
from havic.sizing.engine import Bias

DESIGN = ROOT / "designs" / "miller_opamp.toml"
REFERENCE = FIXTURES / "crosscheck_reference.json"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    tables.build(folder, jobs=2)
    return folder


# TOLERANCES

@pytest.mark.parametrize("predicted, passes", [
    (-1.349e6, True), (-1.351e6, False), (-0.651e6, True), (-0.649e6, False),
])
def test_a_root_within_35_percent_of_the_simulated_one(predicted, passes):
    row = crosscheck.compare_root("p2", complex(predicted), [-1e6, 0.0])
    assert row["pass"] is passes


@pytest.mark.parametrize("predicted, simulated", [(+1e6, [-1e6, 0.0]), (-1e6, [1e6, 0.0])])
def test_a_root_in_the_other_half_plane_fails(predicted, simulated):
    row = crosscheck.compare_root("zero", complex(predicted), simulated)
    assert not row["pass"] and "other half plane" in row["error"]


def test_an_untagged_root_fails_on_either_side():
    assert not crosscheck.compare_root("mirror pole", None, [-1e8, 0.0])["pass"]
    assert not crosscheck.compare_root("mirror pole", complex(-1e8), None)["pass"]


@pytest.mark.parametrize("predicted, passes", [(64.0, True), (56.0, True), (64.01, False),
                                               (55.99, False)])
def test_phase_margin_within_4_degrees(predicted, passes):
    assert crosscheck.compare_margin("Cc", predicted, 60.0)["pass"] is passes


@pytest.mark.parametrize("predicted, simulated, passes", [
    # 30 % of a large overshoot
    (13.0, 10.0, True), (13.01, 10.0, False), (7.0, 10.0, True), (6.99, 10.0, False),
    # half a point under a small one
    (1.5, 1.0, True), (1.51, 1.0, False), (0.5, 1.0, True), (0.49, 1.0, False),
])
def test_overshoot_within_30_percent_or_half_a_point(predicted, simulated, passes):
    assert crosscheck.compare_overshoot("Cc", predicted, simulated)["pass"] is passes


@pytest.mark.parametrize("edge", ["rising", "falling"])
@pytest.mark.parametrize("predicted, passes", [(13.0, True), (13.01, False), (7.0, True),
                                               (6.99, False)])
def test_slew_within_30_percent(edge, predicted, passes):
    row = crosscheck.compare_slew(edge, "Cc/2", predicted, 10.0)
    assert row["pass"] is passes and row["figure"].startswith(edge)


def test_the_slew_row_states_its_step():
    assert "250 mV step" in crosscheck.compare_slew("rising", "Cc/2", 10.0, 10.0)["figure"]


@pytest.mark.parametrize("predicted, passes", [(63.0, True), (63.01, False), (57.0, True),
                                               (56.99, False), (66.02, False)])
def test_dc_gain_within_3_db(predicted, passes):
    assert crosscheck.compare_gain("Cc", predicted, 60.0)["pass"] is passes


# SATURATION

def unit(vds, vdss=0.15):
    return {"vds": vds, "vdss": vdss}


@pytest.mark.parametrize("first, second", [("XM7C_1", "XM7C_2"), ("XM7C_2", "XM7C_1")])
def test_a_unit_just_under_vdss_fails_whichever_comes_first(first, second):
    units = {first: unit(0.1501), second: unit(0.1499)}
    row = crosscheck.compare_saturation("M7C", "tt", ["XM7C_1", "XM7C_2"],
                                        [(0.475, units), (0.725, {first: unit(0.4),
                                                                   second: unit(0.4)})])
    assert not row["pass"] and row["simulated"].startswith(second)
    assert row["error"] == "-0.1 mV" and "0.475 V" in row["case"]


@pytest.mark.parametrize("order", [(0.475, 0.725), (0.725, 0.475)])
def test_the_worse_level_is_picked_in_either_order(order):
    by_level = {0.475: {"XM5_1": unit(0.1499)}, 0.725: {"XM5_1": unit(0.1501)}}
    row = crosscheck.compare_saturation("M5", "tt", ["XM5_1"],
                                        [(level, by_level[level]) for level in order])
    assert not row["pass"] and "0.475 V" in row["case"]
    by_level[0.475] = {"XM5_1": unit(0.1502)}
    row = crosscheck.compare_saturation("M5", "tt", ["XM5_1"],
                                        [(level, by_level[level]) for level in order])
    assert row["pass"] and "0.725 V" in row["case"] and row["error"] == "+0.1 mV"


def test_a_missing_unit_or_device_fails_the_saturation_row():
    measured = [(0.475, {"XM7_1": unit(0.3)}), (0.725, {"XM7_1": unit(0.3)})]
    row = crosscheck.compare_saturation("M7", "tt", ["XM7_1", "XM7_2"], measured)
    assert not row["pass"] and "XM7_2 missing" in row["simulated"]
    assert not crosscheck.compare_saturation("M7", "tt", [], measured)["pass"]


# REFERENCE FILE

def design_points():
    return crosscheck.design_points(tomllib.loads(DESIGN.read_text()), DESIGN)


def test_the_committed_reference_was_simulated_from_the_committed_design():
    data = json.loads(REFERENCE.read_text())
    assert data["design_sha256"] == hashlib.sha256(DESIGN.read_bytes()).hexdigest()
    found = crosscheck.read_reference(REFERENCE, design_points())
    assert set(found["by_point"]) == set(design_points())


def entry(data, corner, temp):
    return next(point for point in data["points"]
                if (point["corner"], point["temp"]) == (corner, temp))


def worst(data):
    return next(point for point in data["points"] if point["corner"] != "tt")


@pytest.mark.parametrize("edit, message", [
    (lambda d: entry(d, "tt", 27.0)["full"].pop("pm_deg"), "no number for tt, 27 C full pm_deg"),
    (lambda d: entry(d, "tt", 27.0)["half"].update(slew_fall_vus="fast"),
     "no number for tt, 27 C half slew_fall_vus"),
    (lambda d: entry(d, "tt", 27.0)["half"].pop("slew_rise_vus"),
     "no number for tt, 27 C half slew_rise_vus"),
    (lambda d: entry(d, "tt", 27.0)["full"].update(p2_hz=[1.0]), "no root for tt, 27 C p2_hz"),
    (lambda d: worst(d)["full"].update(dc_gain_db=None), "full dc_gain_db"),
    (lambda d: worst(d)["full"].update(pm_deg=True), "full pm_deg"),
    (lambda d: worst(d)["saturation"].pop(), "both step levels"),
    (lambda d: worst(d)["saturation"][0]["units"]["XM7C_1"].pop("vdss"),
     "no vds and vdss for XM7C_1"),
    (lambda d: worst(d)["saturation"][1]["units"]["XM5_1"].update(vds="nan"),
     "no vds and vdss for XM5_1"),
    (lambda d: worst(d).update(temp=-40.0), "no point"),
    (lambda d: d["points"].append(dict(entry(d, "tt", 27.0))), "more than one point tt, 27 C"),
    (lambda d: d["points"].pop(0), "no point tt, 27 C"),
    (lambda d: d.update(slew_step_v=0.1), "slew step"),
    (lambda d: d["cc_units"].pop("half"), "no Cc unit count"),
    (lambda d: d.pop("points"), "no list of points"),
])
def test_a_garbled_reference_fails(tmp_path, edit, message):
    data = json.loads(REFERENCE.read_text())
    edit(data)
    path = tmp_path / "reference.json"
    path.write_text(json.dumps(data))
    with pytest.raises(HavicError, match=message):
        crosscheck.read_reference(path, design_points())


def test_the_points_are_tt_and_the_worst_points_once_each():
    design = {"worst": {"dc_gain_corner": "ss_wcs", "dc_gain_temp": 125,
                        "pm_corner": "ss_wcs", "pm_temp": 125}}
    assert crosscheck.design_points(design, "d") == [("tt", 27.0), ("ss_wcs", 125.0)]
    design["worst"]["pm_corner"] = "tt"
    design["worst"]["pm_temp"] = 27
    assert crosscheck.design_points(design, "d") == [("tt", 27.0), ("ss_wcs", 125.0)]
    design["worst"].pop("pm_temp")
    with pytest.raises(HavicError, match="no pm_corner and pm_temp"):
        crosscheck.design_points(design, "d")


def test_a_missing_or_unreadable_reference_fails(tmp_path):
    with pytest.raises(HavicError, match="not found"):
        crosscheck.read_reference(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text(REFERENCE.read_text()[:200])
    with pytest.raises(HavicError, match="cut.json"):
        crosscheck.read_reference(tmp_path / "cut.json")


def test_listed_misses_are_read_from_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("havic:miss:crosscheck_p2            reason\n"
                       "havic:sizing:other                   reason\n")
    assert crosscheck.listed_misses(pending) == {"p2"}
    with pytest.raises(HavicError, match="not found"):
        crosscheck.listed_misses(tmp_path / "absent")


# SCHEMATIC

BIAS = Bias(tail_unit=1.25e-6, cascode_unit=1.2e-6, vbc=0.61, reference=12e-6)


def test_the_comparison_netlist_repeats_each_unit():
    design = tomllib.loads(DESIGN.read_text())
    text = schematic.comparison_netlist(design, "designs/miller_opamp.toml", BIAS)
    for name, device in design["devices"].items():
        lines = [line for line in text.splitlines() if line.startswith(f"X{name}_")]
        assert len(lines) == device["units"], name
    assert " m=" not in text
    assert sum(line.startswith("XCC") for line in text.splitlines()) == \
        design["capacitor"]["units"]
    assert sum(line.startswith("XRZ") for line in text.splitlines()) == \
        design["resistor"]["units"]


def test_the_cascode_sits_between_out_and_oc_with_the_point_s_bias():
    design = tomllib.loads(DESIGN.read_text())
    lines = schematic.comparison_netlist(design, "d", BIAS).splitlines()
    assert all(line.split()[1:5] == ["OC", "VBN", "VSS", "VSS"]
               for line in lines if line.startswith("XM7_"))
    assert all(line.split()[1:5] == ["OUT", "VBC", "OC", "VSS"]
               for line in lines if line.startswith("XM7C_"))
    copies = design["bias"]["copy_units"]
    assert f"IBIAS VDD VBN {1.25e-6 * copies:.6g}" in lines
    assert "VCASCODE VBC VSS 0.61" in lines


def test_a_bias_that_does_not_fit_the_design_is_refused():
    design = tomllib.loads(DESIGN.read_text())
    design["bias"]["copy_units"] += 1
    with pytest.raises(HavicError, match="copy_units"):
        schematic.comparison_netlist(design, "d", BIAS)
    design = tomllib.loads(DESIGN.read_text())
    with pytest.raises(HavicError, match="VBC"):
        schematic.comparison_netlist(design, "d", Bias(1e-6, 1e-6, math.nan, 1e-5))
    del design["devices"]["M7C"]
    with pytest.raises(HavicError, match="no device M7C"):
        schematic.comparison_netlist(design, "d", BIAS)


# PLANTED MODEL ERRORS

def copy_of_project(tmp_path):
    copy = tmp_path / "project"
    for part in ("havic", "benches", "designs", "signoff"):
        shutil.copytree(ROOT / part, copy / part)
    return copy


def compare_in(copy, built, patch=None):
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)],
                       cwd=copy, check=True, capture_output=True)
    env = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, "-m", "havic", "crosscheck", "--tables", str(built),
                           "--reference", str(REFERENCE), "--out", str(copy / "build")],
                          cwd=copy, env=env, capture_output=True, text=True)


def verdicts(output):
    found = {}
    for line in output.splitlines():
        for figure in ("p2", "nulling zero", "rising slew", "falling slew"):
            if line.startswith(figure):
                found.setdefault(figure, []).append("FAIL" in line)
    return found


def test_the_unpatched_copy_meets_the_comparison(tmp_path, built):
    run = compare_in(copy_of_project(tmp_path), built)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("patch, figure", [
    ("model_p2_doubled.patch", "p2"),
    ("model_zero_sign_flipped.patch", "nulling zero"),
])
def test_a_planted_model_error_fails_the_comparison(tmp_path, built, patch, figure):
    run = compare_in(copy_of_project(tmp_path), built, patch)
    assert run.returncode == 1, run.stdout + run.stderr
    assert any(verdicts(run.stdout)[figure]), run.stdout


def test_swapped_edges_fail_the_comparison(tmp_path, built):
    run = compare_in(copy_of_project(tmp_path), built, "model_edges_swapped.patch")
    assert run.returncode == 1, run.stdout + run.stderr
    assert verdicts(run.stdout)["falling slew"] == [True], run.stdout


@pytest.mark.xfail(strict=True, reason="havic:miss:swap_rising_edge, the committed design's "
                   "rates are 1.50 times apart, so the swap moves the rising row by 28.4 %, "
                   "inside its 30 %")
def test_swapped_edges_fail_both_slew_rows(tmp_path, built):
    run = compare_in(copy_of_project(tmp_path), built, "model_edges_swapped.patch")
    found = verdicts(run.stdout)
    assert found["rising slew"] == [True] and found["falling slew"] == [True], run.stdout

