from havic.compiler.geometry import centre

# RING GEOMETRY, in nm
RING_MARGIN = 600      # enclosed content to the ring's inner edge
RING_WIDTH = 400
CONT = 160
CONT_PITCH = 500
IMPLANT_MARGIN = 180   # pSD beyond the ptap Activ
WELL_MARGIN = 400      # NWell beyond the ntap Activ


def ring_inside(core):
    """The ring's inner edge around the enclosed content."""
    return (core[0] - RING_MARGIN, core[1] - RING_MARGIN,
            core[2] + RING_MARGIN, core[3] + RING_MARGIN)


def ring_boxes(inner, width):
    """Four boxes that close a ring of `width` around the box `inner`."""
    x0, y0, x1, y1 = inner
    return [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]


def contact_row(box, size, pitch=CONT_PITCH, end_margin=200):
    """Contact centres along the long axis of one ring side.

    The ends stay `end_margin` clear so that the short sides' contacts keep
    their spacing to the long sides' at the corners.
    """
    x0, y0, x1, y1 = box
    horizontal = (x1 - x0) >= (y1 - y0)
    start, stop = (x0, x1) if horizontal else (y0, y1)
    start, stop = start + end_margin, stop - end_margin
    across = centre(y0, y1) if horizontal else centre(x0, x1)
    count = max(1, (stop - start - size) // pitch + 1)
    first = centre(start, stop - (count - 1) * pitch)
    places = [first + i * pitch for i in range(count)]
    return [(p, across) if horizontal else (across, p) for p in places]


def draw_ring(plan, polarity, rail, inner):
    """A closed ptap ring (polarity n) or ntap ring in its n-well (p)."""
    x0, y0, x1, y1 = inner
    for box in ring_boxes(inner, RING_WIDTH):
        plan.add("activ", *box)
        plan.add("metal1", *box)
        for cx, cy in contact_row(box, CONT):
            plan.square("cont", cx, cy, CONT)
    if polarity == "n":
        grown = (x0 + IMPLANT_MARGIN, y0 + IMPLANT_MARGIN,
                 x1 - IMPLANT_MARGIN, y1 - IMPLANT_MARGIN)
        for box in ring_boxes(grown, RING_WIDTH + 2 * IMPLANT_MARGIN):
            plan.add("psd", *box)
    else:
        edge = RING_WIDTH + WELL_MARGIN
        plan.add("nwell", x0 - edge, y0 - edge, x1 + edge, y1 + edge)
    rail_y = y0 - RING_WIDTH // 2
    mid_x = centre(x0, x1)
    plan.add("metal1_pin", mid_x - RING_WIDTH // 2, rail_y - RING_WIDTH // 2,
             mid_x + RING_WIDTH // 2, rail_y + RING_WIDTH // 2)
    plan.labels.append(("metal1_text", rail, mid_x, rail_y))
