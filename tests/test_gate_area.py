# ----------------------------------------------------------------------------
# test_gate_area.py   drawn gate area against w x l x fingers
# ----------------------------------------------------------------------------

import pathlib

import klayout.db as kdb
import pytest

from mobstone import catalogue, tech
from mobstone.primitives import mos

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
TOLERANCE = 1e-3

MOS_CELLS = [entry for entry in catalogue.PRIMITIVES if entry.generator == catalogue.MOS]

# hand calculation from the catalogue parameters, um2
HAND_AREAS = {
    "nfet_w1p0_l0p5_f2":  1.0,    # 1.0 x 0.5 x 2
    "nfet_w0p5_l1p0_f4":  2.0,    # 0.5 x 1.0 x 4
    "pfet_w2p0_l0p15_f8": 2.4,    # 2.0 x 0.15 x 8
}


def read_cell(name):
    path = GDS / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing, run `make` to build the layouts")
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None, f"{path.relative_to(ROOT)} holds no cell {name}"
    return layout, cell


def draw_cell(**parameters):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout, mos.mos(layout, **parameters)


def gates(layout, cell):
    """Gate region, poly AND diff, merged."""
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"])))
    diff = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    return (poly & diff).merged()


def area_um2(layout, region):
    return region.area() * layout.dbu ** 2


def gate_sizes(layout, region):
    """(x, y) size of each gate in um, which must be a rectangle."""
    sizes = []
    for polygon in region.each():
        assert polygon.is_box(), f"gate {polygon} is not a rectangle"
        frame = polygon.bbox()
        sizes.append((round(frame.width() * layout.dbu, 4), round(frame.height() * layout.dbu, 4)))
    return sizes


def asked_area(parameters):
    return parameters["w"] * parameters["l"] * parameters["fingers"]


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------

def test_catalogue_has_mos_cells():
    assert MOS_CELLS, "no MOS cell in the catalogue"
    assert set(HAND_AREAS) <= {entry.name for entry in MOS_CELLS}


@pytest.mark.parametrize("name, hand", HAND_AREAS.items())
def test_gate_area_by_hand(name, hand):
    assert asked_area(catalogue.CELLS[name].parameters) == pytest.approx(hand, rel=TOLERANCE)
    layout, cell = read_cell(name)
    assert area_um2(layout, gates(layout, cell)) == pytest.approx(hand, rel=TOLERANCE)


@pytest.mark.parametrize("entry", MOS_CELLS, ids=[entry.name for entry in MOS_CELLS])
def test_gate_area(entry):
    layout, cell = read_cell(entry.name)
    expected = asked_area(entry.parameters)
    assert area_um2(layout, gates(layout, cell)) == pytest.approx(expected, rel=TOLERANCE)


@pytest.mark.parametrize("entry", MOS_CELLS, ids=[entry.name for entry in MOS_CELLS])
def test_one_gate_per_finger(entry):
    layout, cell = read_cell(entry.name)
    region = gates(layout, cell)
    parameters = entry.parameters
    assert region.count() == parameters["fingers"]

    # each gate l wide in x, w high in y
    expected = (parameters["l"], parameters["w"])
    assert gate_sizes(layout, region) == [expected] * parameters["fingers"]


# ----------------------------------------------------------------------------
# Errors the measure must catch
# ----------------------------------------------------------------------------

def test_finger_count_error_is_caught():
    asked = {"w": 1.0, "l": 0.5, "fingers": 2}
    layout, cell = draw_cell(**dict(asked, fingers=4))
    measured = area_um2(layout, gates(layout, cell))
    assert measured == pytest.approx(2 * asked_area(asked), rel=TOLERANCE)
    assert measured != pytest.approx(asked_area(asked), rel=TOLERANCE)


def test_swapped_w_and_l_is_caught():
    asked = {"w": 1.0, "l": 0.5, "fingers": 2}
    layout, cell = draw_cell(w=asked["l"], l=asked["w"], fingers=asked["fingers"])
    region = gates(layout, cell)

    # area alone cannot tell, the gate shape can
    assert area_um2(layout, region) == pytest.approx(asked_area(asked), rel=TOLERANCE)
    assert gate_sizes(layout, region) != [(asked["l"], asked["w"])] * asked["fingers"]
