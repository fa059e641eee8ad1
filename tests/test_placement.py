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
from mobstone.primitives import diffpair, guardring, mirror, pattern, row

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
# Threshold flavour
# ----------------------------------------------------------------------------

LVT_CELLS = {
    "nmirror": (mirror.mirror,     {"device": "nfet_01v8_lvt", "ratio": (1, 4), "unit": 2}),
    "pmirror": (mirror.mirror,     {"device": "pfet_01v8_lvt", "w": 2.0, "l": 0.35, "ratio": (2, 3), "unit": 2}),
    "npair":   (diffpair.diffpair, {"device": "nfet_01v8_lvt", "style": "cross", "w": 0.5, "l": 1.0}),
    "ppair":   (diffpair.diffpair, {"device": "pfet_01v8_lvt", "fingers": 4, "body": "source"}),
}


def draw_lvt(kind):
    function, parameters = LVT_CELLS[kind]
    layout = draw.new_layout()
    return layout, function(layout, **parameters), parameters["device"]


@pytest.mark.parametrize("kind", LVT_CELLS)
def test_lvt_cell_passes(tmp_path, kind):
    layout, cell, device = draw_lvt(kind)
    claimed = cell.property("pattern")
    found = placement.check(save(layout, cell, tmp_path), cell.name, claimed, device=device)
    assert found.flavour == "lvt"
    assert {finger.flavour for finger in found.fingers} == {"lvt"}
    assert found.summary().endswith(f"pattern {claimed}, lvt")


# An lvt cell held against its standard device, and a standard cell against the lvt one
@pytest.mark.parametrize("name, device, drawn", [
    ("nmirror_lvt_1to4_w1p0_l0p5_u2_d1", "nfet_01v8", "lvt"),
    ("nmirror_1to4_w1p0_l0p5_u2_d1",     "nfet_01v8_lvt", "standard"),
    ("ppair_lvt_abba_w1p0_l0p5_f4_d1_sourcebody", "pfet_01v8", "lvt"),
    ("ppair_abba_w2p0_l0p5_f4_d1_sourcebody",     "pfet_01v8_lvt", "standard"),
])
def test_wrong_flavour_fails(tmp_path, name, device, drawn):
    if name in catalogue.CELLS:
        layout, cell = draw_entry(name)
    else:
        layout, cell, _ = draw_lvt({"n": "nmirror", "p": "ppair"}[name[0]])
    assert cell.name == name
    wanted = tech.DEVICES[device]["flavour"] or "standard"
    with pytest.raises(placement.PlacementError) as error:
        placement.check(save(layout, cell, tmp_path), name, cell.property("pattern"), device=device)
    assert str(error.value) == f"fingers drawn {drawn}, {device} is {wanted}"


def test_unknown_device_fails(tmp_path):
    layout, cell, _ = draw_lvt("nmirror")
    with pytest.raises(placement.PlacementError) as error:
        placement.check(save(layout, cell, tmp_path), cell.name, device="nokit_fet")
    assert str(error.value).startswith("device 'nokit_fet' is not one of nfet_01v8, ")


def lvtn_layer(layout):
    return layout.layer(*tech.LAYERS["lvtn"])


def gate_boxes(layout, cell):
    gates = kdb.Region(cell.shapes(layout.layer(*tech.LAYERS["diff"]))) & kdb.Region(
        cell.shapes(layout.layer(*tech.LAYERS["poly"])))
    return sorted((item.bbox() for item in gates.each()), key=lambda box: box.left)


def test_finger_partly_under_lvtn_fails(tmp_path):
    layout, cell = draw_fingers("row_partial", "ABBA")
    first = gate_boxes(layout, cell)[0]
    cell.shapes(lvtn_layer(layout)).insert(kdb.Box(first.left - 1000, first.bottom - 1000,
                                                   first.center().x, first.top + 1000))
    expect_fail(save(layout, cell, tmp_path), cell.name, ("row 1 finger 1 (x ", "its gate is partly under lvtn"))


# One device under the marker and the other not, in both orders
@pytest.mark.parametrize("marked, listed", [
    ("A", "lvt: A; standard: B"),
    ("B", "lvt: B; standard: A"),
])
def test_mixed_flavours_fail(tmp_path, marked, listed):
    fingers = "AABB"
    layout, cell = draw_fingers("row_mixed", fingers)
    for box, label in zip(gate_boxes(layout, cell), fingers):
        if label == marked:
            cell.shapes(lvtn_layer(layout)).insert(box.enlarged(180, 180))
    error = expect_fail(save(layout, cell, tmp_path), cell.name, "fingers of more than one threshold flavour")
    assert f"({listed})" in str(error)


def test_built_lvt_flavour_follows_catalogue():
    for name in MATCHED:
        assert placement.generator_device(name) == catalogue.CELLS[name].parameters["device"]
    assert placement.generator_device("nmirror_absent") is None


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
