import math
import time
import tomllib

import klayout.db as db
import pytest

from conftest import CASES
from havic.compiler.tiler import LAYERS
from havic.errors import HavicError
from havic.rules import latchup

CASE_LIST = tomllib.loads((CASES / "latchup_layouts.toml").read_text())["case"]
CELL = "latchup"
FIELDS = {"name", "largest_um", "fails", "grid", "child", "at"}


def case_named(name):
    return next(case for case in CASE_LIST if case["name"] == name)


def draw(layout, cell, boxes):
    unknown = set(boxes) - set(LAYERS) - FIELDS
    assert not unknown, f"no such layer or field: {sorted(unknown)}"
    for name, items in boxes.items():
        if name in LAYERS:
            index = layout.layer(*LAYERS[name])
            for box in items:
                cell.shapes(index).insert(db.DBox(*box))


def write(case, gds):
    """The case's boxes as a GDS in 1 nm database units."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    draw(layout, top, case)
    if "grid" in case:
        grid = case["grid"]
        left, bottom, right, upper = grid["box"]
        steps = [n * grid["pitch"] for n in range(grid["count"])]
        boxes = [[left + x, bottom + y, right + x, upper + y] for x in steps for y in steps]
        draw(layout, top, {name: boxes for name in grid["layers"]})
    if "child" in case:
        child = layout.create_cell("child")
        draw(layout, child, case["child"])
        x, y = case["child"]["at"]
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(gds))
    return gds


# WRITTEN LAYOUTS

@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_written_layout(case, tmp_path):
    result = latchup.measure(write(case, tmp_path / "latchup.gds"), CELL)
    if "largest_um" not in case:
        assert result.largest_um is None
    elif math.isinf(case["largest_um"]):
        assert result.largest_um == math.inf
    else:
        assert result.largest_um == pytest.approx(case["largest_um"], abs=2e-5)
    if "fails" in case:
        assert len(result.failures) == 1
        assert case["fails"] in result.failures[0], result.failures
    else:
        assert result.failures == []


def test_hand_calculation(tmp_path):
    # The top edge's middle (12, 10) is 9 um across and 12 um up from the
    # corner (3, -2) of one tie and mirrored from (21, -2) of the other, so the
    # right triangle gives sqrt(9^2 + 12^2) = 15 um
    case = case_named("edge_middle_between_two_ties")
    result = latchup.measure(write(case, tmp_path / "latchup.gds"), CELL)
    assert abs(result.largest_um - 15.0) < 0.005


def test_441_ties_take_under_two_seconds(tmp_path):
    gds = write(case_named("plate_with_441_ties"), tmp_path / "latchup.gds")
    start = time.process_time()
    latchup.measure(gds, CELL)
    assert time.process_time() - start < 2


def test_unsettled_search_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(latchup, "MAX_CELLS", 50)
    gds = write(case_named("plate_with_441_ties"), tmp_path / "latchup.gds")
    with pytest.raises(HavicError, match="did not settle within 50 cells"):
        latchup.measure(gds, CELL)


# MISSING AND GARBLED INPUT

def test_gds_without_the_cell_fails(tmp_path):
    gds = write(case_named("tie_at_19_99_um"), tmp_path / "latchup.gds")
    with pytest.raises(HavicError, match="has no cell other"):
        latchup.measure(gds, "other")
