import os
from dataclasses import dataclass, field
from itertools import combinations, permutations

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
    # Rows drawn upside down, their units mirrored and placed mirror_y above
    # the row's origin so that Activ stays where it was
    flipped: set = field(default_factory=set)
    mirror_y: int = 0
    # Metal2 tracks and Metal3 trunks as (layer, net, centre, low end, high end)
    wires: list = field(default_factory=list)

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


# TRACK ORDER
# A net pair kept apart never takes neighbouring tracks or trunks. The order
# puts another net between them where one exists and an empty pitch where
# none does, and otherwise keeps the ports' order.

def spaced(nets, apart):
    """The nets in order, with an empty slot between two that are kept apart."""
    slots = []
    for net in nets:
        if slots and frozenset((slots[-1], net)) in apart:
            slots.append(None)
        slots.append(net)
    return slots


def order_slots(nets, apart):
    """The order of the nets with the fewest empty slots, ties in the given order."""
    best = None
    for order in permutations(nets):
        slots = spaced(order, apart)
        if best is None or slots.count(None) < best.count(None):
            best = slots
        if None not in best:
            break
    return best or []


def order_channel(lower, upper, apart, allowed=None):
    """Slots of the lower row's tracks and the upper row's, each bottom up.

    Each row's tracks are given nearest the row first. The third result is 1
    when the two groups' facing tracks must not be neighbours.
    """
    best = None
    for low in permutations(lower):
        if allowed is not None and not allowed(low):
            continue
        for high in permutations(upper):
            low_slots = spaced(low, apart)
            high_slots = spaced(tuple(reversed(high)), apart)
            gap = int(bool(low_slots and high_slots)
                      and frozenset((low_slots[-1], high_slots[0])) in apart)
            empty = low_slots.count(None) + high_slots.count(None) + gap
            if best is None or empty < best[0]:
                best = (empty, low_slots, gap, high_slots)
            if empty == 0:
                return best[1:]
    if best is None:
        return None
    return best[1:]


@dataclass
class Channel:
    """The tracks between two rows, or beyond an outer row, bottom up.

    `lower` and `upper` are the rows on either side, with the face each turns
    to the channel (sd or gate); two gate faces share their tracks.
    """
    lower: tuple | None
    upper: tuple | None
    low: list
    gap: int
    high: list
    slots: list = field(default_factory=list)
    first_y: int = 0

    @property
    def kind(self):
        return (self.lower and self.lower[1], self.upper and self.upper[1])

    @property
    def shared(self):
        return self.kind == ("gate", "gate")

    def track_y(self, row, net):
        """Centre of the track that serves `row` on `net`."""
        if self.shared or (self.lower is not None and row == self.lower[0]):
            index = self.slots.index(net)
        else:
            start = len(self.slots) - len(self.high)
            index = start + self.high.index(net)
        return self.first_y + index * TRACK_PITCH


def faces(flipped):
    """The face that a row turns down and the one it turns up."""
    return ("gate", "sd") if flipped else ("sd", "gate")


def stub_order(design, lower_row, upper_row):
    """A test that a shared gate order lets the stubs of every column pass.

    Two rows facing each other reach the shared tracks through stubs in the
    same columns, so where their gate nets differ the lower row's track must
    lie below the upper row's.
    """
    pairs = {(design.unit_nets(a)["g"], design.unit_nets(b)["g"])
             for a, b in zip(lower_row, upper_row)}
    pairs = {(a, b) for a, b in pairs if a != b}

    def allowed(order):
        return all(order.index(a) < order.index(b) for a, b in pairs)
    return allowed


def channels(design, sides, flipped):
    """Every channel of tracks, bottom up, each ordered and of its kind's size."""
    apart = {frozenset(pair) for pair in design.keep_apart}
    rows = design.pattern.rows
    result = []
    for k in range(len(rows) + 1):
        lower = (k - 1, faces(flipped[k - 1])[1]) if k > 0 else None
        upper = (k, faces(flipped[k])[0]) if k < len(rows) else None
        lower_nets = sides[lower[0]][lower[1] == "gate"] if lower else []
        upper_nets = sides[upper[0]][upper[1] == "gate"] if upper else []
        if lower and upper and lower[1] == upper[1] == "gate":
            nets = [n for n in design.ports() if n in lower_nets or n in upper_nets]
            ordered = order_channel(nets, [], apart,
                                    stub_order(design, rows[lower[0]], rows[upper[0]]))
            if ordered is None:
                raise RuntimeError(f"rows {lower[0]} and {upper[0]} face each other with "
                                   "gates whose stubs cross in every track order")
        else:
            ordered = order_channel(lower_nets, upper_nets, apart)
        result.append(Channel(lower, upper, *ordered))
    # Every channel of one kind takes the same size, so that rows keep one
    # pitch and a matched array its centroids. Between two rows that size
    # holds the longest group of tracks of either face.
    longest = {}
    for channel in result:
        if channel.shared:
            continue
        for side, group in ((channel.lower, channel.low), (channel.upper, channel.high)):
            if side is not None:
                longest[side[1]] = max(longest.get(side[1], 0), len(group))
    size = {}
    for channel in result:
        need = len(channel.low) + channel.gap + len(channel.high)
        if channel.lower and channel.upper and not channel.shared:
            need = max(need, longest[channel.lower[1]] + longest[channel.upper[1]])
        size[channel.kind] = max(size.get(channel.kind, 0), need)
    for channel in result:
        padding = size[channel.kind] - len(channel.low) - len(channel.high)
        channel.slots = channel.low + [None] * padding + channel.high
    return result


def close_pairs(drawn, apart):
    """Kept-apart nets with parallel wires on one layer under two pitches apart."""
    apart = {frozenset(pair) for pair in apart}
    found = set()
    for one, other in combinations(drawn.wires, 2):
        layer, net, at, low, high = one
        if other[0] != layer or frozenset((net, other[1])) not in apart:
            continue
        if abs(at - other[2]) < 2 * TRACK_PITCH and low < other[4] and other[3] < high:
            found.add(tuple(sorted((net, other[1]))) + (layer,))
    return sorted(found)


# PLAN

def plan(design, unit):
    """Place every unit and draw the routing and the guard ring."""
    result = Plan()
    ports = design.ports()
    rows = design.pattern.rows
    width = unit.activ[2] - unit.activ[0]
    height = unit.activ[3] - unit.activ[1]
    sides = [row_nets(design, row) for row in rows]
    flipped = [design.flip_rows and r % 2 == 1 for r in range(len(rows))]
    result.flipped = {r for r, flip in enumerate(flipped) if flip}
    result.mirror_y = unit.activ[1] + unit.activ[3]
    pitch_x = width + UNIT_GAP
    columns = len(rows[0])
    last_unit_right = (columns - 1) * pitch_x + unit.bbox[2]
    apart = {frozenset(pair) for pair in design.keep_apart}
    trunk_slots = order_slots(ports, apart)
    trunk_x = {net: last_unit_right + TRUNK_OFFSET + i * TRACK_PITCH
               for i, net in enumerate(trunk_slots) if net is not None}
    track_ys = {net: [] for net in ports}

    # ROW PLACES
    margin = {"sd": FIRST_BELOW, "gate": FIRST_ABOVE}
    lanes = channels(design, sides, flipped)
    row_y = [0]
    first = lanes[0]
    first.first_y = -margin[first.upper[1]] - (len(first.slots) - 1) * TRACK_PITCH
    for lane in lanes[1:]:
        lane.first_y = row_y[-1] + height + margin[lane.lower[1]]
        if lane.upper is not None:
            last = lane.first_y + (len(lane.slots) - 1) * TRACK_PITCH
            row_y.append(last + margin[lane.upper[1]])

    # UNITS AND STUBS
    # A flipped row is drawn in the unit's own frame and mirrored, so its
    # gate side faces down
    lefts = {}
    for r, row in enumerate(rows):
        y0 = row_y[r]

        def place(y, r=r, y0=y0):
            return y0 + result.mirror_y - y if flipped[r] else y0 + y

        down, up = lanes[r], lanes[r + 1]
        sd_lane, gate_lane = (up, down) if flipped[r] else (down, up)
        for c, label in enumerate(row):
            x0 = c * pitch_x
            nets = design.unit_nets(label)
            result.units.append((r, c, label, x0, y0))
            for k, (sx0, sy0, sx1, _) in enumerate(unit.stripes):
                net = nets["s"] if k % 2 == 0 else nets["d"]
                x = x0 + centre(sx0, sx1)
                ty = sd_lane.track_y(r, net)
                result.add("metal1", x0 + sx0, place(sy0), x0 + sx1, ty)
                result.square("metal1", x, ty, VIA_PAD)
                result.square("via1", x, ty, VIA)
                key = (net, ty)
                lefts[key] = min(lefts.get(key, x), x)
            gate_bar(result, unit, x0, place)
            gx = x0 + centre(unit.gates[0][0], unit.gates[-1][2])
            gy = gate_lane.track_y(r, nets["g"])
            result.add("metal1", gx - GATE_STUB // 2, place(height + GATE_M1_LOW),
                       gx + GATE_STUB // 2, gy)
            result.square("metal1", gx, gy, VIA_PAD)
            result.square("via1", gx, gy, VIA)
            key = (nets["g"], gy)
            lefts[key] = min(lefts.get(key, gx), gx)

    # ROW TRACKS
    # A net on both sides of a row, such as a diode's drain and gate, gets
    # two tracks, and each one starts at its own side's first via
    for (net, ty), left in sorted(lefts.items()):
        right = trunk_x[net] + VIA_PAD // 2
        result.add("metal2", left - VIA_PAD // 2, ty - TRACK // 2, right, ty + TRACK // 2)
        result.wires.append(("metal2", net, ty, left - VIA_PAD // 2, right))
        result.square("via2", trunk_x[net], ty, VIA)
        track_ys[net].append(ty)

    # TRUNKS
    placed = [unit_box(unit, x0, y0, r in result.flipped, result.mirror_y)
              for r, _, _, x0, y0 in result.units]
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
        result.wires.append(("metal3", net, x, low, high))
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
        top = max(unit.implant[3], unit.activ[3] + GATE_BAR_HIGH + IMPLANT_MARGIN)
        covered = [unit_box(unit, x0, y0, r in result.flipped, result.mirror_y,
                            (unit.implant[0], unit.implant[1], unit.implant[2], top))
                   for r, _, _, x0, y0 in result.units]
        result.add("psd", *enclosing(covered))
    draw_ring(result, design.polarity, design.rail, inner)

    close = close_pairs(result, design.keep_apart)
    if close:
        raise RuntimeError("kept-apart nets on neighbouring wires: " + ", ".join(
            f"{a} and {b} on {layer}" for a, b, layer in close))
    return result


def unit_box(unit, x0, y0, flipped, mirror_y, box=None):
    """A box of the unit's frame, by default its bounding box, where the unit sits."""
    bx0, by0, bx1, by1 = box or unit.bbox
    if flipped:
        by0, by1 = mirror_y - by1, mirror_y - by0
    return (x0 + bx0, y0 + by0, x0 + bx1, y0 + by1)


def gate_bar(result, unit, x0, place):
    """Poly bar over the gate ends with a contact beyond each finger.

    `place` takes a height in the unit's frame to the layout's.
    """
    height = unit.activ[3] - unit.activ[1]
    centres = [centre(g[0], g[2]) for g in unit.gates]
    bar_x0 = min(unit.gates[0][0], centres[0] - CONT // 2 - 70)
    bar_x1 = max(unit.gates[-1][2], centres[-1] + CONT // 2 + 70)
    result.add("gatpoly", x0 + bar_x0, place(height + GATE_BAR_LOW),
               x0 + bar_x1, place(height + GATE_BAR_HIGH))
    for cx in centres:
        result.add("cont", x0 + cx - CONT // 2, place(height + GATE_CONT_Y),
                   x0 + cx + CONT // 2, place(height + GATE_CONT_Y + CONT))
    m1_x0 = min(x0 + centres[0] - CONT // 2 - 100,
                x0 + centre(centres[0], centres[-1]) - 180)
    m1_x1 = max(x0 + centres[-1] + CONT // 2 + 100,
                x0 + centre(centres[0], centres[-1]) + 180)
    result.add("metal1", m1_x0, place(height + GATE_M1_LOW), m1_x1, place(height + GATE_M1_HIGH))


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
    for r, _, _, x0, y0 in drawn.units:
        if r in drawn.flipped:
            trans = pya.Trans(0, True, x0, y0 + drawn.mirror_y)
        else:
            trans = pya.Trans(x0, y0)
        top.insert(pya.CellInstArray(unit_cell.cell_index(), trans))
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
