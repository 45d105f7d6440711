import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from havic import design, netlist
from havic.errors import HavicError

TILER = Path(__file__).resolve().parent / "tile.py"
TILER_TIMEOUT = 600


def outputs(out, cell):
    return [Path(out) / "gds" / f"{cell}.gds", Path(out) / "netlist" / f"{cell}.spice"]


def remove_outputs(out, sources):
    """Drop what an earlier build left for every cell of a failed build."""
    for source in sources:
        cell = Path(source).stem
        for path in outputs(out, cell):
            path.unlink(missing_ok=True)


def build(sources, out):
    cells = [design.load(source) for source in sources]
    names = [cell.cell for cell in cells]
    if len(set(names)) != len(names):
        raise HavicError("two design files name the same cell")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise HavicError("klayout is not on PATH")
    kit = design.kit_folder(cells[0].kit)
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out, prefix=".build-") as scratch:
        scratch = Path(scratch)
        for cell in cells:
            (scratch / f"{cell.cell}.spice").write_text(netlist.subcircuit(cell))
        env = dict(os.environ, KLAYOUT_PATH=str(kit / "libs.tech" / "klayout"))
        try:
            run = subprocess.run(
                [klayout, "-zz", "-r", str(TILER),
                 "-rd", f"designs={' '.join(cell.source for cell in cells)}",
                 "-rd", f"out={scratch}"],
                env=env, capture_output=True, text=True, timeout=TILER_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise HavicError(f"klayout did not finish within {TILER_TIMEOUT} s") from None
        for line in run.stderr.splitlines():
            if line.startswith("havic: error:"):
                raise HavicError(line.removeprefix("havic: error: "))
        if run.returncode != 0:
            raise HavicError(f"klayout stopped with exit code {run.returncode}: "
                             + " ".join(run.stderr.split())[-300:])
        for cell in cells:
            gds = scratch / f"{cell.cell}.gds"
            if not gds.is_file():
                raise HavicError(f"{cell.source}: tiler wrote no GDS")
        for cell in cells:
            gds_path, spice_path = outputs(out, cell.cell)
            os.replace(scratch / f"{cell.cell}.gds", gds_path)
            os.replace(scratch / f"{cell.cell}.spice", spice_path)
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="havic")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write the GDS and netlist of each design")
    make.add_argument("designs", nargs="+")
    make.add_argument("--out", default="build")
    check = commands.add_parser(
        "check-layout", help="centroid and guard-ring checks on the built layouts")
    check.add_argument("designs", nargs="+")
    check.add_argument("--build", default="build")
    check.add_argument("--jobs", type=int, default=2)
    rules = commands.add_parser(
        "rules", help="LU.b and wide-metal spacing measured on the built layouts")
    rules.add_argument("designs", nargs="+")
    rules.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    if args.command == "check-layout":
        from havic import check_layout
        return check_layout.main(args)
    if args.command == "rules":
        from havic import rules
        return rules.main(args)
    try:
        cells = build(args.designs, args.out)
    except HavicError as error:
        remove_outputs(args.out, args.designs)
        print(f"havic: error: {error}", file=sys.stderr)
        return 1
    for cell in cells:
        print(f"havic: built {cell.cell}")
    return 0
