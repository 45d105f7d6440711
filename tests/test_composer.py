import copy
import json
import shutil

import klayout.db as db
import pytest

from conftest import CASES, run_havic
from havic.blocks import block, composer
from havic.compiler.tiler import LAYERS
from havic.errors import HavicError

NMOS = "composer_nmos"
PMOS = "composer_pmos"
RAILS = {NMOS: "VSS", PMOS: "VDD"}
WELLS = {NMOS: "psd", PMOS: "nwell"}

# WRITTEN ARRAYS
# A stand-in array is its outline (pSD or NWell), a closed Metal1 ring
# labelled with its rail and one labelled Metal3 trunk for each port. Its
# origin sits off the outline's lower left, as the tiler's does, so that a
# place that ignored the origin would miss.
WIDTH, HEIGHT = 8000, 5000
ORIGIN = (-1000, -500)
RING_INSET, RING_WIDTH = 180, 400
TRUNKS = {"D": (2000, 1500, 3500), "G": (5000, 1500, 3500)}


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def write_array(folder, cell, trunks=None, size=(WIDTH, HEIGHT), ring_label=None, adrift=()):
    """A stand-in array's GDS.

    Trunks give each port's x and y range from the outline's lower left. A
    port of None draws its trunk without a label, and a port in adrift gets
    its label 1 um beside its trunk.
    """
    trunks = TRUNKS if trunks is None else trunks
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    x0, y0 = ORIGIN
    x1, y1 = x0 + size[0], y0 + size[1]
    top.shapes(layer(layout, WELLS.get(cell, "psd"))).insert(db.Box(x0, y0, x1, y1))
    outer = db.Box(x0 + RING_INSET, y0 + RING_INSET, x1 - RING_INSET, y1 - RING_INSET)
    ring = db.Region(outer) - db.Region(outer.enlarged(-RING_WIDTH, -RING_WIDTH))
    top.shapes(layer(layout, "metal1")).insert(ring)
    label = RAILS.get(cell, "VSS") if ring_label is None else ring_label
    top.shapes(layer(layout, "metal1_text")).insert(
        db.Text(label, db.Trans((x0 + x1) // 2, outer.bottom + RING_WIDTH // 2)))
    for port, (x, low, high) in trunks.items():
        top.shapes(layer(layout, "metal3")).insert(
            db.Box(x0 + x - 150, y0 + low, x0 + x + 150, y0 + high))
        if port is not None:
            beside = 1000 if port in adrift else 0
            top.shapes(layer(layout, "metal3_text")).insert(
                db.Text(port, db.Trans(x0 + x + beside, y0 + (low + high) // 2)))
    path = folder / "gds" / f"{cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


# BLOCK FILES

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def block_text(plan):
    lines = [f"kit = {toml_value(plan['kit'])}", f"block = {toml_value(plan['block'])}",
             f"ports = {toml_value(plan['ports'])}"]
    if "layout" in plan:
        lines.append("[layout]")
        lines += [f"{key} = {toml_value(value)}" for key, value in plan["layout"].items()]
    for name, entry in plan["instances"].items():
        lines.append(f"[instances.{name}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def instance(cell, nets, place, orientation="R0"):
    return {"cell": cell, "nets": nets, "place": place, "orientation": orientation}


def small_plan():
    """Four arrays in three rows; MID joins rows 0 and 2 and so needs a bridge."""
    return {
        "kit": "ihp-sg13g2",
        "block": "composer_small",
        "ports": ["VDD", "VSS", "IN", "OUT"],
        "layout": {"rows": [0, 10, 20], "pins": {"IN": 1, "OUT": 1}},
        "instances": {
            "XN1": instance(NMOS, {"D": "OUT", "G": "IN", "VSS": "VSS"}, [0, 0], "R0"),
            "XN2": instance(NMOS, {"D": "MID", "G": "IN", "VSS": "VSS"}, [10, 0], "R180"),
            "XP1": instance(PMOS, {"D": "OUT", "G": "IN", "VDD": "VDD"}, [0, 10], "MX"),
            "XP2": instance(PMOS, {"D": "MID", "G": "MID", "VDD": "VDD"}, [0, 20], "MY"),
        },
    }


@pytest.fixture
def folder(tmp_path, kit_present):
    """A block folder with both design files and their arrays built under build/."""
    for cell in (NMOS, PMOS):
        shutil.copy(CASES / f"{cell}.toml", tmp_path)
        write_array(tmp_path / "build", cell)
    return tmp_path


def load(folder, plan):
    path = folder / f"{plan['block']}.toml"
    path.write_text(block_text(plan))
    return block.load(path)


def compose(folder, plan):
    return composer.compose(load(folder, plan), folder / "build")


def refused(folder, plan):
    with pytest.raises(HavicError) as caught:
        compose(folder, plan)
    return str(caught.value)


def plan_with(change, plan=None):
    plan = copy.deepcopy(plan or small_plan())
    change(plan)
    return plan


def texts_on(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return {}
    found = {}
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.setdefault(shape.text.string, []).append(db.Point(shape.text.x, shape.text.y))
    return found


def region_on(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region(cell.shapes(index)).merged() if index is not None else db.Region()


def covers(region, point):
    return not region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


# NORMAL OPERATION

@pytest.fixture
def composed(folder):
    plan = small_plan()
    placed, _ = compose(folder, plan)
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / "composer_small.gds"))
    return plan, placed, layout, layout.cell("composer_small")


def test_each_array_is_one_cell_placed_once_per_instance(composed):
    plan, _, layout, top = composed
    names = [cell.name for cell in layout.each_cell()]
    assert names.count(NMOS) == 1 and names.count(PMOS) == 1
    placed = [layout.cell(inst.cell_index).name for inst in top.each_inst()]
    assert sorted(placed) == sorted(entry["cell"] for entry in plan["instances"].values())
    for cell in (NMOS, PMOS):
        assert not region_on(layout, layout.cell(cell), "metal1").is_empty()


# Where each orientation sends the unit vectors along x and y
TURNS = {"R0": ((1, 0), (0, 1)), "R180": ((-1, 0), (0, -1)), "MX": ((1, 0), (0, -1)),
         "MY": ((-1, 0), (0, 1))}


@pytest.mark.parametrize("name, orientation", [
    ("XN1", "R0"), ("XN2", "R180"), ("XP1", "MX"), ("XP2", "MY")])
def test_instance_takes_its_orientation_and_its_place(composed, name, orientation):
    plan, _, layout, top = composed
    entry = plan["instances"][name]
    assert entry["orientation"] == orientation
    x, y = (round(value * 1000) for value in entry["place"])
    found = [inst for inst in top.each_inst()
             if (inst.bbox().left, inst.bbox().bottom) == (x, y)]
    assert len(found) == 1
    inst = found[0]
    assert layout.cell(inst.cell_index).name == entry["cell"]
    axes = [inst.trans * db.Vector(1, 0), inst.trans * db.Vector(0, 1)]
    assert [(axis.x, axis.y) for axis in axes] == list(TURNS[orientation])
    assert (inst.bbox().width(), inst.bbox().height()) == (WIDTH, HEIGHT)


def test_mirror_moves_the_trunks_of_the_array(composed):
    _, placed, _, _ = composed
    terminals = {(item.name, terminal.port): terminal.box
                 for item in placed for terminal in item.terminals}
    # D lies 2 um from the lower left and G 5 um; MY and R180 turn that round
    for name, left in (("XN1", 0), ("XP1", 0)):
        assert terminals[(name, "D")][0] == left + 2000 - 150
        assert terminals[(name, "G")][0] == left + 5000 - 150
    for name, left in (("XN2", 10000), ("XP2", 0)):
        assert terminals[(name, "D")][2] == left + WIDTH - 2000 + 150
        assert terminals[(name, "G")][2] == left + WIDTH - 5000 + 150
    # MX keeps x and turns y round, R180 turns both
    assert terminals[("XP1", "D")][1] == 10000 + HEIGHT - 3500
    assert terminals[("XN2", "D")][1] == HEIGHT - 3500


def test_side_straps_carry_supply_pins(composed):
    _, placed, layout, top = composed
    labels = texts_on(layout, top, "metal3_text")
    pins = region_on(layout, top, "metal3_pin")
    left = min(item.outline[0] for item in placed)
    right = max(item.outline[2] for item in placed)
    assert sorted(labels) == ["VDD", "VSS"]
    (vss,), (vdd,) = labels["VSS"], labels["VDD"]
    assert vss.x < left and vdd.x > right
    assert covers(pins, vss) and covers(pins, vdd)
    assert covers(region_on(layout, top, "metal3"), vss)


def test_every_joined_net_is_labelled_on_metal4(composed):
    _, _, layout, top = composed
    labels = texts_on(layout, top, "metal4_text")
    assert sorted(labels) == ["IN", "MID", "OUT"]
    metal = region_on(layout, top, "metal4")
    for points in labels.values():
        assert len(points) == 1 and covers(metal, points[0])


def test_port_label_has_a_pin_and_inner_label_none(composed):
    _, _, layout, top = composed
    labels = texts_on(layout, top, "metal4_text")
    pins = region_on(layout, top, "metal4_pin")
    assert covers(pins, labels["IN"][0]) and covers(pins, labels["OUT"][0])
    assert not covers(pins, labels["MID"][0])
    assert pins.count() == 2


def test_net_in_rows_zero_and_two_is_bridged_on_metal5(composed):
    _, placed, layout, top = composed
    bridges = region_on(layout, top, "metal5")
    assert bridges.count() == 1
    box = bridges.bbox()
    middle = next(item for item in placed if item.name == "XP1")
    assert box.bottom < middle.outline[1] and box.top > middle.outline[3]
    assert region_on(layout, top, "via4").count() == 2
    probe = conductors(layout, top)
    mid = texts_on(layout, top, "metal4_text")["MID"][0]
    assert probe("metal5", box.center()) == probe("metal4", mid)


# Conductors from Metal1 to Metal5, joined by their vias
CONDUCTORS = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
              "topvia1", "topmetal1"]


def conductors(layout, top):
    """A probe that names the conductor under a point of a layer, on a flat copy."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    flat_top = flat.create_cell(top.name)
    flat_top.copy_tree(top)
    flat_top.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    layers = {name: extractor.make_layer(flat.layer(*LAYERS[name]), name)
              for name in CONDUCTORS}
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    def probe(name, point):
        net = extractor.probe_net(layers[name], point)
        assert net is not None, f"nothing on {name} at {point}"
        return net.cluster_id

    return probe


def array_points(layout, top, plan):
    """Each block net's labelled points in the placed arrays, and each ring's."""
    found = {}
    places = {tuple(round(value * 1000) for value in entry["place"]): entry
              for entry in plan["instances"].values()}
    for inst in top.each_inst():
        entry = places[(inst.bbox().left, inst.bbox().bottom)]
        cell = layout.cell(inst.cell_index)
        for name in ("metal3", "metal1"):
            for port, points in texts_on(layout, cell, f"{name}_text").items():
                for point in points:
                    found.setdefault(entry["nets"][port], []).append(
                        (name, inst.trans * point))
    return found


def assert_one_conductor_each(probe, points):
    found = {net: {probe(name, point) for name, point in spots} for net, spots in points.items()}
    assert all(len(ids) == 1 for ids in found.values()), found
    assert len({ids.pop() for ids in found.values()}) == len(found), found


def test_each_net_is_one_conductor_apart_from_every_other(composed):
    plan, _, layout, top = composed
    points = array_points(layout, top, plan)
    for name in ("metal3", "metal4"):
        for net, spots in texts_on(layout, top, f"{name}_text").items():
            points.setdefault(net, []).extend((name, spot) for spot in spots)
    assert sorted(points) == ["IN", "MID", "OUT", "VDD", "VSS"]
    assert_one_conductor_each(conductors(layout, top), points)


# A resistor array brings its end A out as a Metal1 head, not a trunk
def test_resistor_head_on_metal1_is_joined_by_a_via_stack(folder):
    shutil.copy(CASES / "resistor_series.toml", folder)
    path = write_array(folder / "build", "resistor_series", trunks={"B": (6000, 1500, 3500)})
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("resistor_series")
    x, y = ORIGIN[0] + 2000, ORIGIN[1] + 2300
    cell.shapes(layer(layout, "metal1")).insert(db.Box(x - 300, y - 300, x + 300, y + 300))
    cell.shapes(layer(layout, "metal1_text")).insert(db.Text("A", db.Trans(x, y)))
    layout.write(str(path))
    plan = {
        "kit": "ihp-sg13g2", "block": "composer_head", "ports": ["VSS", "OUT"],
        "layout": {"rows": [0], "pins": {"OUT": 0}},
        "instances": {
            "XR": instance("resistor_series", {"A": "MID", "B": "OUT", "VSS": "VSS"}, [0, 0]),
            "XN": instance(NMOS, {"D": "MID", "G": "OUT", "VSS": "VSS"}, [10, 0]),
        },
    }
    placed, _ = compose(folder, plan)
    head = next(t for item in placed for t in item.terminals if t.port == "A")
    assert head.layer == "metal1"
    written = db.Layout()
    written.read(str(folder / "build" / "gds" / "composer_head.gds"))
    top = written.cell("composer_head")
    points = array_points(written, top, plan)
    assert sorted(points) == ["MID", "OUT", "VSS"]
    assert_one_conductor_each(conductors(written, top), points)


# OUTLINES

def pair_plan(x, y=0, reverse=False):
    """Two arrays in one row, the second with its lower left at (x, y) um."""
    entries = [("XA", instance(NMOS, {"D": "NA", "G": "NB", "VSS": "VSS"}, [0, 0])),
               ("XB", instance(NMOS, {"D": "NA", "G": "NB", "VSS": "VSS"}, [x, y]))]
    if reverse:
        entries.reverse()
    return {"kit": "ihp-sg13g2", "block": "composer_pair", "ports": ["VSS"],
            "layout": {"rows": [0], "pins": {}}, "instances": dict(entries)}


@pytest.mark.parametrize("reverse", [False, True])
def test_overlapping_outlines_are_refused_naming_both(folder, reverse):
    message = refused(folder, pair_plan(4, reverse=reverse))
    assert "XA" in message and "XB" in message and "overlap" in message


@pytest.mark.parametrize("reverse", [False, True])
def test_touching_outlines_are_refused_as_overlap(folder, reverse):
    message = refused(folder, pair_plan(8, reverse=reverse))
    assert "XA" in message and "XB" in message and "overlap" in message


# One 5 nm step under NW.b's 0.62 um, exactly at it and one step over
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("space, accepted", [(0.615, False), (0.62, True), (0.625, True)])
def test_outlines_keep_the_kit_spacing(folder, reverse, space, accepted):
    plan = pair_plan(round(8 + space, 3), reverse=reverse)
    if accepted:
        compose(folder, plan)
        return
    message = refused(folder, plan)
    assert "XA" in message and "XB" in message
    assert "0.615 um apart" in message and "0.620 um (NW.b)" in message


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("step, accepted", [(0.435, False), (0.44, True)])
def test_corner_to_corner_spacing_is_the_diagonal(folder, reverse, step, accepted):
    plan = pair_plan(round(8 + step, 3), round(5 + step, 3), reverse=reverse)
    if accepted:
        compose(folder, plan)
        return
    message = refused(folder, plan)
    assert "XA" in message and "XB" in message and "NW.b" in message


# JOINS

def test_array_without_a_labelled_terminal_is_refused(folder):
    write_array(folder / "build", PMOS, trunks={"D": TRUNKS["D"], None: TRUNKS["G"]})
    message = refused(folder, small_plan())
    assert "instance XP1" in message and "port G" in message


def test_label_beside_its_trunk_is_no_terminal(folder):
    write_array(folder / "build", NMOS, adrift={"G"})
    message = refused(folder, small_plan())
    assert "instance XN1" in message and "port G" in message


def test_join_in_a_channel_that_a_row_does_not_border_is_refused(folder):
    plan = plan_with(lambda plan: plan["layout"].update(joins={"MID": 1}))
    message = refused(folder, plan)
    assert "net MID has no join" in message and "instance XP2" in message


def test_join_of_a_net_without_terminals_is_refused(folder):
    plan = plan_with(lambda plan: plan["layout"].update(joins={"SPARE": 1}))
    assert "layout.joins names SPARE" in refused(folder, plan)


def test_join_in_a_missing_channel_is_refused(folder):
    plan = plan_with(lambda plan: plan["layout"].update(joins={"OUT": 4}))
    message = refused(folder, plan)
    assert "net OUT" in message and "channel 4 does not exist" in message


# OUT's trunk rises into channel 1 only when a join sends it there
@pytest.mark.parametrize("joins, rises", [({}, False), ({"OUT": 1}, True)])
def test_join_sends_a_net_to_its_channel(folder, joins, rises):
    plan = trunk_plan()
    plan["layout"]["joins"] = joins
    compose(folder, plan)
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / "composer_trunks.gds"))
    risers = region_on(layout, layout.cell("composer_trunks"), "metal3")
    above = db.Region(db.Box(1850, HEIGHT + 1, 2150, HEIGHT + 3000))
    assert (not risers.interacting(above).is_empty()) == rises


# PINS

def test_signal_port_without_a_pin_is_refused(folder):
    plan = plan_with(lambda plan: plan["layout"]["pins"].pop("OUT"))
    assert "port OUT has no pin" in refused(folder, plan)


@pytest.mark.parametrize("net", ["SPARE", "MID", "VDD"])
def test_pin_naming_no_signal_port_is_refused(folder, net):
    plan = plan_with(lambda plan: plan["layout"]["pins"].update({net: 1}))
    assert f"layout.pins names {net}" in refused(folder, plan)


def test_pin_in_a_missing_channel_is_refused(folder):
    plan = plan_with(lambda plan: plan["layout"]["pins"].update(OUT=4))
    message = refused(folder, plan)
    assert "port OUT" in message and "channel 4 does not exist" in message


@pytest.mark.parametrize("channel", ["1", -1, True, 1.0])
def test_garbled_pin_channel_is_refused(folder, channel):
    plan = plan_with(lambda plan: plan["layout"]["pins"].update(OUT=channel))
    assert "layout.pins.OUT" in refused(folder, plan)


# GARBLED PLAN

@pytest.mark.parametrize("place, message", [
    ("0, 0", "is not [x, y] in um"),
    ([0], "is not [x, y] in um"),
    ([0, 0, 0], "is not [x, y] in um"),
    ([0, "0"], "is not [x, y] in um"),
    ([True, 0], "is not [x, y] in um"),
    ([float("nan"), 0], "is not [x, y] in um"),
    ([0, float("inf")], "is not [x, y] in um"),
    ([0.0025, 0], "off the 5 nm grid"),
    ([0.001, 0], "off the 5 nm grid"),
    ([0.0001, 0], "off the 5 nm grid"),
])
def test_garbled_place_is_refused(folder, place, message):
    plan = plan_with(lambda plan: plan["instances"]["XN2"].update(place=place))
    text = refused(folder, plan)
    assert "instance XN2" in text and message in text


def test_missing_place_is_refused(folder):
    plan = plan_with(lambda plan: plan["instances"]["XN2"].pop("place"))
    assert "instance XN2 has no place" in refused(folder, plan)


@pytest.mark.parametrize("orientation", ["R90", "r0", 90, ["R0"], {"R0": 1}])
def test_garbled_orientation_is_refused(folder, orientation):
    plan = plan_with(lambda plan: plan["instances"]["XP1"].update(orientation=orientation))
    text = refused(folder, plan)
    assert "instance XP1: orientation" in text and "R0, R180, MX, MY" in text


def test_missing_orientation_is_refused(folder):
    plan = plan_with(lambda plan: plan["instances"]["XP1"].pop("orientation"))
    assert "instance XP1 has no orientation" in refused(folder, plan)


@pytest.mark.parametrize("rows, message", [
    ("0", "is not a list of row starts"),
    ([], "is not a list of row starts"),
    ([0, "10", 20], "is not a list of row starts"),
    ([0, True, 20], "is not a list of row starts"),
    ([0, float("nan"), 20], "is not a list of row starts"),
    ([0, 10.0025, 20], "off the 5 nm grid"),
    ([0, 10.0001, 20], "off the 5 nm grid"),
    ([0, 20, 10], "does not rise"),
    ([0, 10, 10, 20], "does not rise"),
])
def test_garbled_rows_are_refused(folder, rows, message):
    plan = plan_with(lambda plan: plan["layout"].update(rows=rows))
    text = refused(folder, plan)
    assert "layout.rows" in text and message in text


def test_instance_below_the_first_row_is_refused(folder):
    plan = plan_with(lambda plan: plan["layout"].update(rows=[0.005, 10, 20]))
    text = refused(folder, plan)
    assert "instance XN1" in text and "below the first row" in text


def test_missing_layout_table_is_refused(folder):
    plan = plan_with(lambda plan: plan.pop("layout"))
    assert "block composer_small has no [layout] table" in refused(folder, plan)


@pytest.mark.parametrize("key", ["rows", "pins"])
def test_layout_without_rows_or_pins_is_refused(folder, key):
    plan = plan_with(lambda plan: plan["layout"].pop(key))
    assert f"layout: missing key '{key}'" in refused(folder, plan)


def test_unknown_layout_key_is_refused(folder):
    plan = plan_with(lambda plan: plan["layout"].update(channels=3))
    assert "layout: unknown key 'channels'" in refused(folder, plan)


def test_missing_array_gds_is_refused(folder):
    (folder / "build" / "gds" / f"{PMOS}.gds").unlink()
    text = refused(folder, small_plan())
    assert "instance XP1" in text and "not found" in text


@pytest.mark.parametrize("content", [b"", b"not a stream file\n", "half"])
def test_unreadable_array_gds_is_refused(folder, content):
    path = folder / "build" / "gds" / f"{PMOS}.gds"
    if content == "half":
        content = path.read_bytes()[:path.stat().st_size // 2]
    path.write_bytes(content)
    text = refused(folder, small_plan())
    assert "instance XP1" in text and "is not readable" in text


def test_array_gds_without_its_cell_is_refused(folder):
    path = write_array(folder / "build", NMOS)
    shutil.copy(path, folder / "build" / "gds" / f"{PMOS}.gds")
    text = refused(folder, small_plan())
    assert "instance XP1" in text and f"has no cell {PMOS}" in text


def test_ring_without_its_rail_label_is_refused(folder):
    write_array(folder / "build", NMOS, ring_label="VDD")
    text = refused(folder, small_plan())
    assert "instance XN1" in text and "no labelled VSS ring" in text


def test_ring_on_a_signal_net_is_refused(folder):
    def change(plan):
        plan["ports"][1] = "GND"
        for name in ("XN1", "XN2"):
            plan["instances"][name]["nets"]["VSS"] = "GND"
    text = refused(folder, plan_with(change))
    assert "instance XN1" in text and "ring is on GND" in text


# CHANNELS
# Channel 1 holds the two straps and three tracks above row 0, which ends
# at 5 um
NEEDED = 2 * composer.CLEARANCE + max(2 * composer.STRAP + composer.STRAP_GAP,
                                      3 * composer.TRACK_PITCH)
LIMIT = 5000 + NEEDED


@pytest.mark.parametrize("start, accepted", [(LIMIT - 5, False), (LIMIT, True),
                                             (LIMIT + 5, True)])
def test_channel_keeps_room_for_its_straps_and_tracks(folder, start, accepted):
    def change(plan):
        plan["layout"]["rows"][1] = start / 1000
        plan["instances"]["XP1"]["place"] = [0, start / 1000]
    plan = plan_with(change)
    if accepted:
        compose(folder, plan)
        return
    text = refused(folder, plan)
    assert "channel 1" in text and "(XN1, XN2)" in text and "(XP1)" in text
    assert f"{(NEEDED - 5) / 1000:.3f} um high" in text and f"{NEEDED / 1000:.3f} um" in text


# A 9 um array leaves 1 um of channel 1, and an 11 um one reaches 1 um into row 1
@pytest.mark.parametrize("height, channel", [(9000, "1.000"), (11000, "-1.000")])
def test_tall_array_leaves_its_channel_too_low(folder, height, channel):
    write_array(folder / "build", NMOS, size=(WIDTH, height))
    plan = plan_with(lambda plan: plan["instances"]["XP1"].update(place=[20, 10]))
    text = refused(folder, plan)
    assert "channel 1" in text and "(XN1, XN2)" in text and "(XP1)" in text
    assert f"is {channel} um high" in text


# SPACE CHECK

def riser_plan(x):
    """Nets NA and NB in rows 0 and 1, with XP's NA riser x um right of XN's NB.

    Both nets have terminals above and below channel 1, so NA's track lies
    below NB's, and XP's NA riser comes down past the height to which
    XN's NB riser climbs.
    """
    return {
        "kit": "ihp-sg13g2", "block": "composer_risers", "ports": ["VDD", "VSS"],
        "layout": {"rows": [0, 10], "pins": {}},
        "instances": {
            "XN": instance(NMOS, {"D": "NA", "G": "NB", "VSS": "VSS"}, [0, 0]),
            "XP": instance(PMOS, {"D": "NA", "G": "NB", "VDD": "VDD"}, [round(3 + x, 3), 10]),
        },
    }


# The risers are 0.3 um wide, so 0.3 um between their centres is touching
@pytest.mark.parametrize("x, problem", [
    (0, "touches"), (0.3, "touches"), (0.505, "breaks the kit's 0.210 um space"), (0.51, None)])
def test_risers_of_two_nets_keep_their_space(folder, x, problem):
    plan = riser_plan(x)
    if problem is None:
        compose(folder, plan)
        return
    text = refused(folder, plan)
    assert "metal3" in text and problem in text
    assert "NA" in text and "NB" in text


def trunk_plan():
    return {
        "kit": "ihp-sg13g2", "block": "composer_trunks", "ports": ["VSS", "IN", "OUT"],
        "layout": {"rows": [0], "pins": {"IN": 0, "OUT": 0}},
        "instances": {"XN": instance(NMOS, {"D": "OUT", "G": "IN", "VSS": "VSS"}, [0, 0])},
    }


# One trunk above the other, so that the upper one's riser runs down past
# the lower one into channel 0; either port may be the upper one
@pytest.mark.parametrize("upper, lower", [("G", "D"), ("D", "G")])
@pytest.mark.parametrize("shift, problem", [
    (0, "touches"), (0.505, "breaks the kit's 0.210 um space"), (0.51, None)])
def test_riser_keeps_clear_of_another_nets_trunk(folder, upper, lower, shift, problem):
    shift = round(shift * 1000)
    write_array(folder / "build", NMOS,
                trunks={lower: (2000, 1000, 2000), upper: (2000 + shift, 3000, 4000)})
    nets = {"D": "OUT", "G": "IN"}
    if problem is None:
        compose(folder, trunk_plan())
        return
    text = refused(folder, trunk_plan())
    assert "metal3" in text and problem in text
    assert nets[upper] in text and nets[lower] in text


# XB sits on XA in one row, so its risers down to channel 0 cross XA
@pytest.mark.parametrize("reverse", [False, True])
def test_riser_across_another_array_is_refused(folder, reverse):
    text = refused(folder, pair_plan(1, 5.62, reverse=reverse))
    assert "the riser from instance XB to channel 0 crosses XA" in text


# RINGS

def test_ring_too_narrow_for_a_tab_is_refused(folder):
    write_array(folder / "build", NMOS, size=(2500, HEIGHT),
                trunks={"D": (800, 1500, 3500), "G": (1700, 1500, 3500)})
    assert "instance XN: no tab from its ring reaches a VSS strap" in refused(folder,
                                                                              trunk_plan())


# Both arrays hold a cell named unit, of different widths
def test_arrays_keep_their_own_unit_cells(folder):
    widths = {NMOS: 1000, PMOS: 2000}
    for cell, width in widths.items():
        path = folder / "build" / "gds" / f"{cell}.gds"
        layout = db.Layout()
        layout.read(str(path))
        unit = layout.create_cell("unit")
        unit.shapes(layer(layout, WELLS[cell])).insert(db.Box(0, 0, width, 1000))
        layout.cell(cell).insert(db.CellInstArray(unit.cell_index(), db.Trans(1000, 1000)))
        layout.write(str(path))
    compose(folder, small_plan())
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / "composer_small.gds"))
    for cell, width in widths.items():
        children = [layout.cell(index) for index in layout.cell(cell).each_child_cell()]
        assert [child.name for child in children] == [f"{cell}_unit"]
        assert children[0].bbox().width() == width


# COMMAND

def test_compose_command_writes_the_block_and_names_each_instance(folder):
    path = folder / "composer_small.toml"
    path.write_text(block_text(small_plan()))
    result = run_havic("compose", path, "--build", folder / "build")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("havic: composed composer_small, ")
    assert [line.split()[1] for line in lines[1:]] == ["XN1", "XN2", "XP1", "XP2"]
    assert (folder / "build" / "gds" / "composer_small.gds").is_file()


def test_refused_plan_leaves_no_block_gds_behind(folder):
    stale = folder / "build" / "gds" / "composer_small.gds"
    stale.write_text("stale\n")
    path = folder / "composer_small.toml"
    path.write_text(block_text(plan_with(lambda plan: plan["layout"]["pins"].pop("OUT"))))
    result = run_havic("compose", path, "--build", folder / "build")
    assert result.returncode == 1
    assert result.stderr.splitlines() == [
        "havic: error: port OUT has no pin: layout.pins gives it no channel"]
    assert not stale.exists()


# CAPACITOR ARRAYS
# A stand-in cmim array is its Metal5 bottom plate with a tab to the left
# and its TopMetal1 top plate with a tab to the right, each labelled on the
# tab. The top plate's tab reaches 2 um past the bottom plate.
CAP = "composer_cap"
CAP_PLATE = (0, 0, 6000, 4000)


def write_capacitor(folder, top_tab=(5980, 1000, 7980, 3000), labels=("MINUS", "PLUS")):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CAP)
    bottom = db.Region(db.Box(*CAP_PLATE)) + db.Region(db.Box(-2000, 1000, 0, 3000))
    top.shapes(layer(layout, "metal5")).insert(bottom.merged())
    plate = db.Region(db.Box(20, 20, 5980, 3980)) + db.Region(db.Box(*top_tab))
    top.shapes(layer(layout, "topmetal1")).insert(plate.merged())
    top.shapes(layer(layout, "mim")).insert(db.Box(600, 600, 5400, 3400))
    minus, plus = labels
    if minus:
        top.shapes(layer(layout, "metal5_text")).insert(db.Text(minus, db.Trans(-1000, 2000)))
    if plus:
        x = (top_tab[0] + top_tab[2]) // 2
        y = (top_tab[1] + top_tab[3]) // 2
        top.shapes(layer(layout, "topmetal1_text")).insert(db.Text(plus, db.Trans(x, y)))
    path = folder / "build" / "gds" / f"{CAP}.gds"
    layout.write(str(path))


def capacitor_plan():
    """The capacitor in row 1 between OUT in channel 2 and MID in channel 1."""
    def change(plan):
        plan["layout"]["rows"] = [0, 10]
        plan["layout"]["pins"] = {"IN": 1, "OUT": 2}
        del plan["instances"]["XP2"]
        plan["instances"]["XC"] = instance(CAP, {"PLUS": "OUT", "MINUS": "MID"}, [12, 10])
    return plan_with(change)


@pytest.fixture
def capacitor_folder(folder):
    shutil.copy(CASES / f"{CAP}.toml", folder)
    write_capacitor(folder)
    return folder


def read_block(folder, name):
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / f"{name}.gds"))
    return layout, layout.cell(name)


def test_capacitor_plates_join_their_tracks(capacitor_folder):
    plan = capacitor_plan()
    placed, _ = compose(capacitor_folder, plan)
    layout, top = read_block(capacitor_folder, "composer_small")
    cap = next(item for item in placed if item.name == "XC")
    x0, y0 = cap.outline[:2]
    # TopVia1 inside the tab with its enclosure, its pad clear of the plate
    vias = region_on(layout, top, "topvia1")
    assert vias.count() == 1
    via = vias.bbox()
    tab = db.Box(x0 + 2000 + 5980, y0 + 1000, x0 + 2000 + 7980, y0 + 3000)
    assert via.width() == composer.TOP_VIA
    assert tab.contains(via.enlarged(composer.TOP_VIA_ENCLOSURE, composer.TOP_VIA_ENCLOSURE).p1)
    assert tab.contains(via.enlarged(composer.TOP_VIA_ENCLOSURE, composer.TOP_VIA_ENCLOSURE).p2)
    pad_left = via.center().x - composer.TOP_VIA_PAD // 2
    assert pad_left - (x0 + 2000 + CAP_PLATE[2]) >= composer.WIDE["metal5"][1]
    probe = conductors(layout, top)
    tracks = texts_on(layout, top, "metal4_text")
    assert probe("topmetal1", via.center()) == probe("metal4", tracks["OUT"][0])
    minus = db.Point(x0 + 1000, y0 + 2000)
    assert probe("metal5", minus) == probe("metal4", tracks["MID"][0])
    assert probe("metal5", minus) != probe("topmetal1", via.center())


def test_capacitor_tab_too_small_for_a_top_via_is_refused(capacitor_folder):
    write_capacitor(capacitor_folder, top_tab=(5980, 1500, 7980, 2500))
    text = refused(capacitor_folder, capacitor_plan())
    assert "net OUT has no join" in text and "TopMetal1 tab of XC" in text


@pytest.mark.parametrize("labels, port", [((None, "PLUS"), "MINUS"), (("MINUS", None), "PLUS")])
def test_capacitor_without_a_plate_label_is_refused(capacitor_folder, labels, port):
    write_capacitor(capacitor_folder, labels=labels)
    text = refused(capacitor_folder, capacitor_plan())
    assert f"brings no labelled terminal out for its port {port}" in text


# PLACED BLOCKS
# A stand-in block is its outline, a Metal3 side strap for each supply, a
# Metal4 track for each signal port and one Metal5 line of its own across
# the BIAS track's middle, which a riser must clear.
INNER = "composer_inner"
INNER_SIZE = (20000, 10000)
INNER_TRACKS = {"BIAS": 5000, "SPARE": 5520}


def write_inner(folder, straps=("VSS", "VDD"), tracks=("BIAS", "SPARE"), line=(9850, 10150)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(INNER)
    # A unit cell of the same name as the arrays' own, which the block keeps
    unit = layout.create_cell("nmos")
    unit.shapes(layer(layout, "metal1")).insert(db.Box(0, 0, 1000, 1000))
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(3000, 1000)))
    width, height = INNER_SIZE
    top.shapes(layer(layout, "psd")).insert(db.Box(0, 0, width, height))
    for net, x in zip(straps, (400, width - 400)):
        top.shapes(layer(layout, "metal3")).insert(db.Box(x - 400, 0, x + 400, height))
        if net:
            top.shapes(layer(layout, "metal3_text")).insert(db.Text(net, db.Trans(x, 5000)))
    for net in ("BIAS", "SPARE"):
        y = INNER_TRACKS[net]
        top.shapes(layer(layout, "metal4")).insert(db.Box(2000, y - 150, 18000, y + 150))
        if net in tracks:
            top.shapes(layer(layout, "metal4_text")).insert(db.Text(net, db.Trans(10000, y)))
    if line:
        top.shapes(layer(layout, "metal5")).insert(db.Box(line[0], 0, line[1], height))
    path = folder / "build" / "gds" / f"{INNER}.gds"
    layout.write(str(path))


def inner_block(folder):
    nmos = load(folder, small_plan()).instances[0].cell
    return block.Block(block=INNER, source="", kit="ihp-sg13g2",
                       ports=["VDD", "VSS", "BIAS", "SPARE"],
                       instances=[block.Instance(name="XM", cell=nmos,
                                                 nets={"D": "BIAS", "G": "BIAS",
                                                       "VSS": "VSS"})])


def outer_block(folder, nets=None, shields=None):
    """The inner block in row 0 and an NMOS array in row 1 whose gate is on BIAS."""
    layout = {"rows": [0, 15], "pins": {"OUT": 2}}
    if shields is not None:
        layout["shields"] = shields
    nmos = load(folder, small_plan()).instances[0].cell
    nets = nets or {"VDD": "VDD", "VSS": "VSS", "BIAS": "BIAS", "SPARE": "VSS"}
    instances = [
        block.Instance(name="XN", cell=nmos, nets={"D": "OUT", "G": "BIAS", "VSS": "VSS"},
                       place=[0, 15], orientation="R0"),
        block.Instance(name="XIN", cell=inner_block(folder), nets=nets, place=[0, 0],
                       orientation="R0"),
    ]
    return block.Block(block="composer_outer", source="", kit="ihp-sg13g2",
                       ports=["VDD", "VSS", "OUT"], instances=instances, layout=layout)


@pytest.fixture
def inner_folder(folder):
    write_inner(folder)
    return folder


def test_placed_block_joins_its_ports(inner_folder):
    placed, _ = composer.compose(outer_block(inner_folder), inner_folder / "build")
    layout, top = read_block(inner_folder, "composer_outer")
    probe = conductors(layout, top)
    tracks = texts_on(layout, top, "metal4_text")
    bias = db.Point(10000, INNER_TRACKS["BIAS"])
    spare = db.Point(10000, INNER_TRACKS["SPARE"])
    strap = db.Point(400, 5000)
    assert probe("metal4", bias) == probe("metal4", tracks["BIAS"][0])
    assert probe("metal4", spare) == probe("metal3", strap)
    assert probe("metal4", bias) != probe("metal3", strap)
    # The riser clears the block's own Metal5 line by the wide space
    risers = region_on(layout, top, "metal5")
    line = db.Region(db.Box(9850, 0, 10150, INNER_SIZE[1]))
    assert risers.separation_check(line, composer.WIDE["metal5"][1]).is_empty()
    # Each side strap meets both channels' straps of its supply
    outer_sides = {net: texts_on(layout, top, "metal3_text")[net][0] for net in ("VSS", "VDD")}
    assert probe("metal3", strap) == probe("metal3", outer_sides["VSS"])
    assert probe("metal3", db.Point(INNER_SIZE[0] - 400, 5000)) == probe(
        "metal3", outer_sides["VDD"])
    assert region_on(layout, top, "via2").interacting(
        db.Region(db.Box(0, -3000, 800, 0))).count() == 4


def test_placed_block_keeps_its_cell_names(inner_folder):
    composer.compose(outer_block(inner_folder), inner_folder / "build")
    layout, top = read_block(inner_folder, "composer_outer")
    names = {cell.name for cell in layout.each_cell()}
    assert {INNER, "nmos", f"{NMOS}"} <= names


def test_placed_block_without_a_track_label_is_refused(inner_folder):
    write_inner(inner_folder, tracks=("SPARE",))
    with pytest.raises(HavicError, match="brings no labelled terminal out for its port BIAS"):
        composer.compose(outer_block(inner_folder), inner_folder / "build")


def test_side_strap_on_a_signal_is_refused(inner_folder):
    nets = {"VDD": "OUT", "VSS": "VSS", "BIAS": "BIAS", "SPARE": "VSS"}
    with pytest.raises(HavicError, match="side strap VDD is on OUT, not a supply"):
        composer.compose(outer_block(inner_folder, nets=nets), inner_folder / "build")


def test_riser_without_room_beside_the_blocks_metal5_is_refused(inner_folder):
    write_inner(inner_folder, line=(1000, 19000))
    with pytest.raises(HavicError, match="no free place on XIN's BIAS track"):
        composer.compose(outer_block(inner_folder), inner_folder / "build")


# SHIELDS

def test_shield_parts_a_bias_from_the_next_signal(inner_folder):
    composer.compose(outer_block(inner_folder, shields=["BIAS"]), inner_folder / "build")
    layout, top = read_block(inner_folder, "composer_outer")
    tracks = texts_on(layout, top, "metal4_text")
    probe = conductors(layout, top)
    vss = probe("metal3", texts_on(layout, top, "metal3_text")["VSS"][0])
    bias_y = tracks["BIAS"][0].y
    # Channel 1 holds BIAS alone, so it takes no shield, and channel 2
    # holds OUT only
    assert all(point.y != bias_y + composer.TRACK_PITCH for point in tracks["OUT"])
    metal4 = region_on(layout, top, "metal4")
    beside = [bias_y - composer.TRACK_PITCH, bias_y + composer.TRACK_PITCH]
    assert all(metal4.interacting(db.Region(db.Box(2000, y - 1, 2001, y + 1))).is_empty()
               or probe("metal4", db.Point(2000, y)) == vss for y in beside)


def test_shield_between_a_bias_and_a_signal_in_one_channel(inner_folder):
    # OUT's pin in channel 1 puts its track beside BIAS
    outer = outer_block(inner_folder, shields=["BIAS"])
    outer.layout["pins"] = {"OUT": 1}
    composer.compose(outer, inner_folder / "build")
    layout, top = read_block(inner_folder, "composer_outer")
    tracks = texts_on(layout, top, "metal4_text")
    bias, out = tracks["BIAS"][0], tracks["OUT"][0]
    assert abs(bias.y - out.y) == 2 * composer.TRACK_PITCH
    probe = conductors(layout, top)
    vss = probe("metal3", texts_on(layout, top, "metal3_text")["VSS"][0])
    shield = db.Point(bias.x, (bias.y + out.y) // 2)
    assert probe("metal4", shield) == vss


@pytest.mark.parametrize("shields, message", [
    ("BIAS", "is not a list of net names"),
    ([1], "is not a list of net names"),
    (["BIAS", "BIAS"], "names a net twice"),
    (["VSS"], "which is no signal net"),
    (["NOPE"], "which is no signal net"),
])
def test_garbled_shields_are_refused(inner_folder, shields, message):
    with pytest.raises(HavicError, match=message):
        composer.compose(outer_block(inner_folder, shields=shields), inner_folder / "build")


# TABS

@pytest.mark.parametrize("reverse", [False, True])
def test_facing_rings_of_one_rail_keep_their_tabs_apart(folder, reverse):
    plan = {
        "kit": "ihp-sg13g2", "block": "composer_facing", "ports": ["VDD", "VSS"],
        "layout": {"rows": [0, 10], "pins": {}},
        "instances": {
            "XA": instance(NMOS, {"D": "NA", "G": "NB", "VSS": "VSS"}, [0, 0]),
            "XB": instance(NMOS, {"D": "NA", "G": "NB", "VSS": "VSS"}, [0.7, 10]),
        },
    }
    if reverse:
        plan["instances"] = dict(reversed(list(plan["instances"].items())))
    compose(folder, plan)
    layout, top = read_block(folder, "composer_facing")
    vias = region_on(layout, top, "via1")
    assert vias.space_check(220).is_empty()
