# ----------------------------------------------------------------------------
# test_schematic.py   OTA schematic against its reference netlist
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import pytest

from mobstone.integrator import schematic

ROOT      = pathlib.Path(__file__).resolve().parents[1]
SCH       = ROOT / "cells" / "integrator" / "ota.sch"
SYM       = ROOT / "cells" / "integrator" / "ota.sym"
REFERENCE = ROOT / "tests" / "cases" / "integrator" / "ota_reference.spice"
PORTS     = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcmo", "ibias", "p1", "p2")


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    return schematic.netlist(SCH, tmp_path_factory.mktemp("xschem"))


@pytest.fixture(scope="module")
def reference():
    return schematic.parse_netlist(REFERENCE)


@pytest.fixture
def copy(tmp_path):
    path = tmp_path / "ota.sch"
    shutil.copy(SCH, path)
    return path


# ----------------------------------------------------------------------------
# Netlist against the reference
# ----------------------------------------------------------------------------

def test_netlist_is_ota_subckt(netlisted, reference):
    subcircuit = schematic.parse_netlist(netlisted)
    assert netlisted.name == "ota.spice"
    assert subcircuit.name == "ota"
    assert subcircuit.ports == PORTS
    assert reference.ports == PORTS


def test_netlist_holds_reference_instances(netlisted, reference):
    found = schematic.parse_netlist(netlisted).devices
    assert len(reference.devices) == 42
    assert sorted(found) == sorted(reference.devices)


def test_netlist_connectivity(netlisted, reference):
    found = schematic.parse_netlist(netlisted).devices
    for name, wanted in reference.devices.items():
        assert (found[name].model, found[name].nodes) == (wanted.model, wanted.nodes), name


def test_netlist_sizes_match_schematic(netlisted):
    assert schematic.netlist_sizes(netlisted) == schematic.read_sizes(SCH)


def test_symbol_instantiates(tmp_path):
    text = SYM.read_text()
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{SYM}}} 0 0 0 0 {{name=x1}}"]
    pins = [(fields, blocks[0]) for kind, fields, blocks in schematic.records(text, SYM) if kind == "B"]
    for index, (fields, (start, end)) in enumerate(pins):
        _, left, top, right, bottom = (float(field) for field in fields)
        x, y = (left + right) / 2, (top + bottom) / 2
        pin = schematic.attributes(text[start:end])
        port = {"in": "ipin", "out": "opin", "inout": "iopin"}[pin["dir"][0]]
        lines.append(f"C {{devices/lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{index} lab={pin['name'][0]}}}")
        lines.append(f"C {{devices/{port}.sym}} -400 {30 * index} 0 0 {{name=p{index} lab={pin['name'][0]}}}")
    top = tmp_path / "top.sch"
    top.write_text("\n".join(lines) + "\n")

    subcircuit = schematic.parse_netlist(schematic.netlist(top, tmp_path / "out"))
    assert subcircuit.ports == PORTS
    assert subcircuit.devices == {"x1": schematic.Device("ota", PORTS, {})}


def test_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "mobstone.integrator.schematic", str(SCH), "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "ota.spice").is_file()


# ----------------------------------------------------------------------------
# Sizes written into the schematic
# ----------------------------------------------------------------------------

CHANGED = {
    "XNB0": {"w": 6.5, "l": 1.5, "m": 3},
    "XPT":  {"w": 11.25, "l": 2, "m": 70},
    "XCCA": {"w": 6.1, "l": 6.1, "m": 3},
}


def test_write_sizes_round_trip(copy):
    before = schematic.read_sizes(copy)
    schematic.write_sizes(copy, CHANGED)
    after = schematic.read_sizes(copy)
    assert after == {**before, **CHANGED}


def test_write_sizes_touches_only_sizes(copy):
    original = copy.read_text().splitlines()
    schematic.write_sizes(copy, CHANGED)
    edited = copy.read_text().splitlines()
    assert len(edited) == len(original)
    changed = [line for old, line in zip(original, edited) if old != line]
    assert sorted(changed) == sorted(["W=6.5", "L=1.5", "mult=3", "W=11.25", "mult=70", "W=6.1", "L=6.1", "MF=3"])


def test_written_sizes_reach_netlist(copy, tmp_path):
    schematic.write_sizes(copy, CHANGED)
    found = schematic.netlist_sizes(schematic.netlist(copy, tmp_path / "out"))
    assert found == schematic.read_sizes(copy)
    assert found["XPT"] == {"w": 11.25, "l": 2.0, "m": 70}


def test_write_sizes_unknown_instance(copy):
    original = copy.read_text()
    with pytest.raises(KeyError, match="XNOPE"):
        schematic.write_sizes(copy, {"XNB0": {"w": 4}, "XNOPE": {"w": 4}})
    assert copy.read_text() == original


def test_write_sizes_rejects_fractional_multiplier(copy):
    with pytest.raises(ValueError, match="whole number"):
        schematic.write_sizes(copy, {"XNB0": {"m": 1.5}})


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

def test_netlist_missing_schematic(tmp_path):
    with pytest.raises(FileNotFoundError, match="no such file"):
        schematic.netlist(tmp_path / "absent.sch", tmp_path / "out")


@pytest.mark.parametrize("text", [
    "garbage {{{\n",
    "this is not a schematic\n",
    SCH.read_text()[:len(SCH.read_text()) // 2],
    SCH.read_text().replace("sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nfet_02v8.sym"),
], ids=["braces", "prose", "truncated", "unknown_symbol"])
def test_netlist_garbled_schematic(tmp_path, text):
    garbled = tmp_path / "ota.sch"
    garbled.write_text(text)
    with pytest.raises(RuntimeError, match="xschem failed to netlist"):
        schematic.netlist(garbled, tmp_path / "out")


NETLIST_HEAD = ".subckt ota vdd vss\n"

NETLISTS = {
    "good": NETLIST_HEAD
    + "XN1 d g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'\n"
    + "+ mult=3 m=3\n"
    + "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=5.62 L=5.62 MF=2 m=2\n"
    + "XP1 d g vdd vdd sky130_fd_pr__pfet_01v8\n+ L=1.0 W=8.0 nf=1\n+ mult=4 m=4\n.ends\n",
    "prose":        "this is not a netlist\n",
    "no_subckt":    "XN1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=1 m=1\n",
    "no_m":         NETLIST_HEAD + "XN1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1\n.ends\n",
    "word_width":   NETLIST_HEAD + "XN1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=wide m=1\n.ends\n",
    "split_nodes":  NETLIST_HEAD + "XN1 d g L=1 s b sky130_fd_pr__nfet_01v8 W=1 m=1\n.ends\n",
    "lone_plus":    "+ W=1 L=1 m=1\n" + NETLIST_HEAD + ".ends\n",
    "empty":        "",
}


def test_netlist_sizes_continuations(tmp_path):
    path = tmp_path / "good.spice"
    path.write_text(NETLISTS["good"])
    assert schematic.netlist_sizes(path) == {
        "XN1": {"w": 8.0, "l": 0.15, "m": 3},
        "XC1": {"w": 5.62, "l": 5.62, "m": 2},
        "XP1": {"w": 8.0, "l": 1.0, "m": 4},
    }


@pytest.mark.parametrize("case", sorted(set(NETLISTS) - {"good"}))
def test_netlist_sizes_garbled(tmp_path, case):
    path = tmp_path / f"{case}.spice"
    path.write_text(NETLISTS[case])
    with pytest.raises(ValueError):
        schematic.netlist_sizes(path)
