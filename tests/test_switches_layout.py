# ----------------------------------------------------------------------------
# test_switches_layout.py   switch region: devices, ports, symmetry, taps
# ----------------------------------------------------------------------------

import ast
import copy

import klayout.db as kdb
import pytest

from mobstone import draw, tech
from mobstone.checks import latchup, ringcheck
from mobstone.integrator import sheets, switches_layout

REACH = tech.LATCHUP_REACH


@pytest.fixture(scope="module")
def parts():
    return switches_layout.region_parts()


@pytest.fixture(scope="module")
def drawn():
    layout = draw.new_layout()
    return layout, switches_layout.region(layout)


def region(cell, name):
    found = kdb.Region(cell.begin_shapes_rec(draw.layer(cell.layout(), name)))
    found.merge()
    return found


def pin_texts(cell):
    """(text, metal, point) of every pin-purpose text in the cell itself."""
    found = []
    for metal in ("met1", "met2", "met3", "met4"):
        index = draw.layer(cell.layout(), f"{metal}.pin")
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            found.append((shape.text.string, metal, kdb.Point(shape.text.x, shape.text.y)))
    return found


def gates(cell, device):
    """(count, total width, lengths) of the drawn gates of one device kind, from poly over diffusion."""
    channels = region(cell, "poly") & region(cell, "diff")
    well = region(cell, "nwell")
    marker = region(cell, "lvtn")
    wanted_well = tech.DEVICES[device]["well"] is not None
    wanted_marker = tech.DEVICES[device]["marker"] is not None
    chosen = channels.inside(well) if wanted_well else channels.outside(well)
    chosen = chosen.inside(marker) if wanted_marker else chosen.outside(marker)
    boxes = [polygon.bbox() for polygon in chosen.each()]
    width = sum(box.height() for box in boxes) * tech.DBU
    lengths = sorted({round(box.width() * tech.DBU, 4) for box in boxes})
    return len(boxes), round(width, 4), lengths


# ----------------------------------------------------------------------------
# Switches against the sheet
# ----------------------------------------------------------------------------

def test_fifty_switches_of_two_devices(drawn, parts):
    _, cell = drawn
    assert len(switches_layout.drawn_list(cell)) == 50
    assert len(parts) == 100


def test_drawn_switches_match_the_parts(drawn, parts):
    _, cell = drawn
    assert switches_layout.compare(switches_layout.drawn_list(cell), parts) == []


def test_changed_size_is_caught(drawn, parts):
    _, cell = drawn
    changed = copy.deepcopy(parts)
    part = next(part for part in changed if part.name == "XSB4RHP")
    part.properties["W"] = "47"
    assert switches_layout.compare(switches_layout.drawn_list(cell), changed) == [
        "XSB4RHP: drawn ('pfet_01v8_lvt', 48.0, 0.35, 'qsb', ('b4r', 'vrefp')), "
        "parts list ('pfet_01v8_lvt', 47.0, 0.35, 'qsb', ('b4r', 'vrefp'))"]


def test_missing_and_extra_switches_are_caught(drawn, parts):
    _, cell = drawn
    listed = switches_layout.drawn_list(cell)
    fewer = [part for part in parts if not part.name.startswith("XS1")]
    assert switches_layout.compare(listed, fewer) == ["XS1N: drawn, not in the parts list",
                                                      "XS1P: drawn, not in the parts list"]
    del listed["S2"]
    assert switches_layout.compare(listed, parts) == ["XS2N: not drawn", "XS2P: not drawn"]


def test_garbled_part_fails(drawn, parts):
    _, cell = drawn
    changed = copy.deepcopy(parts)
    del changed[0].properties["W"]
    with pytest.raises(ValueError, match="XSSPN has no usable 'W'"):
        switches_layout.compare(switches_layout.drawn_list(cell), changed)


@pytest.mark.parametrize("device", sorted(tech.DEVICES))
def test_drawn_gates_match_the_parts(drawn, parts, device):
    _, cell = drawn
    wanted = [part for part in parts if part.properties["model"] == device]
    count, width, lengths = gates(cell, device)
    listed = switches_layout.drawn_list(cell)
    fingers = sum(item["fingers"] for item in listed.values() if device in (item["nmos"], item["pmos"]))
    assert count == fingers
    assert width == pytest.approx(sum(float(part.properties["W"]) for part in wanted), abs=1e-6)
    assert lengths == sorted({float(part.properties["L"]) for part in wanted})


def test_changed_width_is_drawn(parts):
    changed = copy.deepcopy(parts)
    for part in changed:
        if part.name in ("XSSPN", "XSSNN"):
            part.properties["W"] = "12"
    layout = draw.new_layout()
    cell = switches_layout.region(layout, changed)
    assert switches_layout.compare(switches_layout.drawn_list(cell), changed) == []
    assert gates(cell, "nfet_01v8_lvt")[1] == pytest.approx(
        sum(float(part.properties["W"]) for part in changed if part.properties["model"] == "nfet_01v8_lvt"))


def test_switch_without_its_pfet_fails(parts):
    changed = [part for part in parts if part.name != "XROPP"]
    with pytest.raises(ValueError, match="switch ROP lacks its pfet"):
        switches_layout.read_switches(changed)


def test_unplaced_switch_fails(parts):
    changed = copy.deepcopy(parts)
    for part in changed:
        part.name = part.name.replace("XSIP", "XSXP")
    with pytest.raises(ValueError, match="no place for SXP"):
        switches_layout.region(draw.new_layout(), changed)


@pytest.mark.parametrize("wn, wp, fingers", [
    (6.0, 2.0, 1), (6.01, 2.0, 2), (2.0, 6.01, 2), (16.0, 8.0, 4), (12.0, 48.0, 8), (10.0, 20.0, 4),
])
def test_finger_count_at_the_width_limit(wn, wp, fingers):
    assert switches_layout.finger_count(wn, wp) == fingers


def test_finger_count_off_the_grid_fails():
    with pytest.raises(ValueError, match="on the grid"):
        switches_layout.finger_count(0.0031, 1.0)


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def test_every_port_labelled_once_on_its_metal(drawn):
    _, cell = drawn
    labels = pin_texts(cell)
    assert sorted(text for text, _, _ in labels) == sorted(sheets.REGIONS["switches"].ports)
    for text, metal, point in labels:
        assert region(cell, metal).interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1, text


def test_analog_pins_at_the_top_edge(drawn):
    _, cell = drawn
    frame = cell.bbox()
    analog = set(sheets.REGIONS["switches"].inouts) | {"inp", "inn", "vcmi", "vcmo", "vrefp", "vrefn"}
    for text, metal, point in pin_texts(cell):
        if text in analog:
            assert metal == "met3", text
            assert frame.top - point.y <= draw.nm(switches_layout.PIN) / 2, text


def test_phases_and_codes_on_buses_below_the_row(drawn):
    _, cell = drawn
    lowest = region(cell, "diff").bbox().bottom
    controls = set(sheets.REGIONS["switches"].inputs) - {"inp", "inn", "vcmi", "vcmo", "vrefp", "vrefn"}
    found = {text: (metal, point) for text, metal, point in pin_texts(cell) if text in controls}
    assert set(found) == controls
    for text, (metal, point) in found.items():
        assert metal == "met2", text
        assert point.y < lowest, text
        assert point.y - cell.bbox().bottom <= draw.nm(switches_layout.PIN) / 2, text


def test_feed_places_clear_of_lower_risers():
    risers = [("a", 1.0, 5.0), ("b", 1.2, 5.0), ("b", 3.0, 5.0)]
    spans = {"a": (1.0, 1.0), "b": (1.2, 3.0)}
    found = switches_layout.feed_places(risers, spans, {"a": -1.0, "b": -2.0})
    assert found == {"a": pytest.approx(0.45), "b": pytest.approx(0.9)}
    found = switches_layout.feed_places(risers, spans, {"a": -2.0, "b": -1.0})
    assert found["b"] == pytest.approx(1.45)


def test_feed_without_room_fails():
    risers = [("a", 0.5, 5.0), ("b", 0.9, 5.0)]
    with pytest.raises(ValueError, match="no room for the feed of b"):
        switches_layout.feed_places(risers, {"a": (0.5, 0.5), "b": (0.9, 0.9)}, {"a": -2.0, "b": -1.0})


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def test_halves_mirrored_about_the_centre(drawn):
    _, cell = drawn
    places = ast.literal_eval(cell.property("places"))
    centre = ast.literal_eval(cell.property("centre"))
    for left, right in switches_layout.MIRROR.items():
        if left.startswith("("):
            continue
        x1, x2, mirrored, name = places[left]
        twin_x1, twin_x2, twin_mirrored, twin_name = places[right]
        assert not mirrored and twin_mirrored, left
        assert name == twin_name, left
        assert x1 + twin_x2 == pytest.approx(2 * centre, abs=1e-6), left
        assert x2 + twin_x1 == pytest.approx(2 * centre, abs=1e-6), left


@pytest.mark.parametrize("layer", ["diff", "poly", "tap", "nwell", "lvtn", "nsdm", "psdm"])
def test_device_layers_mirrored_about_the_centre(drawn, layer):
    _, cell = drawn
    centre = draw.nm(ast.literal_eval(cell.property("centre")))
    shapes = region(cell, layer)
    mirrored = shapes.transformed(kdb.Trans(kdb.Trans.M90, 2 * centre, 0))
    assert not shapes.is_empty()
    assert (shapes ^ mirrored).is_empty()


def test_halves_hold_their_own_nets(drawn):
    _, cell = drawn
    places = ast.literal_eval(cell.property("places"))
    centre = ast.literal_eval(cell.property("centre"))
    listed = switches_layout.drawn_list(cell)
    for name, (x1, x2, _, _) in places.items():
        nets = {listed[name]["a"], listed[name]["z"]}
        if name in ("S1", "S2", "S3", "S4"):
            assert abs((x1 + x2) / 2 - centre) < 15.0, name
        elif nets & {"vgn", "outp", "tsp", "bsp", "t4r", "b4r"} or any(net.endswith("p") and net[1:-1].isdigit()
                                                                     for net in nets):
            assert x2 < centre, name
        else:
            assert x1 > centre, name


def test_mirror_of_unequal_widths_fails(parts):
    changed = copy.deepcopy(parts)
    for part in changed:
        if part.name == "XSB4RHP":
            part.properties["W"] = "60"
    with pytest.raises(ValueError, match="SB4RH and SB4FL differ in size"):
        switches_layout.region(draw.new_layout(), changed)


def downlink(cell, net):
    """The met4 column of one downlink, as a region."""
    x = draw.nm(ast.literal_eval(cell.property("downlinks"))[net])
    column = kdb.Region(kdb.Box(x - 1, cell.bbox().bottom, x + 1, cell.bbox().top))
    return region(cell, "met4").interacting(column) & kdb.Region(
        kdb.Box(x - draw.nm(1.0), cell.bbox().bottom, x + draw.nm(1.0), cell.bbox().top))


@pytest.mark.parametrize("net", switches_layout.DOWNWARD)
def test_downlink_reaches_the_bottom_edge(drawn, net):
    _, cell = drawn
    found = downlink(cell, net)
    assert found.bbox().bottom == cell.bbox().bottom, net
    assert found.bbox().height() > cell.bbox().height() / 2, net


@pytest.mark.parametrize("net", switches_layout.DOWNWARD)
def test_downlink_shielded_from_gate_lines(drawn, net):
    _, cell = drawn
    found = downlink(cell, net)
    below = (region(cell, "met1") | region(cell, "met2")) & found
    assert not below.is_empty(), net
    assert (below - region(cell, "met3")).is_empty(), net


# ----------------------------------------------------------------------------
# Latch-up
# ----------------------------------------------------------------------------

def test_every_diffusion_within_reach_of_a_tap(drawn):
    layout, cell = drawn
    found = latchup.measure(layout, cell)
    assert set(found) == {"LU.2", "LU.3"}
    assert max(found.values()) <= REACH


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def test_ring_is_closed_and_contacted(drawn, tmp_path):
    layout, cell = drawn
    path = tmp_path / "switches.gds"
    layout.write(str(path))
    rings = [item.name for item in layout.each_cell() if item.name.startswith("pring_")]
    assert len(rings) == 1
    ringcheck.check(path, rings[0])


def test_ring_encloses_every_device(drawn):
    layout, cell = drawn
    ring = next(instance.bbox() for instance in cell.each_inst() if instance.cell.name.startswith("pring_"))
    inner = ring.enlarged(-draw.nm(switches_layout.RING + 0.2), -draw.nm(switches_layout.RING + 0.2))
    assert region(cell, "diff").bbox().inside(inner)
    assert region(cell, "nwell").bbox().inside(inner)


# ----------------------------------------------------------------------------
# Track sharing
# ----------------------------------------------------------------------------

def test_tracks_shared_at_the_clearance():
    spans = [("a", 0.0, 1.0), ("b", 1.6, 2.0), ("c", 0.5, 3.0)]
    assert switches_layout.tracks_for(spans, 0.6) == {"a": 0, "c": 1, "b": 0}


def test_tracks_apart_just_inside_the_clearance():
    spans = [("a", 0.0, 1.0), ("b", 1.595, 2.0)]
    assert switches_layout.tracks_for(spans, 0.6) == {"a": 0, "b": 1}


@pytest.mark.parametrize("spans", [
    [("a", 0.0, 1.0), ("b", 5.0, 6.0)],
    [("b", 5.0, 6.0), ("a", 0.0, 1.0)],
])
def test_tracks_independent_of_order(spans):
    assert switches_layout.tracks_for(spans, 0.6) == {"a": 0, "b": 0}
