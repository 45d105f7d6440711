import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, run_havic
from havic.compiler.design import kit_folder
from havic.errors import HavicError
from havic.sizing import tables

WRITTEN = CASES / "tables"
NMOS, PMOS = tables.DEVICES
CAPACITANCES = ("cgs_w", "cgd_w", "cgb_w", "cdb_w", "csb_w",
                "cgg_w", "cdd_w", "cdg_w", "cds_w", "css_w", "csg_w", "csd_w")
# A small part of the grid: the length of the second simulation at VDS around its 0.5 V
SMALL = tables.Grid(processes=("tt",), temps=(27,), lengths_um=("0.75",), vds=("0.4", "0.6"))


def copy_written(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(WRITTEN, folder)
    return folder


# INTERPOLATION ON THE WRITTEN TABLE
#
# One length, 1 um, VDS 0.2 and 0.4 V and VGS 0.2 to 0.5 V. At vds = 0.25 V
# the two grid VDS weigh 3/4 and 1/4.

def test_density_between_sweep_points_and_vds_between_grid_points():
    t = tables.load(WRITTEN)
    p = t.point(NMOS, "tt", 27, 1e-6, 0.25, density=0.2)
    # at vds 0.2 the density 0.2 lies half way from 0.1 to 0.4 in log: vgs 0.35,
    # gm/Id (25 + 20) / 2, gm/gds (40 + 36) / 2, cgs_w (1.0 + 1.4) / 2 nF/m;
    # at vds 0.4 a quarter of the way from 0.1 to 1.6 in log: vgs 0.325,
    # gm/Id 24 - 8 / 4, gm/gds 60 - 8 / 4, cgs_w 1.2 + 0.8 / 4 nF/m
    assert p.vgs == pytest.approx(0.75 * 0.35 + 0.25 * 0.325)        # 0.34375
    assert p.gm_id == pytest.approx(0.75 * 22.5 + 0.25 * 22)         # 22.375
    assert p.gm_gds == pytest.approx(0.75 * 38 + 0.25 * 58)          # 43
    assert p.cgs_w == pytest.approx(0.75 * 1.2e-9 + 0.25 * 1.4e-9)   # 1.25e-9
    assert p.vth == pytest.approx(0.75 * 0.3 + 0.25 * 0.28)          # 0.295
    assert (p.density, p.vds, p.l) == (0.2, 0.25, 1e-6)


def test_gm_id_between_sweep_points_and_vds_between_grid_points():
    t = tables.load(WRITTEN)
    p = t.point(NMOS, "tt", 27, 1e-6, 0.25, gm_id=15)
    # at vds 0.2, gm/Id 15 lies half way from 20 at vgs 0.4 to 10 at 0.5:
    # vgs 0.45, density sqrt(0.4 * 1.6) = 0.8, gm/gds 28, cgs_w 1.6 nF/m;
    # at vds 0.4, an eighth of the way from 16 to 8: vgs 0.4125,
    # density 1.6 * 4 ** (1 / 8), gm/gds 52 - 12 / 8, cgs_w 2.0 + 0.4 / 8 nF/m
    assert p.vgs == pytest.approx(0.75 * 0.45 + 0.25 * 0.4125)                 # 0.440625
    assert p.density == pytest.approx(0.75 * 0.8 + 0.25 * 1.6 * 2 ** 0.25)     # 1.07568
    assert p.gm_gds == pytest.approx(0.75 * 28 + 0.25 * 50.5)                  # 33.625
    assert p.cgs_w == pytest.approx(0.75 * 1.6e-9 + 0.25 * 2.05e-9)            # 1.7125e-9
    assert p.gm_id == 15


def test_gm_id_lookup_takes_the_sweep_above_the_maximum():
    t = tables.load(WRITTEN)
    # gm/Id 23 is met twice at vds 0.2: rising from 22 at vgs 0.2 to 25 at 0.3,
    # and falling from 25 to 20 at 0.4, two fifths of the way, at vgs 0.34
    p = t.point(NMOS, "tt", 27, 1e-6, 0.2, gm_id=23)
    assert p.vgs == pytest.approx(0.34)
    assert p.density == pytest.approx(0.1 * 4 ** 0.4)


def test_a_grid_vds_reads_that_sweep_alone():
    t = tables.load(WRITTEN)
    # gm/Id 9 lies below the end of the sweep at vds 0.2 but not at 0.4
    assert t.point(NMOS, "tt", 27, 1e-6, 0.4, gm_id=9).vgs == pytest.approx(0.4875)
    with pytest.raises(HavicError, match="gm/Id 9 /V is below 10 /V at the end"):
        t.point(NMOS, "tt", 27, 1e-6, 0.25, gm_id=9)


def test_each_device_reads_its_own_table():
    t = tables.load(WRITTEN)
    n = t.point(NMOS, "tt", 27, 1e-6, 0.2, density=0.4)
    p = t.point(PMOS, "tt", 27, 1e-6, 0.2, density=0.4)
    assert (n.gm_gds, p.gm_gds) == (36, 72)


def test_the_grid_is_read_from_the_files():
    t = tables.load(WRITTEN)
    assert t.lengths == [1e-6]
    assert t.vds == [0.2, 0.4]
    assert (t.processes, t.temps) == (["tt"], [27])


# OUTSIDE THE GRID

@pytest.mark.parametrize("change, message", [
    ({"l": 2e-6}, r"l = 2e-06 m is not a length"),
    ({"l": 1e-6 + 2e-12}, r"l = 1e-06 m is not a length"),
    ({"vds": 0.1}, r"vds = 0.1 V is outside"),
    ({"vds": 0.45}, r"vds = 0.45 V is outside"),
    ({"temp": 125}, r"temperature 125 C is not in the tables"),
    ({"temp": -40}, r"temperature -40 C is not in the tables"),
    ({"process": "ss"}, r"process 'ss' is not in the tables"),
    ({"device": "sg13_hv_nmos"}, r"device 'sg13_hv_nmos' is not in the tables"),
    ({"density": 0.02}, r"density 0.02 A/m is outside the sweep"),
    ({"density": 2.0, "vds": 0.25}, r"density 2 A/m is outside the sweep .* vds = 0.2 V"),
    ({"density": 6.5, "vds": 0.4}, r"density 6.5 A/m is outside the sweep"),
    ({"density": -1.0}, r"density -1 A/m is not positive"),
    ({"density": None, "gm_id": 26}, r"gm/Id 26 /V is above the maximum 25 /V"),
    ({"density": None, "gm_id": 9.5}, r"gm/Id 9.5 /V is below 10 /V"),
    ({"gm_id": 20}, r"exactly one of density and gm_id"),
    ({"density": None}, r"exactly one of density and gm_id"),
])
def test_outside_the_grid_raises(change, message):
    t = tables.load(WRITTEN)
    asked = dict(device=NMOS, process="tt", temp=27, l=1e-6, vds=0.2, density=0.2)
    asked.update(change)
    with pytest.raises(HavicError, match=message):
        t.point(**asked)


@pytest.mark.parametrize("change, vgs", [
    ({"l": 1e-6 + 5e-13}, 0.3),
    ({"l": 1e-6 - 5e-13}, 0.3),
    ({"density": 0.025}, 0.2),
    ({"density": 1.6}, 0.5),
    ({"density": None, "gm_id": 25}, 0.3),
    ({"density": None, "gm_id": 10}, 0.5),
    ({"vds": 0.4, "density": 6.4}, 0.5),
])
def test_the_edges_of_the_grid_are_inside(change, vgs):
    t = tables.load(WRITTEN)
    asked = dict(device=NMOS, process="tt", temp=27, l=1e-6, vds=0.2, density=0.1)
    asked.update(change)
    assert t.point(**asked).vgs == pytest.approx(vgs)


@pytest.mark.parametrize("change, message", [
    ({"l": 1e-6 - 2e-12}, r"l = 1e-06 m is not a length"),
    ({"vds": 0.2 - 1e-6}, r"vds = 0.2 V is outside"),
    ({"vds": 0.4 + 1e-6}, r"vds = 0.4 V is outside"),
    ({"density": 0.025 * (1 - 1e-6)}, r"density 0.025 A/m is outside"),
    ({"density": 1.6 * (1 + 1e-6)}, r"density 1.6 A/m is outside"),
    ({"density": None, "gm_id": 25 * (1 + 1e-6)}, r"gm/Id 25 /V is above the maximum"),
    ({"density": None, "gm_id": 10 * (1 - 1e-6)}, r"gm/Id 10 /V is below 10 /V"),
])
def test_just_past_the_edges_of_the_grid_raises(change, message):
    t = tables.load(WRITTEN)
    asked = dict(device=NMOS, process="tt", temp=27, l=1e-6, vds=0.2, density=0.1)
    asked.update(change)
    with pytest.raises(HavicError, match=message):
        t.point(**asked)


def test_a_maximum_at_the_start_of_the_sweep(tmp_path):
    path = copy_written(tmp_path) / "sg13_lv_nmos_tt_27.csv"
    edit(path, 3, "1e-06,0.2,0.2,0.025,26,30,0.2,0.8e-09,0.3e-09,0.5e-09,0.3e-09,0.6e-09,0.3,0.08"
         ",1.6e-09,6e-10,9e-10,-4e-10,1.4e-09,4.8e-10,3e-11")
    t = tables.load(path.parent)
    # gm/Id now falls from 26 at vgs 0.2 to 25 at 0.3 and on
    assert t.point(NMOS, "tt", 27, 1e-6, 0.2, gm_id=25.5).vgs == pytest.approx(0.25)
    assert t.point(NMOS, "tt", 27, 1e-6, 0.2, gm_id=23).vgs == pytest.approx(0.34)
    with pytest.raises(HavicError, match="gm/Id 26.5 /V is above the maximum 26 /V"):
        t.point(NMOS, "tt", 27, 1e-6, 0.2, gm_id=26.5)


# BAD FILES

def test_missing_folder_raises(tmp_path):
    with pytest.raises(HavicError, match="no table folder"):
        tables.load(tmp_path / "absent")


def test_missing_file_raises(tmp_path):
    folder = copy_written(tmp_path)
    (folder / "sg13_lv_pmos_tt_27.csv").unlink()
    with pytest.raises(HavicError, match="no table sg13_lv_pmos_tt_27.csv"):
        tables.load(folder)


def edit(path, number, line):
    """Replace line `number` (from 1) of a file."""
    lines = path.read_text().splitlines()
    lines[number - 1] = line
    path.write_text("\n".join(lines) + "\n")


def test_garbled_value_raises(tmp_path):
    path = copy_written(tmp_path) / "sg13_lv_nmos_tt_27.csv"
    edit(path, 5, "1e-06,0.2,0.4,0.4,20,3six,0.24,1.4e-09,0.5e-09,0.3e-09,0.3e-09,0.8e-09,0.3,0.12"
         ",1.6e-09,6e-10,9e-10,-4e-10,1.4e-09,4.8e-10,3e-11")
    with pytest.raises(HavicError, match="sg13_lv_nmos_tt_27.csv: line 5 is garbled"):
        tables.load(path.parent)


def test_short_line_raises(tmp_path):
    path = copy_written(tmp_path) / "sg13_lv_nmos_tt_27.csv"
    edit(path, 6, "1e-06,0.2,0.5,1.6,10,20,0.26")
    with pytest.raises(HavicError, match="line 6 holds not 21 values"):
        tables.load(path.parent)


def test_missing_column_raises(tmp_path):
    path = copy_written(tmp_path) / "sg13_lv_nmos_tt_27.csv"
    lines = path.read_text().splitlines()
    cut = [lines[0]] + [",".join(f for n, f in enumerate(line.split(",")) if n != 7)
                        for line in lines[1:]]
    assert "cgs_w" not in cut[1]
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(HavicError, match="no column 'cgs_w'"):
        tables.load(path.parent)


def test_missing_grid_point_raises(tmp_path):
    path = copy_written(tmp_path) / "sg13_lv_pmos_tt_27.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + lines[4:]) + "\n")
    with pytest.raises(HavicError, match="no row for l = 1e-06 m, vds = 0.2 V, vgs = 0.3 V"):
        tables.load(path.parent)


def test_missing_length_in_one_file_raises(built, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(built, folder)
    path = folder / "sg13_lv_nmos_tt_27.csv"
    lines = path.read_text().splitlines()
    # a row of a length that no other row holds makes every other one of its points missing
    path.write_text("\n".join(lines + [lines[-1].replace("7.5e-07", "8e-07", 1)]) + "\n")
    with pytest.raises(HavicError, match="no row for l = 8e-07 m, vds = 0.4 V, vgs = 0 V"):
        tables.load(folder)


# BUILD AND SECOND SIMULATION

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("tables")
    tables.build(out, SMALL, jobs=2)
    return out


def test_build_writes_one_table_for_each_run(built):
    names = sorted(path.name for path in built.iterdir())
    assert names == ["sg13_lv_nmos_tt_27.csv", "sg13_lv_pmos_tt_27.csv"]
    for name in names:
        lines = (built / name).read_text().splitlines()
        assert lines[0].startswith("# generated by havic.sizing.tables")
        assert "not edited" in lines[0]
        assert lines[1] == ",".join(tables.COLUMNS)
        assert len(lines) == 2 + 2 * 121
    t = tables.load(built)
    assert t.lengths == [0.75e-6]
    assert t.vds == [0.4, 0.6]


def test_pmos_figures_are_magnitudes(built):
    t = tables.load(built)
    data = t.sweeps[(PMOS, "tt", 27)].data
    assert (data[..., :4] >= 0).all()
    assert (data[..., 2] <= 1.2 + 1e-9).all()


def simulate(folder, device, l_um, vds, vgs, units=3, unit_um=2):
    """The op values of one unit, its width in m and the AC capacitances in F/m
    of a device of `units` units.

    Three copies of the device sit at the same bias, one with a 1 V AC drive on
    the drain, one on the source, one on the bulk. Each copy is three units in
    parallel, one kit-device line a unit as the netlister writes arrays. The
    capacitances are the imaginary parts of the terminal currents over omega
    at 1 MHz.
    """
    kit = kit_folder("ihp-sg13g2")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{kit / tables.PSP}'\n")
    sign = -1 if device == PMOS else 1
    lines = ["* one device, second simulation", f".lib {kit / tables.CORNER_LIBRARY} mos_tt",
             ".temp 27"]
    for drive in "DGSB":
        def ac(terminal):
            return " ac 1" if terminal == drive else ""
        lines += [f"vg{drive} g{drive} 0 dc {sign * vgs}{ac('G')}",
                  f"vd{drive} d{drive} 0 dc {sign * vds}{ac('D')}",
                  f"vs{drive} s{drive} 0 dc 0{ac('S')}",
                  f"vb{drive} b{drive} 0 dc 0{ac('B')}"]
        lines += [f"x{drive}{unit} d{drive} g{drive} s{drive} b{drive} {device} "
                  f"w={unit_um}u l={l_um}u ng=1" for unit in range(units)]
    vectors = [f"@n.xd0.n{device}[{value}]" for value in tables.OP_VALUES]
    # Cxy is the current into x for a drive on y; the drain's own is Cdd
    measured = {"cgs": "i(vgS)", "cgd": "i(vgD)", "cgb": "i(vgB)", "cdb": "i(vbD)",
                "csb": "i(vbS)", "cdd": "-i(vdD)", "cgg": "-i(vgG)", "cdg": "i(vdG)",
                "cds": "i(vdS)", "css": "-i(vsS)", "csg": "i(vsG)", "csd": "i(vsD)"}
    lines += [".control", "op", "print " + " ".join(vectors), "ac lin 1 1e6 1e6"]
    lines += [f"let {name}_ac = imag({current}) / (2 * pi * 1e6)"
              for name, current in measured.items()]
    lines += ["print " + " ".join(f"{name}_ac" for name in measured), ".endc", ".end"]
    (folder / "second.cir").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "second.cir"], cwd=folder, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"^(\S+) = (\S+)$", run.stdout, re.MULTILINE))
    op = {value: float(found[vector]) for value, vector in zip(tables.OP_VALUES, vectors)}
    ac = {f"{name}_w": float(found[f"{name}_ac"]) / (units * unit_um * 1e-6) for name in measured}
    return op, unit_um * 1e-6, ac


def own_figures(op, width):
    """The figures worked out here from the op values, apart from tables.figures."""
    current = abs(op["ids"])
    return {"density": current / width, "gm_id": op["gm"] / current,
            "gm_gds": op["gm"] / op["gds"], "gmb_gm": op["gmb"] / op["gm"],
            "vth": abs(op["vth"]), "vdsat": abs(op["vdss"])}


# L on the grid, VDS half way between grid points, VGS off the 10 mV steps
SECOND = {NMOS: (0.75, 0.5, 0.537), PMOS: (0.75, 0.5, 0.613)}


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    return {device: simulate(folder / device, device, *bias) for device, bias in SECOND.items()}


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_capacitance_sums_match_the_ac_simulation(second, device):
    op, width, ac = second[device]
    summed = tables.figures(op, width)
    # csd is a hundredth of a femtofarad, so it is held to a share of cgg
    for name in CAPACITANCES:
        assert summed[name] == pytest.approx(ac[name], rel=0.01, abs=0.002 * ac["cgg_w"]), name
    # why the drain takes the bulk's row: its own capacitance is cgd + cdb
    assert ac["cdd_w"] == pytest.approx(summed["cgd_w"] + summed["cdb_w"], rel=0.05)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_table_matches_a_second_simulation(built, second, device):
    l_um, vds, vgs = SECOND[device]
    op, width, ac = second[device]
    simulated = own_figures(op, width)
    p = tables.load(built).point(device, "tt", 27, l_um * 1e-6, vds,
                                 density=simulated["density"])
    assert p.gm_id == pytest.approx(simulated["gm_id"], rel=0.02)
    assert p.gm_gds == pytest.approx(simulated["gm_gds"], rel=0.02)
    assert p.vgs == pytest.approx(vgs, rel=0.02)
    for name in ("gmb_gm", "vth", "vdsat"):
        assert getattr(p, name) == pytest.approx(simulated[name], rel=0.02), name
    for name in CAPACITANCES:
        assert getattr(p, name) == pytest.approx(ac[name], rel=0.05, abs=0.002 * ac["cgg_w"]), name


@pytest.mark.xfail(strict=True, reason="the kit's models scale with the finger width: "
                   "a 6 um finger needs 21 mV less VGS (nmos) and has 4.5 % less gm/gds "
                   "(pmos) than a 2 um one at the same density")
@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_table_matches_one_wide_finger(built, tmp_path, device):
    l_um, vds, vgs = SECOND[device]
    op, width, ac = simulate(tmp_path, device, l_um, vds, vgs, units=1, unit_um=6)
    simulated = own_figures(op, width)
    p = tables.load(built).point(device, "tt", 27, l_um * 1e-6, vds,
                                 density=simulated["density"])
    assert p.gm_id == pytest.approx(simulated["gm_id"], rel=0.02)
    assert p.gm_gds == pytest.approx(simulated["gm_gds"], rel=0.02)
    assert p.vgs == pytest.approx(vgs, rel=0.02)


def test_the_two_devices_differ_beyond_the_tolerances(built, second):
    # so that the test above catches an NMOS/PMOS swap
    t = tables.load(built)
    density = own_figures(*second[NMOS][:2])["density"]
    n, p = (t.point(device, "tt", 27, 0.75e-6, 0.5, density=density) for device in (NMOS, PMOS))
    for name in ("vgs", "gm_id", "gm_gds"):
        assert abs(getattr(p, name) / getattr(n, name) - 1) > 0.1, name


# FAILED RUNS

def test_a_failed_ngspice_run_raises_and_leaves_no_table(tmp_path):
    grid = tables.Grid(processes=("xx",), temps=(27,), lengths_um=("1",), vds=("0.4",))
    stale = tmp_path / "sg13_lv_nmos_xx_27.csv"
    stale.write_text("stale\n")
    with pytest.raises(HavicError, match="sg13_lv_nmos at process xx and 27 C"):
        tables.build(tmp_path, grid, jobs=2)
    assert sorted(path.name for path in tmp_path.iterdir()) == []


def sweep_file(path, grid, rows, drop=None):
    """A wrdata file as ngspice writes it, `rows` points long, without the vector `drop`."""
    names = ["v-sweep"] + [tables.op_vector(tables.instance_name(0, 0), NMOS, value)
                           for value in tables.OP_VALUES]
    names = [name for name in names if name != drop]
    lines = [" ".join(names)]
    for gate in grid.vgs()[:rows]:
        lines.append(" ".join([f"{gate:e}"] + ["1.0e-05"] * (len(names) - 1)))
    path.write_text("\n".join(lines) + "\n")
    return path


GRID_ONE = tables.Grid(processes=("tt",), temps=(27,), lengths_um=("1",), vds=("0.4",),
                       vgs_stop="0.03")


def test_an_incomplete_sweep_raises(tmp_path):
    path = sweep_file(tmp_path / "sweep.txt", GRID_ONE, 3)
    with pytest.raises(HavicError, match="wrote 3 of the 4 sweep points"):
        tables.read_sweep(path, GRID_ONE, NMOS, "run")
    path = sweep_file(tmp_path / "sweep.txt", GRID_ONE, 4,
                      drop=tables.op_vector("xl0v0", NMOS, "cjd"))
    with pytest.raises(HavicError, match=re.escape("no vector @n.xl0v0.nsg13_lv_nmos[cjd]")):
        tables.read_sweep(path, GRID_ONE, NMOS, "run")
    (tmp_path / "sweep.txt").unlink()
    with pytest.raises(HavicError, match="ngspice wrote no sweep"):
        tables.read_sweep(path, GRID_ONE, NMOS, "run")


def test_a_complete_sweep_is_read(tmp_path):
    path = sweep_file(tmp_path / "sweep.txt", GRID_ONE, 4)
    op = tables.read_sweep(path, GRID_ONE, NMOS, "run")
    assert op["gm"].shape == (1, 1, 4)


def test_sweep_deck():
    kit = kit_folder("ihp-sg13g2")
    text = tables.sweep_netlist(kit, SMALL, PMOS, "ss", -40)
    assert f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in text
    assert ".temp -40" in text
    assert ".dc vg 0 -1.2 -0.01" in text
    assert "xl0v1 d1 g 0 0 sg13_lv_pmos w=2u l=0.75u ng=1" in text
    assert "vd1 d1 0 -0.6" in text


def test_a_run_folder_holds_its_own_spiceinit(tmp_path):
    kit = kit_folder("ihp-sg13g2")
    folder = tmp_path / "run"
    text = tables.sweep(kit, shutil.which("ngspice"), GRID_ONE, (NMOS, "tt", 27), folder)
    assert (folder / ".spiceinit").read_text() == (
        f"set num_threads=1\nosdi '{kit}/libs.tech/ngspice/osdi/psp103.osdi'\n")
    assert len(text.splitlines()) == 2 + 4


# COMMAND

def test_command_refuses_a_bad_job_count(tmp_path):
    result = run_havic("tables", "--out", tmp_path, "--jobs", "0")
    assert result.returncode == 1
    assert result.stderr.strip() == "havic: error: --jobs 0 is not a positive number"


def test_command_needs_the_kit(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_havic("tables", "--out", tmp_path, env=env)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr
