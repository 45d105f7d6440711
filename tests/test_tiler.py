import os

import klayout.db as db
import pytest

from conftest import FIXTURES, run_havic
from havic.compiler import design
from havic.compiler.build import ECHOED_LINES, tiler_error

TOP_ONLY = {"activ": (1, 0), "nwell": (31, 0), "psd": (14, 0)}
TEXT_LAYERS = [(8, 25), (30, 25)]
# ends_rows and ends_mirror have a dummy at each end of every row and no dummy
# rows, and flipped_rows mirrors every second row
CELLS = ["small_nmos", "small_pmos", "current_mirror", "ends_rows", "ends_mirror",
         "flipped_rows"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    import os
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the tiler tests need the kit")
    out = tmp_path_factory.mktemp("build")
    from conftest import CASES
    result = run_havic("build", *[CASES / f"{cell}.toml" for cell in CELLS], "--out", out)
    assert result.returncode == 0, result.stderr
    return out


def read(out, cell):
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{cell}.gds"))
    return layout, layout.cell(cell)


def top_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    region = db.Region(cell.shapes(index)) if index is not None else db.Region()
    return region.merged()


@pytest.mark.parametrize("cell", CELLS)
def test_every_unit_is_placed_once(built, cases, cell):
    layout, top = read(built, cell)
    units = design.load(cases / f"{cell}.toml").pattern.units()
    instances = list(top.each_inst())
    assert len(instances) == len(units)
    places = {(inst.trans.disp.x, inst.trans.disp.y) for inst in instances}
    assert len(places) == len(units)
    assert len({x for x, _ in places}) * len({y for _, y in places}) == len(units)


@pytest.mark.parametrize("cell", CELLS)
def test_ring_is_closed_around_every_unit(built, cell):
    layout, top = read(built, cell)
    ring = top_region(layout, top, TOP_ONLY["activ"])
    assert ring.count() == 1
    polygon = next(iter(ring.each()))
    assert polygon.holes() == 1
    hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    for inst in top.each_inst():
        assert (db.Region(inst.bbox()) - hole).is_empty()


def test_every_second_row_is_mirrored(built):
    _, top = read(built, "flipped_rows")
    rows = {}
    for inst in top.each_inst():
        rows.setdefault(inst.bbox().center().y, set()).add(inst.trans.is_mirror())
    assert [rows[y] for y in sorted(rows)] == [{False}, {True}, {False}, {True}]


def test_nmos_ring_is_p_plus_and_pmos_sits_in_one_well(built):
    layout, top = read(built, "small_nmos")
    ring = top_region(layout, top, TOP_ONLY["activ"])
    assert (ring - top_region(layout, top, TOP_ONLY["psd"])).is_empty()
    layout, top = read(built, "small_pmos")
    ring = top_region(layout, top, TOP_ONLY["activ"])
    well = top_region(layout, top, TOP_ONLY["nwell"])
    assert well.count() == 1 and (ring - well).is_empty()
    assert (ring & top_region(layout, top, TOP_ONLY["psd"])).is_empty()


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_is_labelled_once(built, cases, cell):
    layout, top = read(built, cell)
    labels = []
    for layer in TEXT_LAYERS:
        index = layout.find_layer(*layer)
        if index is not None:
            labels += [shape.text.string for shape in top.shapes(index).each()
                       if shape.is_text()]
    assert sorted(labels) == sorted(design.load(cases / f"{cell}.toml").ports())


def test_netlist_is_written_beside_layout(built):
    text = (built / "netlist" / "small_nmos.spice").read_text()
    assert text.splitlines()[1] == ".subckt small_nmos DA G DB VSS"


# TEMPORARY FOLDER

def test_build_ignores_a_busy_temporary_folder(tmp_path, cases, kit_present):
    # A directory under the preprocessed module's name stops the kit's PCell
    # library from writing it, as a concurrent run's file would
    caller = tmp_path / "tmp"
    (caller / "ptap1_code_pre.py").mkdir(parents=True)
    env = dict(os.environ, TMPDIR=str(caller))
    result = run_havic("build", cases / "small_nmos.toml", "--out", tmp_path / "out", env=env)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out" / "gds" / "small_nmos.gds").is_file()
    assert [path.name for path in caller.iterdir()] == ["ptap1_code_pre.py"]
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["gds", "netlist"]


def test_tiler_error_carries_the_lines_before_it():
    text = (FIXTURES / "klayout_pcell_library_error.txt").read_text()
    message = tiler_error(text)
    assert message.startswith("designs/nmos_abab_w2u_l2u.toml: tiler: the kit's PCell library")
    echoed = message.split("; klayout printed before it: ")[1].split(" | ")
    assert echoed[0].startswith("ERROR: ") and "UnboundLocalError" in echoed[0]
    assert echoed[-1].endswith("autorun.lym:8 (class UnboundLocalError)")


def test_tiler_error_keeps_only_the_last_lines():
    text = "".join(f"line {n}\n" for n in range(20)) + "havic: error: x: tiler: failed\n"
    echoed = tiler_error(text).split("; klayout printed before it: ")[1].split(" | ")
    assert echoed == [f"line {n}" for n in range(20 - ECHOED_LINES, 20)]


def test_tiler_error_without_our_line_is_none():
    assert tiler_error("ERROR: something\n") is None
