import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from havic.sizing import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"


def run_havic(*args, env=None):
    return subprocess.run([sys.executable, "-m", "havic", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def kit_present():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the tiler tests need the kit")


def compose_block(block_file, designs, out):
    """Build the arrays, then the block's netlist and GDS, into `out`."""
    for args in (("build", *designs, "--out", out),
                 ("netlist", block_file, "--out", Path(out) / "netlist"),
                 ("compose", block_file, "--build", out)):
        result = run_havic(*args)
        assert result.returncode == 0, result.stderr
    return Path(out)


@pytest.fixture(scope="session")
def composed_block(tmp_path_factory):
    """tests/cases/check_block.toml laid out, with its arrays."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the block's layout needs the kit")
    designs = [CASES / "check_centre.toml", CASES / "check_pmos_pair.toml"]
    return compose_block(CASES / "check_block.toml", designs,
                         tmp_path_factory.mktemp("block"))


@pytest.fixture(scope="module")
def tt():
    return ngspice.corner("tt")


def deck_with_stand_ins(deck, cell, stand_ins, path):
    """A copy of a deck whose instances of the cell name the given stand-ins."""
    lines = deck.read_text().splitlines(keepends=True)
    copy = []
    for line in lines:
        words = line.split()
        if words and words[0] in stand_ins:
            assert words[-1] == cell, line
            line = line.replace(f" {cell}\n", f" {stand_ins[words[0]]}\n")
        copy.append(line)
    assert sum(old != new for old, new in zip(lines, copy)) == len(stand_ins)
    path.write_text("".join(copy))
    return path


def netlist_with_patch(patch, block_file, load, write, folder):
    """The block's netlist from a copy of designs/ with a fault patch applied."""
    shutil.copytree(ROOT / "designs", folder / "designs")
    subprocess.run(["git", "apply", str(patch)], cwd=folder, check=True)
    dut = folder / f"{Path(block_file).stem}.spice"
    dut.write_text(write(load(folder / "designs" / block_file)))
    return dut
