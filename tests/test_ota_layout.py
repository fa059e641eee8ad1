# ----------------------------------------------------------------------------
# test_ota_layout.py   OTA region: ports, fingers and sizes
# ----------------------------------------------------------------------------

import ast
import copy

import klayout.db as kdb
import pytest

from mobstone import draw, tech
from mobstone.integrator import ota_layout
from mobstone.primitives import pattern

BLOCKS = {
    "ota_sinks":      ("XNSA", "XNSB", "XNB0", "XNB1", "XNB3"),
    "ota_ncascodes":  ("XNCA", "XNCB"),
    "ota_pcascodes":  ("XPCA", "XPCB"),
    "ota_sources":    ("XPT", "XPTA", "XPTB", "XPB1", "XPB3"),
    "ota_cmfb":       ("XNB4", "XPB2", "XNI1", "XNI2", "XPI1", "XPI2")
                      + tuple(f"XS{index}{kind}" for index in range(1, 9) for kind in "NP"),
}
PAIR = ("XPIP", "XPIN")
INTERNAL = ("folda", "foldb", "tail", "pb1", "pb2", "pca", "pcb", "nb4", "cmfb")
ARRAYS = {"sense": ("XCCA", "XCCB"), "switched": ("XCSA", "XCSB")}


def build(sizes=None):
    layout = draw.new_layout()
    return layout, ota_layout.ota(layout, sizes)


@pytest.fixture(scope="module")
def sizes():
    return ota_layout.read_sizes()


@pytest.fixture(scope="module")
def drawn(sizes):
    return build(sizes)


def region(cell, name):
    found = kdb.Region(cell.begin_shapes_rec(draw.layer(cell.layout(), name)))
    found.merge()
    return found


def gates(cell):
    """(count, total width, lengths) of the gates drawn in a cell, from poly over diffusion."""
    channels = region(cell, "poly") & region(cell, "diff")
    boxes = [polygon.bbox() for polygon in channels.each()]
    width = sum(box.height() for box in boxes) * tech.DBU
    lengths = sorted({round(box.width() * tech.DBU, 4) for box in boxes})
    return len(boxes), round(width, 4), lengths


def subcell(layout, name):
    index = layout.cell_by_name(name)
    return layout.cell(index)


def texts(cell):
    """(text, layer name, point) of every text in the cell itself."""
    names = {draw.layer(cell.layout(), f"{metal}{purpose}"): f"{metal}{purpose}"
             for metal in ("met1", "met2", "met3", "met4", "met5") for purpose in ("", ".label", ".pin")
             if f"{metal}{purpose}" in tech.LAYERS}
    found = []
    for index, name in names.items():
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            found.append((shape.text.string, name, kdb.Point(shape.text.x, shape.text.y)))
    return found


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def test_cell_draws(drawn):
    _, cell = drawn
    assert cell.name == "ota"
    assert cell.dbbox().width() > 0 and cell.dbbox().height() > 0


def test_every_port_labelled_once_on_metal(drawn):
    layout, cell = drawn
    labels = [(text, layer, point) for text, layer, point in texts(cell) if layer.endswith(".pin")]
    assert sorted(text for text, _, _ in labels) == sorted(ota_layout.PORTS)
    for text, layer, point in labels:
        metal = region(cell, layer.split(".")[0])
        assert metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1, text


def test_internal_nets_named_without_pins(drawn):
    layout, cell = drawn
    found = [(text, layer, point) for text, layer, point in texts(cell) if layer.endswith(".label")]
    names = [text for text, _, _ in found]
    assert len(names) == len(set(names)), sorted(names)
    assert not set(names) & set(ota_layout.PORTS)
    assert set(INTERNAL) <= set(names), sorted(names)
    for text, layer, point in found:
        assert layer == "met3.label", text
        assert region(cell, "met3").interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1, text


def test_cmfb_named_without_a_pin(drawn):
    _, cell = drawn
    found = [(layer, point) for text, layer, point in texts(cell) if text == "cmfb"]
    assert len(found) == 1
    layer, point = found[0]
    assert layer == "met3.label"
    assert region(cell, "met3").interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1


# ----------------------------------------------------------------------------
# Fingers against the sizes
# ----------------------------------------------------------------------------

def test_report_holds_every_schematic_size(drawn, sizes):
    fingers, units = ota_layout.report(drawn[1])
    for name, size in sizes.items():
        if name in units:
            assert (units[name]["units"], units[name]["w"], units[name]["l"]) == (size["m"], size["w"], size["l"])
            continue
        assert name in fingers, name
        found = fingers[name]
        assert found["l"] == size["l"], name
        assert found["fingers"] * found["w"] == pytest.approx(size["m"] * size["w"], rel=1e-9), name


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_block_gates_match_sizes(drawn, sizes, block):
    layout, cell = drawn
    fingers, _ = ota_layout.report(cell)
    dummy = fingers.get(f"dummy:{block}", {"fingers": 0, "w": 0.0})
    count, width, lengths = gates(subcell(layout, block))
    names = BLOCKS[block]
    assert count == sum(sizes[name]["m"] for name in names) + dummy["fingers"]
    assert width == pytest.approx(sum(sizes[name]["m"] * sizes[name]["w"] for name in names)
                                  + dummy["fingers"] * dummy["w"], abs=1e-6)
    assert lengths == sorted({sizes[name]["l"] for name in names})


def test_pair_gates_match_sizes(drawn, sizes):
    layout, cell = drawn
    count, width, lengths = gates(subcell(layout, "ota_pair"))
    fingers, _ = ota_layout.report(cell)
    dummy = fingers["dummy:ota_pair"]
    total = sum(sizes[name]["m"] * sizes[name]["w"] for name in PAIR)
    assert count == 2 * fingers["XPIP"]["fingers"] + dummy["fingers"]
    assert width == pytest.approx(total + dummy["fingers"] * dummy["w"], abs=1e-6)
    assert lengths == [sizes["XPIP"]["l"]]


def test_capacitor_units_match_sizes(drawn, sizes):
    layout, cell = drawn
    plates = [polygon.bbox() for polygon in region(cell, "capm").each()]
    found = sorted((round(box.width() * tech.DBU, 4), round(box.height() * tech.DBU, 4)) for box in plates)
    wanted = sorted((sizes[name]["w"], sizes[name]["l"]) for names in ARRAYS.values() for name in names
                    for _ in range(sizes[name]["m"]))
    assert found == wanted


# ----------------------------------------------------------------------------
# A change of size changes the layout
# ----------------------------------------------------------------------------

def test_more_cascode_fingers_are_drawn(sizes):
    changed = copy.deepcopy(sizes)
    changed["XNCA"]["m"] = changed["XNCB"]["m"] = sizes["XNCA"]["m"] + 2
    layout, _ = build(changed)
    count, _, _ = gates(subcell(layout, "ota_ncascodes"))
    assert count == 2 * (sizes["XNCA"]["m"] + 2) + 4 * ota_layout.DUMMIES


def test_longer_cascodes_are_drawn(sizes):
    changed = copy.deepcopy(sizes)
    changed["XPCA"]["l"] = changed["XPCB"]["l"] = 1.5
    layout, _ = build(changed)
    _, _, lengths = gates(subcell(layout, "ota_pcascodes"))
    assert lengths == [1.5]


def test_wider_pair_is_drawn(sizes):
    changed = copy.deepcopy(sizes)
    changed["XPIP"]["w"] = changed["XPIN"]["w"] = 12.0
    layout, cell = build(changed)
    _, width, _ = gates(subcell(layout, "ota_pair"))
    fingers, _ = ota_layout.report(cell)
    dummy = fingers["dummy:ota_pair"]
    assert width == pytest.approx(2 * 12.0 * sizes["XPIP"]["m"] + dummy["fingers"] * dummy["w"], abs=1e-6)


# ----------------------------------------------------------------------------
# Bad sizes
# ----------------------------------------------------------------------------

def test_missing_instance_fails(sizes):
    changed = copy.deepcopy(sizes)
    del changed["XNCB"]
    with pytest.raises(ValueError, match="no XNCB"):
        build(changed)


@pytest.mark.parametrize("first, second", [(4.0, 4.5), (4.5, 4.0)])
def test_group_of_unequal_widths_fails(sizes, first, second):
    changed = copy.deepcopy(sizes)
    changed["XNSA"]["w"], changed["XNSB"]["w"] = first, second
    with pytest.raises(ValueError, match="differ in w or l"):
        build(changed)


@pytest.mark.parametrize("first, second", [(19, 20), (20, 19)])
def test_pair_of_unequal_counts_fails(sizes, first, second):
    changed = copy.deepcopy(sizes)
    changed["XPIP"]["m"], changed["XPIN"]["m"] = first, second
    with pytest.raises(ValueError, match="differ in m"):
        build(changed)


# ----------------------------------------------------------------------------
# Finger arrangement
# ----------------------------------------------------------------------------

def test_pair_fingers_at_the_width_limit():
    assert ota_layout.pair_fingers(190.0, 19) == (20, 9.5)
    assert ota_layout.pair_fingers(200.0, 20) == (20, 10.0)
    assert ota_layout.pair_fingers(200.1, 20) == (30, 6.67)


def test_pair_fingers_off_the_grid_fails():
    with pytest.raises(ValueError, match="on the grid"):
        ota_layout.pair_fingers(0.0031, 1)


def centroids(rows):
    """Centroid of each label, in finger pitches from the block's left and in row pitches."""
    places = {}
    for height, (offset, labels) in enumerate(rows):
        for index, label in enumerate(labels):
            places.setdefault(label, []).append((offset + index, height))
    return {label: (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))
            for label, found in places.items()}


# The OTA's two groups and others of odd and even counts
@pytest.mark.parametrize("counts, rows", [
    ({"A": 42, "B": 42, "B0": 2, "B1": 1, "B3": 1}, 4),
    ({"T": 42, "A": 21, "B": 21, "P": 1, "Q": 1}, 4),
    ({"T": 42, "A": 21, "B": 21}, 3),
    ({"A": 7, "B": 7, "T": 10, "P": 1}, 3),
    ({"A": 8, "B": 8, "T": 8}, 2),
])
def test_arrange_shares_a_centroid(counts, rows):
    arranged = ota_layout.arrange(counts, rows, ("A", "B"))
    assert len(arranged) == rows
    assert sorted(label for _, labels in arranged for label in labels) == sorted(
        label for label, count in counts.items() for _ in range(count))
    for _, labels in arranged:
        pattern.strip_nets(labels, {label: label.lower() for label in counts}, "s")
    found = centroids(arranged)
    assert found["A"] == pytest.approx(found["B"], abs=1e-9)
    assert min(offset for offset, _ in arranged) == 0


def test_arrange_puts_odd_devices_at_row_ends():
    counts = {"T": 42, "A": 21, "B": 21, "P": 1, "Q": 1}
    arranged = ota_layout.arrange(counts, 4, ("A", "B"))
    ends = [labels[0] for _, labels in arranged] + [labels[-1] for _, labels in arranged]
    assert {"A", "B", "P", "Q"} <= set(ends)


@pytest.mark.parametrize("first, second", [(20, 21), (21, 20)])
def test_arrange_refuses_unequal_pair(first, second):
    with pytest.raises(ValueError, match="only equal counts can share a centroid"):
        ota_layout.arrange({"T": 42, "A": first, "B": second}, 4, ("A", "B"))


def test_arrange_refuses_too_many_odd_devices():
    with pytest.raises(ValueError, match="odd finger count"):
        ota_layout.arrange({"A": 1, "B": 1, "C": 1}, 1, ("A", "B"))


def test_arrange_without_a_common_centroid_fails():
    with pytest.raises(ValueError, match="no arrangement of A 1, B 1 in 2 rows"):
        ota_layout.arrange({"A": 1, "B": 1}, 2, ("A", "B"))


def test_matched_rows_at_one_pitch(drawn):
    layout, _ = drawn
    for block in ("ota_sinks", "ota_sources"):
        diffusion = [polygon.bbox() for polygon in region(subcell(layout, block), "diff").each()
                     if polygon.bbox().height() > 2000]
        bottoms = sorted({box.bottom for box in diffusion})
        assert len(bottoms) == 4, block
        assert len({high - low for low, high in zip(bottoms, bottoms[1:])}) == 1, (block, bottoms)


# ----------------------------------------------------------------------------
# Switched capacitors beside the CMFB block
# ----------------------------------------------------------------------------

def placed(cell, name):
    return next(instance.dbbox() for instance in cell.each_inst() if instance.cell.name == name)


def switched_plates(cell, sizes):
    side = (sizes["XCSA"]["w"], sizes["XCSA"]["l"])
    plates = [polygon.bbox().to_dtype(tech.DBU) for polygon in region(cell, "capm").each()]
    return sorted((box for box in plates if (round(box.width(), 4), round(box.height(), 4)) == side),
                  key=lambda box: box.left)


def risers(cell):
    return ast.literal_eval(cell.property("risers"))


def test_switched_capacitors_beside_cmfb_block(drawn, sizes):
    _, cell = drawn
    block = placed(cell, "ota_cmfb")
    plates = switched_plates(cell, sizes)
    assert len(plates) == 2
    for box in plates:
        assert box.left > block.right
        assert block.bottom < box.bottom and box.top < block.top


def test_switched_risers_mirrored_about_shield(drawn):
    _, cell = drawn
    found = risers(cell)
    (_, top_a, bottom_a), (_, top_b, bottom_b) = ota_layout.SWITCHED["groups"]
    assert found[top_a] < found[bottom_a] < found["vss"] < found[bottom_b] < found[top_b]
    assert found[top_a] + found[top_b] == pytest.approx(2 * found["vss"], abs=1e-6)
    assert found[bottom_a] + found[bottom_b] == pytest.approx(2 * found["vss"], abs=1e-6)


def test_switched_nets_named_on_short_risers(drawn):
    _, cell = drawn
    block = placed(cell, "ota_cmfb")
    found = risers(cell)
    metal = region(cell, "met3")
    for net in ota_layout.LOCAL:
        points = [point for text, layer, point in texts(cell) if text == net]
        assert len(points) == 1, net
        assert points[0].x * tech.DBU == pytest.approx(found[net], abs=1e-6)
        riser = metal.interacting(kdb.Region(kdb.Box(points[0], points[0]).enlarged(1, 1)))
        assert riser.count() == 1, net
        frame = riser.bbox().to_dtype(tech.DBU)
        assert frame.left > block.right, net
        assert frame.height() < block.height(), net


def test_shield_spans_bottom_plate_risers(drawn):
    _, cell = drawn
    found = risers(cell)
    metal = region(cell, "met3")

    def column(x):
        point = kdb.Point(draw.nm(x), 0)
        spots = [polygon.bbox() for polygon in metal.each()
                 if polygon.bbox().left <= point.x <= polygon.bbox().right and polygon.bbox().width() < 1000]
        return max(spots, key=lambda box: box.height())

    shield = column(found["vss"])
    for net in (group[2] for group in ota_layout.SWITCHED["groups"]):
        riser = column(found[net])
        assert shield.bottom <= riser.bottom and riser.top <= shield.top, net


def test_switched_capacitors_mirrored(drawn, sizes):
    _, cell = drawn
    plates = switched_plates(cell, sizes)
    middle = risers(cell)["vss"]
    assert plates[0].center().y == pytest.approx(plates[1].center().y, abs=1e-6)
    assert plates[0].center().x + plates[1].center().x == pytest.approx(2 * middle, abs=1e-6)


@pytest.mark.parametrize("first, second", [(2.74, 3.0), (3.0, 2.74)])
def test_switched_capacitors_of_unequal_width_fail(sizes, first, second):
    changed = copy.deepcopy(sizes)
    changed["XCSA"]["w"], changed["XCSB"]["w"] = first, second
    with pytest.raises(ValueError, match="differ in width"):
        build(changed)


def test_switched_capacitors_too_tall_fail(sizes):
    changed = copy.deepcopy(sizes)
    changed["XCSA"]["l"] = changed["XCSB"]["l"] = 8.0
    with pytest.raises(ValueError, match="widest gap"):
        build(changed)


@pytest.mark.parametrize("spans, floor", [
    ([(0.0, 0.3), (5.0, 5.3), (6.0, 6.3)], 0.3),
    ([(0.0, 0.3), (1.0, 1.3), (6.0, 6.3)], 1.3),
    ([(6.0, 6.3), (0.0, 0.3), (1.0, 1.3)], 1.3),
])
def test_widest_gap_picks_the_widest(spans, floor):
    assert ota_layout.widest_gap(spans, 4.0) == pytest.approx(floor)


def test_widest_gap_just_too_small_fails():
    assert ota_layout.widest_gap([(0.0, 0.3), (4.3, 4.6)], 4.0) == pytest.approx(0.3)
    with pytest.raises(ValueError, match="widest gap is 3.99"):
        ota_layout.widest_gap([(0.0, 0.3), (4.29, 4.6)], 4.0)


def test_widest_gap_without_spans_fails():
    with pytest.raises(ValueError, match="fewer than two"):
        ota_layout.widest_gap([(0.0, 0.3)], 1.0)
