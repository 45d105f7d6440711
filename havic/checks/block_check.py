from dataclasses import dataclass, replace
from pathlib import Path

from havic.blocks import block as blocks
from havic.blocks import composer, core
from havic.compiler import design
from havic.compiler.gds import read_layout
from havic.compiler.tiler import LAYERS
from havic.errors import HavicError

LABEL_LAYERS = [name for name in LAYERS if name.endswith("_text")]


# FILES

def load(source):
    """A cell's design file, or a block file or the sizing engine's file as a block."""
    return design.load_with(parse, source, "design or block file")


def parse(data, path):
    if isinstance(data, dict) and "block" in data:
        return core.parse_layout(data, path)
    return design.parse_design(data, path)


def is_block(item):
    return isinstance(item, blocks.Block)


def has_layout(block):
    """Refuse a block that the composer does not lay out."""
    if block.layout is None:
        raise HavicError(f"block {block.block} has no [layout] table, so the composer "
                         "draws no layout of it")


# FLAT COPY

def flatten(gds, cell, folder, blocks_placed=None):
    """A copy of the block's GDS with its arrays flattened into the top cell.

    The kit extraction keeps an array cell that the schematic also holds as
    a subcircuit, whose devices extraction.read cannot place. Only the arrays
    are flattened. With the kit's unit cells flattened as well, the
    extraction returns no dummy at all, so the units stay cells, and the
    kit's alignment flattens them after extraction as in a cell's run.
    Labels inside the arrays are dropped first, so that the block's nets
    take their names from the labels that the composer writes in the top
    cell, and a ring is on VSS or VDD only through its tab and strap. A
    placed block is flattened down to its arrays first, its own wiring
    unlabelled alike.
    """
    layout, top = read_layout(gds, cell)
    labels = [index for index in (layout.find_layer(*LAYERS[name]) for name in LABEL_LAYERS)
              if index is not None]
    for inner in layout.each_cell():
        if inner.cell_index() != top.cell_index():
            for index in labels:
                inner.shapes(index).clear()
    for name in blocks_placed or ():
        placed = layout.cell(name)
        if placed is None:
            raise HavicError(f"{cell}: GDS {gds} has no cell {name}")
        for instance in [i for i in top.each_inst() if i.cell_index == placed.cell_index()]:
            instance.flatten(1)
        layout.prune_cell(placed.cell_index(), 0)
    arrays = {instance.cell_index for instance in top.each_inst()}
    for instance in list(top.each_inst()):
        instance.flatten(1)
    for index in arrays:
        layout.prune_cell(index, 0)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's LVS runner names its database after the GDS file
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


# INSTANCES

@dataclass
class Site:
    instance: blocks.Instance
    outline: tuple


def placed_arrays(block, build, gds):
    """Each instance with its outline in nm, and the places where the GDS differs from the plan."""
    placed = [composer.place_instance(instance, build) for instance in block.instances]
    layout, top = read_layout(gds, block.block)
    drawn = {}
    for instance in top.each_inst():
        key = (layout.cell(instance.cell_index).name, instance.trans.to_s())
        drawn[key] = drawn.get(key, 0) + 1
    by_name = {instance.name: instance for instance in block.instances}
    failures = []
    for item in placed:
        key = (item.array, item.trans.to_s())
        if drawn.get(key, 0):
            drawn[key] -= 1
        else:
            x, y = item.outline[:2]
            failures.append(f"instance {item.name}: the GDS does not place {item.array} at "
                            f"({x / 1000:.3f}, {y / 1000:.3f}) um in "
                            f"{by_name[item.name].orientation}, as the block file does; "
                            "compose the block again")
    extra = sorted(name for (name, _), count in drawn.items() for _ in range(count))
    if extra:
        failures.append(f"the GDS also places {', '.join(extra)} where the block file "
                        "does not; compose the block again")
    return [Site(by_name[item.name], item.outline) for item in placed], failures


def is_mos_array(cell):
    return isinstance(cell, design.Design)


def inside(device, outline, scale):
    x0, y0, x1, y1 = (round(value * scale) for value in outline)
    return x0 <= device.x <= x1 and y0 <= device.y <= y1


def share(extraction, sites):
    """The extracted devices inside each MOS array's outline, and failures for the rest."""
    # Outlines are in nm
    scale = 0.001 / extraction.dbu
    arrays = [site for site in sites
              if is_mos_array(site.instance.cell) or is_block(site.instance.cell)]
    found = {site.instance.name: [] for site in arrays}
    strays, twice = [], []
    for device in extraction.devices:
        homes = [site for site in arrays if inside(device, site.outline, scale)]
        if not homes:
            strays.append(device)
        elif len(homes) > 1:
            twice.append(device)
        else:
            found[homes[0].instance.name].append(device)
    total = len(extraction.devices)
    failures = []
    if strays:
        failures.append(f"{len(strays)} of {total} gates lie inside no MOS array's outline, "
                        f"the first at {strays[0].where(extraction.dbu)}")
    if twice:
        failures.append(f"{len(twice)} of {total} gates lie inside two outlines, the first at "
                        f"{twice[0].where(extraction.dbu)}")
    return found, failures


def in_block_nets(cell, instance):
    """The array's design with its device nets renamed to the block's nets."""
    nets = {label: {terminal: instance.nets[net] for terminal, net in table.items()}
            for label, table in cell.nets.items()}
    return replace(cell, nets=nets)


def unit_count(cell):
    """Gates of a MOS array, or of every MOS array in a placed block."""
    if is_block(cell):
        return sum(unit_count(inner.cell) for inner in cell.instances
                   if is_mos_array(inner.cell) or is_block(inner.cell))
    rows, columns = cell.pattern.size
    return rows * columns * cell.ng


def passive_devices(block):
    """Kit device classes of the block's passive arrays, which the MOS checks pass over."""
    return {cell.device for cell in block.primitives()
            if cell.primitive in design.PASSIVE_PRIMITIVES}
