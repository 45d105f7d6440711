import math
import re
import time
import tomllib

import pytest

from conftest import CASES
from havic.errors import HavicError
from havic.sizing import polezero

OPAMP = CASES / "two_stage_opamp.spice"
COMMON_SOURCE = CASES / "common_source.spice"


def hz(radians_per_second):
    return radians_per_second / (2 * math.pi)


# NETLIST

def test_provisional_opamp_is_read():
    circuit = polezero.read_circuit(OPAMP)
    assert len(circuit.elements) == 13
    assert {element.name for element in circuit.of_kind("rppd")} == {"XRZ1", "XRZ2", "XRZ3"}
    assert circuit.element("XM6").nodes == ("OUT", "X", "VDD", "VDD")
    assert circuit.element("XM6").size("ng") == 20
    assert circuit.element("XCC").size("w") == pytest.approx(15.8e-6)
    assert circuit.element("IB").value == pytest.approx(5e-6)
    assert "MIRROR" in circuit.nodes()


@pytest.mark.parametrize("old, new, message", [
    ("rppd w=1u l=4u b=0\nXRZ2", "rhigh w=1u l=4u b=0\nXRZ2", "uses rhigh"),
    ("ng=20\n", "ng=20 m=2\n", "sets m"),
    (".ends", "", "has no .ends"),
    ("INP INN OUT", "INN INP OUT", "the ports must be"),
    ("IB VDD VBN 5u", "RB VDD VBN 5k", "neither a kit device"),
    ("IB VDD VBN 5u", "IB VDD VBN pulse 0 5u", "two nodes and a DC value"),
    ("w=40u l=2u", "w=40u", "gives no l"),
    ("w=4u l=0.5u ng=2\nXM6", "w=4u l=0.5u ng=2x\nXM6", "not a number"),
    ("XM7 OUT VBN VSS VSS", "XM7 OUT VBN VSS", "has 3 nodes"),
    ("XM5 TAIL", "XM1 TAIL", "appears twice"),
    (".subckt", ".param ratio=2\n.subckt", "outside .subckt"),
])
def test_bad_netlist_is_refused(tmp_path, old, new, message):
    text = OPAMP.read_text()
    assert old in text
    path = tmp_path / "bad.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(HavicError, match=message):
        polezero.read_circuit(path)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(HavicError, match="netlist not found"):
        polezero.read_circuit(tmp_path / "none.spice")


def test_unknown_kit_and_corner_are_refused():
    with pytest.raises(HavicError, match="unknown kit 'nokit'"):
        polezero.Corner(kit="nokit").libraries()
    with pytest.raises(HavicError, match="process 'tf'"):
        polezero.Corner(process="tf").libraries()
    with pytest.raises(HavicError, match="capacitor corner 'max'"):
        polezero.Corner(capacitor="max").libraries()


# POLE-ZERO ANALYSIS OF WRITTEN NETWORKS

def network(name, tmp_path):
    lines = (CASES / f"{name}.cir").read_text().splitlines()
    return polezero.pole_zero(lines, tmp_path, name)


def test_right_half_plane_zero_network(tmp_path):
    poles, zeros = network("pz_right_zero", tmp_path)
    # H = -(gm - s Cf) R / (1 + s R (C + Cf))
    gm, resistance, load, forward = 1e-3, 100e3, 1e-12, 0.1e-12
    assert len(poles) == 1 and len(zeros) == 1
    assert poles[0].real == pytest.approx(hz(-1 / (resistance * (load + forward))), rel=0.01)
    assert zeros[0].real == pytest.approx(hz(gm / forward), rel=0.01)
    assert zeros[0].real > 0
    assert poles[0].imag == zeros[0].imag == 0


def test_left_half_plane_zero_network(tmp_path):
    poles, zeros = network("pz_left_zero", tmp_path)
    # Zero at -1 / (Cf (Rz - 1/gm)), poles from
    # s^2 C Rz Cf + s (C + Cf + Rz Cf / R) + 1 / R = 0
    gm, resistance, load, forward, nulling = 1e-3, 100e3, 1e-12, 0.1e-12, 3e3
    a = load * nulling * forward
    b = load + forward + nulling * forward / resistance
    c = 1 / resistance
    root = math.sqrt(b * b - 4 * a * c)
    hand = sorted([(-b + root) / (2 * a), (-b - root) / (2 * a)], key=abs)
    assert [pole.real for pole in poles] == pytest.approx([hz(p) for p in hand], rel=0.01)
    assert len(zeros) == 1
    assert zeros[0].real == pytest.approx(hz(-1 / (forward * (nulling - 1 / gm))), rel=0.01)
    assert zeros[0].real < 0


def test_right_half_plane_pole_network_fails(tmp_path):
    # Pole at (1 mS - 1/Rin - 1/Rload) / C = +0.8e9 rad/s
    with pytest.raises(HavicError, match=r"right-half-plane pole at 1\.27324e\+08 Hz"):
        network("pz_right_pole", tmp_path)


def test_network_with_more_zeros_than_poles_fails(tmp_path):
    with pytest.raises(HavicError, match="2 zeros against 1 poles"):
        network("pz_excess_zeros", tmp_path)


OUTPUTS = tomllib.loads((CASES / "pz_outputs.toml").read_text())
FAILING = [name for name, case in OUTPUTS.items() if isinstance(case, dict) and "error" in case]


def written(name):
    case = OUTPUTS[name]
    return case.get("header", OUTPUTS["header"]) + case["body"]


def test_written_clean_output_is_read():
    poles, zeros = polezero.parse_pole_zero(written("clean"))
    assert poles == [pytest.approx(-1e6)] and zeros == [pytest.approx(1e9)]


def test_pole_just_inside_the_right_half_plane_tolerance_passes():
    poles, _ = polezero.parse_pole_zero(written("pair_just_inside"))
    assert [pole.real for pole in poles] == pytest.approx([0.5, 0.5])


@pytest.mark.parametrize("name", FAILING)
def test_written_output_fails(name):
    with pytest.raises(HavicError, match=re.escape(OUTPUTS[name]["error"])):
        polezero.parse_pole_zero(written(name))


# AC LIMITS

def gain(decibels, degrees=0.0):
    return 10 ** (decibels / 20) * complex(math.cos(math.radians(degrees)),
                                           math.sin(math.radians(degrees)))


@pytest.mark.parametrize("decibels, degrees", [(0.49, 0), (-0.49, 0), (0, 2.9), (0, -2.9)])
def test_differences_inside_the_limits_pass(decibels, degrees):
    polezero.judge([1e3], [gain(20, 170)], [gain(20 + decibels, 170 + degrees)], "case")


@pytest.mark.parametrize("decibels, degrees", [(0.51, 0), (-0.51, 0), (0, 3.1), (0, -3.1)])
def test_differences_past_the_limits_fail(decibels, degrees):
    with pytest.raises(HavicError, match=r"case at 3e\+07 Hz: 20\.000 dB 170\.00 deg"):
        polezero.judge([1e3, 3e7], [gain(20, 170)] * 2,
                       [gain(20, 170), gain(20 + decibels, 170 + degrees)], "case")


def test_phase_difference_wraps_at_180_degrees():
    polezero.judge([1e3], [gain(0, 179)], [gain(0, -179)], "case")


def test_roots_that_do_not_reproduce_a_response_fail():
    poles, zeros = [complex(-1e6)], []
    frequencies = [1e3, 1e6, 1e7]
    response = [1 / (1 + 1j * f / 1e6) for f in frequencies]
    polezero.roots_against_response(poles, zeros, frequencies, response)
    with pytest.raises(HavicError, match="at 1e\\+06 Hz"):
        polezero.roots_against_response([complex(-2e6)], zeros, frequencies, response)


# TAGS

BASE = [complex(-1e4), complex(-5e7), complex(-3e8), complex(-1e9, 2e9), complex(-1e9, -2e9)]


def moved(roots, factors):
    return [root * factors.get(index, 1.0) for index, root in enumerate(roots)]


def test_tag_picks_the_larger_move_in_both_orders():
    first = polezero.tag(BASE, moved(BASE, {1: 0.9, 2: 0.97}), "case")
    assert first.root == BASE[1] and first.moved == pytest.approx(BASE[1] * 0.9)
    second = polezero.tag(BASE, moved(BASE, {1: 0.97, 2: 0.9}), "case")
    assert second.root == BASE[2]
    assert first.move == pytest.approx(-math.log(0.9))
    assert first.runner_up == pytest.approx(-math.log(0.97))


def test_tag_takes_a_complex_pair_as_one_root():
    after = moved(BASE, {3: 1.1, 4: 1.1, 1: 1.01})
    found = polezero.tag(BASE, after, "case")
    assert found.root == BASE[3]
    assert found.runner_up == pytest.approx(math.log(1.01))


def test_tag_just_past_the_ambiguity_factor_passes():
    factor = math.exp(-0.0201)
    found = polezero.tag(BASE, moved(BASE, {1: factor, 2: math.exp(-0.01)}), "case")
    assert found.root == BASE[1]


@pytest.mark.parametrize("larger", [0.0199, 0.015])
def test_ambiguous_tag_fails(larger):
    with pytest.raises(HavicError, match="case: ambiguous"):
        polezero.tag(BASE, moved(BASE, {1: math.exp(-larger), 2: math.exp(0.01)}), "case")


def test_tag_fails_when_the_root_count_changes():
    with pytest.raises(HavicError, match="root count from 4 to 3"):
        polezero.tag(BASE, BASE[:3], "case")


def test_tag_fails_when_nothing_moves():
    with pytest.raises(HavicError, match="no root moved"):
        polezero.tag(BASE, list(BASE), "case")


def test_tag_fails_on_a_lone_complex_root():
    with pytest.raises(HavicError, match="no conjugate"):
        polezero.tag(BASE[:4], BASE[:4], "case")


# CAPACITANCES OF ONE DEVICE

TERMINALS = "dgsb"


def probe_deck(corner, model, size, bias):
    """One copy of the device for each terminal, that terminal driven for AC."""
    lines = ["* terminal admittances of one device", *corner.libraries()]
    for driven in TERMINALS:
        for terminal in TERMINALS:
            drive = " ac 1" if terminal == driven else ""
            lines.append(f"V{terminal}{driven} {terminal}{driven} 0 dc {bias[terminal]}{drive}")
        lines.append(f"X{driven} {' '.join(t + driven for t in TERMINALS)} {model} {size}")
    prints = [f"@n.xd.n{model}[{value}]" for value in polezero.OP_VALUES]
    prints += [f"{part}(i(v{terminal}{driven}))" for driven in TERMINALS
               for terminal in TERMINALS for part in ("real", "imag")]
    return "\n".join(lines + [".control", "set numdgt=10", "op",
                               *[f"print {vector}" for vector in prints[:len(polezero.OP_VALUES)]],
                               "ac lin 1 1e6 1e6",
                               *[f"print {vector}" for vector in prints[len(polezero.OP_VALUES):]],
                               ".endc", ".end", ""])


def model_matrix(values):
    """dQ_i/dV_j of the lumped capacitors and transcapacitances."""
    matrix = {(i, j): 0.0 for i in TERMINALS for j in TERMINALS}
    for pair, value in polezero.lumped_capacitances(values).items():
        a, b = pair.lower()
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value
    for start, end, terms in polezero.transcapacitances(values, *TERMINALS).values():
        for plus, minus, value in terms:
            matrix[start, plus] += value
            matrix[start, minus] -= value
            matrix[end, plus] -= value
            matrix[end, minus] += value
    return matrix


@pytest.mark.parametrize("model, size, bias", [
    ("sg13_lv_nmos", "w=8u l=2u ng=4", {"d": 0.8, "g": 0.65, "s": 0.2, "b": 0.0}),
    ("sg13_lv_pmos", "w=40u l=0.5u ng=20", {"d": 0.4, "g": 0.55, "s": 1.2, "b": 1.2}),
])
def test_device_capacitances_match_the_kit_admittances(tmp_path, model, size, bias):
    corner = polezero.Corner()
    output = polezero.run_ngspice(probe_deck(corner, model, size, bias), tmp_path, "probe",
                                  corner)
    printed = polezero.printed_values(output)
    values = {value: printed[f"@n.xd.n{model}[{value}]"] for value in polezero.OP_VALUES}
    matrix = model_matrix(values)
    omega = 2 * math.pi * 1e6
    scale = values["cgg"]
    for driven in TERMINALS:
        for terminal in TERMINALS:
            # The device takes the negative of its source's current
            simulated = -printed[f"imag(i(v{terminal}{driven}))"] / omega
            assert matrix[terminal, driven] == pytest.approx(simulated, abs=0.002 * scale), \
                (terminal, driven)
    # Without the transcapacitances the drain row would miss cdg - cgd
    drain_from_gate = -printed["imag(i(vdg))"] / omega
    lumped = -polezero.lumped_capacitances(values)["GD"]
    assert abs(lumped - drain_from_gate) > 0.2 * scale


# LINEARISATION OF A COMMON-SOURCE STAGE

# A small load, so that the device capacitances shape the response at 300 MHz
STAGE = polezero.Corner(cload=50e-15)
THREE_POINTS = (1e3, 1e7, 3e8)


@pytest.fixture(scope="module")
def stage(tmp_path_factory, request):
    folder = tmp_path_factory.mktemp("common_source")
    circuit = polezero.read_circuit(COMMON_SOURCE)
    point = polezero.operating_point(circuit, STAGE, folder)
    passives = polezero.passive_values(circuit, STAGE, point, folder)
    return circuit, point, passives, polezero.linearise(circuit, point, passives), folder


def test_common_source_gain_is_gm_over_the_output_conductance(stage):
    circuit, point, passives, linear, folder = stage
    values = point.devices["XM1"]
    # rppd by hand: 260 ohm a square over w + 12 nm and 35 ohm um over w at each end
    load = 260 * 20 / (0.5 + 0.012) + 2 * 35 / 0.5
    assert passives["XRL"] == pytest.approx(load, rel=0.005)
    hand = values["gm"] / (values["gds"] + 1 / load)
    bench = polezero.linear_bench("gain", linear.text(), STAGE, linear.replica)
    [low] = polezero.ac_response(bench, folder, "gain", None, [1e3])
    assert low.real == pytest.approx(-hand, rel=0.01)
    assert abs(low.imag) < 1e-3 * abs(low.real)


def test_common_source_comparison_passes(stage):
    circuit, point, passives, linear, folder = stage
    points = polezero.compare_ac(circuit, STAGE, linear.text(), linear.replica, folder,
                                 THREE_POINTS)
    assert [entry[0] for entry in points] == list(THREE_POINTS)


def gm_doubled(text):
    """Deliberate test bug: the linear netlist's gm of XM1 is doubled."""
    line = re.search(r"^GM_XM1 .*$", text, re.MULTILINE).group(0)
    *nodes, value = line.split()
    return text.replace(line, " ".join(nodes + [repr(2 * float(value))]))


def test_doubled_gm_fails_the_comparison(stage):
    circuit, point, passives, linear, folder = stage
    planted = gm_doubled(linear.text())
    assert planted != linear.text()
    with pytest.raises(HavicError, match=r"departs from the transistor level at 1000 Hz"):
        polezero.compare_ac(circuit, STAGE, planted, linear.replica, folder, THREE_POINTS)


# REFERENCE INPUTS

def test_reference_refuses_an_unknown_mirror_net(tmp_path):
    with pytest.raises(HavicError, match="no net NOPE"):
        polezero.reference(OPAMP, polezero.Corner(), tmp_path, mirror_net="NOPE")


def test_reference_refuses_a_nulling_resistor_that_is_not_rppd(tmp_path):
    with pytest.raises(HavicError, match="must be rppd units"):
        polezero.reference(OPAMP, polezero.Corner(), tmp_path, nulling_resistor=("XRZ1", "XM6"))
    with pytest.raises(HavicError, match="no instance XRZ9"):
        polezero.reference(OPAMP, polezero.Corner(), tmp_path, nulling_resistor=("XRZ9",))


# PROVISIONAL OP-AMP

TYPICAL = polezero.Corner(process="tt", resistor="typ", capacitor="typ", vdd=1.2,
                          temperature=27, vcm=0.6, cload=2e-12)


@pytest.fixture(scope="module")
def opamp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("opamp")
    start = time.perf_counter()
    result = polezero.reference(OPAMP, TYPICAL, folder, mirror_net="MIRROR",
                                nulling_resistor=("XRZ1", "XRZ2", "XRZ3"))
    seconds = time.perf_counter() - start
    print(f"\nprovisional op-amp reference in {seconds:.2f} s")
    for kind in ("poles", "zeros"):
        for root in result[kind]:
            print(f"{kind[:-1]:>5} {polezero.hertz(root)}")
    for name, found in result["tags"].items():
        print(f"{name:>12} {polezero.hertz(found.root)} moves {found.move:.4f}, "
              f"next {found.runner_up:.4f}")
    return result, folder


def test_opamp_sits_at_its_known_operating_point(opamp):
    result, _ = opamp
    assert result["nodes"]["OUT"] == pytest.approx(0.600, abs=0.003)
    assert result["nodes"]["X"] == pytest.approx(0.727, abs=0.003)
    assert result["supply_current"] == pytest.approx(70e-6, rel=0.02)
    assert result["operating_point"]["XM6"]["gm"] == pytest.approx(0.72e-3, rel=0.02)
    assert result["operating_point"]["XM1"]["gm"] == pytest.approx(83e-6, rel=0.02)
    ids = {name: values["ids"] for name, values in result["operating_point"].items()}
    assert ids["XM6"] == pytest.approx(ids["XM7"], rel=1e-3)
    assert ids["XM1"] + ids["XM2"] == pytest.approx(ids["XM5"], rel=1e-3)


def test_opamp_passives_are_the_kit_values(opamp):
    result, _ = opamp
    for name in ("XRZ1", "XRZ2", "XRZ3"):
        assert result["passives"][name] == pytest.approx(260 * 4 / 1.012 + 70, rel=0.005)
    hand = 1.5e-15 * 15.8 * 15.8 + 40e-18 * 4 * 15.8
    assert result["passives"]["XCC"] == pytest.approx(hand, rel=0.005)


def test_opamp_has_no_right_half_plane_pole_and_a_left_nulling_zero(opamp):
    result, _ = opamp
    assert all(pole.real < 0 for pole in result["poles"])
    assert len(result["zeros"]) <= len(result["poles"])
    # Rz of 3.3 kOhm is above 1/gm6 of 1.4 kOhm, so the zero is in the left half plane
    assert result["zero_hz"].real < 0 and result["zero_hz"].imag == 0


def test_opamp_tags_agree_with_hand_values(opamp):
    result, _ = opamp
    gm6 = result["operating_point"]["XM6"]["gm"]
    gm3 = result["operating_point"]["XM3"]["gm"]
    miller = result["passives"]["XCC"]
    nulling = sum(result["passives"][name] for name in ("XRZ1", "XRZ2", "XRZ3"))
    first = result["net_capacitance"]["X"]
    second = result["net_capacitance"]["OUT"] - miller + TYPICAL.cload + result["replica"]
    zero = -1 / (2 * math.pi * miller * (nulling - 1 / gm6))
    p2 = -gm6 / (2 * math.pi * (first + second + first * second / miller))
    mirror = -gm3 / (2 * math.pi * result["net_capacitance"]["MIRROR"])
    # The time-constant estimate of p2 runs about 30 % low here, which the
    # design review (DR-7) puts at up to 37 %. A wrong tag lands five times
    # away or more, and a factor of 2 still fails
    assert result["zero_hz"].real == pytest.approx(zero, rel=0.15)
    assert result["p2_hz"].real == pytest.approx(p2, rel=0.35)
    assert result["mirror_pole_hz"].real == pytest.approx(mirror, rel=0.35)


def test_opamp_linear_netlist_matches_the_transistor_level(opamp):
    result, _ = opamp
    assert [point["frequency"] for point in result["ac"]] == list(polezero.FREQUENCIES)
    for point in result["ac"]:
        assert abs(point["linear_db"] - point["transistor_db"]) <= 0.5


def transcapacitances_left_out(text):
    """Deliberate test bug: the F sources that carry the transcapacitances are dropped."""
    return "".join(line for line in text.splitlines(keepends=True)
                   if not line.startswith("FQS_"))


def test_opamp_without_transcapacitances_fails_the_comparison(opamp, tmp_path):
    result, folder = opamp
    text = (folder / "linear.spice").read_text()
    planted = transcapacitances_left_out(text)
    assert planted != text
    circuit = polezero.read_circuit(OPAMP)
    with pytest.raises(HavicError, match="departs from the transistor level at 1e\\+08 Hz"):
        polezero.compare_ac(circuit, TYPICAL, planted, result["replica"], tmp_path)


def test_parallel_units_enter_as_one_device_of_summed_values(tmp_path):
    circuit = polezero.read_circuit(CASES / "common_source_units.spice")
    point = polezero.operating_point(circuit, STAGE, tmp_path)
    passives = polezero.passive_values(circuit, STAGE, point, tmp_path)
    linear = polezero.linearise(circuit, point, passives)
    transconductances = [part for part in linear.parts if part.name.startswith("GM_")]
    assert [part.name for part in transconductances] == ["GM_XM1"]
    total = point.devices["XM1"]["gm"] + point.devices["XM2"]["gm"]
    assert transconductances[0].value == pytest.approx(total, rel=1e-6)
    polezero.compare_ac(circuit, STAGE, linear.text(), linear.replica, tmp_path, THREE_POINTS)


def test_merged_units_carry_the_gate_capacitance_of_each_unit(tmp_path):
    circuit = polezero.read_circuit(CASES / "common_source_sixteen_units.spice")
    point = polezero.operating_point(circuit, STAGE, tmp_path)
    passives = polezero.passive_values(circuit, STAGE, point, tmp_path)
    linear = polezero.linearise(circuit, point, passives)
    unit = point.devices["XM1"]
    assert unit["nf"] == 1
    # By hand, every unit's gate charge with its overlaps, counted 16 times
    gate = unit["cgg"] + unit["cgsol"] + unit["cgdol"] + unit["nf"] * unit["lp_cgbov"]
    assert linear.capacitance("INN") == pytest.approx(16 * gate, rel=1e-6)
    bulk = [part for part in linear.parts if part.name == "CGB_XM1"]
    assert bulk[0].value == pytest.approx(16 * (unit["cgb"] + unit["lp_cgbov"]), rel=1e-6)


def test_resistors_in_series_join_where_only_they_touch_a_net():
    parts = [polezero.Part("R_XA", ("X", "N1"), 100.0),
             polezero.Part("R_XB", ("N1", "N2"), 200.0),
             polezero.Part("R_XC", ("N2", "N3"), 300.0),
             polezero.Part("C_XD", ("N3", "OUT"), 1e-12),
             polezero.Part("R_XE", ("N3", "OUT"), 400.0)]
    joined = polezero.series_joined(parts)
    assert joined == [polezero.Part("R_XA", ("X", "N3"), 600.0), parts[3], parts[4]]
