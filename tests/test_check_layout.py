import os
import shutil
import subprocess
import sys
import tomllib
from decimal import Decimal

import klayout.db as db
import pytest

from conftest import CASES, compose_block, run_havic
from havic.blocks import block as blocks
from havic.checks import block_check, centroid, check_layout, extraction, ring_check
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


# BLOCKS

BLOCK = CASES / "check_block.toml"
CENTRE_FAILS = "XCENTRE: centroid: devices A and B have centroids"


def check_block(build, tmp_path, gds=None):
    block = block_check.load(BLOCK)
    gds = gds or build / "gds" / "check_block.gds"
    return check_layout.check_block(block, gds, build / "netlist" / "check_block.spice", build,
                                    tmp_path / "check")


def edited_block(build, tmp_path, change):
    layout = db.Layout()
    layout.read(str(build / "gds" / "check_block.gds"))
    change(layout)
    gds = tmp_path / "edited.gds"
    layout.write(str(gds))
    return gds


def move_centre_unit(by):
    """XCENTRE's unit device, row 2 and column 2 of check_centre, moved in x."""
    def change(layout):
        unit_instance(layout.cell("check_centre"), 2, 2).transform(db.Trans(by, 0))
    return change


def test_block_checks_each_matched_array_in_the_block_nets(composed_block, tmp_path):
    result = check_block(composed_block, tmp_path)
    assert result.failures == []
    assert (result.devices, result.rings) == (49, "ntap on VDD, ptap on VSS")
    assert [(row.cell, row.devices, row.spread_nm) for row in result.instances] == [
        ("XCENTRE check_centre", 25, 0), ("XPAIR check_pmos_pair", 24, 0)]
    # The extraction names the nets from the composer's labels alone
    names = {net for device in extraction.read(tmp_path / "check" / "check_block.lvsdb",
                                               "check_block").devices
             for net in device.nets.values()}
    assert {"BIAS", "OUT", "TAP", "GP", "SP", "VDD", "VSS"} <= names
    assert not names & {"G", "D", "S", "DA", "DB", "GA", "GB"}


@pytest.mark.parametrize("by, spread, fails", [
    (1, 1, None), (2, 2, f"{CENTRE_FAILS} 2.0 nm apart, more than 1 database unit")])
def test_block_unit_moved(composed_block, tmp_path, by, spread, fails):
    gds = edited_block(composed_block, tmp_path, move_centre_unit(by))
    result = check_block(composed_block, tmp_path, gds)
    assert result.instances[0].spread_nm == pytest.approx(spread, abs=1e-9)
    assert result.failures == ([fails] if fails else [])


def test_block_ring_without_its_tab_fails(composed_block, tmp_path):
    # The top cell's Metal1 is the tabs alone. The labels inside the arrays
    # are dropped, so without a tab a ring is on no supply.
    def untab(layout):
        layout.cell("check_block").shapes(layout.layer(*LAYERS["metal1"])).clear()
    result = check_block(composed_block, tmp_path, edited_block(composed_block, tmp_path, untab))
    rings = [text for text in result.failures if text.startswith("guard ring:")]
    assert [text.split(" ring at ")[0] for text in rings] == [
        "guard ring: ntap", "guard ring: ptap"], result.failures
    assert rings[0].endswith("not on a VDD label")
    assert rings[1].endswith("not on a VSS label")
    # XCENTRE's unit device has its source on the rail, which lost its name
    assert any(text.startswith("XCENTRE: centroid: device at") for text in result.failures)


def test_block_whose_gds_holds_another_pattern_fails(composed_block, tmp_path):
    # check_centre built from the off-centre pattern, checked against its design file
    shutil.copy(CASES / "check_centre_off.toml", tmp_path / "check_centre.toml")
    shutil.copy(CASES / "check_centre_off.pattern", tmp_path)
    shutil.copytree(composed_block, tmp_path / "build")
    build = compose_block(BLOCK, [tmp_path / "check_centre.toml"], tmp_path / "build")
    result = check_block(build, tmp_path)
    assert len(result.failures) == 1
    assert result.failures[0].startswith(CENTRE_FAILS), result.failures


def test_block_with_merged_extraction_is_refused(composed_block, tmp_path):
    block = block_check.load(BLOCK)
    gds = composed_block / "gds" / "check_block.gds"
    flat = block_check.flatten(gds, "check_block", tmp_path)
    script = design.kit_folder(block.kit) / extraction.RUN_LVS
    subprocess.run([sys.executable, str(script), f"--layout={flat}",
                    f"--netlist={composed_block / 'netlist' / 'check_block.spice'}",
                    f"--run_dir={tmp_path}", "--topcell=check_block", "--run_mode=deep"],
                   check=True, capture_output=True, timeout=600)
    merged = extraction.read(tmp_path / "check_block.lvsdb", "check_block")
    sites, failures = block_check.placed_arrays(block, composed_block, gds)
    assert failures == []
    failures, _ = check_layout.check_arrays(block, sites, merged)
    for name in ("XCENTRE", "XPAIR"):
        assert any(text.startswith(f"{name}: centroid:")
                   and "a merged extraction or a resized unit is refused" in text
                   for text in failures), failures


def test_block_gds_placed_otherwise_than_its_file_fails(composed_block, tmp_path):
    def shift(layout):
        top = layout.cell("check_block")
        instance = next(i for i in top.each_inst()
                        if layout.cell(i.cell_index).name == "check_centre")
        instance.transform(db.Trans(5, 0))
    gds = edited_block(composed_block, tmp_path, shift)
    _, failures = block_check.placed_arrays(block_check.load(BLOCK), composed_block, gds)
    assert failures == ["instance XCENTRE: the GDS does not place check_centre at (0.000, "
                        "0.000) um in R0, as the block file does; compose the block again",
                        "the GDS also places check_centre where the block file does not; "
                        "compose the block again"]


def test_missing_block_gds_fails(composed_block, tmp_path):
    result = check_block(composed_block, tmp_path, tmp_path / "none.gds")
    assert result.failures == [
        f"cannot check: check_block: GDS {tmp_path / 'none.gds'} not found"]


def test_block_without_layout_fails(tmp_path):
    results = check_layout.check_all([CASES / "two_nmos_block.toml"], tmp_path)
    assert [(r.cell, r.failures) for r in results] == [
        ("two_nmos_block", ["cannot check: block two_nmos_block has no [layout] table, so "
                            "the composer draws no layout of it"])]


def test_garbled_block_file_fails(tmp_path):
    result = run_havic("check-layout", CASES / "garbled_block.toml", "--build", tmp_path)
    assert result.returncode == 1
    assert result.stdout.startswith("check-layout: FAIL, ")
    assert "garbled_block.toml: design or block file is not valid TOML" in result.stdout


def test_block_command_checks_blocks_beside_cells(composed_block):
    result = run_havic("check-layout", CASES / "check_pmos_pair.toml", BLOCK,
                       CASES / "two_nmos_block.toml", "--build", composed_block)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert any(line.startswith("  XCENTRE check_centre ") for line in lines)
    assert lines[-1].startswith("check-layout: FAIL, 1 of 3 cells,")


# BLOCK DEVICES BY OUTLINE

def placed_at(x, y):
    return Device("sg13_lv_nmos", x, y, Decimal(1), Decimal(1),
                  {"S": "S", "G": "G", "D": "D", "B": "VSS"})


@pytest.fixture
def sites():
    block = block_check.load(BLOCK)
    # Outlines in nm, the second overlapping the first from x = 900
    return [block_check.Site(block.instances[0], (0, 0, 1000, 1000)),
            block_check.Site(block.instances[1], (900, 0, 2000, 1000))]


def test_devices_go_to_the_outline_that_holds_them(sites):
    extracted = extraction.Extraction("check_block", 0.001,
                                      [placed_at(500, 500), placed_at(1500, 0)], None)
    found, failures = block_check.share(extracted, sites)
    assert failures == []
    assert {name: [(d.x, d.y) for d in devices] for name, devices in found.items()} == {
        "XCENTRE": [(500, 500)], "XPAIR": [(1500, 0)]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_devices_outside_or_in_two_outlines_fail(sites, order):
    devices = [placed_at(2001, 500), placed_at(950, 500)]
    extracted = extraction.Extraction("check_block", 0.001, [devices[i] for i in order], None)
    _, failures = block_check.share(extracted, sites)
    assert failures == [
        "1 of 2 gates lie inside no MOS array's outline, the first at (2.001, 0.500) um",
        "1 of 2 gates lie inside two outlines, the first at (0.950, 0.500) um"]


def test_array_nets_take_the_block_names():
    instance = block_check.load(BLOCK).instances[0]
    mapped = block_check.in_block_nets(instance.cell, instance)
    assert mapped.nets == {"A": {"d": "BIAS", "g": "BIAS", "s": "VSS"},
                           "B": {"d": "OUT", "g": "BIAS", "s": "TAP"}}
    assert instance.cell.nets["B"] == {"d": "D", "g": "G", "s": "S"}


@pytest.mark.parametrize("count, fails", [
    (11, "XLEFT: 11 gates inside its outline, small_nmos has 12"),
    (12, None),
    (13, "XLEFT: 13 gates inside its outline, small_nmos has 12"),
])
def test_unmatched_array_needs_its_number_of_gates(count, fails):
    # small_nmos holds 12 units, XRIGHT all of them in every case
    block = block_check.load(CASES / "two_nmos_block.toml")
    left, load, right = block.instances
    sites = [block_check.Site(left, (0, 0, 1000, 1000)),
             block_check.Site(load, (2000, 0, 3000, 1000)),
             block_check.Site(right, (4000, 0, 5000, 1000))]
    devices = ([placed_at(10 * n, 0) for n in range(count)]
               + [placed_at(4000 + 10 * n, 0) for n in range(12)])
    extracted = extraction.Extraction("two_nmos_block", 0.001, devices, None)
    failures, rows = check_layout.check_arrays(block, sites, extracted)
    assert failures == ([fails] if fails else [])
    assert rows == []


# PLACED BLOCKS

def placed_block(count_inside):
    """two_nmos_block placed whole as XINNER beside an array of its own, XLEFT."""
    inner = block_check.load(CASES / "two_nmos_block.toml")
    left = inner.instances[0]
    outer = blocks.Block(
        block="outer", source="", kit=inner.kit, ports=["VSS"],
        instances=[left, blocks.Instance(name="XINNER", cell=inner,
                                                     nets={port: port for port in inner.ports})])
    sites = [block_check.Site(left, (0, 0, 1000, 1000)),
             block_check.Site(outer.instances[1], (2000, 0, 5000, 1000))]
    devices = ([placed_at(10 * n, 0) for n in range(12)]
               + [placed_at(2000 + 10 * n, 0) for n in range(count_inside)])
    return outer, sites, extraction.Extraction("outer", 0.001, devices, None)


def test_placed_block_counts_all_its_mos_gates():
    # Both small_nmos arrays, 12 units each, and no gate of the resistor
    inner = block_check.load(CASES / "two_nmos_block.toml")
    assert block_check.unit_count(inner) == 24


@pytest.mark.parametrize("count, fails", [
    (23, "XINNER: 23 gates inside its outline, two_nmos_block has 24"),
    (24, None),
    (25, "XINNER: 25 gates inside its outline, two_nmos_block has 24"),
])
def test_placed_block_needs_its_number_of_gates(count, fails):
    outer, sites, extracted = placed_block(count)
    found, failures = block_check.share(extracted, sites)
    assert failures == []
    assert len(found["XINNER"]) == count
    failures, rows = check_layout.check_arrays(outer, sites, extracted)
    assert failures == ([fails] if fails else [])
    assert rows == []


def test_flatten_of_a_placed_block_missing_from_the_gds_fails(composed_block, tmp_path):
    gds = composed_block / "gds" / "check_block.gds"
    with pytest.raises(HavicError, match="has no cell nokit_inner"):
        block_check.flatten(gds, "check_block", tmp_path, ["nokit_inner"])


def test_flatten_takes_a_placed_block_down_to_its_arrays(composed_block, tmp_path):
    # check_block placed whole inside a new top cell
    source = composed_block / "gds" / "check_block.gds"
    layout = db.Layout()
    layout.read(str(source))
    inner = layout.cell("check_block")
    arrays = sorted(layout.cell(i.cell_index).name for i in inner.each_inst())
    top = layout.create_cell("outer")
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(1000, 2000)))
    gds = tmp_path / "outer_source.gds"
    layout.write(str(gds))
    flat = block_check.flatten(gds, "outer", tmp_path / "flat", ["check_block"])
    result = db.Layout()
    result.read(str(flat))
    names = {cell.name for cell in result.each_cell()}
    assert "check_block" not in names
    assert not set(arrays) & names
    assert result.cell("outer").bbox() == inner.bbox().moved(1000, 2000)
