import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from havic.compiler.design import kit_folder
from havic.errors import HavicError

RUN_LVS = Path("libs.tech/klayout/tech/lvs/run_lvs.py")
TIMEOUT = 600
TERMINALS = ("S", "G", "D", "B")


@dataclass(frozen=True)
class Device:
    """One extracted device at its gate centre, in database units."""
    kind: str
    x: int
    y: int
    w: Decimal
    l: Decimal
    nets: dict

    @property
    def shorted(self):
        return self.nets["S"] == self.nets["G"] == self.nets["D"]

    def where(self, dbu):
        return f"({self.x * dbu:.3f}, {self.y * dbu:.3f}) um"


@dataclass
class Extraction:
    cell: str
    dbu: float
    devices: list
    database: object

    def nets_at(self, region, point, body=None):
        """Nets of every extracted layer that covers all of `region`, probed at `point`.

        A layer that also covers all of `body` is a well or the substrate
        under the region rather than a conductor of it, and is passed over.
        """
        found = set()
        for name in self.database.layer_names():
            layer = self.database.layer_by_name(name)
            if not (region - layer).is_empty():
                continue
            if body is not None and (body - layer).is_empty():
                continue
            net = self.database.probe_net(layer, db.Point(*point))
            if net is not None:
                found.add((net.name or None, net.expanded_name()))
        return found


def run(kit, gds, schematic, cell, folder):
    """Run the kit's KLayout LVS on one cell with --no_simplify; return the lvsdb path.

    The comparison result is not read here, because with simplification off
    the kit's compare reports multi-finger units as mismatches. Sign-off's own
    LVS judges the match.
    """
    gds, schematic, folder = Path(gds), Path(schematic), Path(folder)
    for path, what in ((gds, "GDS"), (schematic, "schematic")):
        if not path.is_file():
            raise HavicError(f"{cell}: {what} {path} not found")
    script = kit_folder(kit) / RUN_LVS
    if not script.is_file():
        raise HavicError(f"the kit's LVS runner {script} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    database = folder / f"{cell}.lvsdb"
    database.unlink(missing_ok=True)
    command = [sys.executable, str(script), f"--layout={gds.resolve()}",
               f"--netlist={schematic.resolve()}", f"--run_dir={folder.resolve()}",
               f"--topcell={cell}", "--run_mode=deep", "--no_simplify"]
    # The kit's PCell library, should klayout load it, writes its preprocessed
    # modules to fixed names in the temporary folder, which parallel runs share
    with tempfile.TemporaryDirectory(dir=folder, prefix=".tmp-") as temporary:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT,
                                    cwd=folder, env=dict(os.environ, TMPDIR=temporary))
        except subprocess.TimeoutExpired:
            raise HavicError(f"{cell}: kit LVS extraction did not finish within {TIMEOUT} s") \
                from None
    (folder / "run_lvs.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise HavicError(f"{cell}: kit LVS extraction stopped with exit code "
                         f"{result.returncode}, see {folder / 'run_lvs.out'}")
    if not database.is_file():
        raise HavicError(f"{cell}: kit LVS extraction wrote no {database.name}, "
                         f"see {folder / 'run_lvs.out'}")
    return database


def read(path, cell, passives=()):
    """Devices of `cell` from an lvsdb, one per extracted gate.

    Devices of the classes in `passives`, the resistors and capacitors of a
    block's passive arrays, are passed over. Any other device that is not a
    MOS is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise HavicError(f"{cell}: extraction database {path} not found")
    database = db.LayoutVsSchematic()
    try:
        database.read(str(path))
    except RuntimeError as error:
        raise HavicError(f"{cell}: extraction database {path} is not readable: "
                         f"{str(error).splitlines()[0]}") from None
    netlist = database.netlist()
    circuit = netlist.circuit_by_name(cell) if netlist is not None else None
    if circuit is None:
        raise HavicError(f"{cell}: extraction database {path} holds no circuit {cell}")
    # Positions of devices inside subcircuits would need their transforms;
    # the kit's alignment flattens the PCells, so anything left is refused
    if any(True for _ in circuit.each_subcircuit()):
        raise HavicError(f"{cell}: extraction kept subcircuits, so device positions are unknown")
    dbu = database.internal_layout().dbu
    devices = []
    for device in circuit.each_device():
        if device.device_class().name in passives:
            continue
        terminals = {t.name: t.id() for t in device.device_class().terminal_definitions()}
        if set(terminals) != set(TERMINALS):
            raise HavicError(f"{cell}: extracted device {device.expanded_name()} of class "
                             f"{device.device_class().name} is not a four-terminal MOS")
        nets = {}
        for name, index in terminals.items():
            net = device.net_for_terminal(index)
            nets[name] = net.expanded_name() if net is not None else f"open:{device.id()}:{name}"
        place = device.trans.disp
        devices.append(Device(
            kind=device.device_class().name,
            x=round(place.x / dbu), y=round(place.y / dbu),
            w=Decimal(str(round(device.parameter("W"), 6))),
            l=Decimal(str(round(device.parameter("L"), 6))),
            nets=nets))
    if not devices:
        raise HavicError(f"{cell}: extraction found no device")
    return Extraction(cell=cell, dbu=dbu, devices=devices, database=database)
