# ----------------------------------------------------------------------------
# test_ota_placement.py   centroids of multi-device blocks and the OTA
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import klayout.db as kdb
import pytest

from mobstone import draw, tech
from mobstone.checks import placement
from mobstone.integrator import ota_layout
from mobstone.primitives import pattern

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "placement"

L = 0.5
W = 1.0
STEP = tech.to_dbu(tech.GRID)
NM = 1e-3

# A and B share gate g, C and D gate h, and E is a diode
DEVICES = {
    "A": placement.Terminals("da", "g", "vss"),
    "B": placement.Terminals("db", "g", "vss"),
    "C": placement.Terminals("dc", "h", "vss"),
    "D": placement.Terminals("dd", "h", "vss"),
    "E": placement.Terminals("e", "e", "vss"),
}
GROUPS = (("A", "B"), ("C", "D"))
SPEC = placement.BlockSpec("block", DEVICES, GROUPS)
ROWS = ("ABBA", "CDDC", "E")

LABELLED_OFFSETS = {"ota_sinks": (0.0, 0.0), "ota_sources": (0.0, 0.0)}


def row_section(fingers, strips=None, gates=None):
    """One nfet row of the block, with a dummy at each end as ota_layout draws them."""
    drains = {device: DEVICES[device].drain for device in fingers}
    if strips is None:
        strips = pattern.strip_nets(list(fingers), drains, "vss")
    if gates is None:
        gates = [DEVICES[device].gate for device in fingers]
    gates, strips = ota_layout.with_dummies(gates, strips, 1)
    return ota_layout.Section("nfet_01v8", W, L, gates, strips, "vss")


def label_tracks(block, skip=()):
    """A met2.label text on every track of a block, the net names the OTA's blocks lack."""
    layer = draw.layer(block.cell.layout(), "met2.label")
    for track in block.tracks:
        if track.net not in skip:
            block.cell.shapes(layer).insert(
                kdb.Text(track.net, kdb.Trans(draw.nm(track.x1 + 0.1), draw.nm(track.middle))))


def draw_block(sections=None, skip=()):
    layout = draw.new_layout()
    block = ota_layout.draw_block(layout, SPEC.cell, sections or [row_section(fingers) for fingers in ROWS])
    label_tracks(block, skip)
    return layout, block.cell


def save(layout, folder, name="block"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def traced(tmp_path, layout, top=SPEC.cell):
    return placement.Wiring(save(layout, tmp_path), top)


def move_finger(layout, cell, row, position, steps):
    """Move the poly over one gate, counted from the left of its row (dummies included), by grid steps."""
    poly = cell.shapes(layout.layer(*tech.LAYERS["poly"]))
    gates = kdb.Region(cell.shapes(layout.layer(*tech.LAYERS["diff"]))) & kdb.Region(poly)
    rows = sorted({box.bottom for box in (item.bbox() for item in gates.each())})
    chosen = sorted((item.bbox() for item in gates.each() if item.bbox().bottom == rows[row]),
                    key=lambda box: box.left)[position]
    for shape in list(poly.each()):
        if shape.bbox().overlaps(chosen):
            shape.transform(kdb.Trans(steps * STEP, 0))


def expect_fail(action, fragments):
    with pytest.raises(placement.PlacementError) as error:
        action()
    for fragment in [fragments] if isinstance(fragments, str) else fragments:
        assert fragment in str(error.value), str(error.value)
    return error.value


# ----------------------------------------------------------------------------
# Block of several devices
# ----------------------------------------------------------------------------

def test_block_passes(tmp_path):
    found = placement.check_block(traced(tmp_path, draw_block()[0]), SPEC)
    assert found.counts() == {"X": 6, "A": 2, "B": 2, "C": 2, "D": 2, "E": 1}
    for group in found.groups:
        assert group.offset == pytest.approx((0.0, 0.0), abs=NM / 10), group.summary()


def test_rows_assign_devices(tmp_path):
    found = placement.measure_block(traced(tmp_path, draw_block()[0]), SPEC)
    drawn = {}
    for finger in found.fingers:
        drawn.setdefault(finger.row, []).append(finger.device)
    assert ["".join(devices) for _, devices in sorted(drawn.items())] == ["XABBAX", "XCDDCX", "XEX"]


# Each device has two fingers, so moving one of A's by 2 steps moves its
# centroid by one step (at the limit) and by 4 steps two (one past it).
@pytest.mark.parametrize("steps, passes", [(2, True), (4, False), (-2, True), (-4, False)])
def test_moved_finger(tmp_path, steps, passes):
    layout, cell = draw_block()
    move_finger(layout, cell, 0, 1, steps)
    wiring = traced(tmp_path, layout)
    group = placement.measure_block(wiring, SPEC).groups[0]
    assert group.offset == pytest.approx((abs(steps) * tech.GRID / 2, 0.0), abs=NM / 10)
    if passes:
        placement.check_block(wiring, SPEC)
    else:
        error = expect_fail(lambda: placement.check_block(wiring, SPEC),
                            ("A at (", "offset (0.010, 0.000) um, more than 0.005 um", "worst A/B"))
        assert [item.name for item in error.placement.groups] == ["A/B", "C/D"]


# Unequal offsets of the two groups, in both orders
@pytest.mark.parametrize("a_steps, c_steps, worst, failing", [
    (4, 8, "C/D", ["A/B", "C/D"]),
    (8, 4, "A/B", ["A/B", "C/D"]),
    (2, 4, "C/D", ["C/D"]),
    (4, 2, "A/B", ["A/B"]),
    (2, 0, "A/B", []),
    (0, 2, "C/D", []),
])
def test_worst_group(tmp_path, a_steps, c_steps, worst, failing):
    layout, cell = draw_block()
    move_finger(layout, cell, 0, 1, a_steps)
    move_finger(layout, cell, 1, 1, c_steps)
    wiring = traced(tmp_path, layout)
    found = placement.measure_block(wiring, SPEC)
    assert [group.offset[0] for group in found.groups] == pytest.approx(
        [a_steps * tech.GRID / 2, c_steps * tech.GRID / 2], abs=NM / 10)
    assert found.worst.name == worst
    if not failing:
        assert placement.check_block(wiring, SPEC).summary().endswith(f"worst {worst}")
        return
    error = expect_fail(lambda: placement.check_block(wiring, SPEC), f"worst {worst}")
    for name in ("A/B", "C/D"):
        assert (f"{name[0]} at (" in str(error)) is (name in failing), str(error)


def test_group_of_three(tmp_path):
    layout, cell = draw_block()
    move_finger(layout, cell, 1, 1, 4)
    spec = placement.BlockSpec(SPEC.cell, DEVICES, (("A", "B", "C", "D"),))
    error = expect_fail(lambda: placement.check_block(traced(tmp_path, layout), spec),
                        ("D at (", "offset (0.010, ", "worst A/B/C/D"))
    assert error.placement.groups[0].offset[1] > 1.0


# ----------------------------------------------------------------------------
# Faulty blocks and inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("skip, fragments", [
    (("db",), ("row 1 finger 3 (x ", "its right strip is on an unlabelled net")),
    (("h",), ("row 2 finger 2 (x ", "its gate is on an unlabelled net")),
], ids=["strip", "gate"])
def test_unlabelled_net_fails(tmp_path, skip, fragments):
    layout, _ = draw_block(skip=skip)
    expect_fail(lambda: placement.check_block(traced(tmp_path, layout), SPEC), fragments)


def test_finger_fitting_no_device_fails(tmp_path):
    sections = [row_section("ABB", strips=["vss", "da", "db", "vss"]), row_section("CDDC"), row_section("E")]
    layout, _ = draw_block(sections)
    expect_fail(lambda: placement.check_block(traced(tmp_path, layout), SPEC),
                ("row 1 finger 3 (x ", "strips on da and db, gate on g, which fit no device"))


def test_wrong_gate_fails(tmp_path):
    sections = [row_section("ABBA", gates=["g", "g", "h", "g"]), row_section("CDDC"), row_section("E")]
    layout, _ = draw_block(sections)
    expect_fail(lambda: placement.check_block(traced(tmp_path, layout), SPEC),
                ("row 1 finger 4 (x ", "strips on db and vss, gate on h, which fit no device"))


def test_device_without_fingers_fails(tmp_path):
    layout, _ = draw_block([row_section(fingers) for fingers in ("ABBA", "CDDC")])
    expect_fail(lambda: placement.check_block(traced(tmp_path, layout), SPEC), "device E has no fingers")


def test_unknown_group_member_fails(tmp_path):
    spec = placement.BlockSpec(SPEC.cell, DEVICES, (("A", "F"),))
    expect_fail(lambda: placement.check_block(traced(tmp_path, draw_block()[0]), spec),
                "group member F is not a device of the block")


def test_missing_block_cell_fails(tmp_path):
    wiring = traced(tmp_path, draw_block()[0])
    spec = placement.BlockSpec("ota_absent", DEVICES, GROUPS)
    expect_fail(lambda: placement.check_block(wiring, spec), "no cell ota_absent")


def test_block_not_placed_fails(tmp_path):
    layout, _ = draw_block()
    top = layout.create_cell("top")
    draw.rect(top, "met1", 0.0, 0.0, 1.0, 1.0)
    expect_fail(lambda: placement.check_block(traced(tmp_path, layout, "top"), SPEC),
                "block is not placed in top, once expected")


def test_block_placed_twice_fails(tmp_path):
    layout, cell = draw_block()
    top = layout.create_cell("top")
    for x in (0, 200000):
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, 0)))
    expect_fail(lambda: placement.check_block(traced(tmp_path, layout, "top"), SPEC),
                "block is placed 2 times in top, once expected")


def test_missing_top_cell_fails(tmp_path):
    expect_fail(lambda: traced(tmp_path, draw_block()[0], "ota"), "no cell ota")


def test_missing_file_fails(tmp_path):
    expect_fail(lambda: placement.Wiring(tmp_path / "absent.gds", "ota"), "no such file")


def test_garbled_file_fails():
    path = CASES / "garbled.txt"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing"
    expect_fail(lambda: placement.Wiring(path, "ota"), "not a readable layout")


# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sizes():
    return ota_layout.read_sizes()


@pytest.fixture(scope="module")
def ota_gds(tmp_path_factory, sizes):
    layout = draw.new_layout()
    ota_layout.ota(layout, sizes)
    return save(layout, tmp_path_factory.mktemp("ota"), ota_layout.NAME)


@pytest.fixture(scope="module")
def labelled_gds(tmp_path_factory, sizes):
    """The OTA with every block track labelled, through a wrapper of ota_layout.draw_block."""
    original = ota_layout.draw_block

    def labelled(*arguments, **options):
        block = original(*arguments, **options)
        label_tracks(block)
        return block

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(ota_layout, "draw_block", labelled)
        layout = draw.new_layout()
        ota_layout.ota(layout, sizes)
    return save(layout, tmp_path_factory.mktemp("labelled"), ota_layout.NAME)


def test_ota_pair_passes(ota_gds):
    name = placement.ota_pair_cell(ota_gds)
    found = placement.check(ota_gds, name, device=placement.OTA_PAIR_DEVICE)
    assert abs(found.dx) <= tech.GRID and abs(found.dy) <= tech.GRID, found.summary()


@pytest.mark.parametrize("cell", list(placement.OTA_BLOCKS))
def test_ota_groups_pass(ota_gds, cell):
    spec = next(item for item in placement.ota_specs() if item.cell == cell)
    placement.check_block(placement.Wiring(ota_gds, placement.OTA), spec)


@pytest.mark.parametrize("cell", list(placement.OTA_BLOCKS))
def test_labelled_ota_groups_pass(labelled_gds, cell):
    spec = next(item for item in placement.ota_specs() if item.cell == cell)
    placement.check_block(placement.Wiring(labelled_gds, placement.OTA), spec)


def test_labelled_ota_fingers_follow_schematic(labelled_gds, sizes):
    wiring = placement.Wiring(labelled_gds, placement.OTA)
    for spec in placement.ota_specs():
        found = placement.measure_block(wiring, spec)
        counts = found.counts()
        assert counts.pop(placement.DUMMY) == 2 * len({finger.row for finger in found.fingers})
        assert counts == {device: sizes[device]["m"] for device in spec.devices}, spec.cell
        assert found.worst.offset == pytest.approx(LABELLED_OFFSETS[spec.cell], abs=NM), found.summary()


def test_switched_capacitors_mirror_each_other(ota_gds, sizes):
    layout = kdb.Layout()
    layout.read(str(ota_gds))
    top = layout.cell(ota_layout.NAME)
    side = round(sizes["XCSA"]["w"], 4)
    found = []
    for instance in top.each_inst():
        plates = kdb.Region(instance.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["capm"])))
        if plates.count() == 1 and round(plates.bbox().width() * tech.DBU, 4) == side:
            found.append((instance.dbbox(), instance.trans.is_mirror(), instance.cell.name))
    assert len(found) == 2, found
    (left, left_mirrored, left_cell), (right, right_mirrored, right_cell) = sorted(found, key=lambda item: item[0].left)
    assert (left_mirrored, right_mirrored) == (False, True)
    assert left.bottom == pytest.approx(right.bottom, abs=NM) and left.top == pytest.approx(right.top, abs=NM)
    assert left.width() == pytest.approx(right.width(), abs=NM)
    assert left_cell.split("$")[0] == right_cell.split("$")[0]


def run_check(*arguments):
    return subprocess.run([sys.executable, "-m", "mobstone.checks.placement", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_command_line_on_labelled_ota(labelled_gds):
    result = run_check("--ota", labelled_gds)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("PASS ota_pair: ppair_cross_"), result.stdout
    assert lines[1].startswith("PASS ota_sinks: XNSA at ("), result.stdout
    assert "offset (0.000, 0.000) um; worst XNSA/XNSB" in lines[1], result.stdout
    assert lines[2].startswith("PASS ota_sources: XPTA at ("), result.stdout
    assert "offset (0.000, 0.000) um; worst XPTA/XPTB" in lines[2], result.stdout
    assert lines[-1] == "3 cells checked, 0 failed", result.stdout


def test_command_line_on_garbled_ota():
    result = run_check("--ota", CASES / "garbled.txt")
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 4 and all(line.startswith("FAIL ") for line in lines[:3]), result.stdout
    assert all("not a readable layout" in line for line in lines[:3]), result.stdout
    assert lines[-1] == "3 cells checked, 3 failed", result.stdout
