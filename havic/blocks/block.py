import os
import sys
from dataclasses import dataclass
from pathlib import Path

from havic.compiler import design, netlist
from havic.errors import HavicError


@dataclass
class Instance:
    name: str
    cell: design.Array
    nets: dict
    place: object = None
    orientation: object = None

    def connections(self):
        """Block nets in the primitive's port order."""
        return [self.nets[port] for port in cell_ports(self.cell)]


@dataclass
class Block:
    block: str
    source: str
    kit: str
    ports: list
    instances: list
    layout: object = None

    @property
    def cell(self):
        return self.block

    def primitives(self):
        """Each primitive cell once, in the order first used."""
        cells = {}
        for instance in self.instances:
            if isinstance(instance.cell, Block):
                for cell in instance.cell.primitives():
                    cells.setdefault(cell.cell, cell)
            else:
                cells.setdefault(instance.cell.cell, instance.cell)
        return list(cells.values())

    def open_ports(self):
        """Ports that reach no instance, in port order."""
        reached = {net for instance in self.instances for net in instance.nets.values()}
        return [port for port in self.ports if port not in reached]

    def blocks(self):
        """Each block below this one once, the deepest first."""
        found = {}
        for instance in self.instances:
            if isinstance(instance.cell, Block):
                for inner in instance.cell.blocks() + [instance.cell]:
                    found.setdefault(inner.block, inner)
        return list(found.values())


def load(path):
    return design.load_with(parse_block, path, "block file")


def cell_ports(cell):
    return list(cell.ports) if isinstance(cell, Block) else cell.ports()


def plain_name(name, what):
    if not isinstance(name, str) or not design.NET.match(name):
        raise HavicError(f"{what} {name!r} is not a plain name")
    return name


def parse_block(data, path):
    design.check_keys(data, ("kit", "block", "ports", "instances"), ("layout",))
    kit = data["kit"]
    if not isinstance(kit, str):
        raise HavicError(f"kit {kit!r} is not a kit name")
    name = plain_name(data["block"], "block name")
    if name != path.stem:
        raise HavicError(f"block {name!r} differs from the file name's stem {path.stem!r}")

    ports = data["ports"]
    if not isinstance(ports, list) or not ports:
        raise HavicError("ports needs a list of at least one net name")
    for port in ports:
        plain_name(port, "port")
    if len(set(ports)) != len(ports):
        twice = next(port for port in ports if ports.count(port) > 1)
        raise HavicError(f"port {twice} is named twice")

    table = data["instances"]
    if not isinstance(table, dict) or not table:
        raise HavicError("instances needs at least one instance table")
    instances = [parse_instance(label, entry, kit, path.parent)
                 for label, entry in table.items()]

    check_nets(ports, instances)
    return Block(block=name, source=path.as_posix(), kit=kit, ports=list(ports),
                 instances=instances, layout=data.get("layout"))


def parse_instance(name, entry, kit, folder):
    plain_name(name, "instance name")
    # SPICE reads a line as a subcircuit instance only when its name starts with X
    if not name.upper().startswith("X"):
        raise HavicError(f"instance name {name!r} does not start with X")
    if not isinstance(entry, dict):
        raise HavicError(f"instance {name} is not a table")
    try:
        design.check_keys(entry, ("cell", "nets"), ("place", "orientation"))
    except HavicError as error:
        raise HavicError(f"instance {name}: {error}") from None

    cell_name = plain_name(entry["cell"], f"instance {name}: cell")
    source = folder / f"{cell_name}.toml"
    if not source.is_file():
        raise HavicError(f"instance {name}: cell {cell_name} has no design file {source}")
    try:
        cell = design.load(source)
    except HavicError as error:
        raise HavicError(f"instance {name}: {error}") from None
    if cell.kit != kit:
        raise HavicError(f"instance {name}: cell {cell_name} is in kit {cell.kit}, "
                         f"not the block's kit {kit}")

    nets = entry["nets"]
    if not isinstance(nets, dict):
        raise HavicError(f"instance {name}: nets is not a table")
    ports = cell.ports()
    for port, net in nets.items():
        if port not in ports:
            raise HavicError(f"instance {name}: {port} is no port of {cell_name}, "
                             f"whose ports are {', '.join(ports)}")
        plain_name(net, f"instance {name}: port {port} net")
    for port in ports:
        if port not in nets:
            raise HavicError(f"instance {name}: port {port} of {cell_name} is not mapped")
    return Instance(name=name, cell=cell, nets=dict(nets), place=entry.get("place"),
                    orientation=entry.get("orientation"))


def inner_node(cell, port):
    """True when a MOS array's port joins terminals of two or more of its devices."""
    if isinstance(cell, Block) or cell.primitive in design.PASSIVE_PRIMITIVES:
        return False
    devices = {label for label, table in cell.nets.items() if port in table.values()}
    return len(devices) > 1


def check_nets(ports, instances):
    reaches = {}
    for instance in instances:
        for port, net in instance.nets.items():
            reaches.setdefault(net, []).append((instance, port))

    # SPICE folds case, so VG and vg would be one net
    folded = {}
    for net in list(ports) + list(reaches):
        other = folded.setdefault(net.upper(), net)
        if other != net:
            raise HavicError(f"nets {other} and {net} differ only in case")
    names = {}
    for instance in instances:
        other = names.setdefault(instance.name.upper(), instance.name)
        if other != instance.name:
            raise HavicError(f"instances {other} and {instance.name} differ only in case")

    # A net on one instance port is a likely typo. A series node inside a
    # primitive, such as a junction of its devices brought out as a port, is
    # already joined there and may stay unconnected in the block.
    for net, places in reaches.items():
        if net in ports or len(places) > 1:
            continue
        instance, port = places[0]
        if not inner_node(instance.cell, port):
            raise HavicError(f"net {net} reaches only port {port} of instance "
                             f"{instance.name}, a likely typo")


# NETLIST

def header(block):
    return (f"* block {block.block}, generated by havic.blocks.block "
            f"from {block.source}; do not edit")


def subcircuit(block):
    lines = [f".subckt {block.block} {' '.join(block.ports)}"]
    # A port that reaches no instance stays a pin, so that a block with a
    # branch left out keeps the pins of the whole block
    lines += [f"* {port} is an open pin" for port in block.open_ports()]
    for instance in block.instances:
        lines.append(f"{instance.name} {' '.join(instance.connections())} "
                     f"{instance.cell.cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(block):
    """Every primitive's .subckt once, then each inner block's, then the block's."""
    parts = [header(block) + "\n"]
    parts += [netlist.subcircuit(cell) for cell in block.primitives()]
    parts += [f"* block {inner.block}\n" + subcircuit(inner) for inner in block.blocks()]
    parts.append(subcircuit(block))
    return "\n".join(parts)


def run(sources, out, loader=load):
    try:
        blocks = [loader(source) for source in sources]
        names = [block.block for block in blocks]
        if len(set(names)) != len(names):
            raise HavicError("two block files name the same block")
        texts = [write(block) for block in blocks]
    except HavicError as error:
        print(f"havic: error: {error}", file=sys.stderr)
        return 1
    out = Path(out)
    written = []
    try:
        out.mkdir(parents=True, exist_ok=True)
        for block, text in zip(blocks, texts):
            partial = out / f".{block.block}.spice.partial"
            written.append((partial, out / f"{block.block}.spice"))
            partial.write_text(text)
    except OSError as error:
        for partial, _ in written:
            partial.unlink(missing_ok=True)
        print(f"havic: error: cannot write into {out}: {error}", file=sys.stderr)
        return 1
    for partial, final in written:
        os.replace(partial, final)
    for block in blocks:
        print(f"havic: wrote {block.block}")
        for port in block.open_ports():
            print(f"havic: {block.block}: port {port} reaches no instance and is an open pin")
    return 0
