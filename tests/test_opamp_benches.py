import re
import tomllib

import pytest

from conftest import CASES, ROOT, deck_with_stand_ins, netlist_with_patch
from havic.blocks import block, core
from havic.errors import HavicError
from havic.sizing import ngspice

SUPPLY = ROOT / "benches" / "supply.spice"
STARTUP = ROOT / "benches" / "startup.spice"
CELL = ROOT / "netlists" / "miller_opamp.spice"
FAULT = ROOT / "tests" / "faults" / "startup_removed.patch"
SETTLE_FIGURES = ("settle_us", "settle_ramp_us", "settle_release_us")
LIVE_FIGURES = ("live_vbn_mv", "live_idd_ua")
WAVEFORMS = tomllib.loads((CASES / "startup_waveforms.toml").read_text())
STAND_INS = {"XLIVE": "live_case", "XRAMP": "ramp_case", "XRELEASE": "release_case"}
PORTS = "VDD VSS INP INN OUT"


# STARTUP BENCH ON WRITTEN WAVEFORMS

def stand_in_deck(path):
    return deck_with_stand_ins(STARTUP, "miller_opamp", STAND_INS, path)


def pwl(points, unit=""):
    return "pwl(" + " ".join(f"{time}u {value}{unit}" for time, value in points) + ")"


def stand_in(name, out, vbn, idd, case):
    """A miller_opamp stand-in whose OUT, VBN and supply current follow points."""
    lines = [f".subckt {name} {case.get('ports', {}).get(name, PORTS)}",
             f"IDD VDD VSS {pwl(idd, 'u')}",
             # OUT and VBN follow through resistors, so that .ic can hold them
             # until the release
             f"VDRIVE DRIVE VSS {pwl(vbn, 'm')}",
             "RDRIVE DRIVE VBN 1k",
             "RVBC VBC VSS 1meg"]
    if case.get("stiff") == name:
        lines.append(f"VOUT OUT VSS {pwl(out)}")
    else:
        lines += [f"VOUT LEVEL VSS {pwl(out)}", "ROUT LEVEL OUT 1"]
    if case.get("no_vbp") != name:
        lines.append("XREF VSS reference_node")
    return lines + [".ends"]


def stand_ins(case, path):
    live = {**WAVEFORMS["live"], **case.get("live", {})}
    steady = {key: [[0, value]] for key, value in live.items()}
    lines = [".subckt reference_node VSS", "RVBP VBP VSS 1meg", ".ends"]
    lines += stand_in("live_case", [[0, 0.6]], steady["vbn_mv"], steady["idd_ua"], case)
    for name in ("ramp", "release"):
        if case.get("drop") == f"{name}_case":
            continue
        lines += stand_in(f"{name}_case", case.get(name, WAVEFORMS["settled"][name]),
                          case.get(f"{name}_vbn", steady["vbn_mv"]),
                          case.get(f"{name}_idd", steady["idd_ua"]), case)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("case", WAVEFORMS["case"], ids=[case["name"] for case in WAVEFORMS["case"]])
def test_startup_figures_match_the_hand_figures(case, tt, tmp_path):
    deck = stand_in_deck(tmp_path / STARTUP.name)
    dut = stand_ins(case, tmp_path / "stand_ins.spice")
    found = ngspice.run(deck, dut, tt, tmp_path / "run", expect=LIVE_FIGURES)
    absent = case.get("absent", [])
    assert sorted(name for name in SETTLE_FIGURES if name in found) == \
        sorted(name for name in SETTLE_FIGURES if name not in absent)
    for name, hand in case["figures"].items():
        assert found[name] == pytest.approx(hand, abs=1e-3), name
    if "says" in case:
        assert f"startup: {case['says']}" in (tmp_path / "run" / "startup.log").read_text()
    live = {**WAVEFORMS["live"], **case.get("live", {})}
    for name in ("vbn_mv", "idd_ua"):
        assert found[f"live_{name}"] == pytest.approx(live[name], rel=1e-6, abs=1e-9), name


@pytest.mark.parametrize("case", WAVEFORMS["broken"],
                         ids=[case["name"] for case in WAVEFORMS["broken"]])
def test_broken_stand_in_stops_the_run(case, tt, tmp_path):
    deck = stand_in_deck(tmp_path / STARTUP.name)
    dut = stand_ins(case, tmp_path / "stand_ins.spice")
    with pytest.raises(HavicError, match=case["message"]):
        ngspice.run(deck, dut, tt, tmp_path / "run")
    assert re.search(case["log"], (tmp_path / "run" / "startup.log").read_text())


# SUPPLY BENCH ON A KNOWN LOAD

def test_supply_current_follows_ohms_law(tmp_path):
    # 20k across the supply and 30k from VDD to OUT, which the follower's INP
    # source holds at vcm through 1 ohm
    dut = tmp_path / "load.spice"
    dut.write_text(f".subckt miller_opamp {PORTS}\n"
                   "RSUPPLY VDD VSS 20k\nROUT VDD OUT 30k\nRFOLLOW OUT INP 1\n.ends\n")
    for name in ("tt", "ss_wcs"):
        corner = ngspice.corner(name)
        found = ngspice.run(SUPPLY, dut, corner, tmp_path / name, expect=["idd_ua"])
        vdd, vcm = corner.vdd, corner.params["vcm"]
        hand = (vdd/20e3 + (vdd - vcm)/(30e3 + 1))*1e6
        assert found["idd_ua"] == pytest.approx(hand, rel=1e-6), name


def test_supply_prints_nothing_when_the_operating_point_fails(tt, tmp_path):
    # Two sources of different value in parallel leave no solution
    dut = tmp_path / "clash.spice"
    dut.write_text(f".subckt miller_opamp {PORTS}\n"
                   "VONE VDD CLASH 0\nVTWO CLASH VDD 0.1\nROUT OUT INP 1\n.ends\n")
    with pytest.raises(HavicError):
        ngspice.run(SUPPLY, dut, tt, tmp_path / "run")
    log = (tmp_path / "run" / "supply.log").read_text()
    assert "supply: the operating point failed" in log
    assert "idd_ua =" not in log


# BOTH BENCHES ON THE BLOCK

@pytest.fixture(scope="module")
def cell():
    assert CELL.is_file(), f"{CELL} is absent; make block-netlists writes it"
    return CELL


@pytest.fixture(scope="module")
def cell_startup(cell, tt, tmp_path_factory):
    return ngspice.run(STARTUP, cell, tt, tmp_path_factory.mktemp("startup"),
                       expect=SETTLE_FIGURES + LIVE_FIGURES)


def test_cell_supply_matches_the_live_follower(cell, cell_startup, tt, tmp_path):
    found = ngspice.run(SUPPLY, cell, tt, tmp_path, expect=["idd_ua"])
    assert 60 < found["idd_ua"] < 100
    assert found["idd_ua"] == pytest.approx(cell_startup["live_idd_ua"], rel=0.01)


def test_cell_starts_within_10_us(cell_startup):
    assert 0 < cell_startup["settle_us"] < 10
    assert cell_startup["settle_us"] == max(cell_startup["settle_ramp_us"],
                                            cell_startup["settle_release_us"])


def test_cell_without_its_start_up_branch_does_not_start_cold(tmp_path):
    # The netlist of the block file with sign-off's fault startup_removed
    # applied, released at the corner where the dead state holds (DR-9)
    dut = netlist_with_patch(FAULT, "miller_opamp.toml", core.load, block.write, tmp_path)
    assert "XSTART" not in dut.read_text() and "XPULL" not in dut.read_text()
    found = ngspice.run(STARTUP, dut, ngspice.corner("ss_wcs"), tmp_path / "run", temp=-40,
                        expect=LIVE_FIGURES)
    assert "settle_us" not in found or found["settle_us"] > 10
