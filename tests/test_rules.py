import math
import os

import pytest

from conftest import CASES, run_havic
from havic.errors import HavicError
from havic.rules import latchup, measure, wide_metal
from havic.rules.latchup import Latchup
from havic.rules.wide_metal import SpaceClass


def result(cell, largest, spaces, failures=()):
    entries = [SpaceClass(rule, layer, 0, 0, 0, smallest_um=space)
               for rule, layer, space in spaces]
    return measure.Result(cell=cell, latchup=Latchup(cell=cell, largest_um=largest, failures=[]),
                        spaces=entries, failures=list(failures))


# REPORT

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_takes_the_largest_distance_and_the_smallest_space(order):
    cells = [result("near", 12.5, [("Mn.e", "metal2", 0.31), ("Mn.e", "metal3", 0.5)]),
             result("far", 17.25, [("Mn.e", "metal3", 0.29)])]
    text = measure.report([cells[i] for i in order], 1)
    assert "rules: LU.b largest 17.250 um in far" in text
    assert "rules: Mn.e smallest 0.290 um on metal3 in far" in text
    assert text.splitlines()[-1] == "rules: PASS, 2 cells, 1 s"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_cell_takes_its_smallest_space_over_the_layers(order):
    spaces = [("Mn.f", "metal4", 0.9), ("Mn.f", "metal5", 0.7)]
    cell = result("one", None, [spaces[i] for i in order])
    assert cell.smallest("Mn.f") == (0.7, "metal5")
    assert cell.smallest("M1.e") is None


def test_report_without_n_plus_or_wide_lines_says_so():
    text = measure.report([result("caps", None, [])], 0)
    assert "rules: LU.b largest none, no N+ outside an n-well" in text
    assert "rules: TM2.bR smallest none found" in text
    assert text.splitlines()[-1] == "rules: PASS, 1 cell, 0 s"


def test_n_plus_without_a_tie_is_unbounded():
    cells = [result("tied", 4.0, []), result("untied", math.inf, [], ["LU.b: no tie"])]
    text = measure.report(cells, 0)
    assert "rules: LU.b largest unbounded, no substrate tie in untied" in text
    assert any(line.startswith("untied") and "no tie" in line for line in text.splitlines())


def test_a_failure_fails_the_report():
    cells = [result("good", 3.0, []),
             result("bad", 20.01, [], ["LU.b: N+ at (1.000, 1.000) um lies 20.010 um ..."])]
    lines = measure.report(cells, 2).splitlines()
    assert "rules: bad: LU.b: N+ at (1.000, 1.000) um lies 20.010 um ..." in lines
    assert lines[-1] == "rules: FAIL, 1 of 2 cells, 2 s"


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("measure", [latchup.measure, wide_metal.measure])
def test_missing_gds_fails(measure, tmp_path):
    with pytest.raises(HavicError, match="not found"):
        measure(tmp_path / "none.gds", "cell")


@pytest.mark.parametrize("measure", [latchup.measure, wide_metal.measure])
def test_garbled_gds_fails(measure, tmp_path):
    gds = tmp_path / "junk.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(HavicError, match="is not readable"):
        measure(gds, "cell")


# COMMAND

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the rule measurements need built layouts")
    out = tmp_path_factory.mktemp("build")
    sources = [CASES / "small_nmos.toml", CASES / "resistor_series.toml"]
    assert run_havic("build", *sources, "--out", out).returncode == 0
    return out, sources


def test_command_passes_on_built_cells(built):
    out, sources = built
    run = run_havic("rules", *sources, "--build", out)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert lines[-1].startswith("rules: PASS, 2 cells")
    assert any(line.startswith("small_nmos ") for line in lines)


def test_command_fails_on_a_missing_or_garbled_layout(built, tmp_path):
    out, sources = built
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "small_nmos.gds").write_bytes(b"\x00\x17junk")
    run = run_havic("rules", *sources, "--build", tmp_path)
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert lines[-1].startswith("rules: FAIL, 2 of 2 cells")
    assert any("rules: small_nmos: cannot measure:" in line and "not readable" in line
               for line in lines)
    assert any("rules: resistor_series: cannot measure:" in line and "not found" in line
               for line in lines)


# BLOCKS

BLOCK = CASES / "check_block.toml"


def test_a_block_is_measured_whole(composed_block):
    [block] = measure.measure_all([BLOCK], composed_block)
    assert block.failures == []
    # The top cell draws no Activ, so a figure shows that the arrays were read
    assert 0 < block.latchup.largest_um < latchup.LIMIT_UM
    assert block.smallest("M1.e") is not None


def test_command_measures_blocks_beside_cells(composed_block):
    run = run_havic("rules", CASES / "check_centre.toml", BLOCK, "--build", composed_block)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert any(line.startswith("check_block ") for line in lines)
    assert lines[-1].startswith("rules: PASS, 2 cells")


def test_missing_block_gds_fails(tmp_path):
    [block] = measure.measure_all([BLOCK], tmp_path)
    assert block.failures == [f"cannot measure: check_block: GDS "
                              f"{tmp_path / 'gds' / 'check_block.gds'} not found"]


def test_block_without_layout_fails(tmp_path):
    [block] = measure.measure_all([CASES / "two_nmos_block.toml"], tmp_path)
    assert block.failures == ["cannot measure: block two_nmos_block has no [layout] table, "
                              "so the composer draws no layout of it"]
    assert measure.report([block], 0).splitlines()[-1] == "rules: FAIL, 1 of 1 cell, 0 s"



def test_garbled_block_file_fails(tmp_path):
    run = run_havic("rules", CASES / "garbled_block.toml", "--build", tmp_path)
    assert run.returncode == 1
    assert run.stdout.startswith("rules: FAIL, ")
    assert "garbled_block.toml: design or block file is not valid TOML" in run.stdout
