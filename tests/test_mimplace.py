# ----------------------------------------------------------------------------
# test_mimplace.py   group centroids read from drawn MIM arrays
# ----------------------------------------------------------------------------

import pathlib

import pytest

from mobstone import catalogue, draw, tech
from mobstone.checks import mimplace
from mobstone.integrator import caps_layout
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
# Free core places
# ----------------------------------------------------------------------------

LONE = {"w": 4.0, "l": 4.0, "rows": 2, "columns": 2, "groups": [(1, "T", "B")], "ring": 1, "dummy": "D"}


def test_free_places_are_measured_from_the_core_centre(tmp_path):
    # the lone unit sits half a pitch off the core centre, which only the
    # ring places, because the unit alone spans no core
    path, name, pattern, offsets = save(tmp_path, **LONE)
    assert offsets["A"] == pytest.approx((-0.5, -0.5))
    found = mimplace.check(path, name, LONE["groups"], "D", pattern, offsets, ring=1)
    assert found.pattern == "XXXX/XAXX/XXXX/XXXX"
    with pytest.raises(mimplace.MimPlacementError, match="group A centroid offset"):
        mimplace.check(path, name, LONE["groups"], "D", pattern, offsets)


def test_ring_past_the_grid_fails(tmp_path):
    path, name, _, _ = save(tmp_path, **LONE)
    with pytest.raises(mimplace.MimPlacementError, match="leaves no core"):
        mimplace.measure(path, name, LONE["groups"], "D", ring=2)


# ----------------------------------------------------------------------------
# Capacitor array region
# ----------------------------------------------------------------------------

REGION = BUILT / f"{caps_layout.NAME}.gds"


def region_file(folder):
    layout = draw.new_layout()
    cell = caps_layout.caps(layout)
    path = folder / f"{cell.name}.gds"
    layout.write(str(path))
    return path, caps_layout.report(cell)


def swap_in_first_row(monkeypatch, columns):
    """Draw the first array of `columns` columns with its first two core units exchanged."""
    real = mimarray.assign
    done = []

    def moved(rows, width, counts):
        grid, offsets = real(rows, width, counts)
        if width == columns and not done:
            done.append(True)
            grid = [list(line) for line in grid]
            grid[0][0], grid[0][1] = grid[0][1], grid[0][0]
        return grid, offsets

    monkeypatch.setattr(mimarray, "assign", moved)


def test_built_region_passes(capsys):
    if not REGION.is_file():
        pytest.fail("build/gds/integrator_caps.gds is missing, run `make` to build the layouts")
    assert mimplace.main(["--region", str(REGION)]) == 0, capsys.readouterr().out
    assert capsys.readouterr().out.splitlines()[-1] == "1 regions checked, 0 failed"


def test_region_groups_sit_on_their_centroids(tmp_path):
    path, (centroids, counts) = region_file(tmp_path)
    assert len(counts) == 20
    assert sum(counts.values()) == 120
    summary = mimplace.region(path, caps_layout.NAME, centroids, counts)
    assert summary.startswith("20 groups on their reported centroids")


def test_region_moved_dac_unit_fails(tmp_path, monkeypatch):
    # two DAC1 units of half p exchanged, against the report of a clean drawing
    centroids, counts = mimplace.region_report()
    swap_in_first_row(monkeypatch, caps_layout.LINES)
    path, _ = region_file(tmp_path)
    with pytest.raises(mimplace.MimPlacementError) as error:
        mimplace.region(path, caps_layout.NAME, centroids, counts)
    assert "XC6P centroid" in str(error.value)
    assert "does not mirror" in str(error.value)


def test_region_halves_must_mirror(tmp_path, monkeypatch):
    # the drawing's own report follows the moved units, so only the mirror fails
    swap_in_first_row(monkeypatch, caps_layout.LINES)
    path, (centroids, counts) = region_file(tmp_path)
    with pytest.raises(mimplace.MimPlacementError, match="XC6P at .* does not mirror XC6N") as error:
        mimplace.region(path, caps_layout.NAME, centroids, counts)
    assert "centroid" not in str(error.value)


@pytest.mark.parametrize("shift, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_region_tolerance(tmp_path, shift, passes):
    path, (centroids, counts) = region_file(tmp_path)
    x, y = centroids["XCSN"]
    centroids = {**centroids, "XCSN": (x, y + shift)}
    if passes:
        mimplace.region(path, caps_layout.NAME, centroids, counts)
    else:
        with pytest.raises(mimplace.MimPlacementError, match="XCSN centroid"):
            mimplace.region(path, caps_layout.NAME, centroids, counts)


def test_region_count_fails(tmp_path):
    path, (centroids, counts) = region_file(tmp_path)
    with pytest.raises(mimplace.MimPlacementError, match="XCFP has 30 units drawn, 29 reported"):
        mimplace.region(path, caps_layout.NAME, centroids, {**counts, "XCFP": 29})


def test_region_missing_and_garbled_files_fail(tmp_path, capsys):
    assert mimplace.main(["--region", str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().out
    assert mimplace.main(["--region", str(GARBLED)]) == 1
    assert "not a readable layout" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [[], ["--built", "build/gds", "--region", "x.gds"]])
def test_one_target_is_asked(argv):
    with pytest.raises(SystemExit):
        mimplace.main(argv)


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
