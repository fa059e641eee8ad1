# ----------------------------------------------------------------------------
# test_mos.py   parameter checks, names and ports of the MOS device
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from mobstone import draw, tech
from mobstone.primitives import mos


def grid_steps(value, steps):
    return round(value + steps * tech.GRID, 4)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# The device's own width limit holds with no tap in the cell. With its tap
# the cell stops far lower, at the latch-up limit (test_latchup.py).
UNTIED = {"body": "none"}


def limit_cases():
    """(device, parameter, value just inside, value just past, limit, other parameters)."""
    cases = []
    for device, info in tech.DEVICES.items():
        w_min = tech.rule(info["w_min"])
        l_min = tech.rule(info["l_min"])

        # a device whose shortest gate is over the default length is held there
        shortest = {} if l_min <= 0.15 else {"l": l_min}
        cases += [
            (device, "w", w_min,         grid_steps(w_min, -1),         w_min,         shortest),
            (device, "w", info["w_max"], grid_steps(info["w_max"], 1),  info["w_max"], {**UNTIED, **shortest}),
            (device, "l", l_min,         grid_steps(l_min, -1),         l_min,         {}),
            (device, "l", info["l_max"], grid_steps(info["l_max"], 1),  info["l_max"], {}),
        ]
    cases += [
        ("nfet_01v8", "fingers", 1,                0,                    1,                {}),
        ("nfet_01v8", "fingers", tech.FINGERS_MAX, tech.FINGERS_MAX + 1, tech.FINGERS_MAX, {}),
    ]
    return [pytest.param(*case, id=f"{case[0]}-{case[1]}-{case[4]}") for case in cases]


LIMITS = limit_cases()


def check_refused(layout, cells_before, error, parameter, value_text, limit_text):
    message = str(error.value)
    assert message.startswith(f"{parameter}: "), message
    assert value_text in message, message
    assert limit_text in message, message
    assert layout.cells() == cells_before


@pytest.mark.parametrize("device, parameter, inside, past, limit, other", LIMITS)
def test_past_limit_raises(device, parameter, inside, past, limit, other):
    layout = draw.new_layout()
    cells_before = layout.cells()
    with pytest.raises(ValueError) as error:
        mos.mos(layout, device=device, **other, **{parameter: past})
    check_refused(layout, cells_before, error, parameter, str(past), str(limit))


@pytest.mark.parametrize("device, parameter, inside, past, limit, other", LIMITS)
def test_inside_limit_draws(device, parameter, inside, past, limit, other):
    layout = draw.new_layout()
    cells_before = layout.cells()
    cell = mos.mos(layout, device=device, **other, **{parameter: inside})
    assert layout.cells() == cells_before + 1
    assert cell.name == mos.name(device, **other, **{parameter: inside})
    assert not cell.bbox().empty()


# ----------------------------------------------------------------------------
# Grid, types and choices
# ----------------------------------------------------------------------------

REFUSED = [
    pytest.param({"w": 1.002},              "w",       "1.002",        str(tech.GRID),                   id="w-off-grid"),
    pytest.param({"l": 0.502},              "l",       "0.502",        str(tech.GRID),                   id="l-off-grid"),
    pytest.param({"w": "1.0"},              "w",       "'1.0'",        "number of um",                   id="w-text"),
    pytest.param({"w": True},               "w",       "True",         "number of um",                   id="w-bool"),
    pytest.param({"fingers": 2.0},          "fingers", "2.0",          "whole number",                   id="fingers-float"),
    pytest.param({"device": "nokit_nfet"},  "device",  "'nokit_nfet'", ", ".join(sorted(tech.DEVICES)), id="device-unknown"),
    pytest.param({"gate": "left"},          "gate",    "'left'",       ", ".join(mos.GATE_SIDES),        id="gate-side"),
    pytest.param({"body": "well"},          "body",    "'well'",       ", ".join(mos.BODIES),            id="body"),
]


@pytest.mark.parametrize("parameters, parameter, value_text, limit_text", REFUSED)
def test_bad_parameter_raises(parameters, parameter, value_text, limit_text):
    layout = draw.new_layout()
    cells_before = layout.cells()
    with pytest.raises(ValueError) as error:
        mos.mos(layout, **parameters)
    check_refused(layout, cells_before, error, parameter, value_text, limit_text)


# ----------------------------------------------------------------------------
# Cell names
# ----------------------------------------------------------------------------

NAMES = [
    ({"w": 1.0, "l": 0.5, "fingers": 2},                           "nfet_w1p0_l0p5_f2"),
    ({"w": 0.5, "l": 1.0, "fingers": 4},                           "nfet_w0p5_l1p0_f4"),
    ({"device": "pfet_01v8", "w": 2.0, "l": 0.15, "fingers": 8},   "pfet_w2p0_l0p15_f8"),
    ({"w": 1.005},                                                 "nfet_w1p005_l0p15_f1"),
    ({"w": 1, "l": 0.5},                                           "nfet_w1p0_l0p5_f1"),
    ({"device": "nfet_01v8_lvt", "w": 1.0, "l": 0.5, "fingers": 2}, "nfet_lvt_w1p0_l0p5_f2"),
    ({"device": "pfet_01v8_lvt", "w": 2.0, "l": 0.35, "fingers": 8}, "pfet_lvt_w2p0_l0p35_f8"),
    ({"device": "pfet_01v8_lvt", "l": 0.35, "gate": "top", "body": "none"},
     "pfet_lvt_w1p0_l0p35_f1_top_untied"),
]


@pytest.mark.parametrize("parameters, expected", NAMES, ids=[item[1] for item in NAMES])
def test_cell_name(parameters, expected):
    layout = draw.new_layout()
    assert mos.mos(layout, **parameters).name == expected
    assert layout.cells() == 1


# ----------------------------------------------------------------------------
# Gate side
# ----------------------------------------------------------------------------

PIN_LAYERS = [metal + ".pin" for metal in tech.METALS if metal + ".pin" in tech.LAYERS]


def pin_texts(cell):
    """Port name -> text position, from the pin layers."""
    texts = {}
    for name in PIN_LAYERS:
        for shape in cell.shapes(draw.layer(cell.layout(), name)).each():
            if shape.is_text():
                assert shape.text.string not in texts, f"{shape.text.string} labelled twice"
                offset = shape.text.trans.disp
                texts[shape.text.string] = kdb.Point(offset.x, offset.y)
    return texts


def test_gate_top_mirrors_gate_bottom():
    parameters = {"w": 1.0, "l": 0.5, "fingers": 2}
    bottom_layout = draw.new_layout()
    top_layout = draw.new_layout()
    bottom = mos.mos(bottom_layout, gate="bottom", **parameters)
    top = mos.mos(top_layout, gate="top", **parameters)

    # same ports
    assert bottom.property("ports") == top.property("ports") == "D G S B"
    bottom_texts = pin_texts(bottom)
    top_texts = pin_texts(top)
    assert sorted(bottom_texts) == sorted(top_texts) == ["B", "D", "G", "S"]

    # gate track below the row, or above it
    assert bottom_texts["G"].y < min(bottom_texts["D"].y, bottom_texts["S"].y)
    assert top_texts["G"].y > max(top_texts["D"].y, top_texts["S"].y)

    # mirror about x, then back to the origin
    frame = bottom.bbox().transformed(kdb.Trans(kdb.Trans.M0))
    mirror = kdb.Trans(-frame.left, -frame.bottom) * kdb.Trans(kdb.Trans.M0)
    assert top.bbox() == bottom.bbox().transformed(mirror)
    for name in tech.LAYERS:
        expected = kdb.Region(bottom.begin_shapes_rec(draw.layer(bottom_layout, name)))
        drawn = kdb.Region(top.begin_shapes_rec(draw.layer(top_layout, name)))
        assert (drawn ^ expected.transformed(mirror)).is_empty(), f"{name} is not mirrored"
    for port, point in bottom_texts.items():
        assert top_texts[port] == mirror * point, f"{port} label is not mirrored"
