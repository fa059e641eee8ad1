# ----------------------------------------------------------------------------
# test_devices.py   extracted transistors against the catalogue
# ----------------------------------------------------------------------------

import pathlib

import pytest

from mobstone import catalogue, devices

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "devices"


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing, run make to extract it")
    return devices.read(path)


def asked(name):
    parameters = catalogue.CELLS[name].parameters
    return {key: parameters[key] for key in ("device", "w", "l", "fingers")}


# ----------------------------------------------------------------------------
# Extracted cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["nfet_w1p0_l0p5_f2", "nfet_w0p5_l1p0_f4", "pfet_w2p0_l0p15_f8"])
def test_cell_matches_catalogue(name):
    found = extracted(name)
    wanted = asked(name)
    assert len(found) == 1
    assert found[0].model == "sky130_fd_pr__" + wanted["device"]
    assert found[0].w == pytest.approx(wanted["w"])
    assert found[0].l == pytest.approx(wanted["l"])
    assert found[0].fingers == wanted["fingers"]
    assert devices.compare(found, **wanted) == []


# The two nfet cells have w and l exchanged and different finger counts
@pytest.mark.parametrize("name, other", [
    ("nfet_w1p0_l0p5_f2", "nfet_w0p5_l1p0_f4"),
    ("nfet_w0p5_l1p0_f4", "nfet_w1p0_l0p5_f2"),
])
def test_swapped_cell_is_caught(name, other):
    found = extracted(name)
    own = asked(name)
    swapped = asked(other)

    problems = devices.compare(found, **swapped)
    assert [problem.split()[0] for problem in problems] == ["w", "l", str(own["fingers"])]

    assert devices.compare(found, **{**own, "w": swapped["w"], "l": swapped["l"]}) != []
    assert devices.compare(found, **{**own, "fingers": swapped["fingers"]}) != []


def test_total_width_by_hand():
    # 4 fingers of 0.5 um make 2.0 um of gate width
    path = EXTRACTED / "nfet_w0p5_l1p0_f4.spice"
    extracted("nfet_w0p5_l1p0_f4")
    rows = devices.report(path).splitlines()[1:]
    total = sum(float(row.split()[-3]) * int(row.split()[-1]) for row in rows)
    assert total == pytest.approx(2.0)


def test_check_command(capsys):
    for name in catalogue.names():
        if catalogue.CELLS[name].expected():
            extracted(name)
    assert devices.main(["--check", "--folder", str(EXTRACTED)]) == 0
    assert devices.main(["--check", "--folder", str(CASES)]) == 1
    assert "run make" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Comparison limits
# ----------------------------------------------------------------------------

MEASURED = [devices.Device("sky130_fd_pr__nfet_01v8", "G", ("D", "S"), "B", 1.0, 0.5, 2)]


@pytest.mark.parametrize("w, l, fingers, passes", [
    (1.0,   0.5,   2, True),
    (1.005, 0.5,   2, True),
    (1.02,  0.5,   2, False),
    (0.98,  0.5,   2, False),
    (1.0,   0.51,  2, False),
    (1.0,   0.5,   3, False),
])
def test_compare_limits(w, l, fingers, passes):
    assert (devices.compare(MEASURED, "nfet_01v8", w, l, fingers) == []) == passes


def test_compare_wants_exactly_one_device():
    assert devices.compare(MEASURED, "pfet_01v8", 1.0, 0.5, 2) != []
    assert devices.compare(MEASURED * 2, "nfet_01v8", 1.0, 0.5, 2) != []


# ----------------------------------------------------------------------------
# Written netlists
# ----------------------------------------------------------------------------

def test_suffixes_and_continuations():
    found = devices.read(CASES / "suffixes.spice")
    assert [(item.gate, item.diffusion, item.w, item.l, item.fingers) for item in found] == [
        ("G", ("D", "S"), 1.0, 0.5, 3),
        ("D", ("D", "S"), 1.0, 0.5, 1),
    ]


@pytest.mark.parametrize("name, line", [
    ("missing_terminal.spice", 4),
    ("nonnumeric_w.spice",     3),
    ("unknown_line.spice",     4),
    ("empty.spice",            None),
    ("no_subckt.spice",        None),
    ("absent.spice",           None),
])
def test_garbled_input_is_refused(name, line):
    path = CASES / name
    with pytest.raises((ValueError, FileNotFoundError)) as error:
        devices.read(path)
    assert str(path) in str(error.value)
    if line:
        assert f"{path}:{line}:" in str(error.value)
