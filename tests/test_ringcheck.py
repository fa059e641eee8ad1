# ----------------------------------------------------------------------------
# test_ringcheck.py   guard-ring continuity check on good and broken rings
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import klayout.db as kdb
import pytest

from mobstone import catalogue, tech
from mobstone.checks import ringcheck
from mobstone.primitives import guardring

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
CASES = ROOT / "tests" / "cases" / "ring"

RING = 0.5
P_RING = {"kind": "p", "width": 10.0, "height": 5.0, "ring": RING}
N_RING = {"kind": "n", "width": 5.0, "height": 10.0, "ring": RING}
RING_CELLS = catalogue.names(catalogue.RING)

STEP = tech.to_dbu(tech.GRID)
WIDTH_RULES = {"tap": "difftap.1", "li1": "li.1", "met1": "met1.1"}


def draw_ring(parameters=P_RING):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout, guardring.guard_ring(layout, **parameters)


def save(layout, cell, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    layout.write(str(path))
    return path


def index(layout, name):
    return layout.layer(*tech.LAYERS[name])


def region(layout, cell, name):
    return kdb.Region(cell.shapes(index(layout, name)))


def replace(layout, cell, name, shapes):
    layer_shapes = cell.shapes(index(layout, name))
    layer_shapes.clear()
    layer_shapes.insert(shapes)


def frame(layout, cell):
    """Outer and inner (guarded) box of the ring, in dbu."""
    outer = region(layout, cell, "tap").bbox()
    ring = tech.to_dbu(RING)
    return outer, outer.enlarged(-ring, -ring)


def right_side(layout, cell):
    outer, inner = frame(layout, cell)
    return kdb.Box(inner.right, inner.bottom, outer.right, inner.top)


def bottom_cuts(layout, cell, cut):
    """Cuts of the bottom side between the corners, left to right."""
    outer, inner = frame(layout, cell)
    side = kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom)
    found = [polygon.bbox() for polygon in region(layout, cell, cut).each()]
    return sorted((box for box in found if side.contains(box.center())), key=lambda box: box.left)


def expect_fail(path, cell_name, fragment):
    with pytest.raises(ringcheck.RingError) as error:
        ringcheck.check(path, cell_name)
    assert fragment in str(error.value), str(error.value)


# ----------------------------------------------------------------------------
# Edits of a good ring
# ----------------------------------------------------------------------------

def remove_right_side(layout, cell):
    side = right_side(layout, cell)
    for name in ringcheck.RING_LAYERS:
        replace(layout, cell, name, region(layout, cell, name) - kdb.Region(side))
    for name in ringcheck.CONTACTS:
        kept = [polygon for polygon in region(layout, cell, name).each()
                if not side.contains(polygon.bbox().center())]
        replace(layout, cell, name, kdb.Region(kept))


def cut_bottom_side(layout, cell, name):
    outer, inner = frame(layout, cell)
    middle = (inner.left + inner.right) // 2
    slot = kdb.Box(middle, outer.bottom, middle + STEP, inner.bottom)
    replace(layout, cell, name, region(layout, cell, name) - kdb.Region(slot))


def notch_corner(layout, cell, name, neck):
    """Redraw a layer as four rectangles, with the bottom and right sides
    meeting at the lower right inner corner through a square `neck` (dbu)
    wide, or only at the corner point when `neck` is 0."""
    outer, inner = frame(layout, cell)
    sides = kdb.Region()
    sides.insert(kdb.Box(outer.left, outer.bottom, inner.right, inner.bottom))
    sides.insert(kdb.Box(inner.right, inner.bottom, outer.right, outer.top))
    sides.insert(kdb.Box(outer.left, inner.top, inner.right, outer.top))
    sides.insert(kdb.Box(outer.left, inner.bottom, inner.left, inner.top))
    if neck:
        sides.insert(kdb.Box(inner.right, inner.bottom - neck, inner.right + neck, inner.bottom))
    replace(layout, cell, name, sides)


def remove_bottom_cuts(layout, cell, cut, count):
    cuts = bottom_cuts(layout, cell, cut)
    first = len(cuts) // 2
    removed = cuts[first:first + count]
    kept = [polygon for polygon in region(layout, cell, cut).each() if polygon.bbox() not in removed]
    replace(layout, cell, cut, kdb.Region(kept))


def widen_left_inwards(layout, cell, name):
    _, inner = frame(layout, cell)
    strip = kdb.Box(inner.left, inner.bottom, inner.left + STEP, inner.top)
    replace(layout, cell, name, region(layout, cell, name) + kdb.Region(strip))


# ----------------------------------------------------------------------------
# Closed rings
# ----------------------------------------------------------------------------

def test_catalogue_has_rings():
    assert len(RING_CELLS) >= 3, RING_CELLS


@pytest.mark.parametrize("name", RING_CELLS)
def test_built_ring_passes(name):
    path = GDS / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing, run `make` to build the layouts")
    figures = ringcheck.check(path, name)
    assert set(figures) == set(ringcheck.CONTACTS)
    assert all(0 < gap <= ringcheck.PITCH_MAX for gap in figures.values()), figures


@pytest.mark.parametrize("parameters", [P_RING, N_RING], ids=["p", "n"])
def test_drawn_ring_passes(tmp_path, parameters):
    layout, cell = draw_ring(parameters)
    figures = ringcheck.check(save(layout, cell, tmp_path), cell.name)
    assert all(0 < gap <= ringcheck.PITCH_MAX for gap in figures.values()), figures


# ----------------------------------------------------------------------------
# Open rings
# ----------------------------------------------------------------------------

def test_missing_side_fails(tmp_path):
    layout, cell = draw_ring()
    remove_right_side(layout, cell)
    assert region(layout, cell, "tap").count() == 1
    expect_fail(save(layout, cell, tmp_path), cell.name, "tap: 0 holes")


@pytest.mark.parametrize("name", ringcheck.RING_LAYERS)
def test_one_step_gap_fails(tmp_path, name):
    layout, cell = draw_ring()
    cut_bottom_side(layout, cell, name)
    expect_fail(save(layout, cell, tmp_path), cell.name, f"{name}: 0 holes")


@pytest.mark.parametrize("name", ringcheck.RING_LAYERS)
def test_corner_touch_fails(tmp_path, name):
    layout, cell = draw_ring()
    notch_corner(layout, cell, name, neck=0)
    expect_fail(save(layout, cell, tmp_path), cell.name, f"{name}: 0 holes")


# A neck of exactly the minimum width keeps 2 nm after the shrink, one grid
# step less keeps nothing.
@pytest.mark.parametrize("name", ringcheck.RING_LAYERS)
def test_neck_below_min_width_fails(tmp_path, name):
    layout, cell = draw_ring()
    neck = tech.to_dbu(tech.rule(WIDTH_RULES[name])) - STEP
    notch_corner(layout, cell, name, neck)
    expect_fail(save(layout, cell, tmp_path), cell.name, f"{name}: 0 holes")


@pytest.mark.parametrize("name", ringcheck.RING_LAYERS)
def test_neck_at_min_width_passes(tmp_path, name):
    layout, cell = draw_ring()
    neck = tech.to_dbu(tech.rule(WIDTH_RULES[name]))
    notch_corner(layout, cell, name, neck)
    ringcheck.check(save(layout, cell, tmp_path), cell.name)


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

ONE_MISSING = [
    pytest.param("licon", 1, 0.68, id="licon-one"),
    pytest.param("mcon",  1, 0.72, id="mcon-one"),
]

TWO_MISSING = [
    pytest.param("licon", 2, "licon: 1.020 um between contacts", id="licon-two"),
    pytest.param("mcon",  2, "mcon: 1.080 um between contacts",  id="mcon-two"),
]


@pytest.mark.parametrize("cut, count, gap", ONE_MISSING)
def test_one_missing_contact_passes(tmp_path, cut, count, gap):
    layout, cell = draw_ring()
    before = len(bottom_cuts(layout, cell, cut))
    remove_bottom_cuts(layout, cell, cut, count)
    assert len(bottom_cuts(layout, cell, cut)) == before - count

    figures = ringcheck.check(save(layout, cell, tmp_path), cell.name)
    assert figures[cut] == pytest.approx(gap)


@pytest.mark.parametrize("cut, count, fragment", TWO_MISSING)
def test_two_missing_contacts_fail(tmp_path, cut, count, fragment):
    layout, cell = draw_ring()
    remove_bottom_cuts(layout, cell, cut, count)
    expect_fail(save(layout, cell, tmp_path), cell.name, fragment)


def test_gap_at_limit_passes(tmp_path):
    layout, cell = draw_ring()
    remove_bottom_cuts(layout, cell, "licon", 1)
    path = save(layout, cell, tmp_path)
    assert ringcheck.check(path, cell.name, pitch_max=0.68)["licon"] == pytest.approx(0.68)
    with pytest.raises(ringcheck.RingError, match="licon: 0.680 um"):
        ringcheck.check(path, cell.name, pitch_max=0.675)


# ----------------------------------------------------------------------------
# Largest gap
# ----------------------------------------------------------------------------

def places(gaps, start=0.25):
    """Contact places with the given gaps in turn, the last one wrapping round."""
    found = [start]
    for gap in gaps[:-1]:
        found.append(found[-1] + gap)
    return found, sum(gaps)


@pytest.mark.parametrize("gaps", [
    (0.9, 0.3, 0.5),
    (0.3, 0.9, 0.5),
    (0.3, 0.5, 0.9),
    (0.5, 0.3, 0.9),
    (0.9, 0.5, 0.3),
    (0.5, 0.9, 0.3),
], ids=lambda gaps: "-".join(str(gap) for gap in gaps))
def test_largest_gap_any_order(gaps):
    assert ringcheck.largest_gap(*places(gaps)) == pytest.approx(0.9)


def test_largest_gap_few_contacts():
    assert ringcheck.largest_gap([], 30.0) == 30.0
    assert ringcheck.largest_gap([4.0], 30.0) == 30.0


# ----------------------------------------------------------------------------
# Guarded area and missing data
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ringcheck.RING_LAYERS[1:])
def test_hole_inside_tap_hole_fails(tmp_path, name):
    layout, cell = draw_ring()
    widen_left_inwards(layout, cell, name)
    expect_fail(save(layout, cell, tmp_path), cell.name,
                f"{name}: its hole does not enclose the guarded area")


# With no contact at all the gap is the whole centre line, 2 x (10.5 + 5.5) um
@pytest.mark.parametrize("name, fragment", [
    ("tap",   "tap: layer is missing"),
    ("li1",   "li1: layer is missing"),
    ("met1",  "met1: layer is missing"),
    ("licon", "licon: 32.000 um between contacts"),
    ("mcon",  "mcon: 32.000 um between contacts"),
])
def test_missing_layer_fails(tmp_path, name, fragment):
    layout, cell = draw_ring()
    cell.shapes(index(layout, name)).clear()
    expect_fail(save(layout, cell, tmp_path), cell.name, fragment)


def test_missing_file_fails(tmp_path):
    expect_fail(tmp_path / "absent.gds", "absent", "no such file")


def test_garbled_file_fails():
    path = CASES / "garbled.txt"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing"
    expect_fail(path, "garbled", "not a readable layout")


def test_truncated_file_fails(tmp_path):
    layout, cell = draw_ring()
    path = save(layout, cell, tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    expect_fail(path, cell.name, "not a readable layout")


def test_unknown_cell_fails(tmp_path):
    layout, cell = draw_ring()
    other = guardring.name(**N_RING)
    expect_fail(save(layout, cell, tmp_path), other, f"no cell {other}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_check(*paths):
    return subprocess.run([sys.executable, "-m", "mobstone.checks.ringcheck", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_command_line_fails_on_bad_ring(tmp_path):
    good_layout, good_cell = draw_ring(N_RING)
    good = save(good_layout, good_cell, tmp_path)
    bad_layout, bad_cell = draw_ring()
    remove_right_side(bad_layout, bad_cell)
    bad = save(bad_layout, bad_cell, tmp_path)

    result = run_check(good, bad)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith(f"PASS {good_cell.name}: "), result.stdout
    assert lines[1].startswith(f"FAIL {bad_cell.name}: "), result.stdout
    assert "tap: 0 holes" in lines[1], result.stdout
    assert lines[-1] == "2 rings checked, 1 failed", result.stdout


def test_command_line_passes_good_rings(tmp_path):
    paths = []
    for parameters in (P_RING, N_RING):
        layout, cell = draw_ring(parameters)
        paths.append(save(layout, cell, tmp_path))

    result = run_check(*paths)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAIL" not in result.stdout, result.stdout
    assert result.stdout.count("PASS ") == 2, result.stdout
    assert result.stdout.splitlines()[-1] == "2 rings checked, 0 failed", result.stdout
