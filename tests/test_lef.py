# ----------------------------------------------------------------------------
# test_lef.py   LEF abstract written from a drawn cell
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from mobstone import draw, lef
from mobstone.primitives import mos


def pins(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]


def test_pins_follow_the_port_order():
    layout = draw.new_layout()
    cell = mos.mos(layout, w=1.0, l=0.5, fingers=2)
    text = lef.write(cell)
    assert pins(text) == ["D", "G", "S", "B"]

    # size: the bounding box of the drawn cell
    frame = cell.dbbox()
    assert f"SIZE {frame.width():.3f} BY {frame.height():.3f} ;" in text


def test_missing_port_order_raises():
    layout = draw.new_layout()
    cell = mos.mos(layout, w=1.0, l=0.5, fingers=2)
    cell.delete_property("ports")
    with pytest.raises(ValueError, match="port order"):
        lef.write(cell)


def test_port_order_without_a_label_raises():
    layout = draw.new_layout()
    cell = mos.mos(layout, w=1.0, l=0.5, fingers=2)
    cell.set_property("ports", "D G S B X")
    with pytest.raises(ValueError, match="does not match the labels"):
        lef.write(cell)


def test_cell_off_the_origin_raises():
    layout = draw.new_layout()
    cell = mos.mos(layout, w=1.0, l=0.5, fingers=2)
    cell.transform(kdb.Trans(5, 5))
    with pytest.raises(ValueError, match="not at the origin"):
        lef.write(cell)
