# ----------------------------------------------------------------------------
# test_substitute.py   extracted cell in place of its schematic subcircuit
# ----------------------------------------------------------------------------

import pathlib

import pytest

from mobstone.integrator import substitute

ROOT      = pathlib.Path(__file__).resolve().parents[1]
CASES     = pathlib.Path(__file__).resolve().parent / "cases" / "substitute"
BLOCK     = (CASES / "block.spice").read_text()
EXTRACTED = (CASES / "cell_extracted.spice").read_text()

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM  = "sky130_fd_pr__cap_mim_m3_1"


def test_units_and_widths_by_hand():
    # XM1 m=3, XM2 nf=2, XM3, XC1 m=2 (MF is no multiplier)
    schematic = substitute.joined(BLOCK)
    assert substitute.units(schematic, "cell") == {NFET: 5, PFET: 1, MIM: 2}
    assert substitute.widths(schematic, "cell") == {(NFET, 0.5): 14.0, (PFET, 0.15): 2.0}
    # X8 is a dummy, with its drain on its source
    extracted = substitute.joined(EXTRACTED)
    assert substitute.units(extracted, "cell") == {NFET: 6, PFET: 1, MIM: 2}
    assert substitute.widths(extracted, "cell") == {(NFET, 0.5): 18.0, (PFET, 0.15): 2.0}
    assert substitute.widths(extracted, "cell", active=True) == {(NFET, 0.5): 14.0, (PFET, 0.15): 2.0}


def test_substituted_netlist_keeps_ports_and_devices():
    text = substitute.substitute(BLOCK, EXTRACTED, "cell")
    lines = substitute.joined(text)
    assert substitute.ports(lines, "cell") == ["vdd", "vss", "a", "b", "y"]
    assert substitute.units(lines, "cell") == substitute.units(substitute.joined(EXTRACTED), "cell")
    assert "Cw1 a_10_20# VSS 3.4e-16" in text
    assert "XM1" not in text
    assert substitute.block(lines, "block") == (1, 4)
    assert "xcell vdd vss a b y cell" in text


def test_swapped_ports_fail():
    with pytest.raises(substitute.SubstituteError, match="ports of cell differ"):
        substitute.substitute(BLOCK, (CASES / "cell_swapped.spice").read_text(), "cell")


@pytest.mark.parametrize("text, message", [
    (".subckt other a\n.ends\n", "0 subcircuits named 'cell'"),
    (".subckt cell a\nX1 a a sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n", "has no .ends"),
    (".subckt cell a\n.subckt inner b\n.ends\n.ends\n", "no .ends before the next .subckt"),
    (".subckt cell a\n.ends\n.subckt cell a\n.ends\n", "2 subcircuits named 'cell'"),
    ("+ w=1\n.subckt cell a\n.ends\n", "starts with a continuation line"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(substitute.SubstituteError, match=message):
        substitute.units(substitute.joined(text), "cell")


def test_unreadable_count_fails():
    text = ".subckt cell a b\nX1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=two\n.ends\n"
    with pytest.raises(substitute.SubstituteError, match="m=two is no count"):
        substitute.units(substitute.joined(text), "cell")
    with pytest.raises(substitute.SubstituteError, match="no readable w, l and m"):
        substitute.widths(substitute.joined(text.replace(" w=1", "")), "cell")


def test_command_writes_and_fails(tmp_path, capsys):
    out = tmp_path / "out" / "block.spice"
    assert substitute.main([str(CASES / "block.spice"), str(CASES / "cell_extracted.spice"), "--cell", "cell",
                            "--out", str(out)]) == 0
    assert out.is_file()
    assert substitute.main([str(CASES / "block.spice"), str(tmp_path / "none.spice"), "--cell", "cell",
                            "--out", str(out)]) == 1
    assert "substitute:" in capsys.readouterr().err


def test_extracted_ota_in_the_integrator():
    # the OTA's own extraction, made by make extract
    netlist, extracted = ROOT / "build" / "xschem" / "integrator.spice", ROOT / "build" / "extracted" / "ota.spice"
    for path in (netlist, extracted):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing: run make")
    schematic = substitute.joined(netlist.read_text())
    cell = substitute.joined(extracted.read_text())
    lines = substitute.joined(substitute.substitute(netlist.read_text(), extracted.read_text(), "ota"))

    assert substitute.ports(lines, "ota") == substitute.ports(schematic, "ota")
    assert substitute.units(lines, "ota") == substitute.units(cell, "ota")
    assert substitute.units(lines, "ota")[MIM] == substitute.units(schematic, "ota")[MIM]
    first, last = substitute.block(lines, "ota")
    start, stop = substitute.block(cell, "ota")
    assert last - first == stop - start

    # the drawn devices, dummies aside, carry the schematic's widths at each length
    drawn, wanted = substitute.widths(lines, "ota", active=True), substitute.widths(schematic, "ota")
    assert set(drawn) == set(wanted)
    for key, width in wanted.items():
        assert drawn[key] == pytest.approx(width, rel=0.01), key

    # the rest of the integrator is untouched
    assert substitute.units(lines, "integrator") == substitute.units(schematic, "integrator")
