import os
import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES, ROOT, run_havic
from havic.compiler.tiler import LAYERS
from havic.errors import HavicError
from havic.rules import antenna
from havic.rules.antenna import Category, Result

WRITTEN = tomllib.loads((CASES / "antenna_layouts.toml").read_text())
CASE_LIST = WRITTEN["case"]
BY_NAME = {case["name"]: case for case in CASE_LIST}


def write(cell, wiring, gds):
    """The written device in a subcell, with the case's wiring in the top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    device = layout.create_cell("device")
    for target, shapes in ((device, WRITTEN["device"]), (top, wiring)):
        for name, boxes in shapes.items():
            for box in boxes:
                target.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    layout.write(str(gds))
    return gds


@pytest.fixture(scope="module")
def deck():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the antenna tests need the kit's deck")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / antenna.DECK


# WRITTEN LAYOUTS

@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_written_layout(case, deck, tmp_path):
    gds = write(case["name"], case["wiring"], tmp_path / "case.gds")
    result = antenna.check_cell(deck, case["name"], gds, tmp_path / "run")
    assert result.errors == case["errors"]
    if case["errors"]:
        assert result.worst().name == case["worst"]
        assert len(result.failures) == 1
        if "message" in case:
            assert result.failures[0] == case["message"]
    else:
        assert result.failures == []
        assert len(result.categories) > 20


# REPORT DATABASE

def test_report_counts_each_category():
    categories = antenna.read_report(CASES / "antenna_report.lyrdb", "written")
    assert [(c.name, c.items) for c in categories] == [
        ("Ant.a", 1), ("Ant.c", 0), ("Ant.b_Metal1", 2)]
    assert categories[2].first == ("spanning (0.750, 0.000) to (1.250, 0.500) um "
                                   "in cell written")


def test_clean_report_has_no_error():
    result = Result("written", antenna.read_report(CASES / "antenna_clean.lyrdb", "written"))
    assert result.errors == 0 and result.worst() is None


@pytest.mark.parametrize("counts", [(1, 2), (2, 1)])
def test_worst_is_the_category_with_most_errors(counts):
    result = Result("cell", [Category("Ant.a", counts[0]), Category("Ant.c", 0),
                             Category("Ant.b_Metal1", counts[1])])
    assert result.errors == 3
    assert result.worst().name == ("Ant.b_Metal1" if counts[1] > counts[0] else "Ant.a")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_tie_goes_to_the_earlier_category(order):
    pair = [Category("Ant.b_Metal2", 4), Category("Ant.b_Metal3", 4)]
    result = Result("cell", [pair[i] for i in order])
    assert result.worst() is result.categories[0]


@pytest.mark.parametrize("name, message", [
    ("antenna_missing.lyrdb", "not found"),
    ("antenna_truncated.lyrdb", "is not readable"),
    ("antenna_not_report.lyrdb", "is not a report database"),
    ("antenna_other_top.lyrdb", "is for top cell 'another'"),
    ("antenna_no_items.lyrdb", "lacks its categories or its items"),
    ("antenna_no_categories.lyrdb", "holds no rule category"),
    ("antenna_unknown_category.lyrdb", "names no category of the report, 'Ant.z'"),
])
def test_unreadable_report_fails(name, message):
    with pytest.raises(HavicError, match=message):
        antenna.read_report(CASES / name, "written")


# FAILED RUNS

@pytest.fixture
def clean_gds(tmp_path):
    return write("clean", BY_NAME["clean"]["wiring"], tmp_path / "clean.gds")


def test_missing_deck_fails(clean_gds, tmp_path):
    result = antenna.check_cell(tmp_path / "made_up" / "antenna.drc", "clean", clean_gds,
                                tmp_path / "run")
    assert result.failures == [f"cannot run: clean: the kit's antenna deck "
                               f"{tmp_path / 'made_up' / 'antenna.drc'} is missing"]


def test_missing_gds_fails(deck, tmp_path):
    result = antenna.check_cell(deck, "clean", tmp_path / "none.gds", tmp_path / "run")
    assert result.failures == [f"cannot run: clean: GDS {tmp_path / 'none.gds'} not found"]


def test_missing_top_cell_fails(deck, clean_gds, tmp_path):
    result = antenna.check_cell(deck, "other", clean_gds, tmp_path / "run")
    assert len(result.failures) == 1
    assert "klayout stopped with exit code" in result.failures[0]


@pytest.mark.parametrize("stand_in, message", [
    ("antenna_stops.drc", "klayout stopped with exit code"),
    ("antenna_silent.drc", "the antenna deck wrote no report"),
    ("antenna_garbled.drc", "is not readable"),
])
def test_failing_deck_fails(stand_in, message, clean_gds, tmp_path):
    result = antenna.check_cell(CASES / stand_in, "clean", clean_gds, tmp_path / "run")
    assert len(result.failures) == 1 and message in result.failures[0]


def test_report_of_an_earlier_run_is_not_read(clean_gds, tmp_path):
    (tmp_path / "run").mkdir()
    shutil.copy(CASES / "antenna_clean.lyrdb", tmp_path / "run" / "clean.lyrdb")
    result = antenna.check_cell(CASES / "antenna_silent.drc", "clean", clean_gds,
                                tmp_path / "run")
    assert "the antenna deck wrote no report" in result.failures[0]


def test_deck_that_hangs_times_out(clean_gds, tmp_path):
    result = antenna.check_cell(CASES / "antenna_hangs.drc", "clean", clean_gds,
                                tmp_path / "run", timeout=2)
    assert result.failures == ["cannot run: clean: the antenna deck did not finish within 2 s"]


# CELL LIST

def test_cells_come_from_the_configuration(monkeypatch):
    monkeypatch.chdir(ROOT)
    kit, cells = antenna.signed_off_cells(CASES / "antenna_signoff.toml")
    assert kit == "ihp-sg13g2"
    assert cells == [("first", Path("build/gds/first.gds")),
                     ("second", Path("build/gds/second.gds")),
                     ("held", None),
                     ("block", Path("build/block/block_top.gds")),
                     ("extra", Path("build/gds/extra.gds")),
                     ("undrawn", None)]


@pytest.mark.parametrize("name, message", [
    ("antenna_missing.toml", "not found"),
    ("antenna_truncated.lyrdb", "is not readable"),
    ("antenna_nokit.toml", "unknown kit 'nokit'"),
    ("antenna_variable.toml", "holds a variable or a wildcard"),
    ("antenna_undrawn.toml", "names no cell with a layout"),
    ("antenna_signoff.limits.toml", "names no cell"),
])
def test_bad_configuration_fails(name, message, tmp_path):
    with pytest.raises(HavicError, match=message):
        antenna.check_all(CASES / name, tmp_path)


# COMMAND

def written_config(folder, layouts):
    lines = ['kind = "analog"', 'kit = "ihp-sg13g2"']
    for cell, gds in layouts.items():
        lines += ["[[cell]]", f'name = "{cell}"', f'layout = "{gds}"']
    (folder / "signoff.toml").write_text("\n".join(lines) + "\n")
    return folder / "signoff.toml"


def test_command_passes_on_a_clean_cell(deck, clean_gds, tmp_path):
    config = written_config(tmp_path, {"clean": clean_gds, "block": ""})
    run = run_havic("antenna", config, "--out", tmp_path / "out")
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert lines[1].split() == ["clean", "0"]
    assert lines[-2] == "antenna: no layout yet, not run: block"
    assert lines[-1].startswith("antenna: PASS, 1 cell, ")


def test_command_fails_on_an_antenna_and_a_missing_layout(deck, tmp_path):
    case = BY_NAME["metal1_antenna"]
    gds = write(case["name"], case["wiring"], tmp_path / "antenna.gds")
    config = written_config(tmp_path, {case["name"]: gds, "lost": tmp_path / "lost.gds"})
    run = run_havic("antenna", config, "--out", tmp_path / "out", "--jobs", "2")
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert lines[1].split() == [case["name"], "7", "Ant.b_Metal1", "(1)"]
    assert lines[2].split() == ["lost", "-", "not", "run"]
    assert f"antenna: {case['name']}: {case['message']}" in lines
    assert f"antenna: lost: cannot run: lost: GDS {tmp_path / 'lost.gds'} not found" in lines
    assert lines[-1].startswith("antenna: FAIL, 2 of 2 cells, ")
