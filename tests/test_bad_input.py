import os
import shutil

import pytest

from conftest import run_havic


def stale_outputs(out, cell):
    """Files an earlier build left, which a failed build must remove."""
    paths = [out / "gds" / f"{cell}.gds", out / "netlist" / f"{cell}.spice"]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale\n")
    return paths


def assert_refused(result, message, paths):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("havic: error:")
    assert message in lines[0]
    for path in paths:
        assert not path.exists(), f"{path} was left behind"
    leftovers = [p for p in paths[0].parent.parent.rglob("*") if p.is_file()]
    assert leftovers == []


@pytest.mark.parametrize("case, message", [
    ("unknown_device", "unknown device 'sg13_lv_nmos_x'"),
    ("nokit", "unknown kit 'nokit'"),
    ("garbled_pattern", "garbled.pattern: line 2 holds '?'"),
])
def test_bad_design_is_refused(tmp_path, cases, case, message):
    paths = stale_outputs(tmp_path, case)
    result = run_havic("build", cases / f"{case}.toml", "--out", tmp_path)
    assert_refused(result, message, paths)


def test_missing_pdk_root_is_refused(tmp_path, cases):
    paths = stale_outputs(tmp_path, "small_nmos")
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_havic("build", cases / "small_nmos.toml", "--out", tmp_path, env=env)
    assert_refused(result, "PDK_ROOT is not set", paths)


def test_missing_design_file_is_refused(tmp_path, cases):
    paths = stale_outputs(tmp_path, "absent")
    result = run_havic("build", cases / "absent.toml", "--out", tmp_path)
    assert_refused(result, "design file not found", paths)


def test_kit_without_pcells_is_refused(tmp_path, cases):
    empty_kit = tmp_path / "pdk" / "ihp-sg13g2"
    empty_kit.mkdir(parents=True)
    out = tmp_path / "out"
    paths = stale_outputs(out, "small_nmos")
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))
    result = run_havic("build", cases / "small_nmos.toml", "--out", out, env=env)
    assert_refused(result, "the kit's PCell library sg13g2_pycell_lib did not load", paths)


def test_failing_library_is_named_with_what_klayout_printed(tmp_path, cases):
    macros = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "pymacros"
    macros.mkdir(parents=True)
    shutil.copy(cases / "broken_library.lym", macros)
    out = tmp_path / "out"
    paths = stale_outputs(out, "small_nmos")
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))
    result = run_havic("build", cases / "small_nmos.toml", "--out", out, env=env)
    assert_refused(result, "sg13g2_pycell_lib did not load", paths)
    assert "klayout printed before it: ERROR: " in result.stderr
    assert "RuntimeError: test library refuses to load" in result.stderr


def test_missing_klayout_is_refused(tmp_path, cases):
    paths = stale_outputs(tmp_path, "small_nmos")
    env = dict(os.environ, PATH=str(tmp_path / "no-tools"))
    result = run_havic("build", cases / "small_nmos.toml", "--out", tmp_path, env=env)
    assert_refused(result, "klayout is not on PATH", paths)
