# ----------------------------------------------------------------------------
# test_grid_sweep.py   every legal length and ring width draws
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from mobstone import draw, tech
from mobstone.primitives import diffpair, guardring, mirror, mos, switch

STEPS_PER_UM = round(1 / tech.GRID)
L_MIN = tech.rule("poly.1a")
SWEEP_MAX = 1.5


def grid_values(low, high):
    first = round(low * STEPS_PER_UM)
    last = round(high * STEPS_PER_UM)
    return [round(step * tech.GRID, 4) for step in range(first, last + 1)]


FINGER_ROWS = {
    "mos":        (mos.mos,           {"fingers": 2}),
    "mirror":     (mirror.mirror,     {"ratio": (1, 4), "unit": 2}),
    "pair abba":  (diffpair.diffpair, {"style": "abba"}),
    "pair cross": (diffpair.diffpair, {"style": "cross", "device": "pfet_01v8", "body": "source"}),
    "switch":     (switch.switch,     {"fingers": 2}),
}


@pytest.mark.parametrize("kind", FINGER_ROWS)
def test_every_length_draws(kind):
    function, others = FINGER_ROWS[kind]
    lengths = grid_values(L_MIN, SWEEP_MAX)
    assert len(lengths) == 271 and lengths[1] == 0.155
    failed = []
    for l in lengths:
        try:
            function(draw.new_layout(), l=l, **others)
        except ValueError as error:
            failed.append(f"l {l}: {error}")
    assert failed == []


LVT_ROWS = {
    "nfet lvt":    (mos.mos,           {"fingers": 2, "device": "nfet_01v8_lvt"}, "l"),
    "pfet lvt":    (mos.mos,           {"fingers": 2, "device": "pfet_01v8_lvt"}, "l"),
    "mirror lvt":  (mirror.mirror,     {"ratio": (1, 4), "unit": 2, "device": "pfet_01v8_lvt"}, "l"),
    "pair lvt":    (diffpair.diffpair, {"style": "cross", "device": "nfet_01v8_lvt"}, "l"),
    "switch lvt":  (switch.switch,     {"fingers": 2, "l": 0.15, "nmos": "nfet_01v8_lvt",
                                        "pmos": "pfet_01v8_lvt"}, "lp"),
    "switch nlvt": (switch.switch,     {"fingers": 2, "lp": 0.35, "nmos": "nfet_01v8_lvt"}, "l"),
}


@pytest.mark.parametrize("kind", LVT_ROWS)
def test_every_lvt_length_draws(kind):
    function, others, parameter = LVT_ROWS[kind]
    device = others.get("device") or (others["pmos"] if parameter == "lp" else others["nmos"])
    low = tech.rule(tech.DEVICES[device]["l_min"])
    lengths = grid_values(low, SWEEP_MAX)
    assert lengths[0] == low and lengths[-1] == SWEEP_MAX
    failed = []
    for length in lengths:
        try:
            function(draw.new_layout(), **others, **{parameter: length})
        except ValueError as error:
            failed.append(f"{parameter} {length}: {error}")
    assert failed == []


def test_every_ring_width_draws():
    widths = grid_values(guardring.RING_MIN, SWEEP_MAX)
    assert widths[0] == 0.29 and widths[1] == 0.295
    failed = []
    for ring in widths:
        for kind in guardring.KINDS:
            try:
                guardring.guard_ring(draw.new_layout(), kind=kind, ring=ring)
            except ValueError as error:
                failed.append(f"{kind} ring {ring}: {error}")
    assert failed == []


@pytest.mark.parametrize("l", [0.275, 0.505, 1.005, 1.475])
def test_odd_length_gate_is_the_asked_length(l):
    layout = draw.new_layout()
    cell = mos.mos(layout, w=1.0, l=l, fingers=3)
    gates = (kdb.Region(cell.begin_shapes_rec(draw.layer(layout, "poly")))
             & kdb.Region(cell.begin_shapes_rec(draw.layer(layout, "diff"))))
    widths = sorted(round(polygon.bbox().width() * layout.dbu, 4) for polygon in gates.each())
    assert widths == [l] * 3
