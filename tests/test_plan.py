import pytest

from havic.compiler import design, tiler

# What the SG13_dev nmos PCell draws for w=1u l=0.5u ng=1, in nm
NMOS_UNIT = tiler.UnitShape(
    activ=(0, 0, 1180, 1000), implant=(0, 0, 1180, 1000),
    gates=[(340, -180, 840, 1180)],
    stripes=[(70, 0, 230, 1000), (950, 0, 1110, 1000)],
    bbox=(0, -180, 1180, 1180))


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
