import tomllib

import pytest

from conftest import ROOT
from havic.compiler import design, tiler
from havic.compiler import pattern as patterns

# What the SG13_dev nmos PCell draws for w=1u l=0.5u ng=1, in nm
NMOS_UNIT = tiler.UnitShape(
    activ=(0, 0, 1180, 1000), implant=(0, 0, 1180, 1000),
    gates=[(340, -180, 840, 1180)],
    stripes=[(70, 0, 230, 1000), (950, 0, 1110, 1000)],
    bbox=(0, -180, 1180, 1180))


def table(cases, name="small_nmos.toml"):
    with open(cases / name, "rb") as handle:
        return tomllib.load(handle)


def plan_of(cases, name="small_nmos.toml"):
    cell = design.load(cases / name)
    return cell, tiler.plan(cell, NMOS_UNIT)


def test_one_track_for_each_net_in_each_row(cases):
    cell, drawn = plan_of(cases)
    expected = sum(len(below) + len(above)
                   for below, above in (tiler.row_nets(cell, row) for row in cell.pattern.rows))
    # every track lands on its trunk through one Via2, and the rail adds one at the ring
    assert len(drawn.boxes["via2"]) == expected + 1


def test_rows_use_their_own_nets(cases):
    cell, _ = plan_of(cases)
    below, above = tiler.row_nets(cell, ["D", "A", "B", "D"])
    assert below == ["DA", "DB", "VSS"]
    assert above == ["G", "VSS"]
    below, above = tiler.row_nets(cell, ["D", "D", "D", "D"])
    assert below == ["VSS"] and above == ["VSS"]


def test_units_sit_on_one_pitch(cases):
    cell, drawn = plan_of(cases)
    xs = sorted({x for *_, x, _ in drawn.units})
    ys = sorted({y for *_, y in drawn.units})
    assert len({b - a for a, b in zip(xs, xs[1:])}) == 1
    assert len({b - a for a, b in zip(ys, ys[1:])}) == 1
    assert len(xs) * len(ys) == len(drawn.units) == 12


def test_ring_encloses_the_routing(cases):
    _, drawn = plan_of(cases)
    ring = drawn.bbox(["activ"])
    for group in ("metal2", "metal3", "via1", "via2"):
        x0, y0, x1, y1 = drawn.bbox([group])
        assert ring[0] <= x0 and x1 <= ring[2] and ring[1] <= y0 and y1 <= ring[3]


def test_off_grid_box_is_refused():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        tiler.Plan().add("metal1", 0, 0, 162, 300)


def test_every_box_is_on_the_drawing_grid(cases):
    # an odd PCell offset, as the pmos PCell's n-well gives, must not leak off grid
    odd = tiler.UnitShape(
        activ=(0, 0, 1180, 1000), implant=(-185, -300, 1365, 1300),
        gates=[(340, -180, 845, 1180)],
        stripes=[(70, 0, 230, 1000), (955, 0, 1115, 1000)],
        bbox=(-315, -315, 1495, 1315))
    cell = design.load(cases / "small_pmos.toml")
    drawn = tiler.plan(cell, odd)
    for group in drawn.boxes.values():
        assert all(value % 5 == 0 for box in group for value in box)


def test_stub_meets_a_stripe_that_starts_above_activ(cases):
    # the PCell's dogbone unit at w=0.15u lifts its Metal1 stripes 20 nm
    dogbone = tiler.UnitShape(
        activ=(0, 0, 870, 300), implant=(0, 0, 870, 300),
        gates=[(370, -105, 500, 405)],
        stripes=[(70, 20, 230, 280), (640, 20, 800, 280)],
        bbox=(0, -105, 870, 405))
    cell = design.load(cases / "small_nmos.toml")
    drawn = tiler.plan(cell, dogbone)
    metal1 = drawn.boxes["metal1"]
    for *_, x0, y0 in drawn.units:
        for sx0, sy0, sx1, _ in dogbone.stripes:
            assert any(b[0] == x0 + sx0 and b[2] == x0 + sx1 and b[3] == y0 + sy0
                       for b in metal1)


def test_diode_drain_track_starts_at_the_reference(cases):
    cell, drawn = plan_of(cases, "current_mirror.toml")
    reference = next(u for u in drawn.units if u[2] == "A")
    first = min((u for u in drawn.units if u[0] == reference[0] and u[2] != "D"),
                key=lambda u: u[3])
    _, _, _, x0, y0 = reference
    height = NMOS_UNIT.activ[3] - NMOS_UNIT.activ[1]
    drain_x = x0 + tiler.centre(NMOS_UNIT.stripes[1][0], NMOS_UNIT.stripes[1][2])
    gate_x = first[3] + tiler.centre(NMOS_UNIT.gates[0][0], NMOS_UNIT.gates[0][2])

    def track_left(y):
        boxes = [b for b in drawn.boxes["metal2"] if b[1] < y < b[3]]
        assert len(boxes) == 1
        return boxes[0][0] + tiler.VIA_PAD // 2

    assert track_left(y0 - tiler.FIRST_BELOW) == drain_x
    assert track_left(y0 + height + tiler.FIRST_ABOVE) == gate_x


# KEPT-APART NETS AND FLIPPED ROWS

# What the SG13_dev pmos PCell draws for w=2u l=0.3u ng=1, in nm. The cascode
# array's nmos unit of the same width is planned with it too, since the order
# of tracks does not depend on the unit's length.
WIDE_UNIT = tiler.UnitShape(
    activ=(0, 0, 980, 2000), implant=(-180, -300, 1160, 2300),
    gates=[(340, -180, 640, 2180)],
    stripes=[(70, 0, 230, 2000), (750, 0, 910, 2000)],
    bbox=(-310, -310, 1290, 2310))
HEIGHT = WIDE_UNIT.activ[3] - WIDE_UNIT.activ[1]


def core_array(name, change=None):
    path = ROOT / "designs" / f"{name}.toml"
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if change:
        change(data)
    cell = design.from_table(data, path)
    return cell, tiler.plan(cell, WIDE_UNIT)


def wires(drawn, layer, net):
    return [wire for wire in drawn.wires if wire[:2] == (layer, net)]


def neighbours(drawn, layer, net):
    """Nets of the wires one pitch beside a net's wires, where they run alongside."""
    found = set()
    for _, _, at, low, high in wires(drawn, layer, net):
        for other, other_net, other_at, other_low, other_high in drawn.wires:
            if (other == layer and abs(other_at - at) == tiler.TRACK_PITCH
                    and other_low < high and low < other_high):
                found.add(other_net)
    return found


def row_places(drawn):
    return sorted({y for *_, y in drawn.units})


def test_drive_flips_every_second_row():
    cell, drawn = core_array("miller_core_drive")
    assert len(cell.pattern.rows) == 6
    assert drawn.flipped == {1, 3, 5}
    # the gate bar sits above a plain row and below a flipped one
    bars = drawn.boxes["gatpoly"]
    for r, y in enumerate(row_places(drawn)):
        in_row = [b for b in bars if y - 1000 < b[1] < y + HEIGHT + 1000]
        assert in_row
        if r % 2:
            assert all(b[3] <= y for b in in_row)
        else:
            assert all(b[1] >= y + HEIGHT for b in in_row)


def test_two_facing_rows_share_one_x_track():
    cell, drawn = core_array("miller_core_drive")
    rows = row_places(drawn)
    tracks = sorted(wire[2] for wire in wires(drawn, "metal2", "X"))
    assert len(tracks) == len(rows) // 2 == 3
    per_row = sum(label == "A" for label in cell.pattern.rows[0])
    for pair, y in enumerate(tracks):
        assert rows[2 * pair] + HEIGHT < y < rows[2 * pair + 1]
        landed = [b for b in drawn.boxes["via1"] if tiler.centre(b[1], b[3]) == y]
        assert len(landed) == 2 * per_row


def test_drive_sources_and_drains_face_outwards():
    _, drawn = core_array("miller_core_drive")
    rows = row_places(drawn)
    outs = sorted(wire[2] for wire in wires(drawn, "metal2", "OUT"))
    assert len(outs) == len(rows)
    for pair in range(len(rows) // 2):
        assert outs[2 * pair] < rows[2 * pair]
        assert outs[2 * pair + 1] > rows[2 * pair + 1] + HEIGHT


@pytest.mark.parametrize("name, net", [("miller_core_drive", "X"),
                                       ("miller_core_cascode", "OC")])
@pytest.mark.parametrize("layer", ["metal2", "metal3"])
def test_kept_apart_net_is_never_beside_out(name, net, layer):
    _, drawn = core_array(name)
    assert wires(drawn, layer, net) and wires(drawn, layer, "OUT")
    assert "OUT" not in neighbours(drawn, layer, net)


@pytest.mark.parametrize("name, net, layer", [("miller_core_drive", "X", "metal3"),
                                              ("miller_core_cascode", "OC", "metal2")])
def test_without_the_rule_the_net_runs_beside_out(name, net, layer):
    def drop(data):
        del data["keep_apart"]
        data.pop("flip_rows", None)
    _, drawn = core_array(name, drop)
    assert "OUT" in neighbours(drawn, layer, net)


def test_empty_pitch_where_no_other_net_lies_between(cases):
    data = table(cases)
    data["pattern"] = {"generator": "interdigitated", "devices": ["A"], "units": 2}
    data["nets"] = {"A": {"d": "OUT", "g": "G", "s": "X"}}
    data["keep_apart"] = [["X", "OUT"]]
    drawn = tiler.plan(design.from_table(data, cases / "small_nmos.toml"), NMOS_UNIT)
    (out,), (x,) = wires(drawn, "metal2", "OUT"), wires(drawn, "metal2", "X")
    assert abs(out[2] - x[2]) == 2 * tiler.TRACK_PITCH


def flipped_cell(cases, rows):
    """ends_rows.toml on a written two-row grid, its second row flipped."""
    data = table(cases, "ends_rows.toml")
    data.pop("pattern")
    data["flip_rows"] = True
    return design.from_grid(data, cases / "ends_rows.toml", patterns.Pattern(rows), "test")


def test_facing_rows_order_their_gate_tracks_by_column(cases):
    cell = flipped_cell(cases, [["D", "A", "B", "D"], ["D", "A", "A", "D"]])
    drawn = tiler.plan(cell, NMOS_UNIT)
    # column 2 climbs from GB below to GA above, so GB's track lies lower
    (ga,), (gb,) = wires(drawn, "metal2", "GA"), wires(drawn, "metal2", "GB")
    assert gb[2] < ga[2]


def test_facing_rows_whose_gate_stubs_must_cross_are_refused(cases):
    cell = flipped_cell(cases, [["D", "A", "B", "D"], ["D", "B", "A", "D"]])
    with pytest.raises(RuntimeError, match="rows 0 and 1 face each other"):
        tiler.plan(cell, NMOS_UNIT)


def test_plan_with_kept_apart_nets_side_by_side_is_refused(monkeypatch):
    # A planted bug: the order no longer leaves a pitch between a kept pair
    monkeypatch.setattr(tiler, "spaced", lambda nets, apart: list(nets))
    with pytest.raises(RuntimeError, match="OUT and X on metal3"):
        core_array("miller_core_drive")


def wire_pair(first, second):
    drawn = tiler.Plan()
    drawn.wires = [first, second]
    return drawn


@pytest.mark.parametrize("distance, caught", [
    (tiler.TRACK_PITCH, True),
    (2 * tiler.TRACK_PITCH - 5, True),
    (2 * tiler.TRACK_PITCH, False),
])
@pytest.mark.parametrize("nets", [("X", "OUT"), ("OUT", "X")])
def test_close_pairs_at_two_pitches(distance, caught, nets):
    drawn = wire_pair(("metal2", nets[0], 1000, 0, 5000),
                      ("metal2", nets[1], 1000 + distance, 0, 5000))
    found = tiler.close_pairs(drawn, [("X", "OUT")])
    assert found == ([("OUT", "X", "metal2")] if caught else [])


@pytest.mark.parametrize("second", [
    ("metal3", "OUT", 1520, 0, 5000),     # another layer
    ("metal2", "OUT", 1520, 5000, 9000),  # ends where the first begins
    ("metal2", "VDD", 1520, 0, 5000),     # a net not kept apart
])
def test_close_pairs_ignore_wires_that_do_not_run_alongside(second):
    drawn = wire_pair(("metal2", "X", 1000, 0, 5000), second)
    assert tiler.close_pairs(drawn, [("X", "OUT")]) == []


@pytest.mark.parametrize("nets, expected", [
    (["X", "OUT", "VDD"], ["X", "VDD", "OUT"]),
    (["X", "VDD", "OUT"], ["X", "VDD", "OUT"]),
    (["X", "OUT"], ["X", None, "OUT"]),
    (["OUT", "X"], ["OUT", None, "X"]),
])
def test_order_puts_a_net_or_an_empty_pitch_between(nets, expected):
    assert tiler.order_slots(nets, {frozenset(("X", "OUT"))}) == expected
