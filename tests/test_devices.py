# ----------------------------------------------------------------------------
# test_devices.py   extracted transistors against the catalogue
# ----------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from mobstone import catalogue
from mobstone.checks import devices
from mobstone.primitives import mimarray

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

@pytest.mark.parametrize("name", ["nfet_w1p0_l0p5_f2", "nfet_w0p5_l1p0_f4", "pfet_w2p0_l0p15_f8",
                                  "nfet_lvt_w1p0_l0p5_f2", "nfet_lvt_w0p5_l1p0_f4", "pfet_lvt_w2p0_l0p35_f8"])
def test_cell_matches_catalogue(name):
    found = extracted(name)
    wanted = asked(name)
    assert len(found) == 1
    assert found[0].model == "sky130_fd_pr__" + wanted["device"]
    assert found[0].w == pytest.approx(wanted["w"])
    assert found[0].l == pytest.approx(wanted["l"])
    assert found[0].fingers == wanted["fingers"]
    assert devices.compare(found, **wanted) == []


# The two nfet cells of each flavour have w and l exchanged and different finger counts
@pytest.mark.parametrize("name, other", [
    ("nfet_w1p0_l0p5_f2", "nfet_w0p5_l1p0_f4"),
    ("nfet_w0p5_l1p0_f4", "nfet_w1p0_l0p5_f2"),
    ("nfet_lvt_w1p0_l0p5_f2", "nfet_lvt_w0p5_l1p0_f4"),
    ("nfet_lvt_w0p5_l1p0_f4", "nfet_lvt_w1p0_l0p5_f2"),
])
def test_swapped_cell_is_caught(name, other):
    found = extracted(name)
    own = asked(name)
    swapped = asked(other)

    problems = devices.compare(found, **swapped)
    assert [problem.split()[0] for problem in problems] == ["w", "l", str(own["fingers"])]

    assert devices.compare(found, **{**own, "w": swapped["w"], "l": swapped["l"]}) != []
    assert devices.compare(found, **{**own, "fingers": swapped["fingers"]}) != []


# An lvt cell held against the standard entry of its size, and the reverse
@pytest.mark.parametrize("name, device, found_instead", [
    ("nfet_lvt_w1p0_l0p5_f2", "nfet_01v8",     "sky130_fd_pr__nfet_01v8_lvt"),
    ("nfet_w1p0_l0p5_f2",     "nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"),
    ("pfet_lvt_w2p0_l0p35_f8", "pfet_01v8",    "sky130_fd_pr__pfet_01v8_lvt"),
])
def test_flavour_swap_is_caught(name, device, found_instead):
    found = extracted(name)
    own = asked(name)
    problems = devices.compare(found, **{**own, "device": device}, net="D")
    assert problems == [f"0 sky130_fd_pr__{device} devices on D, exactly one expected; {found_instead} found instead"]

    expected = [(device, own["w"], own["l"], own["fingers"], "D")]
    unclaimed = devices.mismatches(found, expected)[1:]
    assert len(unclaimed) == 1 and unclaimed[0].startswith(f"{found_instead} gate G")


# The report keeps each device's w and l columns, whichever is the larger
@pytest.mark.parametrize("name, w, l", [
    ("nfet_lvt_w1p0_l0p5_f2", "1.000", "0.500"),
    ("nfet_lvt_w0p5_l1p0_f4", "0.500", "1.000"),
])
def test_lvt_report_columns(name, w, l):
    extracted(name)
    rows = [row.split() for row in devices.report(EXTRACTED / f"{name}.spice").splitlines()]
    assert rows[0][:2] == ["model", "gate"]
    assert [(row[0], row[-3], row[-2]) for row in rows[1:]] == [("sky130_fd_pr__nfet_01v8_lvt", w, l)]


def test_lvt_written_w_and_l_both_orders():
    found = devices.read(CASES / "lvt_w_and_l.spice")
    assert sorted((item.model, item.terminals, item.w, item.l, item.fingers) for item in found) == [
        ("sky130_fd_pr__nfet_01v8_lvt", ("D", "S"), 0.5, 1.0, 2),
        ("sky130_fd_pr__nfet_01v8_lvt", ("D", "T"), 1.0, 0.5, 1),
        ("sky130_fd_pr__pfet_01v8_lvt", ("D", "S"), 0.42, 0.35, 1),
    ]
    table = devices.table(found).splitlines()[1:]
    assert [row.split()[-3:] for row in table] == [["0.500", "1.000", "2"], ["1.000", "0.500", "1"],
                                                    ["0.420", "0.350", "1"]]
    assert devices.compare(found, "nfet_01v8_lvt", 0.5, 1.0, 2, "S") == []
    assert devices.compare(found, "nfet_01v8_lvt", 1.0, 0.5, 2, "S") == [
        "w 0.5 um, catalogue 1 um", "l 1 um, catalogue 0.5 um"]
    assert devices.compare(found, "nfet_01v8_lvt", 0.5, 1.0, 1, "T") == [
        "w 1 um, catalogue 0.5 um", "l 0.5 um, catalogue 1 um"]


def test_unknown_device_name_is_refused():
    with pytest.raises(ValueError, match="device: 'nokit_fet' is not one of cap_mim_m3_1, nfet_01v8, "):
        devices.compare(MEASURED, "nokit_fet", 1.0, 0.5, 2)
    with pytest.raises(ValueError, match="device: 'nokit_fet'"):
        devices.mismatches(MEASURED, [("nokit_fet", 1.0, 0.5, 2)])
    assert devices.model_name("sky130_fd_pr__nfet_01v8_lvt") == "sky130_fd_pr__nfet_01v8_lvt"
    assert devices.model_name("pfet_01v8_lvt") == "sky130_fd_pr__pfet_01v8_lvt"


@pytest.mark.parametrize("name, fragment", [
    ("unknown_model.spice", "X0: model sky130_fd_pr__nokit_fet is not a sky130_fd_pr__ nfet, pfet or cap_mim_m3_1"),
    ("other_flavour.spice", "X1: model sky130_fd_pr__nfet_01v8_hvt is not a transistor of the library"),
])
def test_model_outside_library_is_refused(name, fragment):
    path = CASES / name
    with pytest.raises(ValueError) as error:
        devices.read(path)
    assert f"{path}:" in str(error.value)
    assert fragment in str(error.value)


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
# Mirror, pair and switch cells
# ----------------------------------------------------------------------------

MATCHED = (catalogue.names(catalogue.MIRROR) + catalogue.names(catalogue.PAIR)
           + catalogue.names(catalogue.SWITCH))
SWITCH_WIDTHS = {"nfet_01v8": "wn", "pfet_01v8": "wp", "nfet_01v8_lvt": "wn", "pfet_01v8_lvt": "wp"}


def problems_by_net(found, expected):
    """Problems of each expected entry, keyed by its net."""
    return {entry[4]: devices.compare(found, *entry) for entry in expected}


def expected_as(name, other):
    """Transistors of the other cell, drawn at this cell's w and l."""
    own = catalogue.CELLS[name].parameters
    entry = catalogue.CELLS[other]
    parameters = {**entry.parameters, "w": own["w"], "l": own["l"]}
    return catalogue.Entry(entry.name, entry.generator, parameters).expected()


def test_catalogue_has_matched_cells():
    for generator in (catalogue.MIRROR, catalogue.PAIR, catalogue.SWITCH):
        assert catalogue.names(generator), f"no {generator} cells in the catalogue"


@pytest.mark.parametrize("name", MATCHED)
def test_matched_cell_matches_catalogue(name):
    found = extracted(name)
    problems = problems_by_net(found, catalogue.CELLS[name].expected())
    assert all(value == [] for value in problems.values()), problems


# Only the ratio differs, 2 fingers against 8 on each drain
@pytest.mark.parametrize("name, other, expected", [
    ("nmirror_1to4_w1p0_l0p5_u2_d1", "nmirror_4to1_w0p5_l1p0_u2_d1",
     {"DA": ["2 fingers, catalogue 8"], "DB": ["8 fingers, catalogue 2"], "dummy": []}),
    ("nmirror_4to1_w0p5_l1p0_u2_d1", "nmirror_1to4_w1p0_l0p5_u2_d1",
     {"DA": ["8 fingers, catalogue 2"], "DB": ["2 fingers, catalogue 8"], "dummy": []}),
])
def test_swapped_ratio_is_caught(name, other, expected):
    found = extracted(name)
    assert problems_by_net(found, expected_as(name, other)) == expected


# The ABBA and cross pairs have w and l exchanged
@pytest.mark.parametrize("name, other", [
    ("npair_abba_w1p0_l0p5_f2_d1",  "npair_cross_w0p5_l1p0_f2_d1"),
    ("npair_cross_w0p5_l1p0_f2_d1", "npair_abba_w1p0_l0p5_f2_d1"),
])
def test_pair_w_and_l_swap_is_caught(name, other):
    found = extracted(name)
    own = catalogue.CELLS[name].parameters
    swapped = catalogue.CELLS[other].parameters
    parameters = {**own, "w": swapped["w"], "l": swapped["l"]}
    expected = catalogue.Entry(name, catalogue.PAIR, parameters).expected()

    problems = problems_by_net(found, expected)
    assert sorted(problems) == ["DA", "DB", "dummy"]
    for net, found_problems in problems.items():
        assert [problem.split()[0] for problem in found_problems] == ["w", "l"], net


@pytest.mark.parametrize("name, other", [
    ("switch_wn1p0_wp2p0_l0p15_f1", "switch_wn2p0_wp1p0_l0p15_f1"),
    ("switch_wn2p0_wp1p0_l0p15_f1", "switch_wn1p0_wp2p0_l0p15_f1"),
    ("switch_lvt_wn1p0_wp2p0_ln0p15_lp0p35_f1", "switch_lvt_wn2p0_wp1p0_ln0p15_lp0p35_f1"),
    ("switch_lvt_wn2p0_wp1p0_ln0p15_lp0p35_f1", "switch_lvt_wn1p0_wp2p0_ln0p15_lp0p35_f1"),
])
def test_switch_width_swap_is_caught(name, other):
    found = extracted(name)
    own = catalogue.CELLS[name].parameters
    swapped = catalogue.CELLS[other].parameters
    expected = catalogue.CELLS[other].expected()
    assert len(expected) == 2
    for device, w, l, fingers, net in expected:
        width_name = SWITCH_WIDTHS[device]
        problems = devices.compare(found, device, w, l, fingers, net)
        assert problems == [f"w {own[width_name]:g} um, catalogue {swapped[width_name]:g} um"], device


# The lvt switch's nfet and pfet differ in length as well as width
def test_lvt_switch_lengths():
    found = extracted("switch_lvt_wn1p0_wp2p0_ln0p15_lp0p35_f1")
    assert sorted((item.model, item.w, item.l) for item in found) == [
        ("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15), ("sky130_fd_pr__pfet_01v8_lvt", 2.0, 0.35)]
    assert devices.compare(found, "pfet_01v8_lvt", 2.0, 0.15, 1, "A") == ["l 0.35 um, catalogue 0.15 um"]
    assert devices.compare(found, "nfet_01v8_lvt", 1.0, 0.35, 1, "A") == ["l 0.15 um, catalogue 0.35 um"]


def test_cross_pair_dummies():
    found = extracted("npair_cross_w0p5_l1p0_f2_d1")
    dummies = sorted((item.terminals, item.gate, item.fingers) for item in found if devices.is_dummy(item))
    assert dummies == [(("DA", "DA"), "S", 2), (("DB", "DB"), "S", 2)]

    # both nets counted as one entry
    assert devices.compare(found, "nfet_01v8", 0.5, 1.0, 4, devices.DUMMY) == []
    assert devices.compare(found, "nfet_01v8", 0.5, 1.0, 2, devices.DUMMY) == ["4 fingers, catalogue 2"]
    assert devices.compare(found, "nfet_01v8", 0.5, 1.0, 6, devices.DUMMY) == ["4 fingers, catalogue 6"]


def test_missing_dummies_are_reported():
    found = [item for item in extracted("npair_cross_w0p5_l1p0_f2_d1") if not devices.is_dummy(item)]
    assert devices.compare(found, "nfet_01v8", 0.5, 1.0, 4, devices.DUMMY) != []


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
# Unclaimed transistors
# ----------------------------------------------------------------------------

def test_unclaimed_transistor_is_reported():
    found = devices.read(CASES / "extra_transistor.spice")
    expected = catalogue.CELLS["nfet_w1p0_l0p5_f2"].expected()
    assert [devices.compare(found, *entry) for entry in expected] == [[]]
    assert devices.mismatches(found, expected) == [
        "sky130_fd_pr__nfet_01v8 gate G terminals B S w 1 um l 0.5 um 1 fingers,"
        " no catalogue entry claims it"
    ]


def test_every_device_claimed_passes():
    expected = catalogue.CELLS["nfet_w1p0_l0p5_f2"].expected()
    assert devices.mismatches(extracted("nfet_w1p0_l0p5_f2"), expected) == []


def test_check_command_fails_on_unclaimed_transistor(tmp_path, capsys):
    for name in catalogue.names():
        if catalogue.CELLS[name].expected():
            extracted(name)
            shutil.copy(EXTRACTED / f"{name}.spice", tmp_path)
    shutil.copy(CASES / "extra_transistor.spice", tmp_path / "nfet_w1p0_l0p5_f2.spice")

    assert devices.main(["--check", "--folder", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    failed = [line for line in lines if "no catalogue entry claims it" in line]
    assert len(failed) == 1
    assert failed[0].startswith("nfet_w1p0_l0p5_f2 ")
    assert lines[-1].endswith(", 1 failed")


# ----------------------------------------------------------------------------
# Written netlists
# ----------------------------------------------------------------------------

def test_suffixes_and_continuations():
    found = devices.read(CASES / "suffixes.spice")
    assert [(item.gate, item.terminals, item.w, item.l, item.fingers) for item in found] == [
        ("G", ("D", "S"), 1.0, 0.5, 3),
        ("D", ("D", "S"), 1.0, 0.5, 1),
    ]


def test_capacitor_and_resistor_lines():
    found = devices.read(CASES / "passives.spice")
    assert [(item.gate, item.terminals, item.fingers) for item in found] == [("G", ("D", "S"), 1)]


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


@pytest.mark.parametrize("name, wrong", [
    ("capacitor_no_value.spice",   "C0: 2 fields"),
    ("capacitor_word_value.spice", "C1: value rubbish is not a number"),
    ("capacitor_zero.spice",       "C0: value 0 is not positive"),
    ("capacitor_parameter.spice",  "C0: c=1f is a parameter"),
    ("resistor_rubbish.spice",     "rubbish: 2 fields"),
    ("resistor_extra_node.spice",  "R0: 4 fields"),
    ("resistor_negative.spice",    "R0: value -10 is not positive"),
])
def test_garbled_capacitor_or_resistor_is_refused(name, wrong):
    path = CASES / name
    with pytest.raises(ValueError) as error:
        devices.read(path)
    assert str(error.value).startswith(f"{path}:4: {wrong}")


@pytest.mark.parametrize("value, passes", [
    ("0",      False),
    ("1e-300", True),
    ("1a",     True),
])
def test_capacitor_value_limit(value, passes):
    fields = ["C0", "D", "S", value]
    if passes:
        devices.passive(fields, "here")
    else:
        with pytest.raises(ValueError, match="here: C0: value 0 is not positive"):
            devices.passive(fields, "here")


# ----------------------------------------------------------------------------
# MIM arrays with free core places
# ----------------------------------------------------------------------------

FREE = {"w": 4.0, "l": 4.0, "rows": 3, "columns": 3, "groups": [(4, "T", "B")], "ring": 1, "dummy": "D"}


def test_free_places_count_as_dummies():
    found = devices.read(CASES / "mim_free_places.spice")
    assert mimarray.expected(**FREE) == [("cap_mim_m3_1", 4.0, 4.0, 4, "B"), ("cap_mim_m3_1", 4.0, 4.0, 21, "dummy")]
    assert devices.mismatches(found, mimarray.expected(**FREE)) == []


# The array with one free place filled against the drawn one, and the other way round
@pytest.mark.parametrize("case, units, problems", [
    ("mim_free_places",       5, {"B": ["4 fingers, catalogue 5"], "dummy": ["21 fingers, catalogue 20"]}),
    ("mim_free_place_filled", 4, {"B": ["5 fingers, catalogue 4"], "dummy": ["20 fingers, catalogue 21"]}),
])
def test_free_place_drawn_as_unit_is_caught(case, units, problems):
    found = devices.read(CASES / f"{case}.spice")
    expected = mimarray.expected(**{**FREE, "groups": [(units, "T", "B")]})
    assert problems_by_net(found, expected) == problems
