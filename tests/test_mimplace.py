# ----------------------------------------------------------------------------
# test_mimplace.py   group centroids read from drawn MIM arrays
# ----------------------------------------------------------------------------

import pathlib

import pytest

from mobstone import catalogue, draw, tech
from mobstone.checks import mimplace
from mobstone.primitives import mimarray

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"
GARBLED = ROOT / "tests" / "cases" / "placement" / "garbled.txt"

FOUR = {"w": 4.0, "l": 6.0, "rows": 4, "columns": 4,
        "groups": [(7, "TA", "BA"), (8, "TB", "BB"), (1, "TC", "BC")], "ring": 1, "dummy": "D"}


def save(folder, **parameters):
    layout = draw.new_layout()
    cell = mimarray.mimarray(layout, **parameters)
    path = folder / f"{cell.name}.gds"
    layout.write(str(path))
    return path, cell.name, cell.property("pattern"), mimplace.parse_offsets(cell.property("offsets"))


# ----------------------------------------------------------------------------
# Drawn arrays
# ----------------------------------------------------------------------------

def test_built_arrays_pass(capsys):
    if not BUILT.is_dir():
        pytest.fail("build/gds is missing, run `make` to build the layouts")
    assert mimplace.main(["--built", str(BUILT)]) == 0, capsys.readouterr().out
    count = len(catalogue.names(catalogue.MIM))
    assert count == 6
    assert capsys.readouterr().out.splitlines()[-1] == f"{count} arrays checked, 0 failed"


def test_offsets_by_hand(tmp_path):
    # the group of one unit sits half a pitch below and left of the core
    # centre, and the 7th unit of A the same distance above and right
    path, name, pattern, offsets = save(tmp_path, **FOUR)
    found = mimplace.check(path, name, FOUR["groups"], "D", pattern, offsets)
    assert found.offsets["C"] == pytest.approx((-0.5, -0.5))
    assert found.offsets["A"] == pytest.approx((0.5 / 7, 0.5 / 7))
    assert found.offsets["B"] == pytest.approx((0.0, 0.0))
    pitch_x, pitch_y = found.pitch
    assert pitch_x == pytest.approx(4.0 + mimarray.TAB + mimarray.ENCLOSE + tech.rule("capm.2b"))
    assert pitch_y > 6.0


def test_moved_unit_fails(tmp_path, monkeypatch):
    real = mimarray.assign
    reported = real(4, 4, [7, 8, 1])

    # the wiring follows a grid with one A and one B exchanged, while the
    # report is the generator's own
    def moved(rows, columns, counts):
        grid, offsets = real(rows, columns, counts)
        grid = [list(line) for line in grid]
        grid[0][0], grid[0][1] = grid[0][1], grid[0][0]
        return grid, offsets

    monkeypatch.setattr(mimarray, "assign", moved)
    path, name, _, _ = save(tmp_path, **FOUR)
    pattern = mimarray.pattern_text(reported[0], 1)
    offsets = {mimarray.LETTERS[index]: value for index, value in enumerate(reported[1])}
    with pytest.raises(mimplace.MimPlacementError) as error:
        mimplace.check(path, name, FOUR["groups"], "D", pattern, offsets)
    assert "differs from generator pattern" in str(error.value)
    assert "group A centroid offset" in str(error.value)


@pytest.mark.parametrize("shift, passes", [(1e-6, True), (1e-5, False)])
def test_offset_tolerance(tmp_path, shift, passes):
    path, name, pattern, offsets = save(tmp_path, **FOUR)
    dx, dy = offsets["C"]
    offsets = {**offsets, "C": (dx + shift, dy)}
    if passes:
        mimplace.check(path, name, FOUR["groups"], "D", pattern, offsets)
    else:
        with pytest.raises(mimplace.MimPlacementError, match="group C centroid offset"):
            mimplace.check(path, name, FOUR["groups"], "D", pattern, offsets)


def test_unit_of_no_group_fails(tmp_path):
    path, name, pattern, offsets = save(tmp_path, **FOUR)
    groups = [(7, "TA", "BA"), (8, "TC", "BB"), (1, "TB", "BC")]
    with pytest.raises(mimplace.MimPlacementError, match="fit no group"):
        mimplace.check(path, name, groups, "D", pattern, offsets)


def test_unlabelled_net_fails(tmp_path):
    layout = draw.new_layout()
    cell = mimarray.mimarray(layout, **FOUR)
    cell.shapes(draw.layer(layout, "met5.pin")).clear()
    path = tmp_path / "unlabelled.gds"
    layout.write(str(path))
    with pytest.raises(mimplace.MimPlacementError, match="top plate is on an unlabelled net"):
        mimplace.measure(path, cell.name, FOUR["groups"], "D")


def test_wrong_count_fails(tmp_path):
    path, name, pattern, offsets = save(tmp_path, **FOUR)
    groups = [(6, "TA", "BA"), (8, "TB", "BB"), (1, "TC", "BC")]
    with pytest.raises(mimplace.MimPlacementError, match="group A has 7 units drawn, 6 asked"):
        mimplace.measure(path, name, groups, "D")


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(mimplace.MimPlacementError, match="no such file"):
        mimplace.measure(tmp_path / "absent.gds", "absent", FOUR["groups"], "D")


def test_garbled_file_fails():
    assert GARBLED.is_file()
    with pytest.raises(mimplace.MimPlacementError, match="not a readable layout"):
        mimplace.measure(GARBLED, "garbled", FOUR["groups"], "D")


def test_missing_cell_fails(tmp_path):
    path, _, _, _ = save(tmp_path, **FOUR)
    with pytest.raises(mimplace.MimPlacementError, match="no cell mim_absent"):
        mimplace.measure(path, "mim_absent", FOUR["groups"], "D")


def test_cell_without_units_fails(tmp_path):
    layout = draw.new_layout()
    entry = catalogue.CELLS["nfet_w1p0_l0p5_f2"]
    cell = entry.build(layout)
    path = tmp_path / "nfet.gds"
    layout.write(str(path))
    with pytest.raises(mimplace.MimPlacementError, match="no capm units"):
        mimplace.measure(path, cell.name, FOUR["groups"], "D")


@pytest.mark.parametrize("text", ["", "A:0.1", "A:x,y", "AB:0,0"])
def test_garbled_offsets_fail(text):
    with pytest.raises(mimplace.MimPlacementError, match="offsets"):
        mimplace.parse_offsets(text)


def test_non_array_is_refused():
    with pytest.raises(mimplace.MimPlacementError, match="no MIM array"):
        mimplace.generator_report("nfet_w1p0_l0p5_f2")
