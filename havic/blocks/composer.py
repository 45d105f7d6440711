import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from havic.blocks import block as blocks
from havic.compiler import design
from havic.compiler.gds import read_layout
from havic.compiler.geometry import GRID, centre
from havic.compiler.tiler import LAYERS, TRACK, TRACK_PITCH, VIA, VIA_PAD
from havic.errors import HavicError

SUPPLIES = ("VSS", "VDD")
ORIENTATIONS = {"R0": (0, False), "R180": (2, False), "MX": (0, True), "MY": (2, True)}

# RULES AND SIZES, in nm
# NW.b is the largest space that the arrays' outer layers (NWell, pSD,
# ptap and ntap Activ, ring Metal1) need between two outlines
OUTLINE_SPACE = 620
STRAP = 800            # supply strap width, Metal2 in a channel, Metal3 at a side
STRAP_GAP = 400
CLEARANCE = 500        # outline to the first strap or track of a channel
SIDE_CLEARANCE = 1000  # outline to a side strap
TAB = 1000             # Metal1 from a ring to its strap
TAB_STEP = 500
RING_BAND = 400        # a tab's overlap of its ring, the ring's width
CORNER = 1000          # tabs stay this far from a ring's corners
VIA_OFFSET = 210       # 2 x 2 vias in a tab's landing or a side strap's
MIN_TRACK = 800
HEAD_PAD = 500         # Metal2 pad long enough for M2.d
SPACE = {"metal1": 180, "metal2": 210, "metal3": 210, "metal4": 210, "metal5": 210}
# TopVia1 with its Metal5 pad (TV1.a, TV1.c) and its TopMetal1 enclosure (TV1.d)
TOP_VIA = 420
TOP_VIA_PAD = 620
TOP_VIA_ENCLOSURE = 420
# Width above which a line is wide, and the space beside it (M1.e, Mn.e)
WIDE = {"metal1": (300, 220), "metal2": (390, 240), "metal3": (390, 240),
        "metal4": (390, 240), "metal5": (390, 240)}
TEXT_LAYERS = {"metal3": "metal3_text", "metal1": "metal1_text"}
# A cmim array brings its plates out on tabs, a placed block its ports on
# side straps and channel tracks
CAPACITOR_TEXT = {"metal5": "metal5_text", "topmetal1": "topmetal1_text"}
BLOCK_TEXT = {"metal3": "metal3_text", "metal4": "metal4_text"}


@dataclass
class Terminal:
    instance: str
    port: str
    net: str
    layer: str
    box: tuple
    # A plate's label and shape, where the riser starts on its tab
    label: tuple = None
    shape: object = None


@dataclass
class Placed:
    name: str
    array: str
    gds: Path
    trans: db.Trans
    outline: tuple
    rail: str = None
    ring: tuple = None
    terminals: list = field(default_factory=list)
    shapes: dict = field(default_factory=dict)
    row: int = None
    # A placed block's side straps, and its ports tied to a supply strap
    block: bool = False
    straps: list = field(default_factory=list)
    ties: list = field(default_factory=list)


@dataclass
class Channel:
    index: int
    low: int
    high: int
    straps: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    shields: list = field(default_factory=list)


@dataclass
class Drawn:
    """Every box the composer draws, by layer and net, and the labels."""
    boxes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)

    def add(self, layer, net, x0, y0, x1, y1):
        if any(value % GRID for value in (x0, y0, x1, y1)):
            raise HavicError(f"{layer} box {(x0, y0, x1, y1)} of net {net} is off the "
                             f"{GRID} nm grid")
        self.boxes.setdefault(layer, []).append(
            (net, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def square(self, layer, net, x, y, size):
        half = size // 2
        self.add(layer, net, x - half, y - half, x - half + size, y - half + size)

    def region(self, layer, net=None, other_than=None):
        found = db.Region()
        for name, box in self.boxes.get(layer, []):
            if (net is None or name == net) and (other_than is None or name != other_than):
                found.insert(db.Box(*box))
        return found


def micrometres(value):
    return f"{value / 1000:.3f}"


def box_text(box):
    return f"({micrometres(box[0])}, {micrometres(box[1])}) to ({micrometres(box[2])}, {micrometres(box[3])})"


# PLAN

def is_length(value):
    # TOML reads nan and inf as floats
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def on_grid(value):
    """A length in um as nm, or None when it is off the drawing grid."""
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % GRID:
        return None
    return nm


def place_in_nm(instance):
    place = instance.place
    if place is None:
        raise HavicError(f"instance {instance.name} has no place")
    if not isinstance(place, list) or len(place) != 2 or not all(map(is_length, place)):
        raise HavicError(f"instance {instance.name}: place {place!r} is not [x, y] in um")
    found = [on_grid(value) for value in place]
    if None in found:
        raise HavicError(f"instance {instance.name}: place {place!r} is off the "
                         f"{GRID} nm grid")
    return found


def orientation(instance):
    if instance.orientation is None:
        raise HavicError(f"instance {instance.name} has no orientation")
    if not isinstance(instance.orientation, str) or instance.orientation not in ORIENTATIONS:
        raise HavicError(f"instance {instance.name}: orientation {instance.orientation!r} is "
                         f"none of {', '.join(ORIENTATIONS)}")
    return ORIENTATIONS[instance.orientation]


def rail_port(cell):
    return getattr(cell, "rail", None)


def texts(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    return [(s.text.string, s.text.x, s.text.y) for s in top.shapes(index).each() if s.is_text()]


def polygons(layout, top, name, deep=False):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    if deep:
        return db.Region(top.begin_shapes_rec(index)).merged()
    return db.Region(top.shapes(index)).merged()


def holding(region, x, y):
    """The polygon of a region under a point, or None."""
    probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    found = region.interacting(probe)
    return found if not found.is_empty() else None


def place_instance(instance, build):
    cell = instance.cell
    if not isinstance(cell, (design.Array, blocks.Block)):
        raise HavicError(f"instance {instance.name}: its cell is neither an array nor a block")
    x, y = place_in_nm(instance)
    rotation, mirror = orientation(instance)
    gds = Path(build) / "gds" / f"{cell.cell}.gds"
    layout, top = read_layout(gds, cell.cell, f"instance {instance.name}")
    turned = db.Trans(rotation, mirror, 0, 0)
    bbox = top.bbox().transformed(turned)
    trans = db.Trans(rotation, mirror, x - bbox.left, y - bbox.bottom)
    outline = top.bbox().transformed(trans)
    placed = Placed(name=instance.name, array=cell.cell, gds=gds, trans=trans,
                    outline=(outline.left, outline.bottom, outline.right, outline.top))
    if isinstance(cell, blocks.Block):
        return place_block(instance, placed, layout, top)
    if isinstance(cell, design.CapacitorArray):
        return place_capacitor(instance, placed, layout, top)

    # TERMINALS
    rail = rail_port(cell)
    metal = {name: polygons(layout, top, name) for name in TEXT_LAYERS}
    labelled = {name: texts(layout, top, text) for name, text in TEXT_LAYERS.items()}
    for port in cell.ports():
        if port == rail:
            continue
        name, box = labelled_terminal(instance, placed, metal, labelled, port)
        placed.terminals.append(Terminal(instance.name, port, instance.nets[port], name, box))

    # RING
    if rail is not None:
        placed.rail = instance.nets[rail]
        if placed.rail not in SUPPLIES:
            raise HavicError(f"instance {instance.name}: its ring is on {placed.rail}, "
                             f"not a supply ({', '.join(SUPPLIES)})")
        ring = [holding(metal["metal1"], tx, ty) for text, tx, ty in labelled["metal1"]
                if text == rail]
        ring = [shape for shape in ring if shape is not None]
        if not ring:
            raise HavicError(f"instance {instance.name}: {cell.cell} has no labelled "
                             f"{rail} ring")
        box = ring[0].bbox().transformed(trans)
        placed.ring = (box.left, box.bottom, box.right, box.top)

    # SHAPES FOR THE SPACE CHECK
    # Metal3 trunks carry their label's net and the unlabelled one the rail.
    # Metal1 and Metal2 inside the ring are the array's own and may meet
    # nothing of the composer's, the ring only the rail's tabs.
    inner = f"{instance.name}:inner"
    placed.shapes["metal3"] = labelled_pieces(instance, placed, metal["metal3"],
                                              labelled["metal3"], placed.rail or inner)
    ones = []
    for polygon in metal["metal1"].each():
        piece = db.Region(polygon).transformed(trans)
        is_ring = placed.ring is not None and piece.bbox() == db.Box(*placed.ring)
        ones.append((placed.rail if is_ring else inner, piece))
    placed.shapes["metal1"] = ones
    placed.shapes["metal2"] = [(inner, polygons(layout, top, "metal2").transformed(trans))]
    return placed


def labelled_terminal(instance, placed, metal, labelled, port, whole=False):
    """The layer and box of the shape under a port's label, in the block's nm.

    With `whole`, also the label's point and the shape itself.
    """
    for name, group in labelled.items():
        for text, tx, ty in group:
            shape = holding(metal[name], tx, ty) if text == port else None
            if shape is not None:
                box = shape.bbox().transformed(placed.trans)
                box = (box.left, box.bottom, box.right, box.top)
                if not whole:
                    return name, box
                point = placed.trans * db.Point(tx, ty)
                return name, box, (point.x, point.y), shape.transformed(placed.trans)
    raise HavicError(f"instance {instance.name}: {placed.array} brings no labelled "
                     f"terminal out for its port {port}")


def labelled_pieces(instance, placed, region, labels, unlabelled=None):
    """Each polygon of a layer with the block's net of its label, else `unlabelled`.

    `unlabelled` defaults to the instance's own wiring.
    """
    pieces = []
    for polygon in region.each():
        piece = db.Region(polygon)
        nets = {instance.nets[text] for text, tx, ty in labels
                if text in instance.nets and holding(piece, tx, ty) is not None}
        net = nets.pop() if len(nets) == 1 else (unlabelled or f"{instance.name}:inner")
        pieces.append((net, piece.transformed(placed.trans)))
    return pieces


def place_capacitor(instance, placed, layout, top):
    """A cmim array's plates as terminals, the bottom plate's tab on Metal5, the top's on TopMetal1."""
    metal = {name: polygons(layout, top, name, deep=True) for name in CAPACITOR_TEXT}
    labelled = {name: texts(layout, top, text) for name, text in CAPACITOR_TEXT.items()}
    for port in instance.cell.ports():
        name, box, point, shape = labelled_terminal(instance, placed, metal, labelled, port,
                                                    whole=True)
        placed.terminals.append(Terminal(instance.name, port, instance.nets[port], name, box,
                                         point, shape))
    placed.shapes["metal5"] = labelled_pieces(instance, placed, metal["metal5"],
                                              labelled["metal5"])
    return placed


def place_block(instance, placed, layout, top):
    """A laid-out block placed whole, its ports on side straps and channel tracks.

    A supply port is a Metal3 side strap, carried into the channels on both
    sides. A signal port is a Metal4 track, which a Metal5 riser takes to
    our channel, or, when the port is tied to a supply here, a Metal4
    extension takes to that supply's side strap.
    """
    placed.block = True
    metal = {name: polygons(layout, top, name) for name in BLOCK_TEXT}
    labelled = {name: texts(layout, top, text) for name, text in BLOCK_TEXT.items()}
    found = {port: labelled_terminal(instance, placed, metal, labelled, port)
             for port in instance.cell.ports}
    straps = {}
    for port, (name, box) in found.items():
        net = instance.nets[port]
        if name == "metal3":
            if net not in SUPPLIES:
                raise HavicError(f"instance {instance.name}: its side strap {port} is on "
                                 f"{net}, not a supply ({', '.join(SUPPLIES)})")
            placed.straps.append((net, box))
            straps.setdefault(net, box)
    for port, (name, box) in found.items():
        net = instance.nets[port]
        if name != "metal4":
            continue
        if net in SUPPLIES:
            if net not in straps:
                raise HavicError(f"instance {instance.name}: its port {port} is tied to "
                                 f"{net}, and {placed.array} has no {net} side strap")
            placed.ties.append((net, box, straps[net]))
        else:
            placed.terminals.append(Terminal(instance.name, port, net, name, box))
    for name in BLOCK_TEXT:
        placed.shapes[name] = labelled_pieces(instance, placed, metal[name], labelled[name])
    inner = f"{instance.name}:inner"
    for name in ("metal1", "metal2", "metal5"):
        placed.shapes[name] = [(inner, polygons(layout, top, name, deep=True)
                                .transformed(placed.trans))]
    return placed


def gap(one, other):
    """Distance between two boxes, negative or zero when they overlap or touch."""
    dx = max(other[0] - one[2], one[0] - other[2])
    dy = max(other[1] - one[3], one[1] - other[3])
    if dx > 0 and dy > 0:
        return math.hypot(dx, dy)
    return max(dx, dy)


def check_outlines(placed):
    for n, one in enumerate(placed):
        for other in placed[n + 1:]:
            space = gap(one.outline, other.outline)
            if space <= 0:
                raise HavicError(f"instances {one.name} and {other.name} overlap: "
                                 f"{box_text(one.outline)} and {box_text(other.outline)}")
            if space < OUTLINE_SPACE:
                raise HavicError(
                    f"instances {one.name} and {other.name} lie {space / 1000:.3f} um apart, "
                    f"closer than the kit's {micrometres(OUTLINE_SPACE)} um (NW.b)")


def rows_of(placed, starts):
    """Each row's band, from its start to its highest outline, bottom first.

    Rows are declared in the plan, so that a block with an instance left out
    keeps its channel numbers. An empty row is a band of no height.
    """
    bands = [[start, start, []] for start in starts]
    for item in placed:
        y0, y1 = item.outline[1], item.outline[3]
        row = max((n for n, start in enumerate(starts) if start <= y0), default=None)
        if row is None:
            raise HavicError(f"instance {item.name} starts at y = {micrometres(y0)} um, "
                             f"below the first row at {micrometres(starts[0])} um")
        item.row = row
        bands[row][1] = max(bands[row][1], y1)
        bands[row][2].append(item)
    return [(low, high, members) for low, high, members in bands]


def read_layout_table(block):
    table = block.layout
    if table is None:
        raise HavicError(f"block {block.block} has no [layout] table")
    if not isinstance(table, dict):
        raise HavicError("layout is not a table")
    try:
        design.check_keys(table, ("rows", "pins"), ("joins", "shields"))
    except HavicError as error:
        raise HavicError(f"layout: {error}") from None
    pins, joins = table["pins"], table.get("joins", {})
    shields = table.get("shields", [])
    if not isinstance(shields, list) or not all(isinstance(net, str) for net in shields):
        raise HavicError(f"layout.shields {shields!r} is not a list of net names")
    if len(set(shields)) != len(shields):
        raise HavicError(f"layout.shields {shields!r} names a net twice")
    starts = table["rows"]
    if not isinstance(starts, list) or not starts or not all(map(is_length, starts)):
        raise HavicError(f"layout.rows {starts!r} is not a list of row starts in um")
    starts = [on_grid(value) for value in starts]
    if None in starts:
        raise HavicError(f"layout.rows {table['rows']!r} is off the {GRID} nm grid")
    if starts != sorted(set(starts)):
        raise HavicError(f"layout.rows {table['rows']!r} does not rise from row to row")
    for name, entry in (("pins", pins), ("joins", joins)):
        if not isinstance(entry, dict):
            raise HavicError(f"layout.{name} is not a table")
        for net, channel in entry.items():
            if not isinstance(channel, int) or isinstance(channel, bool) or channel < 0:
                raise HavicError(f"layout.{name}.{net} = {channel!r} is not a channel number")
    return starts, pins, joins, shields


def default_channel(rows, last):
    """The channel above a net's lowest row, or below the top row."""
    low = min(rows)
    return low + 1 if low < last else low


# ROUTING

def plan(block, build):
    starts, pins, joins, shields = read_layout_table(block)
    placed = [place_instance(instance, build) for instance in block.instances]
    check_outlines(placed)
    bands = rows_of(placed, starts)
    last = len(bands) - 1
    channel_count = len(bands) + 1

    # NETS
    terminals = {}
    for item in placed:
        for terminal in item.terminals:
            terminals.setdefault(terminal.net, []).append((item, terminal))
    for port in block.ports:
        if port in SUPPLIES:
            continue
        if port not in pins:
            raise HavicError(f"port {port} has no pin: layout.pins gives it no channel")
    for net in pins:
        if net not in block.ports or net in SUPPLIES:
            raise HavicError(f"layout.pins names {net}, which is no signal port of "
                             f"{block.block}")
    for net in joins:
        if net not in terminals:
            raise HavicError(f"layout.joins names {net}, which reaches no terminal")
    for net in shields:
        if net in SUPPLIES or net not in terminals:
            raise HavicError(f"layout.shields names {net}, which is no signal net with a "
                             "terminal")

    # CHANNELS OF EACH NET
    # A terminal joins in the channel above its row, the top row's in the
    # channel below. A net in two channels or more gets a Metal5 bridge.
    routed = {}
    for net, found in terminals.items():
        rows = {item.row for item, _ in found}
        if net not in SUPPLIES and len(found) < 2 and net not in block.ports:
            continue
        forced = joins.get(net)
        pin = pins.get(net)
        chosen = []
        for item, terminal in found:
            if forced is not None:
                channel = forced
            elif net in SUPPLIES:
                channel = default_channel({item.row}, last)
            elif pin is not None and pin in (item.row, item.row + 1):
                channel = pin
            elif len(rows) == 1:
                channel = default_channel(rows, last)
            else:
                channel = item.row + 1 if item.row < max(rows) else item.row
            if channel >= channel_count:
                raise HavicError(f"net {net}: channel {channel} does not exist, the plan "
                                 f"has channels 0 to {channel_count - 1}")
            if channel not in (item.row, item.row + 1):
                raise HavicError(f"net {net} has no join: instance {item.name} lies in row "
                                 f"{item.row}, which channel {channel} does not border")
            chosen.append((item, terminal, channel))
        routed[net] = chosen
    open_ports = [port for port in block.ports
                  if port not in SUPPLIES and port not in terminals]
    for port in list(pins):
        if pins[port] >= channel_count:
            raise HavicError(f"port {port}: channel {pins[port]} does not exist, the plan "
                             f"has channels 0 to {channel_count - 1}")
    track_channels = {}
    for net, chosen in routed.items():
        if net in SUPPLIES:
            continue
        used = {channel for _, _, channel in chosen}
        if net in pins:
            used.add(pins[net])
        track_channels[net] = sorted(used)
    for port in open_ports:
        track_channels[port] = [pins[port]]

    # CHANNELS
    channels = []
    for index in range(channel_count):
        members = [net for net, used in track_channels.items() if index in used]

        def side(net):
            rows = {item.row for item, _, channel in routed.get(net, []) if channel == index}
            below, above = index - 1 in rows, index in rows
            return (0 if below and not above else 2 if above and not below else 1, net)

        members.sort(key=side)
        # A VSS track parts a shielded net from every other signal's track.
        # Two quiet shielded nets may lie side by side, and the channel's
        # edge needs none, since no other track lies within its clearance.
        slots = []
        for net in members:
            if slots and (net in shields) != (slots[-1] in shields):
                slots.append(None)
            slots.append(net)
        needed = 2 * CLEARANCE + max(2 * STRAP + STRAP_GAP, len(slots) * TRACK_PITCH)
        if index == 0:
            high = bands[0][0]
            low = high - needed
        elif index == channel_count - 1:
            low = bands[-1][1]
            high = low + needed
        else:
            low, high = bands[index - 1][1], bands[index][0]
            if high - low < needed:
                lower = ", ".join(item.name for item in bands[index - 1][2])
                upper = ", ".join(item.name for item in bands[index][2])
                raise HavicError(
                    f"channel {index}, between row {index - 1} ({lower}) and row {index} "
                    f"({upper}), is {micrometres(high - low)} um high, and its two straps "
                    f"and {len(slots)} tracks need {micrometres(needed)} um")
        low, high = low // GRID * GRID, -(-high // GRID) * GRID
        channel = Channel(index=index, low=low, high=high)
        strap_low = low + CLEARANCE
        channel.straps = {"VSS": (strap_low, strap_low + STRAP),
                          "VDD": (strap_low + STRAP + STRAP_GAP,
                                  strap_low + 2 * STRAP + STRAP_GAP)}
        first = (low + CLEARANCE + TRACK_PITCH // 2) // GRID * GRID
        channel.tracks = {net: first + k * TRACK_PITCH for k, net in enumerate(slots)
                          if net is not None}
        channel.shields = [first + k * TRACK_PITCH for k, net in enumerate(slots) if net is None]
        channels.append(channel)

    drawn = Drawn()
    left = min(item.outline[0] for item in placed)
    right = max(item.outline[2] for item in placed)
    other_shapes = {layer: [pair for item in placed for pair in item.shapes.get(layer, [])]
                    for layer in SPACE}
    blocked = db.Region()
    for net, region in other_shapes["metal5"]:
        blocked += region

    # RISERS
    reach = {}
    for net, chosen in routed.items():
        for item, terminal, index in chosen:
            channel = channels[index]
            upward = index == item.row + 1
            if net in SUPPLIES:
                target = centre(*channel.straps[net])
            else:
                target = channel.tracks[net]
            x, box, layer = riser(drawn, net, terminal, target, upward, blocked)
            # Rows hold arrays side by side, so a riser that crosses another
            # array's outline means two arrays are stacked in one row
            crossed = [other.name for other in placed
                       if other is not item and gap(box, other.outline) < 0]
            if crossed:
                raise HavicError(f"net {net} has no join: the riser from instance {item.name} "
                                 f"to channel {index} crosses {', '.join(crossed)}")
            if net in SUPPLIES and layer != "metal3":
                raise HavicError(f"net {net} has no join: instance {item.name} brings it "
                                 f"out on {terminal.layer}, above the Metal2 straps")
            if net in SUPPLIES:
                drawn.square("via2", net, x, target, VIA)
            else:
                drawn.square("via3" if layer == "metal3" else "via4", net, x, target, VIA)
                reach.setdefault((net, index), []).append(x)
    for port in open_ports:
        reach[(port, pins[port])] = [left + MIN_TRACK // 2]

    # BRIDGES
    for net, used in track_channels.items():
        if len(used) < 2:
            continue
        x = bridge(drawn, net, [channels[index].tracks[net] for index in used],
                   [reach.get((net, index), []) for index in used], left, right, blocked)
        for index in used:
            reach.setdefault((net, index), []).append(x)

    # TRACKS AND LABELS
    for net, used in track_channels.items():
        for index in used:
            track(drawn, net, reach[(net, index)], channels[index].tracks[net])
        home = pins.get(net, used[0])
        label_track(drawn, net, reach[(net, home)], channels[home].tracks[net],
                    net in block.ports)

    # SUPPLY STRAPS
    side_low = channels[0].straps["VSS"][0]
    side_high = channels[-1].straps["VDD"][1]
    sides = {"VSS": (left - SIDE_CLEARANCE - STRAP, left - SIDE_CLEARANCE),
             "VDD": (right + SIDE_CLEARANCE, right + SIDE_CLEARANCE + STRAP)}
    sides = {net: (x0 // GRID * GRID, x1 // GRID * GRID) for net, (x0, x1) in sides.items()}
    for net, (x0, x1) in sides.items():
        drawn.add("metal3", net, x0, side_low, x1, side_high)
        for channel in channels:
            y0, y1 = channel.straps[net]
            via_square(drawn, "via2", net, centre(x0, x1), centre(y0, y1))
        mid = centre(side_low, side_high)
        drawn.add("metal3_pin", net, x0, mid - STRAP // 2, x1, mid + STRAP // 2)
        drawn.labels.append(("metal3_text", net, centre(x0, x1), mid))
    for channel in channels:
        for net, (y0, y1) in channel.straps.items():
            drawn.add("metal2", net, sides["VSS"][0], y0, sides["VDD"][1], y1)

    # SHIELDS
    for index, channel in enumerate(channels):
        for y in channel.shields:
            shielded = [reach[(net, index)] for net in shields
                        if (net, index) in reach and abs(channel.tracks[net] - y) == TRACK_PITCH]
            end = max(track_span(xs)[1] for xs in shielded)
            x0, x1 = sides["VSS"]
            tie(drawn, "VSS", (end, y - TRACK // 2, end, y + TRACK // 2),
                (x0, side_low, x1, side_high))

    # PLACED BLOCKS
    for item in placed:
        for net, (x0, y0, x1, y1) in item.straps:
            for index, upward in ((item.row, False), (item.row + 1, True)):
                low, high = channels[index].straps[net]
                if upward:
                    drawn.add("metal3", net, x0, y1 - STRAP, x1, high)
                else:
                    drawn.add("metal3", net, x0, low, x1, y0 + STRAP)
                via_square(drawn, "via2", net, centre(x0, x1), centre(low, high))
        for net, track_box, strap_box in item.ties:
            tie(drawn, net, track_box, strap_box)

    # RING TABS
    for item in placed:
        if item.ring is None:
            continue
        joined = 0
        for index, upward in ((item.row, False), (item.row + 1, True)):
            strap = channels[index].straps[item.rail]
            if tab(drawn, item, strap, upward, placed, other_shapes):
                joined += 1
        if not joined:
            raise HavicError(f"instance {item.name}: no tab from its ring reaches a "
                             f"{item.rail} strap")

    check_space(drawn, other_shapes)
    return placed, drawn


def riser(drawn, net, terminal, target, upward, blocked):
    """A terminal's line to a channel's track or strap; its x, box and layer.

    Trunks and resistor heads rise on Metal3, capacitor plates and a
    placed block's tracks on Metal5.
    """
    x0, y0, x1, y1 = terminal.box
    if terminal.layer in ("metal5", "topmetal1", "metal4"):
        return high_riser(drawn, net, terminal, target, upward, blocked)
    if terminal.layer == "metal3":
        x = centre(x0, x1)
        half = (x1 - x0) // 2
        start = y1 if upward else y0
    else:
        # Head of a resistor: a via stack up to Metal3 at its centre
        x, start = centre(x0, x1), centre(y0, y1)
        half = TRACK // 2
        drawn.square("via1", net, x, start, VIA)
        drawn.add("metal2", net, x - HEAD_PAD // 2, start - VIA_PAD // 2, x + HEAD_PAD // 2,
                  start + VIA_PAD // 2)
        drawn.square("via2", net, x, start, VIA)
        drawn.square("metal3", net, x, start, VIA_PAD)
    end = target + VIA_PAD // 2 if upward else target - VIA_PAD // 2
    drawn.add("metal3", net, x - half, start, x + half, end)
    return x, (x - half, min(start, end), x + half, max(start, end)), "metal3"


def high_riser(drawn, net, terminal, target, upward, blocked):
    """Metal5 from a plate's tab or from a placed block's track."""
    x0, y0, x1, y1 = terminal.box
    end = target + VIA_PAD // 2 if upward else target - VIA_PAD // 2
    taken = blocked + drawn.region("metal5", other_than=net)
    if terminal.layer == "metal5":
        # From the bottom plate's label, which lies on its tab
        x, start = terminal.label
    elif terminal.layer == "topmetal1":
        # TopVia1 down to a Metal5 pad, at the place along the tab nearest
        # its label where the tab encloses the via and the pad keeps its
        # space from the bottom plate
        lx, start = terminal.label
        inset = TOP_VIA_ENCLOSURE + TOP_VIA // 2
        spots = [lx + sign * step for step in range(0, x1 - x0, GRID * 10) for sign in (1, -1)]
        x = next((spot for spot in spots
                  if (db.Region(db.Box(spot - inset, start - inset, spot + inset, start + inset))
                      - terminal.shape).is_empty()
                  and free(taken, (spot - TOP_VIA_PAD // 2, start - TOP_VIA_PAD // 2,
                                   spot + TOP_VIA_PAD // 2, start + TOP_VIA_PAD // 2))), None)
        if x is None:
            raise HavicError(f"net {net} has no join: no place on the TopMetal1 tab of "
                             f"{terminal.instance} for a TopVia1")
        drawn.square("topvia1", net, x, start, TOP_VIA)
        drawn.square("metal5", net, x, start, TOP_VIA_PAD)
    else:
        # A placed block's track: the first spot along it, from its middle,
        # where the line clears the block's own Metal5
        start = centre(y0, y1)
        middle = centre(x0, x1)
        reach = (x1 - x0) // 2 - VIA_PAD
        steps = [0] + [sign * step for step in range(TRACK_PITCH, reach + 1, TRACK_PITCH)
                       for sign in (1, -1)]
        x = next(((middle + step) // GRID * GRID for step in steps
                  if free(taken, (middle + step - TRACK // 2, min(start, end),
                                  middle + step + TRACK // 2, max(start, end)))), None)
        if x is None:
            raise HavicError(f"net {net} has no join: no free place on {terminal.instance}'s "
                             f"{terminal.port} track for a Metal5 riser")
        drawn.square("via4", net, x, start, VIA)
        start = start - VIA_PAD // 2 if upward else start + VIA_PAD // 2
    half = TRACK // 2
    drawn.add("metal5", net, x - half, start, x + half, end)
    return x, (x - half, min(start, end), x + half, max(start, end)), "metal5"


def free(taken, box):
    """True when a box keeps the wide-metal space from every shape taken."""
    return (db.Region(db.Box(*box)).sized(WIDE["metal5"][1]) & taken).is_empty()


def tie(drawn, net, track_box, strap_box):
    """Metal4 from a track to a Metal3 side strap of the same supply, with its vias."""
    x0, y0, x1, y1 = track_box
    strap = centre(strap_box[0], strap_box[2])
    y = centre(y0, y1)
    if strap_box[1] > y or strap_box[3] < y:
        raise HavicError(f"net {net}: the side strap at x = {micrometres(strap)} um does "
                         f"not reach the track at y = {micrometres(y)} um")
    low = min(strap - VIA_OFFSET - VIA_PAD // 2, x0)
    high = max(strap + VIA_OFFSET + VIA_PAD // 2, x1)
    drawn.add("metal4", net, low, y0, high, y1)
    for dx in (-VIA_OFFSET, VIA_OFFSET):
        drawn.square("via3", net, strap + dx, y, VIA)


def track_span(xs):
    low = min(xs) - VIA_PAD // 2
    return low, max(max(xs) + VIA_PAD // 2, low + MIN_TRACK)


def bridge(drawn, net, ys, xs, left, right, blocked):
    """A Metal5 line joining a net's tracks in several channels; its x."""
    low, high = min(ys), max(ys)
    spots = sorted({x for group in xs for x in group})
    middle = centre(min(spots), max(spots)) if spots else centre(left, right)
    taken = blocked + drawn.region("metal5", other_than=net)
    candidates = [middle] + [middle + sign * step for step in range(TRACK_PITCH, right - left,
                                                                     TRACK_PITCH)
                             for sign in (1, -1)]
    for x in candidates:
        x = x // GRID * GRID
        if not left <= x <= right:
            continue
        box = (x - TRACK // 2, low - VIA_PAD // 2, x + TRACK // 2, high + VIA_PAD // 2)
        if not (db.Region(db.Box(*box)).sized(WIDE["metal4"][1]) & taken).is_empty():
            continue
        drawn.add("metal5", net, *box)
        for y in ys:
            drawn.square("via4", net, x, y, VIA)
        return x
    raise HavicError(f"net {net} has no join: no free place for its Metal5 bridge")


def track(drawn, net, xs, y):
    low, high = track_span(xs)
    drawn.add("metal4", net, low, y - TRACK // 2, high, y + TRACK // 2)


def label_track(drawn, net, xs, y, port):
    x = centre(min(xs), max(xs))
    if port:
        drawn.add("metal4_pin", net, x - TRACK // 2, y - TRACK // 2, x + TRACK // 2,
                  y + TRACK // 2)
    drawn.labels.append(("metal4_text", net, x, y))


def via_square(drawn, layer, net, x, y):
    for dx in (-VIA_OFFSET, VIA_OFFSET):
        for dy in (-VIA_OFFSET, VIA_OFFSET):
            drawn.square(layer, net, x + dx, y + dy, VIA)


def tab(drawn, item, strap, upward, placed, other_shapes):
    """Metal1 from the ring to its strap at the first free place; True when drawn."""
    x0, y0, x1, y1 = item.ring
    if upward:
        low, high = y1 - RING_BAND, strap[1]
    else:
        low, high = strap[0], y0 + RING_BAND
    middle = centre(x0, x1)
    reach = (x1 - x0) // 2 - CORNER - TAB // 2
    if reach < 0:
        return False
    offsets = [0]
    for step in range(TAB_STEP, reach + 1, TAB_STEP):
        offsets += [step, -step]
    others = [other.outline for other in placed if other is not item]
    taken = drawn.region("metal1", other_than=item.rail)
    # Two rings of one rail may face each other across a channel, and
    # their tabs keep apart as two nets would, for their vias' sake
    taken += drawn.region("metal1", net=item.rail)
    foreign = db.Region()
    for net, region in other_shapes["metal1"]:
        if net != item.rail:
            foreign += region
    for offset in offsets:
        x = (middle + offset) // GRID * GRID
        box = (x - TAB // 2, low, x + TAB // 2, high)
        if any(gap(box, outline) <= 0 for outline in others):
            continue
        probe = db.Region(db.Box(*box)).sized(WIDE["metal1"][1])
        if not (probe & taken).is_empty() or not (probe & foreign).is_empty():
            continue
        drawn.add("metal1", item.rail, *box)
        via_square(drawn, "via1", item.rail, x, centre(*strap))
        return True
    return False


# SPACE CHECK

def check_space(drawn, other_shapes):
    """No shape of ours touches another net, and none lies closer than the kit's space.

    The space is checked on everything merged, since the kit's deck judges
    two shapes of one net as it judges two nets. Wide lines keep the wide
    space from other nets.
    """
    for layer, space in SPACE.items():
        ours = drawn.region(layer)
        if ours.is_empty():
            continue
        pieces = {}
        for net, box in drawn.boxes.get(layer, []):
            pieces.setdefault(net, db.Region()).insert(db.Box(*box))
        for net, region in other_shapes.get(layer, []):
            pieces.setdefault(net, db.Region())
            pieces[net] += region
        pieces = {net: region.merged() for net, region in pieces.items()}
        everything = db.Region()
        for region in pieces.values():
            everything += region
        everything.merge()
        width, wide_space = WIDE[layer]
        for net, region in pieces.items():
            own = drawn.region(layer, net)
            if own.is_empty():
                continue
            rest = db.Region()
            for other, piece in pieces.items():
                if other != net:
                    rest += piece
            rest.merge()
            # Shapes that only abut merge into one polygon and share no area,
            # so contact is found by interaction, not by overlap
            touched = [other for other, piece in pieces.items()
                       if other != net and not piece.interacting(own).is_empty()]
            if touched:
                spot = own.sized(1) & rest
                raise HavicError(f"{layer} of net {net} touches {named(touched)} at "
                                 f"{box_text(box_tuple(spot.bbox()))}")
            wide = region.sized(-(width // 2)).sized(width // 2) & own
            if not wide.is_empty():
                close = wide.separation_check(rest, wide_space).polygons(1)
                if not close.is_empty():
                    near = [other for other in nets_at(pieces, close) if other != net]
                    raise HavicError(f"wide {layer} of net {net} lies closer than "
                                     f"{micrometres(wide_space)} um to {named(near)} at "
                                     f"{box_text(box_tuple(close.bbox()))}")
        close = everything.space_check(space).polygons(1).interacting(ours.sized(1))
        if not close.is_empty():
            raise HavicError(f"{layer} breaks the kit's {micrometres(space)} um space at "
                             f"{box_text(box_tuple(close.bbox()))}, on "
                             f"{named(nets_at(pieces, close))}")


def nets_at(pieces, marker):
    return sorted(net for net, piece in pieces.items() if not piece.interacting(marker).is_empty())


def named(nets):
    """Nets for a message, an array's own wiring by its instance."""
    words = [f"the wiring inside {net.split(':')[0]}" if net.endswith(":inner")
             else f"net {net}" for net in nets]
    if not words:
        return "another net"
    return " and ".join([", ".join(words[:-1]), words[-1]] if len(words) > 2 else words)


def box_tuple(box):
    return (box.left, box.bottom, box.right, box.top)


# LAYOUT

def write(block, placed, drawn, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(block.block)
    cells = {}
    for item in placed:
        if item.array not in cells:
            source, source_top = read_layout(item.gds, item.array, f"instance {item.name}")
            # Arrays share the names of their unit cells, so each array's
            # are renamed after it before the copy. A placed block's cells
            # were renamed when it was composed.
            for cell in source.each_cell():
                if cell.cell_index() != source_top.cell_index() and not item.block:
                    cell.name = f"{item.array}_{cell.name}"
            target = layout.create_cell(item.array)
            target.copy_tree(source_top)
            cells[item.array] = target
        top.insert(db.CellInstArray(cells[item.array].cell_index(), item.trans))
    for name, group in drawn.boxes.items():
        region = db.Region()
        for _, box in group:
            region.insert(db.Box(*box))
        top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
    for name, text, x, y in drawn.labels:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.Text(text, db.Trans(x, y)))
    path = Path(out) / "gds" / f"{block.block}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.stem}.partial.gds")
    layout.write(str(partial))
    partial.replace(path)
    return top.bbox()


def compose(block, build, out=None):
    placed, drawn = plan(block, build)
    bbox = write(block, placed, drawn, out or build)
    return placed, bbox


def run(sources, build, loader):
    status = 0
    for source in sources:
        try:
            block = loader(source)
            placed, bbox = compose(block, build)
        except HavicError as error:
            print(f"havic: error: {error}", file=sys.stderr)
            # A refused plan keeps no block GDS of an earlier run, which
            # sign-off would judge in its place. The block's name is its
            # file's stem.
            (Path(build) / "gds" / f"{Path(source).stem}.gds").unlink(missing_ok=True)
            status = 1
            continue
        width, height = bbox.width() / 1000, bbox.height() / 1000
        print(f"havic: composed {block.block}, {width:.2f} x {height:.2f} um, "
              f"{width * height:.0f} um2")
        for item in placed:
            x0, y0, x1, y1 = item.outline
            print(f"havic:   {item.name:<10} {item.array:<24} row {item.row}  "
                  f"{(x1 - x0) / 1000:7.2f} x {(y1 - y0) / 1000:6.2f} um "
                  f"at ({x0 / 1000:.3f}, {y0 / 1000:.3f})")
    return status
