# ----------------------------------------------------------------------------
# test_arraywiring.py   DAC1 unit spread and node wiring of the array
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess

import pytest

from mobstone import kit
from mobstone.checks import arraywiring

ROOT     = pathlib.Path(__file__).resolve().parents[1]
CASE     = ROOT / "tests" / "cases" / "arraywiring" / "units.spice"
EXTRACTED = ROOT / "build" / "extracted" / "integrator_caps.spice"

# Area coefficient and width offset of the tt models, written out so that
# the hand values below need no kit
HAND = (2e-15, 0.15)
UNIT = 2e-15 * 5.775 ** 2


def edited(tmp_path, *changes):
    """The case with each (pattern, replacement) applied once."""
    text = CASE.read_text()
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
        assert count == 1, pattern
    path = tmp_path / "units.spice"
    path.write_text(text)
    return path


def found(path):
    return arraywiring.units_of(arraywiring.read(path), HAND)


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def test_unit_by_hand():
    units = found(CASE)
    assert units["b1p"] == pytest.approx(UNIT + 100e-18 - 10e-18, abs=1e-22)
    assert units["b4n"] == pytest.approx(UNIT + 116e-18 - 10e-18, abs=1e-22)
    assert len(units) == 14


def test_case_is_within_the_spread():
    width, high, low = arraywiring.spread(found(CASE))
    assert width == pytest.approx(16e-18, abs=1e-22)
    assert high in ("b4p", "b4n") and low not in ("b4p", "b4n")


def test_just_past_the_spread_fails(tmp_path):
    path = edited(tmp_path, (r"^(Cw\d+ b4p vgn) \S+$", r"\g<1> 1.335e-16"))
    lines, failures = arraywiring.report(arraywiring.read(path), HAND)
    assert failures == ["DAC1 units spread 33.5 aF, past 33 aF"]
    assert lines[-7].startswith("spread 33.5 aF (b4p over ")


def test_just_inside_the_spread_passes(tmp_path):
    path = edited(tmp_path, (r"^(Cw\d+ b4p vgn) \S+$", r"\g<1> 1.325e-16"))
    _, failures = arraywiring.report(arraywiring.read(path), HAND)
    assert failures == []


@pytest.mark.parametrize("net, pattern", [("b1p", r"^(Cw\d+ b1p vgn) \S+$"), ("b7n", r"^(Cw\d+ b7n vgp) \S+$")])
def test_largest_unit_is_found_first_or_last(tmp_path, net, pattern):
    path = edited(tmp_path, (pattern, r"\g<1> 1.5e-16"))
    width, high, _ = arraywiring.spread(found(path))
    assert high == net
    assert width == pytest.approx(50e-18, abs=1e-22)


@pytest.mark.parametrize("net, pattern", [("b1p", r"^(Cw\d+ b1p vgn) \S+$"), ("b7n", r"^(Cw\d+ b7n vgp) \S+$")])
def test_smallest_unit_is_found_first_or_last(tmp_path, net, pattern):
    path = edited(tmp_path, (pattern, r"\g<1> 5e-17"))
    width, _, low = arraywiring.spread(found(path))
    assert low == net
    assert width == pytest.approx(66e-18, abs=1e-22)


def test_coupling_to_the_other_ground_counts_against(tmp_path):
    path = edited(tmp_path, (r"^(Cw\d+ vgp b3p) \S+$", r"\g<1> 4e-17"))
    assert found(path)["b3p"] == pytest.approx(UNIT + 100e-18 - 40e-18, abs=1e-22)


def test_long_unit_is_caught(tmp_path):
    # one unit drawn 5.74 um long, as the planted layout fault has it
    path = edited(tmp_path, (r"^(X2 vgn b3p sky130_fd_pr__cap_mim_m3_1) l=5.625", r"\g<1> l=5.74"))
    lines, failures = arraywiring.report(arraywiring.read(path), HAND)
    assert failures and "b3p over" in next(line for line in lines if line.startswith("spread"))


# ----------------------------------------------------------------------------
# Nodes
# ----------------------------------------------------------------------------

def test_nodes_by_hand():
    extracted = arraywiring.read(CASE)
    # vgn: 0.716 fF to its units' bottoms, 0.07 fF to the other units', 20 to
    # vss, 5 to vgp counted twice, 2 to outp; tsp 8; t4f 4 (the larger C4 top)
    total, parts = arraywiring.node_wiring(extracted, "vgn")
    assert total == pytest.approx(44.786e-15, abs=1e-20)
    assert parts == pytest.approx({"vgn": 32.786e-15, "tsp": 8e-15, "t4f": 4e-15}, abs=1e-20)
    # outp: 40 to vss, 6 to outn counted twice, 2 to vgn
    total, _ = arraywiring.node_wiring(extracted, "outp")
    assert total == pytest.approx(54e-15, abs=1e-20)


@pytest.mark.parametrize("larger, pattern", [("t4r", r"^(Cw\d+ t4r vss) \S+$"), ("t4f", r"^(Cw\d+ t4f vss) \S+$")])
def test_larger_carry_top_is_taken(tmp_path, larger, pattern):
    path = edited(tmp_path, (pattern, r"\g<1> 9e-15"))
    _, parts = arraywiring.node_wiring(arraywiring.read(path), "vgp")
    assert larger in parts and parts[larger] == pytest.approx(9e-15, abs=1e-20)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    assert arraywiring.main([str(tmp_path / "none.spice")]) == 1


def test_garbled_value_fails(tmp_path):
    path = edited(tmp_path, (r"^(Cw0 b1p vgn) \S+$", r"\g<1> lots"))
    with pytest.raises(arraywiring.ArrayWiringError, match="lots is not a number"):
        arraywiring.read(path)


def test_missing_unit_net_fails(tmp_path):
    path = edited(tmp_path, (r" b3n b4n", " b4n"))
    with pytest.raises(arraywiring.ArrayWiringError, match="no net b3n, the bottom of DAC1 unit 3n"):
        found(path)


def test_unit_on_the_wrong_ground_fails(tmp_path):
    path = edited(tmp_path, (r"^X1 vgn b2p", "X1 vgp b2p"))
    with pytest.raises(arraywiring.ArrayWiringError, match="x1 has its bottom on b2p and its top on vgp, not on vgn"):
        found(path)


def test_other_cell_fails(tmp_path):
    path = edited(tmp_path, (r"^\.subckt integrator_caps", ".subckt other"))
    with pytest.raises(arraywiring.ArrayWiringError, match="integrator_caps"):
        arraywiring.read(path)


def test_resistor_fails(tmp_path):
    path = edited(tmp_path, (r"^\.ends", "R1 vgn vgn_1 10\n.ends"))
    with pytest.raises(arraywiring.ArrayWiringError, match="not a capacitor"):
        arraywiring.read(path)


# ----------------------------------------------------------------------------
# Second opinion from ngspice
# ----------------------------------------------------------------------------

def test_unit_against_ngspice(tmp_path):
    """b1p driven alone with vgn and vgp held; the charge difference is its effective capacitance."""
    deck = tmp_path / "unit.sp"
    ports = arraywiring.read(CASE).ports
    # every other port at AC ground through a source that reads its current
    sources = [f"Vdrive {port} 0 0 ac 1" if port == "b1p" else f"V{port} {port} 0 0" for port in ports]
    deck.write_text("\n".join([
        "* effective capacitance of b1p",
        kit.header("tt", 27).rstrip(),
        f".include {CASE}",
        "X1 " + " ".join(ports) + " integrator_caps",
        *sources,
        ".control",
        "set num_threads=1",
        "ac lin 1 1e6 1e6",
        "let own = imag(i(vvgn)) / (2 * pi * 1e6)",
        "let other = imag(i(vvgp)) / (2 * pi * 1e6)",
        "let effective = abs(own) - abs(other)",
        "print effective",
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    match = re.search(r"^effective = (\S+)", result.stdout, re.MULTILINE)
    assert match, result.stdout[-2000:] + result.stderr[-2000:]
    simulated = float(match.group(1))
    checked = arraywiring.units_of(arraywiring.read(CASE), HAND)["b1p"]
    assert simulated == pytest.approx(checked, abs=0.1e-18)


# ----------------------------------------------------------------------------
# The built array
# ----------------------------------------------------------------------------

def test_built_array(capsys):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing, run make to extract integrator_caps")
    status = arraywiring.main([str(EXTRACTED)])
    printed = capsys.readouterr()
    assert status == 0, printed.out + printed.err
