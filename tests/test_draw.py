# ----------------------------------------------------------------------------
# test_draw.py   cut arrays and via stacks
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from mobstone import draw, tech


def region(cell, name):
    return kdb.Region(cell.shapes(draw.layer(cell.layout(), name)))


# ----------------------------------------------------------------------------
# Cut arrays
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("span, count", [
    (0.169, 0),
    (0.17,  1),
    (0.509, 1),
    (0.51,  2),
])
def test_cut_count_at_its_limits(span, count):
    # licon 0.17 um at 0.17 um spacing: a second cut needs 0.51 um
    assert draw.cut_count(span, 0.17, 0.17) == count


def test_cut_array_refuses_a_short_area():
    layout = draw.new_layout()
    cell = layout.create_cell("cuts")
    with pytest.raises(ValueError, match="no licon fits"):
        draw.cut_array(cell, "licon", 0.0, 0.0, 0.165, 1.0)


def test_off_grid_coordinate_raises():
    layout = draw.new_layout()
    cell = layout.create_cell("grid")
    with pytest.raises(ValueError, match="off the"):
        draw.rect(cell, "met1", 0.0, 0.0, 0.1234, 1.0)


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------

def test_via_stack_encloses_every_cut():
    layout = draw.new_layout()
    cell = layout.create_cell("stack")
    draw.via_stack(cell, "li1", "met4", 0.0, 0.0, 2.0, 1.0)
    area = kdb.Region(draw.box(0.0, 0.0, 2.0, 1.0))
    for cut, (lower, upper) in (("mcon", ("li1", "met1")), ("via", ("met1", "met2")),
                                ("via2", ("met2", "met3")), ("via3", ("met3", "met4"))):
        cuts = region(cell, cut)
        assert cuts.count() >= 2, cut
        for metal in (lower, upper):
            sides, direction = draw.enclosure(cut, metal)
            grown = cuts.sized(tech.to_dbu(sides))
            assert (grown - region(cell, metal)).is_empty(), f"{metal} does not enclose {cut}"
        assert (cuts - area).is_empty()
