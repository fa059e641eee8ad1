# ----------------------------------------------------------------------------
# test_placement.py   centroid check on drawn mirrors, pairs and rows
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import klayout.db as kdb
import pytest

from mobstone import catalogue, draw, tech
from mobstone.checks import placement
from mobstone.primitives import guardring, mirror, pattern, row

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "placement"

MATCHED = catalogue.names(catalogue.MIRROR) + catalogue.names(catalogue.PAIR)
DRAINS = {"A": "DA", "B": "DB"}
ROW_NETS = ("DA", "DB", "G", "S")

L = 0.5
PITCH = L + row.SD_MID
STEP = tech.to_dbu(tech.GRID)
NM = 1e-3

# Catalogue mirror 1:4 with its fingers sorted instead of interdigitated
SORTED = {"device": "nfet_01v8", "w": 1.0, "l": L, "ratio": (1, 4), "unit": 2, "dummies": 1}
SORTED_NAME = mirror.name(**SORTED)


def save(layout, cell, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    layout.write(str(path))
    return path


def draw_entry(name):
    layout = draw.new_layout()
    return layout, catalogue.CELLS[name].build(layout)


def draw_fingers(name, fingers, strips=None, labels=ROW_NETS, dummies=0, gate="G"):
    """One row drawn as mirror.py does, with the finger order and strip nets given."""
    if strips is None:
        strips = pattern.strip_nets(list(fingers), DRAINS, "S")
    gates, strips = pattern.add_dummies([gate] * len(fingers), strips, dummies, "S")
    layout = draw.new_layout()
    cell = layout.create_cell(name)
    drawn = row.draw_row(cell, "nfet_01v8", 1.0, L, gates, strips)
    row.finish(cell, [drawn])
    row.label_tracks(cell, [drawn], labels)
    return layout, draw.to_origin(cell)


def draw_sorted():
    return draw_fingers(SORTED_NAME, "AA" + "B" * 8, dummies=SORTED["dummies"])


def move_finger(layout, cell, position, steps):
    """Move the poly over one gate, counted from the left, by whole grid steps."""
    poly = cell.shapes(layout.layer(*tech.LAYERS["poly"]))
    gates = kdb.Region(cell.shapes(layout.layer(*tech.LAYERS["diff"]))) & kdb.Region(poly)
    gate = sorted((item.bbox() for item in gates.each()), key=lambda box: box.left)[position]
    for shape in list(poly.each()):
        if shape.bbox().overlaps(gate):
            shape.transform(kdb.Trans(steps * STEP, 0))


def expect_fail(path, cell_name, fragments, generator=None):
    with pytest.raises(placement.PlacementError) as error:
        placement.check(path, cell_name, generator)
    for fragment in [fragments] if isinstance(fragments, str) else fragments:
        assert fragment in str(error.value), str(error.value)
    return error.value


# ----------------------------------------------------------------------------
# Catalogue cells
# ----------------------------------------------------------------------------

def test_catalogue_has_mirrors_and_pairs():
    assert len(MATCHED) >= 6, MATCHED


def test_built_cells_pass(capsys):
    built = ROOT / "build" / "gds"
    if not built.is_dir():
        pytest.fail("build/gds is missing, run `make` to build the layouts")
    assert placement.main(["--built", str(built)]) == 0, capsys.readouterr().out
    assert capsys.readouterr().out.splitlines()[-1] == f"{len(MATCHED)} cells checked, 0 failed"


@pytest.mark.parametrize("name", MATCHED)
def test_catalogue_cell_passes(tmp_path, name):
    layout, cell = draw_entry(name)
    claimed = cell.property("pattern")
    found = placement.check(save(layout, cell, tmp_path), name, claimed)
    assert found.pattern == claimed
    assert abs(found.dx) <= tech.GRID and abs(found.dy) <= tech.GRID, found.summary()


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

# A sits on fingers 0 and 1 and B on 2 and 3, so B - A is two finger
# pitches, 2 x 0.78 = 1.56 um, and the reverse order gives -1.56 um.
@pytest.mark.parametrize("fingers, dx", [("AABB", 2 * PITCH), ("BBAA", -2 * PITCH)])
def test_split_row_offset(tmp_path, fingers, dx):
    assert PITCH == pytest.approx(0.78)
    layout, cell = draw_fingers(f"row_{fingers.lower()}", fingers)
    path = save(layout, cell, tmp_path)

    found = placement.measure(path, cell.name)
    assert found.pattern == fingers
    assert found.dx == pytest.approx(dx, abs=NM)
    assert found.dy == pytest.approx(0.0, abs=NM)

    error = expect_fail(path, cell.name, "offset more than")
    assert error.placement.dx == pytest.approx(dx, abs=NM)


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dx, dy, passes", [
    (tech.GRID,      0.0,            True),
    (0.0,            -tech.GRID,     True),
    (-tech.GRID,     tech.GRID,      True),
    (2 * tech.GRID,  0.0,            False),
    (0.0,            2 * tech.GRID,  False),
    (-2 * tech.GRID, 0.0,            False),
])
def test_limit_one_grid_step(dx, dy, passes):
    assert placement.within_limit(dx, dy) is passes


# Each device of an ABBA row has two fingers, so moving one A finger by
# two grid steps moves the A centroid by one.
@pytest.mark.parametrize("steps, passes", [(2, True), (4, False)])
def test_moved_finger(tmp_path, steps, passes):
    layout, cell = draw_fingers("row_abba", "ABBA")
    move_finger(layout, cell, 0, steps)
    path = save(layout, cell, tmp_path)
    assert placement.measure(path, cell.name).dx == pytest.approx(-steps * tech.GRID / 2, abs=NM / 10)
    if passes:
        placement.check(path, cell.name)
    else:
        expect_fail(path, cell.name, "offset more than")


# ----------------------------------------------------------------------------
# Faulty cells
# ----------------------------------------------------------------------------

def test_sorted_mirror_fails(tmp_path):
    _, generated = draw_entry(SORTED_NAME)
    claimed = generated.property("pattern")
    layout, cell = draw_sorted()
    error = expect_fail(save(layout, cell, tmp_path), cell.name, "offset more than", claimed)
    assert f"drawn pattern XAABBBBBBBBX differs from generator pattern {claimed}" in str(error)
    assert error.placement.dx == pytest.approx(5 * PITCH, abs=NM)


@pytest.mark.parametrize("fingers, strips, labels, fragment", [
    ("AABB", None, ("DA", "G", "S"), ("row 1 finger 3 (x ", "its right strip is on an unlabelled net")),
    ("ABB", ["S", "DA", "DB", "S"], ROW_NETS, ("row 1 finger 2 (x ", "strips on DA and DB")),
    ("AA", None, ("DA", "G", "S"), "device B has no fingers"),
], ids=["unlabelled", "between-drains", "no-b"])
def test_bad_row_fails(tmp_path, fingers, strips, labels, fragment):
    layout, cell = draw_fingers("row_bad", fingers, strips, labels)
    expect_fail(save(layout, cell, tmp_path), cell.name, fragment)


def test_missing_strip_fails(tmp_path):
    layout, cell = draw_fingers("row_cut", "AABB")
    diff = cell.shapes(layout.layer(*tech.LAYERS["diff"]))
    drawn = kdb.Region(diff)
    gates = drawn & kdb.Region(cell.shapes(layout.layer(*tech.LAYERS["poly"])))
    last = max(item.bbox() for item in gates.each())
    diff.clear()
    diff.insert(drawn - kdb.Region(kdb.Box(last.right, last.bottom, drawn.bbox().right, last.top)))
    expect_fail(save(layout, cell, tmp_path), cell.name,
                ("row 1 finger 4 (x ", "no diffusion strip on its right"))


def test_cell_without_gates_fails(tmp_path):
    layout = draw.new_layout()
    cell = guardring.guard_ring(layout, kind="p", width=10.0, height=5.0, ring=0.5)
    expect_fail(save(layout, cell, tmp_path), cell.name, "no gate fingers")


def test_missing_file_fails(tmp_path):
    expect_fail(tmp_path / "absent.gds", "absent", "no such file")


def test_garbled_file_fails():
    path = CASES / "garbled.txt"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing"
    expect_fail(path, "garbled", "not a readable layout")


def test_unknown_cell_fails(tmp_path):
    layout, cell = draw_entry(MATCHED[0])
    expect_fail(save(layout, cell, tmp_path), "nmirror_absent", "no cell nmirror_absent")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_check(*arguments):
    return subprocess.run([sys.executable, "-m", "mobstone.checks.placement", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_command_line_fails_on_sorted_mirror(tmp_path):
    good_name = catalogue.names(catalogue.PAIR)[0]
    good = save(*draw_entry(good_name), tmp_path)
    bad = save(*draw_sorted(), tmp_path)

    result = run_check(good, bad)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith(f"PASS {good_name}: A at ("), result.stdout
    assert "offset (0.000, 0.000) um, pattern XABBAX" in lines[0], result.stdout
    assert lines[1].startswith(f"FAIL {SORTED_NAME}: "), result.stdout
    assert "offset (3.900, 0.000) um" in lines[1], result.stdout
    assert "drawn pattern XAABBBBBBBBX differs from generator pattern XBBBBAABBBBX" in lines[1], result.stdout
    assert lines[-1] == "2 cells checked, 1 failed", result.stdout


def test_command_line_needs_layouts():
    result = run_check()
    assert result.returncode == 1, result.stdout + result.stderr
    assert "no layouts given" in result.stderr
