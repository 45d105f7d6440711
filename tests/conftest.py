import os
import sys
from pathlib import Path

import pytest

from havic.sizing import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"


def run_havic(*args, env=None):
    import subprocess
    return subprocess.run([sys.executable, "-m", "havic", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def kit_present():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the tiler tests need the kit")


@pytest.fixture(scope="module")
def tt():
    return ngspice.corner("tt")
