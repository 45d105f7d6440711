import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from havic.compiler import design, netlist
from havic.errors import HavicError
from havic.paths import outputs

TILER = Path(__file__).resolve().parent / "tile.py"
TILER_TIMEOUT = 600
ECHOED_LINES = 8


def remove_outputs(out, sources):
    """Drop what an earlier build left for every cell of a failed build."""
    for source in sources:
        cell = Path(source).stem
        for path in outputs(out, cell):
            path.unlink(missing_ok=True)


def kit_environment(kit, scratch):
    """Environment for a klayout run that loads the kit's PCell library."""
    temporary = Path(scratch) / "tmp"
    temporary.mkdir()
    # The kit's PCell library writes each preprocessed module to a fixed name
    # in the temporary folder and deletes it after import, so klayout runs
    # that share one folder can remove each other's file and lose the library
    return dict(os.environ, KLAYOUT_PATH=str(kit / "libs.tech" / "klayout"),
                TMPDIR=str(temporary))


def tiler_error(stderr):
    """Our error line from the tiler, with what klayout printed before it."""
    lines = stderr.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("havic: error:"):
            message = line.removeprefix("havic: error: ")
            before = [text.strip() for text in lines[:number] if text.strip()]
            if before:
                message += "; klayout printed before it: " + " | ".join(before[-ECHOED_LINES:])
            return message
    return None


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
        try:
            run = subprocess.run(
                [klayout, "-zz", "-r", str(TILER),
                 "-rd", f"designs={' '.join(cell.source for cell in cells)}",
                 "-rd", f"out={scratch}"],
                env=kit_environment(kit, scratch), capture_output=True, text=True,
                timeout=TILER_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise HavicError(f"klayout did not finish within {TILER_TIMEOUT} s") from None
        message = tiler_error(run.stderr)
        if message is not None:
            raise HavicError(message)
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


def run(designs, out):
    try:
        cells = build(designs, out)
    except HavicError as error:
        remove_outputs(out, designs)
        print(f"havic: error: {error}", file=sys.stderr)
        return 1
    for cell in cells:
        print(f"havic: built {cell.cell}")
    return 0
