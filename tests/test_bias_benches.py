import re
import tomllib

import pytest

from conftest import CASES, ROOT, deck_with_stand_ins, netlist_with_patch
from havic.blocks import block
from havic.errors import HavicError
from havic.sizing import ngspice

BIAS = ROOT / "benches" / "bias.spice"
START = ROOT / "benches" / "bias_start.spice"
CELL = ROOT / "netlists" / "beta_ref.spice"
FAULT = ROOT / "tests" / "faults" / "startup_removed.patch"
BIAS_FIGURES = ("iref_ua", "isink_ua", "vbn_mv", "vbc_mv", "idd_ua", "istart_ua",
                "oc_mv", "m7_margin_mv", "m7c_margin_mv", "icasc_low_ua", "icasc_ua",
                "icasc_high_ua", "cascode_change_pct", "cascode_match_pct")
START_FIGURES = ("start_us", "start_ramp_us", "start_release_us")
LIVE_FIGURES = ("live_iref_ua", "live_vbn_mv", "live_idd_ua")
WAVEFORMS = tomllib.loads((CASES / "start_waveforms.toml").read_text())
STAND_INS = {"XLIVE": "live_case", "XRAMP": "ramp_case", "XRELEASE": "release_case"}
COPIES = tomllib.loads((CASES / "cascode_copy_cases.toml").read_text())
ROWS = {row["name"]: row for row in
        tomllib.loads((ROOT / "signoff" / "opamp.toml").read_text())["spec"]}
CASCODE_ROWS = {"cascode_change_pct": "beta_ref_cascode_change",
                "cascode_match_pct": "beta_ref_cascode_match"}


# BIAS BENCH ON KNOWN CURRENTS

KNOWN = CASES / "beta_ref_known_currents.spice"


def run_known(stand_in, tmp_path, corner):
    """The bias bench with its reference named as a stand-in of the known-currents file."""
    deck = deck_with_stand_ins(BIAS, "beta_ref", {"XDUT": stand_in}, tmp_path / BIAS.name)
    return ngspice.run(deck, KNOWN, corner, tmp_path / "run", expect=BIAS_FIGURES)


def test_bias_figures_match_the_known_currents(tt, tmp_path):
    # Hand values from the sources of the stand-in
    found = ngspice.run(BIAS, KNOWN, tt, tmp_path, expect=BIAS_FIGURES)
    hand = {"iref_ua": 4, "isink_ua": 6, "vbn_mv": 310, "vbc_mv": 615, "idd_ua": 7.15,
            "istart_ua": 0.15}
    for name, value in hand.items():
        assert found[name] == pytest.approx(value, rel=1e-4), name
    assert "icore_ua" not in found


@pytest.mark.parametrize("istart_ua, side", [
    (0.15, "inside"),
    (0.495, "inside"),
    (0.505, "above"),
    # Drawn into the cell through VSS_START. Sign-off fails a figure that
    # meets a lone max only by being negative, so the sign must be right.
    (-0.15, "below"),
])
def test_start_up_current_is_the_current_out_of_its_ground_pin(istart_ua, side, tt, tmp_path):
    found = run_known(f"beta_ref istart={istart_ua}u", tmp_path, tt)
    assert found["istart_ua"] == pytest.approx(istart_ua, rel=1e-5)
    assert found["idd_ua"] == pytest.approx(7 + istart_ua, rel=1e-5)
    row = ROWS["beta_ref_startup_current"]
    assert row["figure"] == "bias.istart_ua" and "min" not in row
    where = ("below" if found["istart_ua"] < 0 else
             "above" if found["istart_ua"] > row["max"] else "inside")
    assert where == side


def test_open_start_up_ground_gives_no_start_up_current(tt, tmp_path):
    found = run_known("beta_ref_open_start", tmp_path, tt)
    assert found["istart_ua"] == 0
    assert found["idd_ua"] == pytest.approx(7, rel=1e-5)


@pytest.mark.parametrize("stand_in, log", [
    ("beta_ref_without_start_ground",
     "Too many parameters for subcircuit type \"beta_ref_without_start_ground\""),
    ("beta_ref istart=fifteen", r"Undefined parameter \[fifteen\]"),
    ("beta_ref_absent", "unknown subckt: xdut .* beta_ref_absent"),
])
def test_broken_reference_stops_the_bias_run(stand_in, log, tt, tmp_path):
    with pytest.raises(HavicError, match="exit code 1"):
        run_known(stand_in, tmp_path, tt)
    assert re.search(log, (tmp_path / "run" / "bias.log").read_text())


# CASCODED COPY ON KNOWN CURRENTS

def deck_with_copy(path, copy):
    """A copy of the bias bench whose cascoded copy names a stand-in."""
    lines = BIAS.read_text().splitlines(keepends=True)
    copied = [line.replace(" cascode_copy\n", f" {copy}\n") if line.startswith("XCOPY ")
              else line for line in lines]
    assert sum(old != new for old, new in zip(lines, copied)) == 1
    path.write_text("".join(copied))
    return path


def run_copy(case, corner, tmp_path):
    copy = case.get("copy") or (f"cascode_copy_known icopy={case['icopy_ua']}u "
                                f"rcopy={case['rcopy_mohm']}meg")
    deck = deck_with_copy(tmp_path / BIAS.name, copy)
    dut = tmp_path / "stand_ins.spice"
    dut.write_text(f".include {CASES / 'beta_ref_known_currents.spice'}\n"
                   f".include {CASES / 'cascode_copy_known.spice'}\n")
    return ngspice.run(deck, dut, corner, tmp_path / "run", expect=BIAS_FIGURES)


@pytest.mark.parametrize("case", COPIES["case"], ids=[case["name"] for case in COPIES["case"]])
def test_cascode_figures_match_ohms_law(case, tt, tmp_path):
    found = run_copy(case, tt, tmp_path)
    levels = {"icasc_low_ua": 0.5, "icasc_ua": tt.params["vcm"], "icasc_high_ua": tt.vdd - 0.2}
    hand = {name: case["icopy_ua"] + level/case["rcopy_mohm"] for name, level in levels.items()}
    # ITAIL of the known-currents stand-in is 4 uA
    hand["cascode_change_pct"] = 100*(hand["icasc_high_ua"]/hand["icasc_low_ua"] - 1)
    hand["cascode_match_pct"] = 100*(hand["icasc_ua"]/4 - 1)
    for name, value in hand.items():
        assert found[name] == pytest.approx(value, rel=1e-5, abs=1e-5), name
    for name, side in case["sides"].items():
        row = ROWS[CASCODE_ROWS[name]]
        assert row["figure"] == f"bias.{name}"
        where = ("below" if found[name] < row["min"] else
                 "above" if found[name] > row["max"] else "inside")
        assert where == side, name
    # Both devices sit alike on OC at 200 mV, so their margins differ by the
    # levels alone, and M7's saturation voltage lies between 0 and OC
    assert found["oc_mv"] == pytest.approx(200, rel=1e-6)
    assert found["m7_margin_mv"] - found["m7c_margin_mv"] == pytest.approx(2*200 - 500, abs=1e-3)
    assert 0 < found["oc_mv"] - found["m7_margin_mv"] < 200


@pytest.mark.parametrize("case", COPIES["broken"],
                         ids=[case["name"] for case in COPIES["broken"]])
def test_broken_copy_stops_the_run(case, tt, tmp_path):
    with pytest.raises(HavicError, match=case["message"]):
        run_copy(case, tt, tmp_path)


# START-UP BENCH ON WRITTEN WAVEFORMS

def stand_in_deck(path):
    return deck_with_stand_ins(START, "beta_ref", STAND_INS, path)


def pwl(points, unit):
    return "pwl(" + " ".join(f"{time}u {value}{unit}" for time, value in points) + ")"


def stand_in(name, iref, vbn, idd, vbp=True, vbc=True, vss_start=True):
    """A beta_ref stand-in whose TAIL current, VBN and supply current follow points."""
    ports = " ".join(port for port, kept in (
        ("VDD", True), ("VSS", True), ("VSS_START", vss_start), ("VBN", True),
        ("VBC", vbc), ("TAIL", True), ("SINK", True)) if kept)
    lines = [f".subckt {name} {ports}",
             f"ITAIL TAIL VSS {pwl(iref, 'u')}",
             f"IDD VDD VSS {pwl(idd, 'u')}",
             # VBN follows through a resistor, so that .ic can hold it until the release
             f"VDRIVE DRIVE VSS {pwl(vbn, 'm')}",
             "RDRIVE DRIVE VBN 1k"]
    if vbc:
        lines.append("RVBC VBC VSS 1meg")
    if vbp:
        lines.append("RVBP VBP VSS 1meg")
    return lines + [".ends"]


def stand_ins(case, path):
    live = {**WAVEFORMS["live"], **case.get("live", {})}
    steady = {key: [[0, value]] for key, value in live.items()}
    lines = stand_in("live_case", steady["iref_ua"], steady["vbn_mv"], steady["idd_ua"],
                     vbp=case.get("no_vbp") != "live_case",
                     vbc=case.get("no_vbc") != "live_case",
                     vss_start=case.get("no_vss_start") != "live_case")
    for name in ("ramp", "release"):
        if case.get("drop") == f"{name}_case":
            continue
        lines += stand_in(f"{name}_case", case.get(name, WAVEFORMS["settled"][name]),
                          case.get(f"{name}_vbn", steady["vbn_mv"]),
                          case.get(f"{name}_idd", steady["idd_ua"]),
                          vbp=case.get("no_vbp") != f"{name}_case",
                          vbc=case.get("no_vbc") != f"{name}_case",
                          vss_start=case.get("no_vss_start") != f"{name}_case")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("case", WAVEFORMS["case"], ids=[case["name"] for case in WAVEFORMS["case"]])
def test_start_figures_match_the_hand_figures(case, tt, tmp_path):
    deck = stand_in_deck(tmp_path / START.name)
    dut = stand_ins(case, tmp_path / "stand_ins.spice")
    found = ngspice.run(deck, dut, tt, tmp_path / "run", expect=LIVE_FIGURES)
    absent = case.get("absent", [])
    assert sorted(name for name in START_FIGURES if name in found) == \
        sorted(name for name in START_FIGURES if name not in absent)
    for name, hand in case["figures"].items():
        assert found[name] == pytest.approx(hand, abs=1e-3), name
    live = {**WAVEFORMS["live"], **case.get("live", {})}
    for name in ("iref_ua", "vbn_mv", "idd_ua"):
        assert found[f"live_{name}"] == pytest.approx(live[name], rel=1e-6, abs=1e-9), name


@pytest.mark.parametrize("case", WAVEFORMS["broken"],
                         ids=[case["name"] for case in WAVEFORMS["broken"]])
def test_broken_stand_in_stops_the_run(case, tt, tmp_path):
    deck = stand_in_deck(tmp_path / START.name)
    dut = stand_ins(case, tmp_path / "stand_ins.spice")
    with pytest.raises(HavicError, match=case["message"]):
        ngspice.run(deck, dut, tt, tmp_path / "run")
    assert re.search(case["log"], (tmp_path / "run" / "bias_start.log").read_text())


# BOTH BENCHES ON THE CELL

@pytest.fixture(scope="module")
def cell():
    assert CELL.is_file(), f"{CELL} is absent; the netlister writes it"
    return CELL


@pytest.fixture(scope="module")
def cell_bias(cell, tt, tmp_path_factory):
    return ngspice.run(BIAS, cell, tt, tmp_path_factory.mktemp("bias"), expect=BIAS_FIGURES)


@pytest.fixture(scope="module")
def cell_start(cell, tt, tmp_path_factory):
    return ngspice.run(START, cell, tt, tmp_path_factory.mktemp("start"),
                       expect=START_FIGURES + LIVE_FIGURES)


@pytest.mark.parametrize("name, low, high", [
    ("iref_ua", 4, 6),
    ("vbn_mv", 250, 400),
    ("vbc_mv", 500, 700),
    ("idd_ua", 10, 15),
    ("istart_ua", 0, 0.5),
    ("oc_mv", 200, 400),
    ("m7_margin_mv", 50, 250),
    ("m7c_margin_mv", 40, 150),
    ("icasc_ua", 4, 6),
    ("cascode_change_pct", 0, 1),
    ("cascode_match_pct", -3, 3),
])
def test_cell_bias_figures_are_in_the_expected_range(cell_bias, name, low, high):
    assert low < cell_bias[name] < high


def test_cell_start_up_current_is_that_of_the_start_up_devices(cell, tt, tmp_path):
    # On the schematic the devices' names resolve, so a copy of the deck can
    # add up the drain currents of the start-up array's active units, which
    # carry the pull chain's current and VBP's. Their names come from the
    # netlist, since they follow the array's pattern.
    body = re.search(r"(?ms)^\.subckt beta_ref_start .*?^\.ends$", cell.read_text()).group(0)
    units = [line.split()[0].lower() for line in body.splitlines()
             if re.match(r"X[AB]_", line)]
    assert len(units) == 2
    total = " + ".join(f"abs(@n.xdut.xstart.{unit}.nsg13_lv_nmos[ids])" for unit in units)
    text = BIAS.read_text().replace(
        "print istart_ua\n",
        f"print istart_ua\nlet istart_devices_ua = ({total})*1e6\nprint istart_devices_ua\n")
    assert text.count("istart_devices_ua") == 2
    deck = tmp_path / BIAS.name
    deck.write_text(text)
    found = ngspice.run(deck, cell, tt, tmp_path / "run",
                        expect=("istart_ua", "istart_devices_ua"))
    assert 0 < found["istart_ua"] == pytest.approx(found["istart_devices_ua"], rel=1e-3)


def test_cell_copy_current_lies_between_its_low_and_high_levels(cell_bias):
    assert cell_bias["icasc_low_ua"] < cell_bias["icasc_ua"] < cell_bias["icasc_high_ua"]


def test_bias_bench_finds_the_live_state_of_the_start_bench(cell_bias, cell_start):
    # The bias bench has no nodeset and the start bench's live instance has one
    assert cell_bias["iref_ua"] == pytest.approx(cell_start["live_iref_ua"], rel=1e-3)
    assert cell_bias["vbn_mv"] == pytest.approx(cell_start["live_vbn_mv"], abs=0.1)
    assert cell_bias["idd_ua"] == pytest.approx(cell_start["live_idd_ua"], rel=1e-3)


def test_cell_starts_within_2_us(cell_start):
    assert 0 < cell_start["start_us"] < 2
    assert cell_start["start_us"] == max(cell_start["start_ramp_us"],
                                         cell_start["start_release_us"])


def test_cell_without_its_start_up_branch_draws_nothing_from_its_open_ground(tt, tmp_path):
    dut = netlist_with_patch(FAULT, "beta_ref.toml", block.load, block.write, tmp_path)
    found = ngspice.run(BIAS, dut, tt, tmp_path / "run", expect=BIAS_FIGURES)
    assert found["istart_ua"] == 0


def test_cell_without_its_start_up_branch_does_not_start_cold_and_slow(tmp_path):
    # The netlist of the block file with sign-off's fault startup_removed applied
    dut = netlist_with_patch(FAULT, "beta_ref.toml", block.load, block.write, tmp_path)
    assert "XSTART" not in dut.read_text() and "XPULL" not in dut.read_text()
    found = ngspice.run(START, dut, ngspice.corner("ss_wcs"), tmp_path / "run", temp=-40,
                        expect=LIVE_FIGURES)
    assert "start_us" not in found or found["start_us"] > 2
