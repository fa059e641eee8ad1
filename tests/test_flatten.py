# ----------------------------------------------------------------------------
# test_flatten.py   hierarchy flattening of subcircuit netlists
# ----------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

from mobstone.integrator import probe

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "integrator"
PRINTED = re.compile(r"^(\w+\(\w+\)) = (\S+)$", re.MULTILINE)

PROBES    = ("v(out)", "v(mid)", "vr(out)", "vi(out)")
AGREEMENT = 1e-9


def case(name):
    path = CASES / name
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing")
    return path.read_text()


def body(flat):
    """Leaf lines between the .subckt and .ends lines."""
    lines = flat.splitlines()
    assert lines[0].startswith("* flattened from ")
    assert lines[1].lower().startswith(".subckt ")
    assert lines[-1].lower().startswith(".ends ")
    return lines[2:-1]


# ----------------------------------------------------------------------------
# Hierarchies
# ----------------------------------------------------------------------------

def test_two_levels():
    flat = probe.flatten(case("hier_two.spice"), "integrator")
    assert flat == (
        "* flattened from integrator\n"
        ".subckt integrator vdd vss inp inn outp outn ibias\n"
        "RIP inp vgp 10k\n"
        "RIN inn vgn 10k\n"
        "xota_XPT xota_tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 m=4\n"
        "xota_XPIP outn vgp xota_tail vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 mult=16 m=16\n"
        "xota_XPIN outp vgn xota_tail vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 mult=16 m=16\n"
        "xota_XNA outn outn vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 m=17\n"
        "xota_XNB outp outn vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 m=17\n"
        "C_xota_1 outp 0 20f\n"
        "R_xota_1 xota_tail xota_Mid 1k\n"
        "C_xota_2 xota_Mid 0 5f\n"
        "XCP vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=4 m=4\n"
        "XCN vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=4 m=4\n"
        ".ends integrator\n"
    )


def test_three_levels():
    lines = body(probe.flatten(case("hier_three.spice"), "CHAIN"))
    assert lines == [
        "xa_xb_XMN xa_n1 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1",
        "xa_xb_XMP xa_n1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2",
        "R_xa_xb_1 xa_n1 xa_xb_n1 100",
        "C_xa_xb_1 xa_xb_n1 0 1f",
        "xa_xc_XMN out xa_n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1",
        "xa_xc_XMP out xa_n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2",
        "R_xa_xc_1 out xa_xc_n1 100",
        "C_xa_xc_1 xa_xc_n1 0 1f",
        "C_xa_1 xa_n1 0 1f",
    ]


def test_middle_cell_as_top():
    flat = probe.flatten(case("hier_three.spice"), "stage")
    assert flat.splitlines()[1] == ".subckt stage a y vdd vss"
    assert body(flat)[0] == "xb_XMN n1 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1"


def test_leaf_cell_is_unchanged():
    text = case("hier_three.spice")
    flat = probe.flatten(text, "inv")
    assert body(flat) == [
        "XMN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1",
        "XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2",
        "R1 y n1 100",
        "C1 n1 0 1f",
    ]
    assert probe.flatten(flat, "inv") == flat


def test_bench_ota_keeps_its_leaf_lines():
    text = case("bench_ota.spice")
    found = probe.statements(text.splitlines())
    start, end = probe.find_subckt(found, "ota")
    original = [" ".join(token.text for token in tokens) for tokens in probe.own_statements(found, start, end)]
    assert len(original) > 38
    assert body(probe.flatten(text, "ota")) == original


def test_instance_names_compare_without_case():
    text = (
        ".SUBCKT Top A B\n"
        "XSub A B Mid CELL\n"
        ".ENDS\n"
        ".subckt cell p q m\n"
        "R1 P m 1k\n"
        "R2 M Q 1k\n"
        "C1 p Inner 1f\n"
        ".ends cell\n"
    )
    assert probe.flatten(text, "top") == (
        "* flattened from Top\n"
        ".subckt Top A B\n"
        "R_XSub_1 A Mid 1k\n"
        "R_XSub_2 Mid B 1k\n"
        "C_XSub_1 A XSub_Inner 1f\n"
        ".ends Top\n"
    )


def test_child_with_no_devices_is_dropped():
    text = ".subckt top a\nR1 a 0 1k\nxe a empty\n.ends\n.subckt empty p\n.ends\n"
    assert body(probe.flatten(text, "top")) == ["R1 a 0 1k"]


# ----------------------------------------------------------------------------
# Refused netlists
# ----------------------------------------------------------------------------

TOP  = ".subckt top a b\nR1 a b 1k\nxu a b cell\n.ends\n"
CELL = ".subckt cell p q\nR1 p n1 1k\nR2 n1 q 1k\n.ends\n"


@pytest.mark.parametrize("text, top, message", [
    (TOP + CELL, "nowhere", r"no \.subckt nowhere"),
    (TOP + CELL + CELL, "top", r"\.subckt cell is defined 2 times"),
    (TOP.replace("xu a b cell", "xu a cell") + CELL, "top", r"1 nodes on xu, \.subckt cell has 2 ports"),
    (TOP + CELL.replace("R2 n1 q 1k", "xz n1 q cell"), "top", r"recursive .*\(top -> cell -> cell\)"),
    (TOP + CELL.replace("R2 n1 q 1k", "xz n1 q loop") + ".subckt loop p q\nxw p q cell\n.ends\n", "top",
     r"recursive .*\(top -> cell -> loop -> cell\)"),
    (TOP.replace("R1 a b 1k", "R1 a xu_n1 1k") + CELL, "top", r"net xu_n1 \(n1 in xu\) collides"),
    (TOP.replace("R1 a b 1k", "R_xu_2 a b 1k") + CELL, "top", r"instance R_xu_2 \(R2 in xu\) collides"),
    (".subckt top a b\n.ends\n", "top", r"\.subckt top holds no devices"),
    (TOP.replace("cell", "other") + CELL, "top", r"model other is neither"),
    (TOP + CELL.replace("R2 n1 q 1k", "M1 q n1 0 0 nmos"), "top", r"element M of M1 inside \.subckt cell"),
    (TOP + CELL.replace("R2 n1 q 1k", "V1 n1 0 1"), "top", r"element V of V1"),
    (TOP + CELL.replace("R2 n1 q 1k", ".param r=1k"), "top", r"\.param inside \.subckt cell is not supported"),
    (TOP.replace("xu a b cell", "xu a b cell r=2k") + CELL, "top", r"parameters on an instance of \.subckt cell"),
    (TOP + CELL.replace(".subckt cell p q", ".subckt cell p q r=1k"), "top", r"cell: parameters on a \.subckt"),
    (TOP + CELL.replace(".subckt cell p q", ".subckt cell p p"), "top", r"names port p twice"),
])
def test_refused(text, top, message):
    with pytest.raises(probe.NetlistError, match=message):
        probe.flatten(text, top)


@pytest.mark.parametrize("text, message", [
    (TOP + CELL.replace(".subckt cell p q", ".subckt"), r"line \d+: \.subckt has no name"),
    (TOP + CELL.replace(".ends", ""), r"\.subckt cell has no \.ends"),
    (TOP + CELL + ".ends\n", r"line 9: \.ends closes no \.subckt"),
    (TOP + CELL.replace(".ends", ".ends other"), r"other closes \.subckt cell"),
    (TOP.replace(".ends", CELL + ".ends"), r"\.subckt cell is defined inside \.subckt top"),
    (TOP + CELL.replace("R1 p n1 1k", "R1 p n1"), r"R1: expected two nodes and a value"),
    (TOP + CELL.replace("R1 p n1 1k", "R1 p r=1k"), r"R1: expected two nodes and a value"),
    (TOP + CELL.replace("R1 p n1 1k", "R1 p n1 1k tc1="), r"R1: parameters are not all name=value"),
    (TOP + CELL.replace("R1 p n1 1k", "XM1 p n1 0 sky130_fd_pr__nfet_01v8 w=1"), r"XM1: 3 terminals"),
    (TOP + CELL.replace("R1 p n1 1k", "XC1 sky130_fd_pr__cap_mim_m3_1 w=1"), r"XC1: expected nodes"),
    ("+ a b\n" + TOP + CELL, r"continuation"),
])
def test_garbled(text, message):
    with pytest.raises(probe.NetlistError, match=message):
        probe.flatten(text, "top")


# ----------------------------------------------------------------------------
# Simulation of both forms
# ----------------------------------------------------------------------------

def simulate(folder, subcircuits):
    """Printed values of the divider deck in folder."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(
        "* divider bench\n"
        "V1 in 0 dc 1 ac 1\n"
        "xdut in out mid divider\n"
        f"{subcircuits}"
        ".control\n"
        "set numdgt=15\n"
        "op\n"
        "print v(out) v(mid)\n"
        "ac lin 1 100meg 100meg\n"
        "print vr(out) vi(out)\n"
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {name: float(value) for name, value in PRINTED.findall(result.stdout)}
    missing = [name for name in PROBES if name not in values]
    assert not missing, f"{missing} not printed:\n{result.stdout}"
    return values


def test_flattened_divider_simulates_alike(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    text = case("hier_divider.spice")
    flat = probe.flatten(text, "divider")
    assert "xlow" not in flat.replace("xlow_", "")

    hierarchical = simulate(tmp_path / "hierarchical", text)
    flattened = simulate(tmp_path / "flattened", flat)
    assert 0.1 < hierarchical["v(out)"] < 0.9
    assert abs(hierarchical["vi(out)"]) > 1e-3
    for name in PROBES:
        assert flattened[name] == pytest.approx(hierarchical[name], rel=AGREEMENT, abs=0)
