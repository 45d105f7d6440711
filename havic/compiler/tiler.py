import os
from dataclasses import dataclass, field

from havic.compiler.design import spice_size
from havic.compiler.geometry import GRID, centre, enclosing
from havic.compiler.guard_ring import CONT, IMPLANT_MARGIN, RING_WIDTH, draw_ring, ring_inside

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_text": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "metal3_text": (30, 25),
    "via3": (49, 0),
    "metal4": (50, 0),
    "metal4_pin": (50, 2),
    "metal4_text": (50, 25),
    "via4": (66, 0),
    "metal5": (67, 0),
    "metal5_pin": (67, 2),
    "metal5_text": (67, 25),
    "polyres": (128, 0),
    "mim": (36, 0),
    "vmim": (129, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topmetal1_pin": (126, 2),
    "topmetal1_text": (126, 25),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "nsd_block": (7, 21),
    "pwell_block": (46, 21),
}

# RULES AND PITCHES, in nm
VIA = 190
VIA_PAD = 310          # Metal1 or Metal2 square under a via, 60 nm enclosure
TRACK = 300            # Metal2 track and Metal3 trunk width
TRACK_PITCH = 520
UNIT_GAP = 420         # Activ to Activ between neighbouring units
GATE_BAR_LOW = 100     # poly bar starts this far above Activ (Gat.d is 70)
GATE_BAR_HIGH = 600
GATE_CONT_Y = 370      # contact bottom above Activ (Cnt.e is 140)
GATE_M1_LOW = 270
GATE_M1_HIGH = 630
GATE_STUB = 200
FIRST_BELOW = 520      # first source and drain track centre below Activ
FIRST_ABOVE = 1000     # gate track centre above Activ; closer, the via pad and gate bar notch under M1.b
TRUNK_MIN = 800        # keeps a one-via trunk above the Metal3 area rule
TRUNK_OFFSET = 800     # first trunk centre right of the last unit
RAIL_PAD = 600         # Metal2 pad on the ring, long enough for M2.d and narrow enough for the ring


@dataclass
class UnitShape:
    """What the kit PCell draws for one unit, in nm from its origin."""
    activ: tuple
    implant: tuple
    gates: list
    stripes: list
    bbox: tuple


@dataclass
class Plan:
    """Every box to draw, by layer, and the labels."""
    boxes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    units: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        if any(value % GRID for value in (x0, y0, x1, y1)):
            raise ValueError(f"{layer} box {(x0, y0, x1, y1)} is off the {GRID} nm grid")
        self.boxes.setdefault(layer, []).append(
            (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.add(layer, x - half, y - half, x - half + size, y - half + size)

    def bbox(self, layers=None):
        return enclosing(b for name, group in self.boxes.items()
                         if layers is None or name in layers for b in group)


def row_nets(design, row):
    """Source and drain nets, and gate nets, used in one pattern row."""
    ports = design.ports()
    below, above = set(), set()
    for label in row:
        nets = design.unit_nets(label)
        below.update((nets["s"], nets["d"]))
        above.add(nets["g"])
    return ([n for n in ports if n in below], [n for n in ports if n in above])


def plan(design, unit):
    """Place every unit and draw the routing and the guard ring."""
    result = Plan()
    ports = design.ports()
    rows = design.pattern.rows
    width = unit.activ[2] - unit.activ[0]
    height = unit.activ[3] - unit.activ[1]
    nets_by_row = [row_nets(design, row) for row in rows]
    below_count = max(len(b) for b, _ in nets_by_row)
    above_count = max(len(a) for _, a in nets_by_row)
    pitch_x = width + UNIT_GAP
    pitch_y = height + FIRST_ABOVE + TRACK_PITCH * (below_count + above_count)
    columns = len(rows[0])
    last_unit_right = (columns - 1) * pitch_x + unit.bbox[2]
    trunk_x = {net: last_unit_right + TRUNK_OFFSET + i * TRACK_PITCH
               for i, net in enumerate(ports)}
    track_ys = {net: [] for net in ports}

    # UNITS AND STUBS
    for r, row in enumerate(rows):
        y0 = r * pitch_y
        below, above = nets_by_row[r]
        below_y = {net: y0 - FIRST_BELOW - i * TRACK_PITCH for i, net in enumerate(below)}
        above_y = {net: y0 + height + FIRST_ABOVE + i * TRACK_PITCH
                   for i, net in enumerate(above)}
        # A net on both sides, such as a diode's drain and gate, gets two
        # tracks, and each one starts at its own side's first via
        below_left, above_left = {}, {}
        for c, label in enumerate(row):
            x0 = c * pitch_x
            nets = design.unit_nets(label)
            result.units.append((r, c, label, x0, y0))
            for k, (sx0, sy0, sx1, _) in enumerate(unit.stripes):
                net = nets["s"] if k % 2 == 0 else nets["d"]
                x = x0 + centre(sx0, sx1)
                ty = below_y[net]
                result.add("metal1", x0 + sx0, y0 + sy0, x0 + sx1, ty)
                result.square("metal1", x, ty, VIA_PAD)
                result.square("via1", x, ty, VIA)
                below_left[net] = min(below_left.get(net, x), x)
            gate_bar(result, unit, x0, y0, height)
            gx = x0 + centre(unit.gates[0][0], unit.gates[-1][2])
            gy = above_y[nets["g"]]
            result.add("metal1", gx - GATE_STUB // 2, y0 + height + GATE_M1_LOW,
                       gx + GATE_STUB // 2, gy)
            result.square("metal1", gx, gy, VIA_PAD)
            result.square("via1", gx, gy, VIA)
            above_left[nets["g"]] = min(above_left.get(nets["g"], gx), gx)

        # ROW TRACKS
        tracks = [(net, ty, below_left[net]) for net, ty in below_y.items()]
        tracks += [(net, ty, above_left[net]) for net, ty in above_y.items()]
        for net, ty, left in tracks:
            result.add("metal2", left - VIA_PAD // 2, ty - TRACK // 2,
                       trunk_x[net] + VIA_PAD // 2, ty + TRACK // 2)
            result.square("via2", trunk_x[net], ty, VIA)
            track_ys[net].append(ty)

    # TRUNKS
    placed = [(x0 + unit.bbox[0], y0 + unit.bbox[1], x0 + unit.bbox[2], y0 + unit.bbox[3])
              for *_, x0, y0 in result.units]
    core = enclosing(placed + [result.bbox()])
    inner = ring_inside(core)
    ring_y = inner[1] - RING_WIDTH // 2
    for net in ports:
        ys = list(track_ys[net])
        if net == design.rail:
            ys.append(ring_y)
        if not ys:
            continue
        x = trunk_x[net]
        low = min(min(ys) - VIA_PAD // 2, centre(min(ys), max(ys)) - TRUNK_MIN // 2)
        high = max(max(ys) + VIA_PAD // 2, low + TRUNK_MIN)
        result.add("metal3", x - TRACK // 2, low, x + TRACK // 2, high)
        if net != design.rail:
            mid = centre(min(ys), max(ys))
            result.add("metal3_pin", x - TRACK // 2, mid - TRACK // 2,
                       x + TRACK // 2, mid + TRACK // 2)
            result.labels.append(("metal3_text", net, x, mid))

    # RAIL TO RING
    rail_x = trunk_x[design.rail]
    result.square("via2", rail_x, ring_y, VIA)
    result.add("metal2", rail_x - RAIL_PAD // 2, ring_y - VIA_PAD // 2,
               rail_x + RAIL_PAD // 2, ring_y + VIA_PAD // 2)
    result.square("via1", rail_x, ring_y, VIA)

    # IMPLANT AND GUARD RING
    if design.polarity == "p":
        # One pSD block over every unit and its gate bar, because the
        # PCells' own pSD leaves notches under pSD.b between neighbours
        places = [(x0, y0) for _, _, _, x0, y0 in result.units]
        top = max(y for _, y in places) + unit.activ[3] + GATE_BAR_HIGH
        result.add("psd", min(x for x, _ in places) + unit.implant[0],
                   min(y for _, y in places) + unit.implant[1],
                   max(x for x, _ in places) + unit.implant[2],
                   max(top + IMPLANT_MARGIN, max(y for _, y in places) + unit.implant[3]))
    draw_ring(result, design.polarity, design.rail, inner)
    return result


def gate_bar(result, unit, x0, y0, height):
    """Poly bar over the gate ends with a contact above each finger."""
    centres = [centre(g[0], g[2]) for g in unit.gates]
    bar_x0 = min(unit.gates[0][0], centres[0] - CONT // 2 - 70)
    bar_x1 = max(unit.gates[-1][2], centres[-1] + CONT // 2 + 70)
    result.add("gatpoly", x0 + bar_x0, y0 + height + GATE_BAR_LOW,
               x0 + bar_x1, y0 + height + GATE_BAR_HIGH)
    for cx in centres:
        result.add("cont", x0 + cx - CONT // 2, y0 + height + GATE_CONT_Y,
                   x0 + cx + CONT // 2, y0 + height + GATE_CONT_Y + CONT)
    m1_x0 = min(x0 + centres[0] - CONT // 2 - 100,
                x0 + centre(centres[0], centres[-1]) - 180)
    m1_x1 = max(x0 + centres[-1] + CONT // 2 + 100,
                x0 + centre(centres[0], centres[-1]) + 180)
    result.add("metal1", m1_x0, y0 + height + GATE_M1_LOW, m1_x1, y0 + height + GATE_M1_HIGH)


# KLAYOUT

def layer_boxes(layout, cell, name):
    """Bounding boxes of a PCell's shapes on one layer, in nm."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    return sorted({(s.shape().bbox().left, s.shape().bbox().bottom,
                    s.shape().bbox().right, s.shape().bbox().top)
                   for s in cell.begin_shapes_rec(index)})


def unit_shape(layout, cell):
    """Read the PCell's Activ, gates and source and drain stripes."""
    activ = layer_boxes(layout, cell, "activ")
    implant = layer_boxes(layout, cell, "psd") or activ
    gates = layer_boxes(layout, cell, "gatpoly")
    stripes = layer_boxes(layout, cell, "metal1")
    bbox = cell.bbox()
    return UnitShape(
        activ=enclosing(activ), implant=enclosing(implant), gates=gates, stripes=stripes,
        bbox=(bbox.left, bbox.bottom, bbox.right, bbox.top))


def draw(design, pya):
    """The cell as a klayout.db Layout, with the kit PCells placed."""
    params = {"model": design.device, "w": spice_size(design.w),
              "l": spice_size(design.l), "ng": str(design.ng)}
    layout, top, unit_cell = start_layout(design, pya, params)
    unit = unit_shape(layout, unit_cell)
    if len(unit.gates) != design.ng or len(unit.stripes) != design.ng + 1:
        raise RuntimeError(
            f"PCell {design.pcell} drew {len(unit.gates)} gates and "
            f"{len(unit.stripes)} contact stripes for ng={design.ng}")
    if min(gate[3] for gate in unit.gates) < unit.activ[3] + GATE_BAR_LOW:
        raise RuntimeError(f"PCell {design.pcell} gates end below the gate contact bar")
    finish_layout(layout, top, unit_cell, plan(design, unit), pya)
    return layout


def start_layout(design, pya, params):
    """An empty top cell and the kit PCell of one unit."""
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(design.cell)
    unit_cell = layout.create_cell(design.pcell, "SG13_dev", params)
    if unit_cell is None:
        raise RuntimeError("the kit's PCell library sg13g2_pycell_lib did not load, so "
                           f"SG13_dev has no {design.pcell}; KLAYOUT_PATH is "
                           f"{os.environ.get('KLAYOUT_PATH', 'not set')}")
    return layout, top, unit_cell


def finish_layout(layout, top, unit_cell, drawn, pya):
    """Place the units and write the plan's shapes."""
    for _, _, _, x0, y0 in drawn.units:
        top.insert(pya.CellInstArray(unit_cell.cell_index(), pya.Trans(x0, y0)))
    insert(layout, top, drawn, pya)


def insert(layout, top, drawn, pya):
    """Merge each layer's boxes and write them, with the labels, into the top cell."""
    for name, group in drawn.boxes.items():
        index = layout.layer(*LAYERS[name])
        region = pya.Region()
        for box in group:
            region.insert(pya.Box(*box))
        top.shapes(index).insert(region.merged())
    for name, text, x, y in drawn.labels:
        top.shapes(layout.layer(*LAYERS[name])).insert(pya.Text(text, pya.Trans(x, y)))
