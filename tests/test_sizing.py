# ----------------------------------------------------------------------------
# test_sizing.py   gm/ID tables, capacitor units and OTA sizes
# ----------------------------------------------------------------------------

import pathlib
import subprocess

import numpy as np
import pytest

from mobstone import kit
from mobstone.integrator import gmid, schematic, sizing

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    return gmid.Table(gmid.sweep("tt", folder))


def direct_point(folder, device, length, drain, gate):
    """Drain current and gm of one device by a direct operating point."""
    name = f"@m.xdut.msky130_fd_pr__{device}"
    if device == "nfet_01v8":
        lines = f"Xdut d g 0 0 sky130_fd_pr__{device} w=10 l={length}\nVd d 0 {drain}\nVg g 0 {gate}"
    else:
        lines = (f"Vdd vdd 0 1.8\nXdut d g vdd vdd sky130_fd_pr__{device} w=10 l={length}\n"
                 f"Vd d vdd {-drain}\nVg g vdd {-gate}")
    deck = folder / "point.sp"
    models = "\n".join(kit.section("tt"))
    deck.write_text(f"* point\n{models}\n.option num_threads=1\n.temp 27\n{lines}\n"
                    f".control\nop\nprint {name}[id] {name}[gm]\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True).stdout
    values = {}
    for line in out.splitlines():
        if "=" in line and name in line:
            key, _, value = line.partition("=")
            values[key.strip().split("[")[-1].rstrip("]")] = abs(float(value))
    assert set(values) == {"id", "gm"}, out[-2000:]
    return values


@pytest.mark.parametrize("device, length, drain, gate", [
    ("nfet_01v8", 2.0, 0.35, 0.75),
    ("pfet_01v8", 0.5, 0.9, 1.08),
])
def test_table_point_against_direct_operating_point(typical, tmp_path, device, length, drain, gate):
    curve = typical.curve(device, length, drain)
    index = int(np.argmin(np.abs(curve["gate"] - gate)))
    assert curve["gate"][index] == pytest.approx(gate, abs=1e-9)
    found = direct_point(tmp_path, device, length, drain, gate)
    assert curve["id"][index] == pytest.approx(found["id"], rel=0.01)
    assert curve["gm"][index] == pytest.approx(found["gm"], rel=0.01)


def test_lookup_by_gmid_and_by_density_agree(typical):
    point = typical.at_gmid("nfet_01v8", 2.0, 0.35, 10.0)
    back = typical.at_density("nfet_01v8", 2.0, 0.35, point["density"])
    assert back["gmid"] == pytest.approx(10.0, rel=0.01)
    assert back["gate"] == pytest.approx(point["gate"], abs=0.005)


@pytest.mark.parametrize("call, fragment", [
    (lambda table: table.curve("nfet_01v8", 0.7, 0.35), "no table"),
    (lambda table: table.curve("nokit_nfet", 2.0, 0.35), "no table"),
    (lambda table: table.at_gmid("nfet_01v8", 2.0, 0.35, 80.0), "outside"),
    (lambda table: table.at_density("nfet_01v8", 2.0, 0.35, 1.0), "outside"),
])
def test_lookup_outside_the_table_fails(typical, call, fragment):
    with pytest.raises(ValueError, match=fragment):
        call(typical)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no gm/ID table"):
        gmid.Table(tmp_path / "tt.npz")


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="corner: 'nokit'"):
        gmid.deck("nokit", "out.txt")


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def test_unit_capacitor_by_hand():
    # 2 fF/um2 on (w + 0.15 um)^2: 66.67 fF needs w = 5.6235 um, so 5.625 um
    # on the grid, which gives 2 x 5.775^2 = 66.70 fF
    side, value = sizing.unit_capacitor()
    assert side == pytest.approx(5.625)
    assert value == pytest.approx(66.70e-15, rel=1e-3)


def test_capacitor_ratios():
    values = sizing.capacitors()
    assert values["C2"] + values["C4"] == pytest.approx(0.5 * values["CF"], rel=1e-3)
    assert values["Cs"] == pytest.approx(1e-12, rel=2e-3)


def test_garbled_capacitor_parameters_fail(tmp_path):
    path = tmp_path / "parameters.spice"
    path.write_text("* no capacitor parameters here\n")
    with pytest.raises(ValueError, match="no sw_cap_mim_ca"):
        sizing.mim_coefficients(path)


# ----------------------------------------------------------------------------
# The schematic carries the sizing code's sizes
# ----------------------------------------------------------------------------

def test_netlist_sizes_equal_the_sizing_code(tmp_path):
    # The tables of every corner come from make gmid (part of make all).
    for corner in gmid.CORNERS:
        path = sizing.TABLES / f"{corner}.npz"
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make gmid")
    sizes, _ = sizing.design(sizing.load_tables())
    netlist = schematic.netlist(sizing.SCHEMATIC, tmp_path)
    drawn = schematic.netlist_sizes(netlist)
    assert sorted(drawn) == sorted(sizes)
    for name, size in sizes.items():
        for key in ("w", "l", "m"):
            assert drawn[name][key] == pytest.approx(size[key], abs=1e-9), f"{name} {key}"


def test_unit_capacitor_reaches_the_schematic():
    side, _ = sizing.unit_capacitor()
    switched = sizing.fraction_side(sizing.CMFB_SWITCHED_AREA)
    sizes = schematic.read_sizes(sizing.SCHEMATIC)
    for name in ("XCCA", "XCCB"):
        assert sizes[name]["w"] == sizes[name]["l"] == side
    for name in ("XCSA", "XCSB"):
        assert sizes[name]["w"] == sizes[name]["l"] == switched


def test_quarter_unit_by_hand():
    # (5.625 + 0.15) / 2 - 0.15 = 2.7375 um, on the 5 nm grid 2.74 um
    area, offset = sizing.mim_coefficients()
    side = sizing.fraction_side(0.25)
    assert side == pytest.approx(2.74)
    unit = sizing.unit_capacitor()[1]
    assert area * (side + offset) ** 2 == pytest.approx(unit / 4, rel=0.01)


@pytest.mark.parametrize("fraction", [0.0, -0.25, 1.01])
def test_area_fraction_out_of_range_fails(fraction):
    with pytest.raises(ValueError, match="area fraction"):
        sizing.fraction_side(fraction)
