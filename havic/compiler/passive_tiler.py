from havic.compiler.design import spice_size
from havic.compiler.geometry import centre, enclosing
from havic.compiler.guard_ring import draw_ring, ring_inside
from havic.compiler.pattern import DUMMY
from havic.compiler.tiler import Plan, finish_layout, layer_boxes, start_layout

# CAPACITOR ARRAY, in nm
MIM_GAP = 2000         # MIM to MIM, leaving 0.8 um between Metal5 plates and 1.96 um between TopMetal1 plates
PLATE_STRAP = 2000     # Metal5 and TopMetal1 straps between neighbours, above TM1.a
PORT_LENGTH = 2000

# RESISTOR ARRAY, in nm
BODY_GAP = 1000        # poly body to poly body


def one_box(layout, cell, name):
    found = layer_boxes(layout, cell, name)
    if len(found) != 1:
        raise RuntimeError(f"PCell {cell.name} drew {len(found)} {name} shapes, not one")
    return found[0]


# CAPACITORS

def capacitor_plan(design, mim, metal5, topmetal1):
    """Place the units and strap every plate to its neighbours and its port."""
    result = Plan()
    pitch_x = mim[2] - mim[0] + MIM_GAP
    pitch_y = mim[3] - mim[1] + MIM_GAP
    places = set(design.places())
    half = PLATE_STRAP // 2
    for row, column in sorted(places):
        x0, y0 = column * pitch_x, row * pitch_y
        result.units.append((row, column, "C", x0, y0))
        cx = x0 + centre(mim[0], mim[2])
        cy = y0 + centre(mim[1], mim[3])
        # Straps to the right and upper neighbours
        for name, plate in (("metal5", metal5), ("topmetal1", topmetal1)):
            if (row, column + 1) in places:
                result.add(name, x0 + plate[2], cy - half, x0 + pitch_x + plate[0], cy + half)
            if (row + 1, column) in places:
                result.add(name, cx - half, y0 + plate[3], cx + half, y0 + pitch_y + plate[1])

    # PORTS
    # The bottom plate leaves on the left of the first unit and the top
    # plate on the right of the last unit of the bottom row
    last = max(column for row, column in places if row == 0)
    cy = centre(mim[1], mim[3])
    left = metal5[0]
    result.add("metal5", left - PORT_LENGTH, cy - half, left, cy + half)
    result.add("metal5_pin", left - PORT_LENGTH, cy - half, left, cy + half)
    result.labels.append(("metal5_text", design.nets["bottom"], left - PORT_LENGTH // 2, cy))
    right = last * pitch_x + topmetal1[2]
    result.add("topmetal1", right, cy - half, right + PORT_LENGTH, cy + half)
    result.add("topmetal1_pin", right, cy - half, right + PORT_LENGTH, cy + half)
    result.labels.append(("topmetal1_text", design.nets["top"], right + PORT_LENGTH // 2, cy))
    return result


def draw_capacitors(design, pya):
    layout, top, unit_cell = start_layout(design, pya, {"w": spice_size(design.w),
                                                        "l": spice_size(design.l)})
    mim = one_box(layout, unit_cell, "mim")
    metal5 = one_box(layout, unit_cell, "metal5")
    topmetal1 = one_box(layout, unit_cell, "topmetal1")
    drawn = capacitor_plan(design, mim, metal5, topmetal1)
    finish_layout(layout, top, unit_cell, drawn, pya)
    return layout


# RESISTORS

def resistor_plan(design, body, heads, bbox):
    """A row of units, heads strapped by net, dummies tied to the ptap ring."""
    result = Plan()
    row = design.pattern.rows[0]
    ends = design.ends()
    pitch = body[2] - body[0] + BODY_GAP
    bottom_head, top_head = heads
    for column, label in enumerate(row):
        result.units.append((0, column, label, column * pitch, 0))
    core = enclosing([(column * pitch + bbox[0], bbox[1], column * pitch + bbox[2], bbox[3])
                      for column in range(len(row))])
    inner = ring_inside(core)

    # HEAD STRAPS
    # Neighbouring heads on one net share a Metal1 bar, which also joins a
    # rail head to the dummy beside it
    for side, head in ((0, bottom_head), (1, top_head)):
        nets = [pair[side] for pair in ends]
        start_column = 0
        for column in range(1, len(row) + 1):
            if column < len(row) and nets[column] == nets[start_column]:
                continue
            result.add("metal1", start_column * pitch + head[0], head[1],
                       (column - 1) * pitch + head[2], head[3])
            start_column = column

    # DUMMIES TO THE RING
    for column, label in enumerate(row):
        if label != DUMMY:
            continue
        x0 = column * pitch
        result.add("metal1", x0 + bottom_head[0], inner[1], x0 + bottom_head[2], bottom_head[3])
        result.add("metal1", x0 + top_head[0], top_head[1], x0 + top_head[2], inner[3])

    # PORTS
    for net in design.ports():
        if net == design.rail:
            continue
        side, column = next((side, column) for column, pair in enumerate(ends)
                            for side in (0, 1) if pair[side] == net)
        head = heads[side]
        x0 = column * pitch
        result.add("metal1_pin", x0 + head[0], head[1], x0 + head[2], head[3])
        result.labels.append(("metal1_text", net, x0 + centre(head[0], head[2]),
                              centre(head[1], head[3])))

    draw_ring(result, "n", design.rail, inner)
    return result


def draw_resistors(design, pya):
    layout, top, unit_cell = start_layout(design, pya, {"w": spice_size(design.w),
                                                        "l": spice_size(design.l), "b": "0"})
    body = one_box(layout, unit_cell, "polyres")
    heads = layer_boxes(layout, unit_cell, "metal1")
    if len(heads) != 2:
        raise RuntimeError(f"PCell rppd drew {len(heads)} Metal1 heads, not two")
    bbox = unit_cell.bbox()
    drawn = resistor_plan(design, body, heads, (bbox.left, bbox.bottom, bbox.right, bbox.top))
    finish_layout(layout, top, unit_cell, drawn, pya)
    return layout

