# ----------------------------------------------------------------------------
# test_mimarray.py   MIM array limits, assignment and extracted units
# ----------------------------------------------------------------------------

import pathlib
import tomllib

import klayout.db as kdb
import pytest

from mobstone import catalogue, draw, tech
from mobstone.checks import devices, mimplace
from mobstone.primitives import mimarray

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "devices"
SIGNOFF = ROOT / "signoff" / "primitives.toml"
SCHEMATICS = ROOT / "cells" / "primitives"
DRAW = ROOT / "tests" / "cases" / "mimarray" / "random_draw_20261226.toml"

W_MIN = tech.rule("capm.1")
ONE = [(1, "T", "B")]
SMALL = {"rows": 1, "columns": 1, "groups": ONE, "l": 4.0, "w": 4.0}
FOUR = [(7, "TA", "BA"), (8, "TB", "BB"), (1, "TC", "BC")]


def step(value, steps):
    return round(value + steps * tech.GRID, 4)


def lowest_l(buses):
    """Smallest unit length whose plate holds `buses` row buses, found on the grid."""
    length = W_MIN
    while not mimarray.Unit(length).room(buses):
        length = step(length, 1)
    return length


def draw_array(**parameters):
    layout = draw.new_layout()
    return layout, mimarray.mimarray(layout, **{**SMALL, **parameters})


def refused(parameters, start, *fragments):
    layout = draw.new_layout()
    with pytest.raises(ValueError) as error:
        mimarray.mimarray(layout, **{**SMALL, **parameters})
    message = str(error.value)
    assert message.startswith(start), message
    for fragment in fragments:
        assert fragment in message, message
    assert layout.cells() == 0


# ----------------------------------------------------------------------------
# Limits, just inside and just past
# ----------------------------------------------------------------------------

L_ONE = lowest_l(len(ONE) + 2)
L_FIVE = lowest_l(5 + 2)

LIMITS = {
    "w":             ({"w": W_MIN},                   {"w": step(W_MIN, -1)},              "w: ",    (str(W_MIN),)),
    "l-one-group":   ({"l": L_ONE},                   {"l": step(L_ONE, -1)},              "l: ",    (str(L_ONE),)),
    "ring":          ({"ring": 0},                    {"ring": -1},                        "ring: ", ("0",)),
    "ring-max":      ({"ring": mimarray.RING_MAX},    {"ring": mimarray.RING_MAX + 1},     "ring: ", (str(mimarray.RING_MAX),)),
    "empty-group":   ({"groups": [(1, "T", "B")]},    {"groups": [(0, "T", "B")]},         "groups[0] count: ", ("1",)),
    "past-core":     ({"rows": 2, "groups": [(2, "T", "B")]}, {"rows": 2, "groups": [(3, "T", "B")]},
                      "groups[0] count: ", ("3", "maximum of 2")),
}


@pytest.mark.parametrize("case", LIMITS)
def test_past_limit_raises(case):
    _, past, start, fragments = LIMITS[case]
    refused(past, start, *fragments)


@pytest.mark.parametrize("case", LIMITS)
def test_inside_limit_draws(case):
    inside = LIMITS[case][0]
    layout, cell = draw_array(**inside)
    assert layout.cells() == 1
    assert cell.name == mimarray.name(**{**SMALL, **inside})


def test_length_limit_grows_with_the_groups():
    groups = [(1, "T", f"B{index}") for index in range(5)]
    refused({"columns": 5, "groups": groups, "l": step(L_FIVE, -1)}, "l: ", str(L_FIVE), "7 bottom-plate buses")
    draw_array(columns=5, groups=groups, l=L_FIVE)
    assert L_FIVE > L_ONE


@pytest.mark.parametrize("parameters, start, fragment", [
    ({"groups": [(1, "1T", "B")]},          "groups[0] top: ",    "not a net name"),
    ({"groups": [(1, "T", "")]},            "groups[0] bottom: ", "not a net name"),
    ({"groups": [(1, "T", "B-1")]},         "groups[0] bottom: ", "not a net name"),
    ({"groups": [(1, 5, "B")]},             "groups[0] top: ",    "not a net name"),
    ({"dummy": "nokit net"},                "dummy: ",            "not a net name"),
    ({"groups": [(1, "T", "D")]},           "groups[0] bottom: ", "is the dummy net"),
    ({"groups": [(1, "D", "B")]},           "groups[0] top: ",    "is the dummy net"),
    ({"groups": [(1, "T", "T")]},           "groups[0] bottom: ", "also a top plate net"),
    ({"columns": 2, "groups": [(1, "T", "B"), (1, "U", "B")]}, "groups[0] bottom: ", "more than one group"),
    ({"groups": []},                        "groups: ",           "not a list"),
    ({"groups": [(1, "T")]},                "groups[0]: ",        "not (count, top, bottom)"),
    ({"groups": [(1.0, "T", "B")]},         "groups[0] count: ",  "whole number"),
    ({"w": 1.002},                          "w: ",                "grid"),
    ({"rows": 0},                           "rows: ",             "minimum of 1"),
    ({"columns": mimarray.CORE_MAX + 1},    "columns: ",          f"maximum of {mimarray.CORE_MAX}"),
    ({"columns": 2, "groups": [(1, "T", "B"), (2, "U", "C")]}, "groups: ", "3 units do not fit the core of 2"),
    ({"buses": "some"},                     "buses: ",            "not one of own, every"),
    ({"halves": {"X": "p"}},                "halves: ",           "no top or bottom net"),
    ({"halves": {"T": ""}},                 "halves: ",           "not a half name"),
    ({"halves": [("T", "p")]},              "halves: ",           "not a mapping"),
    ({"bus_space": 0.2},                    "bus_space: ",        "minimum"),
    ({"row_space": 0.1},                    "row_space: ",        "minimum"),
    ({"screens": "no"},                     "screens: ",          "not True or False"),
    ({"columns": 2, "groups": [(1, "T", "B"), (1, "U", "C")], "screens": False}, "screens: ", "one group"),
    ({"screens": False, "buses": "every"},  "screens: ",          "its own buses"),
])
def test_bad_parameter_raises(parameters, start, fragment):
    refused(parameters, start, fragment)


# ----------------------------------------------------------------------------
# Assignment
# ----------------------------------------------------------------------------

def cells_of(grid, index):
    return sorted((row, column) for row, line in enumerate(grid) for column, found in enumerate(line)
                  if found == index)


def test_four_by_four_by_hand():
    # No centre unit, so the groups of 7 and 1 share the pair nearest the
    # centre (1.5, 1.5): the group of 1 sits at (1, 1), half a pitch off in
    # each direction, and the 7th unit of A at (2, 2), so A is off by 0.5 / 7.
    grid, offsets = mimarray.assign(4, 4, [7, 8, 1])
    assert cells_of(grid, 2) == [(1, 1)]
    assert grid[2][2] == 0
    assert offsets[2] == pytest.approx((-0.5, -0.5))
    assert offsets[0] == pytest.approx((0.5 / 7, 0.5 / 7))
    assert offsets[1] == pytest.approx((0.0, 0.0))


@pytest.mark.parametrize("counts, single", [([1, 7, 8], 0), ([8, 7, 1], 2)])
def test_smallest_group_nearest_the_centre_in_either_order(counts, single):
    grid, offsets = mimarray.assign(4, 4, counts)
    assert cells_of(grid, single) == [(1, 1)]
    assert max(abs(value) for value in offsets[single]) == pytest.approx(0.5)


def test_odd_group_takes_the_centre():
    grid, offsets = mimarray.assign(3, 3, [4, 5])
    assert grid[1][1] == 1
    assert offsets == [pytest.approx((0.0, 0.0))] * 2


def test_three_odd_groups_in_an_odd_core():
    # the largest odd group takes the centre, the other two share a pair
    grid, offsets = mimarray.assign(3, 3, [3, 3, 3])
    assert grid[1][1] == 2
    assert offsets[2] == pytest.approx((0.0, 0.0))
    assert offsets[0] == pytest.approx((-offsets[1][0], -offsets[1][1]))
    assert max(abs(value) for value in offsets[0]) == pytest.approx(1 / 3)


@pytest.mark.parametrize("rows, columns, counts", [
    (6, 6, [2, 4, 8, 16, 6]),
    (4, 4, [4, 4, 4, 4]),
    (2, 5, [2, 8]),
    (5, 5, [5, 10, 10]),
])
def test_even_groups_have_their_centroid_on_the_centre(rows, columns, counts):
    grid, offsets = mimarray.assign(rows, columns, counts)
    for index, count in enumerate(counts):
        assert len(cells_of(grid, index)) == count
        if count % 2 == 0:
            assert offsets[index] == pytest.approx((0.0, 0.0))


def test_groups_reach_from_middle_to_edge():
    grid, _ = mimarray.assign(6, 6, [2, 4, 8, 16, 6])
    for index in (1, 2, 3, 4):
        rings = {max(abs(row - 2.5), abs(column - 2.5)) for row, column in cells_of(grid, index)}
        assert len(rings) > 1, index


def test_pattern_text_rows_bottom_first():
    assert mimarray.pattern_text([[0, 1], [1, 0]], 1) == "XXXX/XABX/XBAX/XXXX"
    assert mimarray.pattern_text([[0, 1], [1, 0]], 0) == "AB/BA"


def test_cell_reports_its_assignment():
    layout, cell = draw_array(rows=4, columns=4, groups=FOUR, w=4.0, l=6.0, ring=1)
    assert cell.property("pattern") == "XXXXXX/XABABX/XACBBX/XBBAAX/XBABAX/XXXXXX"
    assert cell.property("offsets") == "A:+0.071429,+0.071429 B:+0.000000,+0.000000 C:-0.500000,-0.500000"
    assert cell.property("ports") == "TA BA TB BB TC BC D"


# ----------------------------------------------------------------------------
# Free places, own buses and halves
# ----------------------------------------------------------------------------

SINGLES = [(1, f"T{index}", f"B{index}") for index in range(5)]
HALVES = {"TA": "p", "BA": "p", "TB": "n", "BB": "n"}


def test_free_places_are_the_outermost():
    grid, offsets = mimarray.assign(3, 3, [4])
    assert cells_of(grid, None) == [(0, 0), (0, 2), (1, 1), (2, 0), (2, 2)]
    assert offsets == [pytest.approx((0.0, 0.0))]


def test_lone_odd_unit_sits_beside_a_dummy():
    grid, offsets = mimarray.assign(2, 2, [3])
    assert len(cells_of(grid, None)) == 1
    assert max(abs(value) for value in offsets[0]) == pytest.approx(1 / 6)


def test_free_places_drawn_as_dummies():
    _, cell = draw_array(rows=3, columns=3, groups=[(4, "T", "B")])
    assert cell.property("pattern") == "XXXXX/XXAXX/XAXAX/XXAXX/XXXXX"


def buses(cell, name, height):
    """Horizontal bars of one height on a layer, bottom up."""
    found = [shape.box for shape in cell.shapes(draw.layer(cell.layout(), name)).each()
             if shape.box.height() == tech.to_dbu(height) and shape.box.width() > 2 * shape.box.height()]
    return sorted(found, key=lambda box: (box.bottom, box.left))


def test_own_buses_run_under_their_rows_only():
    # One group a row, so each core row carries its bus between the two
    # dummies and each ring row the dummies alone. Each layout is held in a
    # name of its own, because a cell is destroyed with its layout.
    own_layout, own = draw_array(rows=5, columns=1, groups=SINGLES, l=L_ONE, buses="own")
    assert len(buses(own, "met1", mimarray.ROW_BUS)) == 5 * 3 + 2 * 2
    every_layout, every = draw_array(rows=5, columns=1, groups=SINGLES, l=L_FIVE, buses="every")
    assert len(buses(every, "met1", mimarray.ROW_BUS)) == 7 * 7


def test_own_channels_hold_their_rows_tops_only():
    own_layout, own = draw_array(rows=5, columns=1, groups=SINGLES, l=L_ONE, buses="own")
    assert len(buses(own, "met4", mimarray.BUS)) == 5 * 3 + 2 * 2
    every_layout, every = draw_array(rows=5, columns=1, groups=SINGLES, l=L_FIVE, buses="every")
    assert len(buses(every, "met4", mimarray.BUS)) == 7 * 7


def test_own_buses_set_the_length_limit():
    refused({"rows": 5, "groups": SINGLES, "l": step(L_ONE, -1), "buses": "own"},
            "l: ", str(L_ONE), "3 bottom-plate buses", "fullest row")
    refused({"rows": 5, "groups": SINGLES, "l": L_ONE, "buses": "every"},
            "l: ", str(L_FIVE), "7 bottom-plate buses")


# three single units in a 2 by 2 core: one row holds two groups and the other one
@pytest.mark.parametrize("groups", [[(1, "TA", "BA"), (1, "TB", "BB"), (1, "TC", "BC")],
                                    [(1, "TC", "BC"), (1, "TB", "BB"), (1, "TA", "BA")]])
def test_fullest_row_sets_the_length_limit(groups):
    grid, _ = mimarray.assign(2, 2, [1, 1, 1])
    assert sorted(len({index for index in row if index is not None}) for row in grid) == [1, 2]
    four = lowest_l(4)
    draw_array(rows=2, columns=2, groups=groups, l=four)
    refused({"rows": 2, "columns": 2, "groups": groups, "l": step(four, -1)}, "l: ", "4 bottom-plate buses")


def test_default_buses_keep_a_full_core_as_before():
    default_layout, default = draw_array(rows=4, columns=4, groups=FOUR, w=4.0, l=6.0)
    every_layout, every = draw_array(rows=4, columns=4, groups=FOUR, w=4.0, l=6.0, buses="every")
    for name in ("met1", "met4", "met5", "met3"):
        layer = draw.layer(default.layout(), name)
        assert (kdb.Region(default.begin_shapes_rec(layer)) ^ kdb.Region(every.begin_shapes_rec(layer))).is_empty()


def test_gaps_left_open_without_screens():
    # a 3 by 3 core in a ring of one has four gaps a row in five rows, and
    # each row keeps the shield where its buses leave the array
    shielded_layout, shielded = draw_array(rows=3, columns=3, groups=[(9, "T", "B")])
    open_layout, opened = draw_array(rows=3, columns=3, groups=[(9, "T", "B")], buses="own", screens=False)
    tall = tech.to_dbu(mimarray.Unit(4.0).plate_top + 2 * mimarray.SHIELD_OVER)

    def shields_of(cell):
        return [shape.box for shape in cell.shapes(draw.layer(cell.layout(), "met2")).each()
                if shape.box.height() == tall]

    assert len(shields_of(shielded)) == 5 * 4 + 5
    assert len(shields_of(opened)) == 5


def test_channel_without_screens_starts_with_the_top_bus():
    # three core rows with the top bus at the foot of the channel and the
    # bottom bus at the foot of the row, each under one dummy bus, and the
    # two ring rows with their two dummy buses of each kind
    screened_layout, screened = draw_array(rows=3, columns=3, groups=[(9, "T", "B")], buses="own")
    open_layout, opened = draw_array(rows=3, columns=3, groups=[(9, "T", "B")], buses="own", screens=False)
    assert len(buses(screened, "met4", mimarray.BUS)) == 3 * 3 + 2 * 2
    assert len(buses(opened, "met4", mimarray.BUS)) == 3 * 2 + 2 * 2
    assert len(buses(screened, "met1", mimarray.ROW_BUS)) == 3 * 3 + 2 * 2
    assert len(buses(opened, "met1", mimarray.ROW_BUS)) == 3 * 2 + 2 * 2
    lowest = []
    for cell in (screened, opened):
        layout = cell.layout()
        l2n = mimplace.extract(layout, cell)[0]
        region = l2n.layer_by_name("met4")
        first = buses(cell, "met4", mimarray.BUS)
        row_two = sorted({box.bottom for box in first})[2]
        bus = next(box for box in first if box.bottom == row_two)
        lowest.append(l2n.probe_net(region, bus.center()).name)
    assert lowest == ["D", "T"]


def test_own_buses_span_their_own_units():
    # group A holds the middle unit and B the two outer ones, so A's top bus
    # ends a pitch before B's and A's row bus starts a pitch after B's
    groups = [(1, "TA", "BA"), (2, "TB", "BB")]
    layout, cell = draw_array(columns=3, groups=groups, ring=0, buses="own", l=lowest_l(4))
    l2n = mimplace.extract(layout, cell)[0]
    spans = {}
    for metal, height in (("met4", mimarray.BUS), ("met1", mimarray.ROW_BUS)):
        region = l2n.layer_by_name(metal)
        for box in buses(cell, metal, height):
            spans[l2n.probe_net(region, box.center()).name] = (box.left, box.right)
    pitch = spans["TB"][1] - spans["TA"][1]
    assert pitch > 0
    assert spans["BA"][0] - spans["BB"][0] == pitch


def test_halves_keep_their_order_and_take_separators():
    assert mimarray.by_half(["TA", "TB", "TC"], {"TA": "p", "TB": "n", "TC": "p"}) == ["TA", "TC", "TB"]
    assert mimarray.separated(["TA", "TC", "TB"], {"TA": "p", "TB": "n", "TC": "p"}, "D") == ["TA", "TC", "D", "TB"]
    assert mimarray.separated(["TA", "TB"], {}, "D") == ["TA", "TB"]
    assert mimarray.separated(["TA", "TB"], {"TA": "p"}, "D") == ["TA", "TB"]


def joiner_nets(cell, metal, side):
    """Nets of the joiners on `metal` left (side -1) or right (+1) of the units, left to right."""
    layout = cell.layout()
    l2n = mimplace.extract(layout, cell)[0]
    region = l2n.layer_by_name(metal)
    capm = kdb.Region(cell.begin_shapes_rec(draw.layer(layout, "capm")))
    edge = capm.bbox().left if side < 0 else capm.bbox().right
    found = []
    for polygon in kdb.Region(cell.begin_shapes_rec(draw.layer(layout, metal))).merged().each():
        box = polygon.bbox()
        if box.height() > box.width() and (box.right < edge if side < 0 else box.left > edge):
            found.append((box.left, l2n.probe_net(region, box.center()).name))
    return [net for _, net in sorted(found)]


def test_halves_are_separated_by_dummy_joiners():
    groups = [(1, "TA", "BA"), (1, "TB", "BB")]
    layout, cell = draw_array(columns=2, groups=groups, ring=0, halves=HALVES)
    assert joiner_nets(cell, "met5", -1) == ["TA", "D", "TB"]
    assert joiner_nets(cell, "met3", +1) == ["D", "BA", "D", "BB"]


def test_halves_are_separated_in_the_channel_and_under_the_row():
    groups = [(1, "TA", "BA"), (1, "TB", "BB")]
    apart_layout, apart = draw_array(columns=2, groups=groups, ring=0, halves=HALVES, l=lowest_l(5))
    together_layout, together = draw_array(columns=2, groups=groups, ring=0, l=lowest_l(5))
    assert len(buses(apart, "met4", mimarray.BUS)) == 5
    assert len(buses(together, "met4", mimarray.BUS)) == 4
    assert len(buses(apart, "met1", mimarray.ROW_BUS)) == 5
    assert len(buses(together, "met1", mimarray.ROW_BUS)) == 4


# ----------------------------------------------------------------------------
# Given places
# ----------------------------------------------------------------------------

PAIR = [(1, "TA", "BA"), (1, "TB", "BB")]
CROSS = [[0, None], [None, 1]]


def test_given_places_replace_the_assignment():
    layout, cell = draw_array(rows=2, columns=2, groups=PAIR, places=CROSS, l=lowest_l(4))
    assert cell.property("pattern") == "XXXX/XAXX/XXBX/XXXX"
    assert cell.property("offsets") == "A:-0.500000,-0.500000 B:+0.500000,+0.500000"
    assert cell.name.endswith("_placed")


def test_given_places_in_either_group_order():
    layout, cell = draw_array(rows=2, columns=2, groups=PAIR, places=[[1, None], [None, 0]], l=lowest_l(4))
    assert cell.property("pattern") == "XXXX/XBXX/XXAX/XXXX"
    assert cell.property("offsets") == "A:+0.500000,+0.500000 B:-0.500000,-0.500000"


@pytest.mark.parametrize("places, fragment", [
    ([[0, None]],                    "is not 2 rows of 2 places"),
    ([[0, None], [None]],            "places[1]: "),
    ([[0, None], [None, 2]],         "places[1]: 2 is no group index"),
    ([[0, None], [None, -1]],        "places[1]: -1 is no group index"),
    ([[0, None], [None, True]],      "places[1]: True is no group index"),
    ([[0, 0], [None, 1]],            "group 0 has 2 places, its count is 1"),
    ([[None, None], [None, 1]],      "group 0 has 0 places, its count is 1"),
    ("AX/XB",                        "is not 2 rows of 2 places"),
])
def test_bad_places_are_refused(places, fragment):
    refused({"rows": 2, "columns": 2, "groups": PAIR, "places": places, "l": lowest_l(4)}, "places", fragment)


# ----------------------------------------------------------------------------
# Units read from the extracted netlists
# ----------------------------------------------------------------------------

ARRAYS = catalogue.names(catalogue.MIM)
EXCHANGED = ("mim4x4_w4p0_l6p0_g7_8_1_r1", "mim6x6_w6p0_l4p0_g2_4_8_16_6_r1_sharedtop")
NARROW = ("mim6x2_w1p105_l2p935_g3_4_5_r1", "mim2x3_w1p025_l3p0_g6_r1", "mim3x3_w1p165_l3p5_g2_3_4_r1")


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing, run make to extract it")
    return devices.read(path)


def test_catalogue_has_three_arrays_and_the_narrow_ones():
    assert sorted(set(ARRAYS) - set(NARROW)) == sorted(("mim3x3_w5p0_l5p0_g9_r1",) + EXCHANGED)
    assert all(name in ARRAYS for name in NARROW)
    first, second = (catalogue.CELLS[name].parameters for name in EXCHANGED)
    assert (first["w"], first["l"]) == (second["l"], second["w"])


@pytest.mark.parametrize("name", ARRAYS)
def test_units_match_catalogue(name):
    found = extracted(name)
    assert devices.mismatches(found, catalogue.CELLS[name].expected()) == []


@pytest.mark.parametrize("name, other", [EXCHANGED, EXCHANGED[::-1]])
def test_exchanged_unit_is_caught(name, other):
    found = extracted(name)
    own = catalogue.CELLS[name].parameters
    theirs = catalogue.CELLS[other].parameters
    for entry in catalogue.CELLS[name].expected():
        swapped = (entry[0], theirs["w"], theirs["l"], *entry[3:])
        problems = devices.compare(found, *swapped)
        assert [problem.split()[0] for problem in problems] == ["w", "l"], problems
    assert (own["w"], own["l"]) != (theirs["w"], theirs["l"])


def test_unit_count_by_group():
    found = extracted("mim4x4_w4p0_l6p0_g7_8_1_r1")
    counts = {item.terminals: item.fingers for item in found}
    assert counts == {("TA", "BA"): 7, ("TB", "BB"): 8, ("TC", "BC"): 1, ("D", "D"): 20}
    assert devices.compare(found, "cap_mim_m3_1", 4.0, 6.0, 2, "BC") == ["1 fingers, catalogue 2"]


def test_missing_unit_line_is_caught(tmp_path):
    extracted("mim4x4_w4p0_l6p0_g7_8_1_r1")
    lines = (EXTRACTED / "mim4x4_w4p0_l6p0_g7_8_1_r1.spice").read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("X") and " TA BA " in line)
    path = tmp_path / "short.spice"
    path.write_text("\n".join(lines[:first] + lines[first + 1:]) + "\n")
    problems = devices.compare(devices.read(path), "cap_mim_m3_1", 4.0, 6.0, 7, "BA")
    assert problems == ["6 fingers, catalogue 7"]


@pytest.mark.parametrize("name, wrong", [
    ("mim_missing_l.spice",       "X0: no l"),
    ("mim_three_terminals.spice", "X0: 3 terminals, top and bottom plate expected"),
    ("mim_word_width.spice",      "X0: w=wide is not a numeric parameter"),
])
def test_garbled_unit_line_is_refused(name, wrong):
    path = CASES / name
    with pytest.raises(ValueError) as error:
        devices.read(path)
    assert str(error.value).startswith(f"{path}:3: {wrong}")


# ----------------------------------------------------------------------------
# Strap places within their columns
# ----------------------------------------------------------------------------

STRAP_PITCH = tech.to_dbu(mimarray.STRAP + tech.rule("met5.2"))
PAD = tech.to_dbu(mimarray.PAD)
STRIP = {"rows": 1, "columns": 6, "groups": [(6, "T", "B")], "l": 3.0, "ring": 1}


def boxes(cell, name):
    found = []
    iterator = cell.begin_shapes_rec(draw.layer(cell.layout(), name))
    while not iterator.at_end():
        found.append(iterator.shape().bbox().transformed(iterator.trans()))
        iterator.next()
    return found


def unit_places(cell):
    """Plate of every unit, with its strap, pad and via4 centres from the plate's left edge, in half nm.

    A plate is the met3 that holds a capm. Its strap, pad and via4 cuts are
    those centred over the plate and below the next row's plates.
    """
    capms = boxes(cell, "capm")
    plates = sorted({plate for plate in boxes(cell, "met3") if any(capm.inside(plate) for capm in capms)},
                    key=lambda plate: (plate.bottom, plate.left))
    if not plates:
        raise ValueError(f"{cell.name}: no met3 plate holds a capm")
    bottoms = sorted({plate.bottom for plate in plates})
    straps = [item for item in boxes(cell, "met5") if item.width() == tech.to_dbu(mimarray.STRAP)]
    pads = [item for item in boxes(cell, "met4") if item.width() == PAD and item.height() == PAD]
    cuts = boxes(cell, "via4")

    places = {}
    for plate in plates:
        above = [bottom for bottom in bottoms if bottom > plate.bottom]
        ceiling = above[0] if above else cell.bbox().top + 1

        def over(items):
            return sorted(item.left + item.right - 2 * plate.left for item in items
                          if plate.left <= item.center().x <= plate.right and plate.bottom <= item.bottom < ceiling)

        found = {"strap": over(straps), "pad": over(pads), "via4": over(cuts)}
        for kind, number in (("strap", 1), ("pad", 1), ("via4", 2)):
            if len(found[kind]) != number:
                raise ValueError(f"{cell.name}: {len(found[kind])} {kind} over the plate at "
                                 f"({plate.left}, {plate.bottom}) nm, {number} expected")
        places[(plate.left, plate.bottom)] = found
    return places


def pitch(places):
    lefts = sorted({left for left, _ in places})
    return {right - left for left, right in zip(lefts, lefts[1:])}


def moved(places):
    """Units whose strap, pad or via4 differ from the first unit's."""
    first = next(iter(places.values()))
    return sorted(place for place, found in places.items() if found != first)


def test_straps_keep_their_place_at_every_narrow_width():
    widths = [step(W_MIN, index) for index in range(round((2.0 - W_MIN) / tech.GRID) + 1)]
    set_by_strap = []
    wrong = {}
    for w in widths:
        _, cell = draw_array(**STRIP, w=w)
        places = unit_places(cell)
        assert len(places) == 3 * 8, w
        if pitch(places) == {STRAP_PITCH}:
            set_by_strap.append(w)
        if moved(places):
            wrong[w] = moved(places)
    assert wrong == {}
    assert widths[0] == W_MIN and widths[-1] == 2.0
    assert set_by_strap[0] == W_MIN and step(set_by_strap[-1], 1) in widths


def test_strap_offset_by_hand():
    # 1.105 um is 221 grid steps, so the capm's midpoint lies on 2.5 nm and
    # every strap takes the same side of it
    _, cell = draw_array(**STRIP, w=1.105)
    offsets = {tuple(found["strap"]) for found in unit_places(cell).values()}
    expected = 2 * tech.to_dbu(draw.snap(mimarray.TAB + 1.105 / 2))
    assert offsets == {(expected,)}
    assert abs(expected - 2 * tech.to_dbu(mimarray.TAB) - tech.to_dbu(1.105)) == tech.to_dbu(tech.GRID)


def test_moved_strap_is_caught():
    layout, cell = draw_array(**STRIP, w=1.0)
    places = unit_places(cell)
    assert moved(places) == []
    last = max(places)
    met5 = cell.shapes(draw.layer(layout, "met5"))
    strap = next(shape for shape in met5.each()
                 if shape.bbox().width() == tech.to_dbu(mimarray.STRAP) and shape.bbox().left > last[0]
                 and shape.bbox().bottom >= last[1])
    strap.transform(kdb.Trans(tech.to_dbu(tech.GRID), 0))
    assert moved(unit_places(cell)) == [last]


def test_missing_strap_is_refused():
    layout, cell = draw_array(**STRIP, w=1.0)
    cell.shapes(draw.layer(layout, "met5")).clear()
    with pytest.raises(ValueError, match="0 strap over the plate"):
        unit_places(cell)


def test_unit_places_refuse_a_cell_without_plates():
    layout = draw.new_layout()
    cell = layout.create_cell("empty")
    draw.rect(cell, "met5", 0.0, 0.0, 1.6, 5.0)
    with pytest.raises(ValueError, match="no met3 plate holds a capm"):
        unit_places(cell)


# ----------------------------------------------------------------------------
# The random draw that broke m5.2
# ----------------------------------------------------------------------------

def random_draw():
    """Name and parameters of the written case; a missing or garbled file fails."""
    shown = DRAW.relative_to(ROOT)
    if not DRAW.is_file():
        pytest.fail(f"{shown} is missing")
    try:
        with DRAW.open("rb") as stream:
            case = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        pytest.fail(f"{shown} is not valid TOML: {error}")
    if not isinstance(case.get("name"), str) or not isinstance(case.get("parameters"), dict):
        pytest.fail(f"{shown} has no name and [parameters]")
    parameters = dict(case["parameters"])
    parameters["groups"] = [tuple(group) for group in parameters.get("groups", [])]
    return case["name"], parameters


def test_random_draw_is_an_edge_cell():
    name, parameters = random_draw()
    assert mimarray.name(**parameters) == name
    entry = catalogue.CELLS[name]
    assert {**entry.parameters, "groups": [tuple(group) for group in entry.parameters["groups"]]} == parameters
    with SIGNOFF.open("rb") as stream:
        config = tomllib.load(stream)
    assert name in config["library"]["cells"]
    assert [cell.get("bench") for cell in config["cell"] if cell["name"] == name] == ["mim"]
    assert (SCHEMATICS / f"{name}.spice").is_file()


def test_random_draw_keeps_its_straps_in_place():
    _, parameters = random_draw()
    layout = draw.new_layout()
    cell = mimarray.mimarray(layout, **parameters)
    places = unit_places(cell)
    assert len(places) == (parameters["rows"] + 2) * (parameters["columns"] + 2)
    assert pitch(places) == {STRAP_PITCH}
    assert moved(places) == []


@pytest.mark.parametrize("name", NARROW)
def test_narrow_edge_cells_keep_their_straps_in_place(name):
    layout = draw.new_layout()
    cell = catalogue.CELLS[name].build(layout)
    places = unit_places(cell)
    assert pitch(places) == {STRAP_PITCH}
    assert catalogue.CELLS[name].parameters["w"] / tech.GRID % 2 == pytest.approx(1)
    assert moved(places) == []
