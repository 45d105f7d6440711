import time
import tomllib

import klayout.db as db
import pytest

from conftest import CASES
from havic.compiler.tiler import LAYERS
from havic.errors import HavicError
from havic.rules import wide_metal

CASE_LIST = tomllib.loads((CASES / "wide_metal_layouts.toml").read_text())["case"]
CELL = "wide_metal"


def drawn(case):
    """Each layout of a case, as (id, boxes per layer name, expected classes)."""
    if "shapes" in case:
        return [(case["name"], case["shapes"], case["expect"])]
    layouts = []
    for name in case["layers"]:
        expect = [{"layer": name, **item} for item in case["expect"]]
        label = case["name"] if len(case["layers"]) == 1 else f"{case['name']}-{name}"
        layouts.append((label, {name: case["boxes"]}, expect))
    return layouts


LAYOUTS = [layout for case in CASE_LIST for layout in drawn(case)]
BY_NAME = {case["name"]: case for case in CASE_LIST}


def write(shapes, gds, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(CELL)
    for name, boxes in shapes.items():
        layer = top.shapes(layout.layer(*LAYERS[name]))
        for box in boxes:
            layer.insert(db.DBox(*box))
    layout.write(str(gds))
    return gds


def found(results, rule, layer):
    return next(r for r in results if (r.rule, r.layer) == (rule, layer))


# WRITTEN LAYOUTS

@pytest.mark.parametrize("label, shapes, expect", LAYOUTS, ids=[item[0] for item in LAYOUTS])
def test_written_layout(label, shapes, expect, tmp_path):
    results = wide_metal.measure(write(shapes, tmp_path / "case.gds"), CELL)
    expected = {(item["rule"], item["layer"]): item for item in expect}
    for result in results:
        item = expected.get((result.rule, result.layer))
        if item is None:
            assert (result.smallest_um, result.where, result.failures) == (None, None, [])
            continue
        assert result.smallest_um == pytest.approx(item["smallest"], abs=1e-9)
        assert len(result.failures) == item["failures"], result.failures
        if "where" in item:
            assert result.where == pytest.approx(tuple(item["where"]), abs=1e-9)
        if result.failures:
            assert f"space {item['smallest']:.3f} um at" in result.failures[0]


def test_failure_message(tmp_path):
    case = BY_NAME["m1_e_space_under"]
    results = wide_metal.measure(write({"metal1": case["boxes"]}, tmp_path / "case.gds"), CELL)
    assert found(results, "M1.e", "metal1").failures == [case["message"]]


def test_hand_figure(tmp_path):
    # Line A spans x 0 to 1 and y 0 to 10. B faces it from 1.2 over y 0 to
    # 0.9, a run under 1 um, so it is in no class. C faces it from 1.35 over
    # y 2 to 6, a space of 0.35 um. D ends at x -0.25 and faces A over the
    # whole 10 um, a space of 0 - (-0.25) = 0.25 um, at x -0.125 and y 5.
    space = 0 - (-0.25)
    where = ((-0.25 + 0) / 2, (0 + 10) / 2)
    case = BY_NAME["hand_figure"]
    results = wide_metal.measure(write(case["shapes"], tmp_path / "case.gds"), CELL)
    result = found(results, "Mn.e", "metal3")
    assert result.smallest_um == pytest.approx(space, abs=0.005)
    assert result.where == pytest.approx(where, abs=0.005)


def test_every_class_is_reported(tmp_path):
    results = wide_metal.measure(write({}, tmp_path / "empty.gds"), CELL)
    table = [(r.rule, r.layer, r.width_um, r.run_um, r.limit_um) for r in results]
    uppers = ["metal2", "metal3", "metal4", "metal5"]
    assert table == ([("M1.e", "metal1", 0.3, 1, 0.22), ("M1.f", "metal1", 10, 10, 0.6)]
                     + [("Mn.e", name, 0.39, 1, 0.24) for name in uppers]
                     + [("Mn.f", name, 10, 10, 0.6) for name in uppers]
                     + [("TM2.bR", "topmetal2", 5, 50, 5)])
    assert all(r.smallest_um is None and r.failures == [] for r in results)


# ARRAY SIZE
# 625 sites of 4 um per metal layer, a narrow neighbour 0.23 um off the wide
# line at every other site, and 6 um TopMetal2 straps

def test_array_runs_within_a_second(tmp_path):
    shapes = {}
    for name in ("metal1", "metal2", "metal3", "metal4", "metal5"):
        boxes = shapes[name] = []
        for row in range(25):
            for column in range(25):
                x, y = column * 4, row * 4
                boxes.append([x, y, x + 0.5, y + 3.5])
                if (row + column) % 2:
                    boxes.append([x + 0.73, y, x + 0.93, y + 3.5])
    shapes["topmetal2"] = [[column * 12, 0, column * 12 + 6, 100] for column in range(8)]
    gds = write(shapes, tmp_path / "array.gds")
    start = time.perf_counter()
    results = wide_metal.measure(gds, CELL)
    assert time.perf_counter() - start < 1
    assert found(results, "M1.e", "metal1").failures == []
    assert all(len(found(results, "Mn.e", name).failures) == 312
               for name in ("metal2", "metal3", "metal4", "metal5"))
    assert found(results, "TM2.bR", "topmetal2").smallest_um == pytest.approx(6)


# MISSING AND GARBLED INPUT

def test_gds_without_the_cell_fails(tmp_path):
    gds = write({"metal1": [[0, 0, 0.5, 5]]}, tmp_path / "case.gds")
    with pytest.raises(HavicError, match="has no cell other"):
        wide_metal.measure(gds, "other")


def test_coarse_database_unit_fails(tmp_path):
    # Half of 0.3 um falls between 4 nm grid points
    gds = write({"metal1": [[0, 0, 0.5, 5]]}, tmp_path / "case.gds", dbu=0.004)
    with pytest.raises(HavicError, match="not a whole number of database units"):
        wide_metal.measure(gds, CELL)
