# ----------------------------------------------------------------------------
# test_regions.py   region sheets of the integrator
# ----------------------------------------------------------------------------

import hashlib
import pathlib
import shutil

import pytest

from mobstone.integrator import probe, schematic, sheets

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "integrator"

# sha256 of cells/integrator/integrator.sch at commit bbc0950, the last
# flat sheet before the regions
FLAT_SHEET = "96d08532cbc86397a3f9a4099d639d68ba8f690e6b0a25c7413df2147117b465"


def leaves(text, top, transparent=()):
    lines = probe.flatten(text, top, transparent).splitlines()
    return lines[1], sorted(lines[2:-1])


@pytest.fixture(scope="module")
def flat_netlist(tmp_path_factory):
    """xschem netlist of every part in one sheet, as the integrator was drawn before its regions."""
    folder = tmp_path_factory.mktemp("flat")
    for name in ("dffr.sym", "dffr.sch", "ota.sym", "ota.sch"):
        shutil.copy(sheets.FOLDER / name, folder)
    flat = sheets.flat_integrator()
    symbols = {f"{sheet.name}.sym": sheets.symbol_text(sheet) for sheet in (sheets.flip_flop(), flat)}
    (folder / "integrator.sym").write_text(symbols["integrator.sym"])
    (folder / "integrator.sch").write_text(sheets.schematic_text(flat, folder, symbols))
    return schematic.netlist(folder / "integrator.sch", folder / "xschem")


@pytest.fixture(scope="module")
def region_netlist(tmp_path_factory):
    return schematic.netlist(sheets.FOLDER / "integrator.sch", tmp_path_factory.mktemp("regions"))


# ----------------------------------------------------------------------------
# The block flattened
# ----------------------------------------------------------------------------

def test_flat_sheet_is_the_one_before_the_regions(tmp_path):
    flat = sheets.flat_integrator()
    symbols = {f"{sheet.name}.sym": sheets.symbol_text(sheet) for sheet in (sheets.flip_flop(), flat)}
    text = sheets.schematic_text(flat, sheets.FOLDER, symbols)
    assert hashlib.sha256(text.encode()).hexdigest() == FLAT_SHEET


def test_flattened_block_keeps_every_device_and_net(flat_netlist, region_netlist):
    before = leaves(flat_netlist.read_text(), "integrator")
    after = leaves(region_netlist.read_text(), "integrator", sheets.SUBCKTS)
    assert len(after[1]) == 460
    assert after == before


def test_regions_add_their_names_unless_transparent(region_netlist):
    _, named = leaves(region_netlist.read_text(), "integrator")
    assert any(line.startswith("xcaps_XCSP ") for line in named)
    assert any(line.startswith("xlogic_xrd1_") for line in named)


# ----------------------------------------------------------------------------
# Region sheets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("region", sorted(sheets.REGIONS))
def test_region_ports_follow_its_table(region, region_netlist):
    spec = sheets.REGIONS[region]
    found = probe.definitions(probe.statements(region_netlist.read_text().splitlines()))
    assert tuple(found[spec.cell].ports) == spec.ports


def test_every_part_belongs_to_one_region():
    flat = sheets.flat_integrator()
    regions = [part.region for _, parts in flat.sections for part in parts]
    assert set(regions) == set(sheets.REGIONS) | {"ota"}
    assert regions.count("ota") == 1


def test_region_counts():
    counted = {}
    for region in sheets.REGIONS:
        sheet = sheets.region_sheet(region)
        counted[region] = sum(len(parts) for _, parts in sheet.sections)
    # 20 capacitors, 50 switches of two transistors, 10 registers and 78 gate transistors
    assert counted == {"caps": 20, "switches": 100, "logic": 88}


def test_missing_port_is_refused(monkeypatch):
    spec = sheets.REGIONS["switches"]
    short = sheets.Region(spec.cell, spec.instance, spec.about, spec.supplies,
                          tuple(port for port in spec.inputs if port != "p2b"), spec.outputs, spec.inouts)
    monkeypatch.setitem(sheets.REGIONS, "switches", short)
    with pytest.raises(ValueError, match="integrator_switches: ports"):
        sheets.region_sheet("switches")


def test_extra_port_is_refused(monkeypatch):
    spec = sheets.REGIONS["caps"]
    long = sheets.Region(spec.cell, spec.instance, spec.about, spec.supplies, ("inp",), spec.outputs, spec.inouts)
    monkeypatch.setitem(sheets.REGIONS, "caps", long)
    with pytest.raises(ValueError, match="integrator_caps: ports"):
        sheets.region_sheet("caps")


# ----------------------------------------------------------------------------
# Transparent flattening
# ----------------------------------------------------------------------------

def test_transparent_regions_that_share_an_inner_name_collide():
    text = (CASES / "hier_regions.spice").read_text()
    _, named = leaves(text, "top")
    assert "xleft_XN1 xleft_mid a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 m=1" in named
    with pytest.raises(probe.NetlistError, match="flattened net mid"):
        probe.flatten(text, "top", ("left", "right"))


def test_one_transparent_region_keeps_its_names():
    text = (CASES / "hier_regions.spice").read_text()
    _, named = leaves(text, "top", ("left",))
    assert "XN1 mid a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 m=1" in named
    assert "xright_XN3 xright_mid b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 m=1" in named
