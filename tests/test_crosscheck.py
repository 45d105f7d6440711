import hashlib
import json
import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import FIXTURES, ROOT
from havic.errors import HavicError
from havic.sizing import crosscheck, schematic, tables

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


@pytest.mark.parametrize("predicted, passes", [(13.0, True), (13.01, False), (7.0, True),
                                               (6.99, False)])
def test_falling_slew_within_30_percent(predicted, passes):
    assert crosscheck.compare_slew("Cc", predicted, 10.0)["pass"] is passes


# REFERENCE FILE

def test_the_committed_reference_was_simulated_from_the_committed_design():
    data = json.loads(REFERENCE.read_text())
    assert data["design_sha256"] == hashlib.sha256(DESIGN.read_bytes()).hexdigest()
    crosscheck.read_reference(REFERENCE)


@pytest.mark.parametrize("edit, message", [
    (lambda d: d["full"].pop("pm_deg"), "no number for full pm_deg"),
    (lambda d: d["half"].update(slew_fall_vus="fast"), "no number for half slew_fall_vus"),
    (lambda d: d["full"].update(p2_hz=[1.0]), "no root for p2_hz"),
    (lambda d: d["cc_units"].pop("half"), "no Cc unit count"),
])
def test_a_garbled_reference_fails(tmp_path, edit, message):
    data = json.loads(REFERENCE.read_text())
    edit(data)
    path = tmp_path / "reference.json"
    path.write_text(json.dumps(data))
    with pytest.raises(HavicError, match=message):
        crosscheck.read_reference(path)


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

def test_the_comparison_netlist_repeats_each_unit():
    design = tomllib.loads(DESIGN.read_text())
    text = schematic.comparison_netlist(design, "designs/miller_opamp.toml")
    for name, device in design["devices"].items():
        lines = [line for line in text.splitlines() if line.startswith(f"X{name}_")]
        assert len(lines) == device["units"], name
    assert " m=" not in text
    assert sum(line.startswith("XCC") for line in text.splitlines()) == \
        design["capacitor"]["units"]
    assert sum(line.startswith("XRZ") for line in text.splitlines()) == \
        design["resistor"]["units"]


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
        for figure in ("p2", "nulling zero", "falling slew"):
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


@pytest.mark.xfail(strict=True, reason="at the design's Cc and at half of it the 100 mV step "
                   "stays below both slew rates, so the engine's falling slope is the "
                   "linear one on either edge and a swap of the two rates changes nothing")
def test_swapped_edges_fail_the_comparison(tmp_path, built):
    run = compare_in(copy_of_project(tmp_path), built, "model_edges_swapped.patch")
    assert run.returncode == 1, run.stdout + run.stderr
    assert any(verdicts(run.stdout)["falling slew"]), run.stdout


# ENGINE

def test_the_engine_reproduces_the_committed_design(tmp_path, built):
    out = tmp_path / "miller_opamp.toml"
    run = subprocess.run([sys.executable, "-m", "havic", "size", "--tables", str(built),
                          "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert out.read_text() == DESIGN.read_text()


def test_an_impossible_specification_names_its_constraint_and_writes_nothing(tmp_path, built):
    targets = tmp_path / "targets.toml"
    text = (ROOT / "havic" / "sizing" / "miller_targets.toml").read_text()
    # A unity-gain frequency of about 2 GHz, the spec's 20 MHz with its margin
    impossible = text.replace("ugf_model_margin_pct = 10\n", "ugf_model_margin_pct = 9000\n")
    assert impossible != text
    targets.write_text(impossible)
    out = tmp_path / "miller_opamp.toml"
    run = subprocess.run([sys.executable, "-m", "havic", "size", "--tables", str(built),
                          "--targets", str(targets), "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "supply current" in run.stderr and "above 150 uA" in run.stderr, run.stderr
    assert not out.exists() and not list(tmp_path.glob("*.part"))
