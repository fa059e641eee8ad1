# ----------------------------------------------------------------------------
# test_latchup.py   diffusion-to-tap distance over the legal widths
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from mobstone import draw, tech
from mobstone.checks import latchup
from mobstone.primitives import diffpair, mirror, mos, row, switch

STEP = tech.GRID
REACH = tech.LATCHUP_REACH

# ----------------------------------------------------------------------------
# Generators and the width each one limits
# ----------------------------------------------------------------------------

KINDS = {
    "nfet":         (mos.mos,           "w",  {"device": "nfet_01v8", "fingers": 2},                      "LU.2"),
    "pfet":         (mos.mos,           "w",  {"device": "pfet_01v8", "fingers": 4, "l": 0.5},            "LU.3"),
    "nfet single":  (mos.mos,           "w",  {"device": "nfet_01v8", "fingers": 1},                      "LU.2"),
    "nmirror":      (mirror.mirror,     "w",  {"ratio": (1, 4), "unit": 2},                               "LU.2"),
    "pmirror":      (mirror.mirror,     "w",  {"device": "pfet_01v8", "ratio": (7, 1), "unit": 2},        "LU.3"),
    "npair abba":   (diffpair.diffpair, "w",  {"style": "abba", "fingers": 4},                            "LU.2"),
    "ppair abba":   (diffpair.diffpair, "w",  {"device": "pfet_01v8", "style": "abba", "body": "source"}, "LU.3"),
    "npair cross":  (diffpair.diffpair, "w",  {"style": "cross", "fingers": 6, "dummies": 0},             "LU.2"),
    "ppair cross":  (diffpair.diffpair, "w",  {"device": "pfet_01v8", "style": "cross", "dummies": 4},    "LU.3"),
    "ppair cross source": (diffpair.diffpair, "w", {"device": "pfet_01v8", "style": "cross", "body": "source"}, "LU.3"),
    "switch nfet":  (switch.switch,     "wn", {"wp": 1.0},                                                "LU.2"),
    "switch pfet":  (switch.switch,     "wp", {"wn": 1.0},                                                "LU.3"),
}


def draw_kind(kind, width):
    function, parameter, others, _ = KINDS[kind]
    layout = draw.new_layout()
    return layout, function(layout, **others, **{parameter: width})


def accepted(kind, width):
    try:
        draw_kind(kind, width)
    except ValueError as error:
        if "LU." not in str(error):
            raise
        return False
    return True


def widest(kind):
    """Widest accepted width on the grid, by bisection over the generator itself."""
    low = round(tech.rule("difftap.2") / STEP)
    high = round(tech.DEVICES["nfet_01v8"]["w_max"] / STEP)
    assert accepted(kind, low * STEP)
    while low < high:
        middle = (low + high + 1) // 2
        if accepted(kind, round(middle * STEP, 4)):
            low = middle
        else:
            high = middle - 1
    return round(low * STEP, 4)


# ----------------------------------------------------------------------------
# Sweep of widths
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", KINDS)
def test_every_width_within_reach(kind):
    limit = widest(kind)
    widths = [tech.rule("difftap.2"), 2.0, 5.0, 8.0, 12.0, 16.0, 20.0, 24.0, limit]
    rule = KINDS[kind][3]
    for width in sorted(item for item in set(widths) if item <= limit):
        layout, cell = draw_kind(kind, width)
        found = latchup.measure(layout, cell)
        assert found[rule] <= REACH + 1e-9, (cell.name, found)
        assert all(value <= tech.rule(name) for name, value in found.items()), (cell.name, found)

    # the limit is where the reach runs out, not short of it
    layout, cell = draw_kind(kind, limit)
    assert latchup.measure(layout, cell)[rule] > REACH - 2 * STEP, cell.name


@pytest.mark.parametrize("kind", KINDS)
def test_past_widest_names_the_rule(kind):
    function, parameter, others, rule = KINDS[kind]
    past = round(widest(kind) + STEP, 4)
    layout = draw.new_layout()
    with pytest.raises(ValueError, match=rf"^{parameter}: {past} um is above the maximum of .*\({rule}\)$"):
        function(layout, **others, **{parameter: past})
    assert layout.cells() == 0


def test_cross_pair_of_width_eight_is_clean():
    for device, info in tech.DEVICES.items():
        layout = draw.new_layout()
        l = max(0.15, tech.rule(info["l_min"]))
        cell = diffpair.diffpair(layout, device=device, w=8.0, l=l, fingers=6, style="cross", dummies=0)
        assert max(latchup.measure(layout, cell).values()) <= REACH


def test_single_row_takes_a_second_tap_only_when_needed():
    one = row.tap_sides("nfet_01v8", 5.0, above=1.41, below=1.44)
    both = row.tap_sides("nfet_01v8", 20.0, above=1.41, below=1.44)
    assert (one, both) == (("above",), ("above", "below"))


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def test_one_tap_by_hand():
    # w 10, then the track gap 0.30, tracks S and D (0.30 + 0.20 + 0.30),
    # the tap gap 0.25 and the tap edge to its contact 0.06
    layout = draw.new_layout()
    cell = mos.mos(layout, w=10.0, l=0.5, fingers=2)
    assert latchup.measure(layout, cell) == {"LU.2": pytest.approx(11.41, abs=0.001)}


def test_two_taps_by_hand():
    # one finger, so one head level: head gap 0.25, head 0.33, track gap
    # 0.25, gate track 0.30, tap gap 0.25 and 0.06 to the contact give 1.44
    # below; 1.41 above as in test_one_tap_by_hand; the worst point lies
    # where the two reaches meet, (20 + 1.41 + 1.44) / 2 = 11.425
    layout = draw.new_layout()
    cell = mos.mos(layout, device="pfet_01v8", w=20.0, l=0.5, fingers=1)
    assert latchup.measure(layout, cell) == {"LU.3": pytest.approx(11.425, abs=0.001)}


# ----------------------------------------------------------------------------
# The measurement on drawn shapes
# ----------------------------------------------------------------------------

def rect(cell, name, x1, y1, x2, y2):
    draw.rect(cell, name, x1, y1, x2, y2)


def tap_at(cell, x, y, kind="p"):
    """Contacted tap of 0.41 um with its contact's lower left corner at (x, y)."""
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, "tap", x - 0.12, y - 0.12, x + 0.29, y + 0.29)
    rect(cell, implant, x - 0.25, y - 0.25, x + 0.42, y + 0.42)
    rect(cell, "licon", x, y, x + 0.17, y + 0.17)


def ndiff_at(cell, x1, x2):
    rect(cell, "diff", x1, 0.0, x2, 0.5)
    rect(cell, "nsdm", x1 - 0.125, -0.125, x2 + 0.125, 0.625)


def synthetic(build, tmp_path=None):
    layout = draw.new_layout()
    cell = layout.create_cell("probe")
    build(cell)
    if tmp_path is None:
        return layout, cell
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("gap, passes", [(15.0, True), (15.005, False)])
def test_just_past_the_rule(tmp_path, gap, passes):
    # diffusion from 0 to 2 um, contact starting `gap` from its far edge
    path = synthetic(lambda cell: (ndiff_at(cell, 0.0, 2.0), tap_at(cell, gap, 0.0)), tmp_path)
    if passes:
        assert latchup.check(path, "probe") == {"LU.2": pytest.approx(15.0)}
    else:
        with pytest.raises(latchup.LatchupError, match=r"LU.2: diffusion 15.005 um from a tap contact"):
            latchup.check(path, "probe")


@pytest.mark.parametrize("left, right", [(12.0, 14.0), (14.0, 12.0)])
def test_worst_of_two_in_either_order(left, right):
    # one tap at x 0, one diffusion `left` to its left and one `right` to its right
    def build(cell):
        tap_at(cell, 0.0, 0.0)
        ndiff_at(cell, -left - 1.0, -left)
        ndiff_at(cell, 0.17 + right, 0.17 + right + 1.0)

    layout, cell = synthetic(build)
    assert latchup.measure(layout, cell) == {"LU.2": pytest.approx(max(left, right) + 1.0)}


def test_reach_does_not_jump_a_well():
    def build(cell, wall):
        tap_at(cell, 0.0, 0.0)
        ndiff_at(cell, 4.0, 5.0)
        if wall:
            rect(cell, "nwell", 2.0, -10.0, 3.0, 10.0)

    layout, cell = synthetic(lambda cell: build(cell, False))
    assert latchup.measure(layout, cell) == {"LU.2": pytest.approx(4.83)}

    # around the wall: up past its end at 10 um and down again
    layout, cell = synthetic(lambda cell: build(cell, True))
    assert latchup.measure(layout, cell)["LU.2"] > 19.6


def test_missing_tap_contact_fails():
    def build(cell):
        ndiff_at(cell, 0.0, 1.0)
        rect(cell, "tap", 3.0, 0.0, 3.5, 0.5)
        rect(cell, "psdm", 2.875, -0.125, 3.625, 0.625)

    layout, cell = synthetic(build)
    with pytest.raises(latchup.LatchupError, match="LU.2: no tap contact"):
        latchup.measure(layout, cell)


def test_tap_of_the_wrong_kind_fails():
    layout, cell = synthetic(lambda cell: (ndiff_at(cell, 0.0, 1.0), tap_at(cell, 3.0, 0.0, kind="n")))
    with pytest.raises(latchup.LatchupError, match="LU.2: no tap contact"):
        latchup.measure(layout, cell)


def test_no_diffusion_fails():
    layout, cell = synthetic(lambda cell: tap_at(cell, 0.0, 0.0))
    with pytest.raises(latchup.LatchupError, match="no diffusion"):
        latchup.measure(layout, cell)


def test_diffusion_out_of_search_fails():
    layout, cell = synthetic(lambda cell: (ndiff_at(cell, 0.0, 1.0), tap_at(cell, 50.0, 0.0)))
    with pytest.raises(latchup.LatchupError, match="more than 40.0 um"):
        latchup.measure(layout, cell)


def test_missing_file_fails(tmp_path):
    with pytest.raises(latchup.LatchupError, match="no such file"):
        latchup.check(tmp_path / "absent.gds", "absent")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(latchup.LatchupError, match="not a readable layout"):
        latchup.check(path, "garbled")


def test_missing_cell_fails(tmp_path):
    path = synthetic(lambda cell: (ndiff_at(cell, 0.0, 1.0), tap_at(cell, 3.0, 0.0)), tmp_path)
    with pytest.raises(latchup.LatchupError, match="no cell other"):
        latchup.check(path, "other")


def test_command_line(tmp_path, capsys):
    good = synthetic(lambda cell: (ndiff_at(cell, 0.0, 1.0), tap_at(cell, 3.0, 0.0)), tmp_path)
    assert latchup.main([str(good), "--cell", "probe"]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "PASS probe: LU.2 3.000 um"

    far = tmp_path / "far"
    far.mkdir()
    bad = synthetic(lambda cell: (ndiff_at(cell, 0.0, 1.0), tap_at(cell, 17.0, 0.0)), far)
    assert latchup.main([str(good), str(bad), "--cell", "probe"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].startswith("FAIL probe: LU.2: diffusion 17.000 um")
    assert lines[-1] == "2 cells measured, 1 failed"
