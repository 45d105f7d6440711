import os
import shutil
import subprocess
import sys
import tomllib
from decimal import Decimal

import klayout.db as db
import pytest

from conftest import CASES, run_havic
from havic.checks import centroid, check_layout, extraction, ring_check
from havic.checks.extraction import Device
from havic.compiler import design
from havic.compiler.guard_ring import RING_WIDTH
from havic.compiler.tiler import LAYERS
from havic.errors import HavicError

CASE_LIST = tomllib.loads((CASES / "check_layouts.toml").read_text())["case"]
DESIGNS = sorted({case["design"] for case in CASE_LIST})


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the layout checks need the kit")
    out = tmp_path_factory.mktemp("build")
    result = run_havic("build", *[CASES / name for name in DESIGNS], "--out", out)
    assert result.returncode == 0, result.stderr
    return out


# LAYOUT EDITS

def unit_instance(top, row, column):
    """The placed unit at a pattern row and column, bottom row 0."""
    instances = list(top.each_inst())
    ys = sorted({i.trans.disp.y for i in instances})
    xs = sorted({i.trans.disp.x for i in instances})
    return next(i for i in instances
                if i.trans.disp.y == ys[row] and i.trans.disp.x == xs[column])


def edit(case, source, target):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    if "move" in case:
        instance = unit_instance(top, *case["move"]["unit"])
        dx, dy = case["move"]["by"]
        instance.transform(db.Trans(dx, dy))
    if "delete" in case:
        unit_instance(top, *case["delete"]).delete()
    if "cut_ring" in case:
        # A slice through the bottom side of the ring's Activ
        activ = layout.layer(*LAYERS["activ"])
        ring = db.Region(top.shapes(activ)).merged()
        box = ring.bbox()
        middle = box.center().x
        gap = db.Region(db.Box(middle, box.bottom, middle + case["cut_ring"],
                               box.bottom + RING_WIDTH))
        top.shapes(activ).clear()
        top.shapes(activ).insert(ring - gap)
    if "drop_ring_contacts" in case:
        contacts = layout.layer(*LAYERS["cont"])
        ring = db.Region(top.shapes(layout.layer(*LAYERS["activ"]))).merged()
        ring = db.Region([p for p in ring.each() if p.holes()])
        kept = db.Region(top.shapes(contacts)).not_interacting(ring)
        top.shapes(contacts).clear()
        top.shapes(contacts).insert(kept)
    if "drop_label" in case:
        for index in layout.layer_indexes():
            doomed = [s for s in top.shapes(index).each()
                      if s.is_text() and s.text.string == case["drop_label"]]
            for shape in doomed:
                top.shapes(index).erase(shape)
    layout.write(str(target))


def check_case(case, built, tmp_path):
    cell = design.load(CASES / case["design"])
    tmp_path.mkdir(parents=True, exist_ok=True)
    gds = tmp_path / f"{cell.cell}.gds"
    edit(case, built / "gds" / f"{cell.cell}.gds", gds)
    return check_layout.check_cell(cell, gds, built / "netlist" / f"{cell.cell}.spice",
                                   tmp_path / "check")


# WRITTEN LAYOUTS

@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_written_layout(case, built, tmp_path):
    result = check_case(case, built, tmp_path)
    if "fails" in case:
        assert any(case["fails"] in text for text in result.failures), result.failures
    else:
        assert result.failures == []
    if "spread_nm" in case:
        assert result.spread_nm == pytest.approx(case["spread_nm"], abs=1e-9)


def test_clean_rings_are_named(built, tmp_path):
    nmos = check_case({"design": "check_pair.toml"}, built, tmp_path / "n")
    pmos = check_case({"design": "check_pmos_pair.toml"}, built, tmp_path / "p")
    assert (nmos.rings, pmos.rings) == ("ptap on VSS", "ntap on VDD")
    assert (nmos.devices, pmos.devices) == (24, 24)


def test_merged_extraction_is_refused(built, tmp_path):
    # The kit's default simplification merges parallel units (DR-8)
    cell = design.load(CASES / "check_pair.toml")
    script = design.kit_folder(cell.kit) / extraction.RUN_LVS
    folder = tmp_path / "merged"
    subprocess.run([sys.executable, str(script),
                    f"--layout={built / 'gds' / 'check_pair.gds'}",
                    f"--netlist={built / 'netlist' / 'check_pair.spice'}",
                    f"--run_dir={folder}", "--topcell=check_pair", "--run_mode=deep"],
                   check=True, capture_output=True, timeout=600)
    merged = extraction.read(folder / "check_pair.lvsdb", "check_pair")
    assert len(merged.devices) < 24
    failures, _ = centroid.check(cell, merged)
    assert any("a merged extraction or a resized unit is refused" in f for f in failures)


# MISSING AND GARBLED INPUT

def test_missing_gds_fails(built, tmp_path):
    cell = design.load(CASES / "check_pair.toml")
    result = check_layout.check_cell(cell, tmp_path / "none.gds",
                                     built / "netlist" / "check_pair.spice", tmp_path)
    assert result.failures == [f"cannot check: check_pair: GDS {tmp_path / 'none.gds'} not found"]


def test_garbled_gds_fails(built, tmp_path):
    cell = design.load(CASES / "check_pair.toml")
    gds = tmp_path / "check_pair.gds"
    shutil.copy(CASES / "garbled.pattern", gds)
    result = check_layout.check_cell(cell, gds, built / "netlist" / "check_pair.spice",
                                     tmp_path / "check")
    assert len(result.failures) == 1
    assert result.failures[0].startswith("cannot check: check_pair: kit LVS extraction")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(HavicError, match="extraction database .* not found"):
        extraction.read(tmp_path / "check_pair.lvsdb", "check_pair")


def test_garbled_extraction_fails(tmp_path):
    database = tmp_path / "check_pair.lvsdb"
    shutil.copy(CASES / "garbled.pattern", database)
    with pytest.raises(HavicError, match="is not readable"):
        extraction.read(database, "check_pair")


def test_extraction_of_another_cell_fails(built, tmp_path):
    cell = design.load(CASES / "check_pair.toml")
    database = extraction.run(cell.kit, built / "gds" / "check_pair.gds",
                              built / "netlist" / "check_pair.spice", "check_pair", tmp_path)
    with pytest.raises(HavicError, match="holds no circuit check_pmos_pair"):
        extraction.read(database, "check_pmos_pair")


def test_gds_without_the_cell_fails(built):
    with pytest.raises(HavicError, match="has no cell nokit"):
        ring_check.read_layout(built / "gds" / "check_pair.gds", "nokit")


# CENTROID SPREAD

def unit(x, y, gate="G"):
    nets = {"S": "S", "G": gate, "D": "D", "B": "VSS"}
    return Device("sg13_lv_nmos", x, y, Decimal(1), Decimal(1), nets)


@pytest.mark.parametrize("groups, pair, squared", [
    ({"A": [unit(0, 0)], "B": [unit(1, 0)], "C": [unit(3, 0)]}, ("A", "C"), 9),
    ({"A": [unit(3, 0)], "B": [unit(1, 0)], "C": [unit(0, 0)]}, ("A", "C"), 9),
    ({"A": [unit(0, 0)], "B": [unit(0, 7)], "C": [unit(0, 2)]}, ("A", "B"), 49),
    ({"A": [unit(0, 2)], "B": [unit(0, 0)], "C": [unit(0, 7)]}, ("B", "C"), 49),
])
def test_spread_picks_the_farthest_pair(groups, pair, squared):
    assert centroid.spread(groups) == (squared, pair)


def test_spread_is_a_mean_over_units():
    # Hand figure: A at 0 and 4, B at 1 and 5, so the centroids are 2 and 3
    squared, pair = centroid.spread({"A": [unit(0, 0), unit(4, 0)],
                                     "B": [unit(1, 0), unit(5, 0)]})
    assert (squared, pair) == (1, ("A", "B"))


# REPORT

def test_report_counts_failed_cells():
    good = check_layout.Result(cell="good", devices=24, spread_nm=0.0, matched=True,
                               rings="ptap on VSS")
    bad = check_layout.Result(cell="bad", devices=24, spread_nm=1.25, matched=True,
                              failures=["centroid: off"])
    for results in ([good, bad], [bad, good]):
        lines = check_layout.report(results, 3).splitlines()
        assert "check-layout: bad: centroid: off" in lines
        assert lines[-1] == "check-layout: FAIL, 1 of 2 cells, 3 s"
    assert check_layout.report([good], 3).splitlines()[-1] == "check-layout: PASS, 1 cell, 3 s"


def test_command_exit_code(built):
    result = run_havic("check-layout", CASES / "check_pair.toml", "--build", built)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1].startswith("check-layout: PASS, 1 cell,")
    result = run_havic("check-layout", CASES / "check_pair.toml",
                       CASES / "check_bare_row.toml", "--build", built)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith("check-layout: FAIL, 1 of 2 cells,")


def test_passive_cell_is_listed_as_not_checked(tmp_path):
    results = check_layout.check_all([CASES / "cap_grid.toml"], tmp_path)
    assert [(r.cell, r.devices, r.failures) for r in results] == [("cap_grid", 0, [])]
    assert "cap_grid" in check_layout.report(results, 0)
    assert "no MOS device, not checked" in check_layout.report(results, 0)
