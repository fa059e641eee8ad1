# ----------------------------------------------------------------------------
# test_lvt.py   lvt devices, switch lengths and unchanged cells
# ----------------------------------------------------------------------------

import hashlib
import pathlib

import klayout.db as kdb
import pytest

from mobstone import catalogue, draw, tech
from mobstone.primitives import diffpair, mirror, mos, switch

ROOT = pathlib.Path(__file__).resolve().parents[1]
HASHES = ROOT / "tests" / "cases" / "catalogue" / "shape_hashes.txt"

R = tech.rule
LVT = ("nfet_01v8_lvt", "pfet_01v8_lvt")


def dbu(value):
    return tech.to_dbu(value)


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(draw.layer(cell.layout(), name))).merged()


# ----------------------------------------------------------------------------
# Drawn shapes of the cells signed off before the lvt devices
# ----------------------------------------------------------------------------

def shape_hash(cell):
    """sha256 over the cell name, its properties and every shape, sorted by layer."""
    layout = cell.layout()
    lines = [f"cell {cell.name}"]
    for key in ("ports", "pattern", "offsets"):
        lines.append(f"{key} {cell.property(key)}")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        items = []
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            trans = iterator.trans()
            if shape.is_text():
                text = shape.text.transformed(trans)
                items.append(f"text {text.string} {text.trans.disp.x} {text.trans.disp.y}")
            else:
                items.append(f"polygon {shape.polygon.transformed(trans)}")
            iterator.next()
        if items:
            lines.append(f"layer {info.layer}/{info.datatype}")
            lines += sorted(items)
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def recorded_hashes():
    """Cell name -> hash of tests/cases/catalogue/shape_hashes.txt; a garbled file fails."""
    if not HASHES.is_file():
        pytest.fail(f"{HASHES.relative_to(ROOT)} is missing")
    found = {}
    for number, line in enumerate(HASHES.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or len(fields[1]) != 64:
            pytest.fail(f"{HASHES.relative_to(ROOT)}:{number}: not a cell name and a sha256")
        found[fields[0]] = fields[1]
    if not found:
        pytest.fail(f"{HASHES.relative_to(ROOT)} holds no hashes")
    return found


RECORDED = recorded_hashes()


def test_every_recorded_cell_is_in_the_catalogue():
    assert sorted(set(RECORDED) - set(catalogue.names())) == []


# The narrow MIM arrays of odd width joined the edge set after the hashes
# were written; the straps' mend left every recorded array unchanged.
NARROW_MIM = ("mim6x2_w1p105_l2p935_g3_4_5_r1", "mim2x3_w1p025_l3p0_g6_r1", "mim3x3_w1p165_l3p5_g2_3_4_r1")


def test_new_cells_are_the_lvt_ones_and_the_narrow_arrays():
    new = sorted(set(catalogue.names()) - set(RECORDED))
    lvt = [name for name in catalogue.names() if "_lvt_" in name]
    assert new == sorted(lvt + list(NARROW_MIM))
    assert len(lvt) == 5


@pytest.mark.parametrize("name", sorted(RECORDED))
def test_old_cell_is_unchanged(name):
    layout = draw.new_layout()
    cell = catalogue.CELLS[name].build(layout)
    assert layout.find_layer(*tech.LAYERS["lvtn"]) is None or region(cell, "lvtn").is_empty()
    assert shape_hash(cell) == RECORDED[name]


def test_hash_sees_one_moved_shape():
    name = "switch_wn1p0_wp2p0_l0p15_f1"
    layout = draw.new_layout()
    cell = catalogue.CELLS[name].build(layout)
    shapes = cell.shapes(draw.layer(layout, "poly"))
    first = next(iter(shapes.each()))
    first.transform(kdb.Trans(dbu(tech.GRID), 0))
    assert shape_hash(cell) != RECORDED[name]


# ----------------------------------------------------------------------------
# Sizes refused by the models
# ----------------------------------------------------------------------------

DRAWERS = {
    "mos":      (mos.mos,           {}),
    "mirror":   (mirror.mirror,     {"ratio": (1, 1), "unit": 2}),
    "pair":     (diffpair.diffpair, {"fingers": 2}),
}

# (device, parameter, just past, limit)
PAST = [
    ("nfet_01v8_lvt", "w", 0.415, 0.42),
    ("pfet_01v8_lvt", "l", 0.345, 0.35),
]


def refused(function, parameters, parameter, value, limit):
    layout = draw.new_layout()
    with pytest.raises(ValueError) as error:
        function(layout, **parameters)
    message = str(error.value)
    assert message.startswith(f"{parameter}: {value} um is below the minimum of {limit} um"), message
    assert layout.cells() == 0


@pytest.mark.parametrize("kind", DRAWERS)
@pytest.mark.parametrize("device, parameter, past, limit", PAST)
def test_size_past_model_is_refused(kind, device, parameter, past, limit):
    function, others = DRAWERS[kind]
    sizes = {"w": 1.0, "l": 0.5, parameter: past}
    refused(function, {**others, "device": device, **sizes}, parameter, past, limit)


@pytest.mark.parametrize("kind", DRAWERS)
@pytest.mark.parametrize("device, parameter, past, limit", PAST)
def test_size_at_model_limit_draws(kind, device, parameter, past, limit):
    function, others = DRAWERS[kind]
    sizes = {"w": 1.0, "l": 0.5, parameter: limit}
    layout = draw.new_layout()
    cell = function(layout, **others, device=device, **sizes)
    assert "_lvt_" in cell.name
    assert not region(cell, "lvtn").is_empty()


def test_limits_are_the_model_bins():
    nfet = tech.DEVICES["nfet_01v8_lvt"]
    pfet = tech.DEVICES["pfet_01v8_lvt"]
    assert (R(nfet["w_min"]), R(nfet["l_min"])) == (0.42, 0.15)
    assert (R(pfet["w_min"]), R(pfet["l_min"])) == (0.42, 0.35)
    assert pfet["l_min"] == "poly.1b"


SWITCH_PAST = [
    pytest.param({"wn": 0.415, "nmos": "nfet_01v8_lvt"}, "wn", 0.415, 0.42, id="wn"),
    pytest.param({"lp": 0.345, "pmos": "pfet_01v8_lvt"}, "lp", 0.345, 0.35, id="lp"),
    pytest.param({"l": 0.15, "pmos": "pfet_01v8_lvt"}, "lp", 0.15, 0.35, id="lp-from-l"),
    pytest.param({"wp": 0.415, "pmos": "pfet_01v8_lvt", "lp": 0.35}, "wp", 0.415, 0.42, id="wp"),
]


@pytest.mark.parametrize("parameters, parameter, value, limit", SWITCH_PAST)
def test_switch_size_past_model_is_refused(parameters, parameter, value, limit):
    refused(switch.switch, parameters, parameter, value, limit)


def test_switch_at_model_limits_draws():
    layout = draw.new_layout()
    cell = switch.switch(layout, wn=0.42, wp=0.42, l=0.15, lp=0.35,
                         nmos="nfet_01v8_lvt", pmos="pfet_01v8_lvt")
    assert cell.name == "switch_lvt_wn0p42_wp0p42_ln0p15_lp0p35_f1"


# ----------------------------------------------------------------------------
# Unknown and misplaced devices
# ----------------------------------------------------------------------------

NFETS = "nfet_01v8, nfet_01v8_lvt"
PFETS = "pfet_01v8, pfet_01v8_lvt"


@pytest.mark.parametrize("function, parameters, parameter, known", [
    (mos.mos,           {"device": "nokit_fet"}, "device", ", ".join(sorted(tech.DEVICES))),
    (mirror.mirror,     {"device": "nokit_fet"}, "device", ", ".join(sorted(tech.DEVICES))),
    (diffpair.diffpair, {"device": "nokit_fet"}, "device", ", ".join(sorted(tech.DEVICES))),
    (switch.switch,     {"nmos": "nokit_fet"},   "nmos",   NFETS),
    (switch.switch,     {"pmos": "nokit_fet"},   "pmos",   PFETS),
    (switch.switch,     {"nmos": "pfet_01v8_lvt"}, "nmos", NFETS),
    (switch.switch,     {"pmos": "nfet_01v8"},   "pmos",   PFETS),
], ids=["mos", "mirror", "pair", "nmos", "pmos", "nmos-pfet", "pmos-nfet"])
def test_unknown_device_is_refused(function, parameters, parameter, known):
    layout = draw.new_layout()
    with pytest.raises(ValueError) as error:
        function(layout, **parameters)
    value = next(iter(parameters.values()))
    assert str(error.value) == f"{parameter}: {value!r} is not one of {known}"
    assert layout.cells() == 0


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

SWITCH_NAMES = [
    ({},                                                         "switch_wn1p0_wp2p0_l0p15_f1"),
    ({"lp": 0.15},                                               "switch_wn1p0_wp2p0_l0p15_f1"),
    ({"l": 0.5},                                                 "switch_wn1p0_wp2p0_l0p5_f1"),
    ({"lp": 0.35},                                               "switch_wn1p0_wp2p0_ln0p15_lp0p35_f1"),
    ({"l": 0.35, "lp": 0.15},                                    "switch_wn1p0_wp2p0_ln0p35_lp0p15_f1"),
    ({"nmos": "nfet_01v8_lvt"},                                  "switch_nlvt_wn1p0_wp2p0_l0p15_f1"),
    ({"pmos": "pfet_01v8_lvt", "l": 0.35},                       "switch_plvt_wn1p0_wp2p0_l0p35_f1"),
    ({"nmos": "nfet_01v8_lvt", "pmos": "pfet_01v8_lvt", "lp": 0.35},
     "switch_lvt_wn1p0_wp2p0_ln0p15_lp0p35_f1"),
    ({"nmos": "nfet_01v8_lvt", "pmos": "pfet_01v8_lvt", "l": 0.35},
     "switch_lvt_wn1p0_wp2p0_l0p35_f1"),
]


@pytest.mark.parametrize("parameters, expected", SWITCH_NAMES, ids=[item[1] for item in SWITCH_NAMES])
def test_switch_name(parameters, expected):
    layout = draw.new_layout()
    cell = switch.switch(layout, **parameters)
    assert cell.name == expected
    assert switch.name(**parameters) == expected


@pytest.mark.parametrize("function, parameters, expected", [
    (mos.mos,           {"device": "nfet_01v8_lvt", "w": 1.0, "l": 0.5, "fingers": 2}, "nfet_lvt_w1p0_l0p5_f2"),
    (mos.mos,           {"device": "pfet_01v8_lvt", "w": 2.0, "l": 0.35, "fingers": 8}, "pfet_lvt_w2p0_l0p35_f8"),
    (mirror.mirror,     {"device": "nfet_01v8_lvt", "ratio": (1, 4), "unit": 2}, "nmirror_lvt_1to4_w1p0_l0p5_u2_d1"),
    (diffpair.diffpair, {"device": "pfet_01v8_lvt", "body": "source"}, "ppair_lvt_abba_w1p0_l0p5_f2_d1_sourcebody"),
], ids=["nfet", "pfet", "mirror", "pair"])
def test_lvt_name(function, parameters, expected):
    layout = draw.new_layout()
    assert function(layout, **parameters).name == expected


def test_switch_expected_devices():
    assert switch.expected(wn=1.0, wp=2.0, l=0.15, lp=0.35, nmos="nfet_01v8_lvt", pmos="pfet_01v8_lvt") == [
        ("nfet_01v8_lvt", 1.0, 0.15, 1, "A"), ("pfet_01v8_lvt", 2.0, 0.35, 1, "A")]
    assert switch.expected(wn=2.0, wp=1.0, l=0.5) == [
        ("nfet_01v8", 2.0, 0.5, 1, "A"), ("pfet_01v8", 1.0, 0.5, 1, "A")]


# ----------------------------------------------------------------------------
# Marker rules
# ----------------------------------------------------------------------------

def gates(cell, device_well):
    """Gates (poly over diff) inside or outside the nwell."""
    gate = region(cell, "diff") & region(cell, "poly")
    well = region(cell, "nwell")
    return gate & well if device_well else gate - well


MARKED = {
    "nfet":          (mos.mos,           {"device": "nfet_01v8_lvt", "w": 1.0, "l": 0.5, "fingers": 2}),
    "pfet":          (mos.mos,           {"device": "pfet_01v8_lvt", "w": 2.0, "l": 0.35, "fingers": 8}),
    "nfet wide":     (mos.mos,           {"device": "nfet_01v8_lvt", "w": 20.0, "l": 0.15}),
    "pfet gate top": (mos.mos,           {"device": "pfet_01v8_lvt", "l": 0.5, "fingers": 3, "gate": "top"}),
    "nmirror":       (mirror.mirror,     {"device": "nfet_01v8_lvt", "ratio": (1, 4), "unit": 2}),
    "pmirror":       (mirror.mirror,     {"device": "pfet_01v8_lvt", "ratio": (2, 3), "unit": 2}),
    "npair cross":   (diffpair.diffpair, {"device": "nfet_01v8_lvt", "style": "cross", "fingers": 2}),
    "ppair cross":   (diffpair.diffpair, {"device": "pfet_01v8_lvt", "style": "cross", "fingers": 4,
                                          "body": "source", "w": 8.0}),
    "switch":        (switch.switch,     {"nmos": "nfet_01v8_lvt", "pmos": "pfet_01v8_lvt", "lp": 0.35}),
    "switch n only": (switch.switch,     {"nmos": "nfet_01v8_lvt"}),
    "switch p only": (switch.switch,     {"pmos": "pfet_01v8_lvt", "lp": 0.35}),
}


def marked_gates(cell, parameters):
    """(gates that must be under lvtn, gates that must stay clear of it)."""
    nfet = parameters.get("nmos", parameters.get("device", "nfet_01v8"))
    pfet = parameters.get("pmos", parameters.get("device", "pfet_01v8"))
    inside, outside = kdb.Region(), kdb.Region()
    for device, in_well in ((nfet, False), (pfet, True)):
        if device not in tech.DEVICES or tech.DEVICES[device]["well"] != ("nwell" if in_well else None):
            continue
        found = gates(cell, in_well)
        if tech.DEVICES[device]["marker"]:
            inside += found
        else:
            outside += found
    return inside, outside


@pytest.mark.parametrize("kind", MARKED)
def test_marker_rules(kind):
    function, parameters = MARKED[kind]
    layout = draw.new_layout()
    cell = function(layout, **parameters)
    lvtn = region(cell, "lvtn")
    inside, outside = marked_gates(cell, parameters)
    assert not inside.is_empty() and not lvtn.is_empty()

    # lvtn.4b, lvtn.3a and lvtn.3b
    assert (inside.sized(dbu(R("lvtn.4b"))) - lvtn).is_empty()
    assert (outside & lvtn.sized(dbu(R("lvtn.3a")))).is_empty()
    pfet_strips = (region(cell, "diff") & region(cell, "nwell")) - inside.sized(dbu(R("lvtn.4b")))
    if not (outside & region(cell, "nwell")).is_empty():
        assert (pfet_strips & lvtn.sized(dbu(R("lvtn.3b")))).is_empty()

    # lvtn.1a, lvtn.2 and lvtn.13
    assert lvtn.width_check(dbu(R("lvtn.1a"))).is_empty()
    assert lvtn.space_check(dbu(R("lvtn.2"))).is_empty()
    for polygon in lvtn.each():
        assert polygon.area() * tech.DBU ** 2 >= R("lvtn.13")

    # lvtn.10: a marker over the nwell lies inside it, each edge on the nwell's or 0.38 um in
    well = region(cell, "nwell")
    over_well = lvtn.interacting(well)
    assert (over_well - well).is_empty()
    crossing = over_well.edges() - well.edges()
    assert crossing.outside_part(well.sized(-dbu(R("lvtn.10")))).is_empty()

    # on the grid
    step = dbu(tech.GRID)
    for polygon in lvtn.each():
        assert all(point.x % step == 0 and point.y % step == 0 for point in polygon.each_point_hull())


@pytest.mark.parametrize("function, parameters", [
    (mos.mos,           {"device": "pfet_01v8", "fingers": 4}),
    (mirror.mirror,     {"ratio": (1, 4), "unit": 2}),
    (diffpair.diffpair, {"style": "cross"}),
    (switch.switch,     {"lp": 0.35}),
], ids=["mos", "mirror", "pair", "switch"])
def test_standard_devices_have_no_marker(function, parameters):
    layout = draw.new_layout()
    cell = function(layout, **parameters)
    assert region(cell, "lvtn").is_empty()


def test_switch_rows_follow_their_lengths():
    layout = draw.new_layout()
    cell = switch.switch(layout, wn=1.0, wp=2.0, l=0.15, lp=0.35, nmos="nfet_01v8_lvt", pmos="pfet_01v8_lvt")
    lengths = {}
    for in_well, device in ((False, "n"), (True, "p")):
        boxes = [polygon.bbox() for polygon in gates(cell, in_well).each()]
        lengths[device] = sorted({round(item.width() * tech.DBU, 4) for item in boxes})
        widths = sorted({round(item.height() * tech.DBU, 4) for item in boxes})
        assert widths == [1.0 if device == "n" else 2.0]
    assert lengths == {"n": [0.15], "p": [0.35]}
