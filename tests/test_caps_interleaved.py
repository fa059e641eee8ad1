# ----------------------------------------------------------------------------
# test_caps_interleaved.py   interleaved DAC1 core of the capacitor array
# ----------------------------------------------------------------------------

import pytest

from mobstone import draw, tech
from mobstone.checks import mimplace
from mobstone.integrator import caps_layout
from mobstone.primitives import mimarray

BUSES_MAX = 9
UNITS_MAX = 4


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """GDS path, report and unit plates of the interleaved region."""
    layout = draw.new_layout()
    cell = caps_layout.caps(layout, "interleaved")
    path = tmp_path_factory.mktemp("interleaved") / f"{cell.name}.gds"
    layout.write(str(path))
    return path, caps_layout.report(cell), mimplace.plates(path, caps_layout.NAME)


def dac_units(plates):
    """{(x, y): bottom net} of the DAC1 units, um."""
    bottoms = {bottom for half in caps_layout.HALVES for _, _, _, bottom in caps_layout.dac_groups(half)}
    return {(round(x, 4), round(y, 4)): bottom for x, y, _, bottom in plates if bottom in bottoms}


def core_cell(layout):
    return next(layout.cell(index) for index in layout.cell(layout.cell_by_name(caps_layout.NAME)).each_child_cell()
                if layout.cell(index).name.endswith("_placed"))


# ----------------------------------------------------------------------------
# Arrangement
# ----------------------------------------------------------------------------

def test_halves_are_point_symmetric(drawn):
    units = dac_units(drawn[2])
    xs = [x for x, _ in units]
    ys = [y for _, y in units]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    half_p = {place for place, net in units.items() if net.endswith("p")}
    half_n = {place for place, net in units.items() if net.endswith("n")}
    assert len(half_p) == len(half_n) == caps_layout.LINES
    for x, y in half_p:
        image = (2 * centre[0] - x, 2 * centre[1] - y)
        assert any(abs(image[0] - other_x) < 1e-3 and abs(image[1] - other_y) < 1e-3 for other_x, other_y in half_n)


def test_each_line_mirrors_at_its_own_height(drawn):
    units = {net: place for place, net in dac_units(drawn[2]).items()}
    xs = [x for x, _ in units.values()]
    axis = (min(xs) + max(xs)) / 2
    for line in range(1, caps_layout.LINES + 1):
        (left_x, left_y), (right_x, right_y) = units[f"b{line}p"], units[f"b{line}n"]
        assert left_x + right_x == pytest.approx(2 * axis, abs=1e-3)
        assert left_y == pytest.approx(right_y, abs=1e-3)


def test_dummy_below_every_dac_unit(drawn):
    _, _, plates = drawn
    units = dac_units(plates)
    for (x, y), net in units.items():
        below = [(other_y, top, bottom) for other_x, other_y, top, bottom in plates
                 if abs(other_x - x) < 1e-3 and other_y < y - 1e-3]
        assert below, f"{net} has no unit below it"
        _, top, bottom = max(below)
        assert top == bottom == caps_layout.DUMMY, f"{net} sits on {bottom}"


def test_every_dac_row_holds_both_halves_and_four_units_at_most(drawn):
    rows = {}
    for (_, y), net in dac_units(drawn[2]).items():
        rows.setdefault(y, []).append(net[-1])
    assert len(rows) == 5
    for halves in rows.values():
        assert len(halves) <= UNITS_MAX
        assert set(halves) == {"p", "n"}


def test_nine_bottom_buses_at_most_under_a_row():
    layout = draw.new_layout()
    caps_layout.caps(layout, "interleaved")
    core = core_cell(layout)
    side = tech.to_dbu(caps_layout.unit_side())
    plates = sorted({(shape.box.bottom, shape.box.top) for shape in core.shapes(draw.layer(layout, "met3")).each()
                     if side < shape.box.width() < 2 * side and side < shape.box.height() < 2 * side})
    buses = [shape.box for shape in core.shapes(draw.layer(layout, "met1")).each()
             if shape.box.height() == tech.to_dbu(mimarray.ROW_BUS)]
    counts = [len({box.center().y for box in buses if low < box.center().y < high}) for low, high in plates]
    assert len(counts) == len(caps_layout.CORE) + 2 * caps_layout.RING
    assert max(counts) <= BUSES_MAX
    assert max(counts) == 7


def test_placement_check_passes(drawn):
    path, (centroids, counts), _ = drawn
    assert sum(counts.values()) == 120
    summary = mimplace.region(path, caps_layout.NAME, centroids, counts)
    assert summary.startswith("20 groups on their reported centroids")


def test_rows_report_fails_the_interleaved_drawing(drawn):
    path = drawn[0]
    centroids, counts = mimplace.region_report("rows")
    with pytest.raises(mimplace.MimPlacementError, match="XC1P centroid"):
        mimplace.region(path, caps_layout.NAME, centroids, counts)


# ----------------------------------------------------------------------------
# Choice and refusals
# ----------------------------------------------------------------------------

def test_rows_stay_the_default():
    layout = draw.new_layout()
    default = caps_layout.report(caps_layout.caps(layout))
    other = draw.new_layout()
    assert caps_layout.report(caps_layout.caps(other, "rows")) == default


def test_unknown_arrangement_is_refused(capsys):
    with pytest.raises(ValueError, match="arrangement: 'mixed' is not one of rows, interleaved"):
        caps_layout.caps(draw.new_layout(), "mixed")
    assert mimplace.main(["--region", "build/gds/integrator_caps.gds", "--arrangement", "mixed"]) == 1
    assert "arrangement: 'mixed'" in capsys.readouterr().err


def test_core_refuses_a_line_on_its_own_mirror(monkeypatch):
    # half p in a place and in its mirror leaves half n nowhere to go
    monkeypatch.setattr(caps_layout, "CORE", ((6, 0, 0, 1),) + caps_layout.CORE[1:])
    with pytest.raises(ValueError, match="core place 0 and its mirror 3 both hold half p"):
        caps_layout.core_places()
