# ----------------------------------------------------------------------------
# test_guardring.py   parameter checks and ports of the guard ring
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from mobstone import draw, tech
from mobstone.primitives import guardring


def step(value, steps):
    return round(value + steps * tech.GRID, 4)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

LIMITS = [
    ("width",  guardring.INNER_MIN, step(guardring.INNER_MIN, -1)),
    ("width",  guardring.INNER_MAX, step(guardring.INNER_MAX, 1)),
    ("height", guardring.INNER_MIN, step(guardring.INNER_MIN, -1)),
    ("height", guardring.INNER_MAX, step(guardring.INNER_MAX, 1)),
    ("ring",   guardring.RING_MIN,  step(guardring.RING_MIN, -1)),
    ("ring",   guardring.RING_MAX,  step(guardring.RING_MAX, 1)),
]


@pytest.mark.parametrize("kind", sorted(guardring.KINDS))
@pytest.mark.parametrize("parameter, inside, past", LIMITS)
def test_limits(kind, parameter, inside, past):
    layout = draw.new_layout()
    with pytest.raises(ValueError) as error:
        guardring.guard_ring(layout, kind=kind, **{parameter: past})
    message = str(error.value)
    assert message.startswith(f"{parameter}: ") and str(past) in message, message
    assert layout.cells() == 0

    cell = guardring.guard_ring(layout, kind=kind, **{parameter: inside})
    assert layout.cells() == 1
    assert cell.name == guardring.name(kind, **{parameter: inside})


@pytest.mark.parametrize("parameters, parameter", [
    ({"kind": "x"},          "kind"),
    ({"kind": "nokit"},      "kind"),
    ({"width": 10.002},      "width"),
    ({"height": "5"},        "height"),
    ({"ring": True},         "ring"),
])
def test_bad_parameters(parameters, parameter):
    layout = draw.new_layout()
    with pytest.raises(ValueError, match=f"^{parameter}: "):
        guardring.guard_ring(layout, **parameters)
    assert layout.cells() == 0


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(draw.layer(cell.layout(), name))).merged()


@pytest.mark.parametrize("kind, width, height", [("p", 10.0, 5.0), ("n", 5.0, 10.0)])
def test_ring_encloses_asked_area(kind, width, height):
    layout = draw.new_layout()
    cell = guardring.guard_ring(layout, kind=kind, width=width, height=height, ring=0.5)
    tap = region(cell, "tap")
    outer = tap.bbox()
    assert outer.width() == tech.to_dbu(width + 1.0)
    assert outer.height() == tech.to_dbu(height + 1.0)

    # the hole is the guarded area, w by h
    hole = kdb.Region(outer) - tap
    assert hole.bbox().width() == tech.to_dbu(width)
    assert hole.bbox().height() == tech.to_dbu(height)
    assert cell.property("ports") == "B"

    well = region(cell, "nwell")
    assert well.is_empty() == (kind == "p")
    if kind == "n":
        assert (kdb.Region(outer) - well).is_empty()
