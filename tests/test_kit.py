# ----------------------------------------------------------------------------
# test_kit.py   model sections of the kit's combined library
# ----------------------------------------------------------------------------

import pathlib

import pytest

from mobstone import kit

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "kit"
LIBRARY = CASES / "library.spice"
ONE = (CASES / "models" / "one.spice").resolve()


def test_section_makes_includes_absolute():
    assert kit.section("aa", LIBRARY) == [".param corner_factor=1", f".include {ONE}"]
    assert kit.section("bb", LIBRARY) == [f".include {ONE}", f".include {ONE}"]


@pytest.mark.parametrize("name, message", [
    ("zz", "0 sections named 'zz'"),
    ("twice", "2 sections named 'twice'"),
    ("missing_include", "none.spice, which is missing"),
    ("nested", "which is not read here"),
    ("wrong_end", "ends as '.endl aa'"),
    ("open", "has no .endl"),
])
def test_faulty_section_fails(name, message):
    with pytest.raises(kit.KitError, match=message):
        kit.section(name, LIBRARY)


def test_missing_library_fails(tmp_path, monkeypatch):
    with pytest.raises(kit.KitError, match="no such file"):
        kit.section("tt", tmp_path / "none.spice")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no such file"):
        kit.library()


def test_kit_section_holds_the_corner_files():
    # the tt section of the combined library: its parameters, the continuous
    # models and the discrete models of the corner
    lines = kit.section("tt")
    included = [pathlib.Path(line.split()[1]).name for line in lines if line.startswith(".include")]
    assert included[:3] == ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice"]
    assert "models_fet.spice" in included and "tt.spice" in included
    assert ".param MC_MM_SWITCH=0" in lines


def test_header_of_a_corner():
    text = kit.header("ss", 125, vdd=1.62)
    assert text.startswith("* header, ss 125 C\n")
    assert text.endswith(".temp 125\n.param vdd=1.62\n")
    assert "parameters_fet_ss.spice" in text
