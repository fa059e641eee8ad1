# ----------------------------------------------------------------------------
# test_probe.py   gate moves of the loop-gain netlist edit
# ----------------------------------------------------------------------------

import pathlib

import pytest

from mobstone.integrator import probe

ROOT = pathlib.Path(__file__).resolve().parents[1]
OTA = ROOT / "tests" / "cases" / "integrator" / "bench_ota.spice"

PORTS = "vdd vss inp inn outp outn vcmo ibias p1 p2"

SMALL = """\
* two stages
.subckt amp in out mid pbias vdd vss
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 mid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XD1 in mid diode_model
.ends
"""


@pytest.fixture(scope="module")
def ota():
    if not OTA.is_file():
        pytest.fail(f"{OTA.relative_to(ROOT)} is missing")
    return OTA.read_text()


def changed(before, after):
    """Pairs of lines that differ, the line count held equal."""
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return [(first, second) for first, second in zip(old, new) if first != second]


# ----------------------------------------------------------------------------
# OTA of the benches
# ----------------------------------------------------------------------------

def test_pair_gates_move(ota):
    edited, moved = probe.move_gates(ota, "ota", {"inp": "gatep", "inn": "gaten"})
    assert moved == ["XPIP", "XPIN"]
    assert changed(ota, edited) == [
        (f".subckt ota {PORTS}", f".subckt ota {PORTS} gatep gaten"),
        ("XPIP folda inp tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=16",
         "XPIP folda gatep tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=16"),
        ("XPIN foldb inn tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=16",
         "XPIN foldb gaten tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=16"),
    ]


def test_sink_gates_move_and_cmfb_becomes_a_port(ota):
    edited, moved = probe.move_gates(ota, "ota", {"cmfb": "gatecm"}, expose=["cmfb"])
    assert moved == ["XNSA", "XNSB"]
    assert changed(ota, edited) == [
        (f".subckt ota {PORTS}", f".subckt ota {PORTS} gatecm cmfb"),
        ("XNSA folda cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=17",
         "XNSA folda gatecm vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=17"),
        ("XNSB foldb cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=17",
         "XNSB foldb gatecm vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=17"),
    ]


def test_all_probes_at_once(ota):
    edited, moved = probe.move_gates(ota, "ota", {"inp": "gatep", "inn": "gaten", "cmfb": "gatecm"},
                                     expose=["cmfb"])
    assert moved == ["XPIP", "XPIN", "XNSA", "XNSB"]
    assert len(changed(ota, edited)) == 5
    assert probe.subckt_ports(edited, "ota") == PORTS.split() + ["gatep", "gaten", "gatecm", "cmfb"]


def test_switch_terminals_on_cmfb_stay(ota):
    edited, _ = probe.move_gates(ota, "ota", {"cmfb": "gatecm"}, expose=["cmfb"])
    assert "XS4N sba p2 cmfb vss" in edited
    assert "XS8P sbb p2b cmfb vdd" in edited
    assert "XCCA outp cmfb " in edited


# ----------------------------------------------------------------------------
# Drains and continuation lines
# ----------------------------------------------------------------------------

def test_net_on_drains_is_not_moved():
    edited, moved = probe.move_gates(SMALL, "amp", {"mid": "probe"})
    assert moved == ["XN2"]
    assert changed(SMALL, edited) == [
        (".subckt amp in out mid pbias vdd vss", ".subckt amp in out mid pbias vdd vss probe"),
        ("XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
         "XN2 out probe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"),
    ]


def test_net_on_drains_only_fails():
    with pytest.raises(probe.NetlistError, match="no transistor gate on net out"):
        probe.move_gates(SMALL, "amp", {"out": "probe"})


def test_continuation_lines():
    text = (
        ".subckt amp in out\n"
        "+ vdd vss w=1\n"
        "XN1 out\n"
        "* gate on the next line\n"
        "+ in vss vss\n"
        "+ sky130_fd_pr__nfet_01v8 w = 1 l = 0.15\n"
        "XP1 out out vdd vdd sky130_fd_pr__pfet_01v8\n"
        "+ w=2 l=0.15 $ load\n"
        ".ends\n"
    )
    edited, moved = probe.move_gates(text, "amp", {"in": "probe"})
    assert moved == ["XN1"]
    assert changed(text, edited) == [
        ("+ vdd vss w=1", "+ vdd vss probe w=1"),
        ("+ in vss vss", "+ probe vss vss"),
    ]
    assert probe.subckt_ports(edited, "amp") == ["in", "out", "vdd", "vss", "probe"]


def test_schematic_netlist_with_expressions():
    text = (
        "** sch_path: ota.sch\n"
        ".subckt ota vdd vss inp inn outp outn\n"
        "*.ipin inp\n"
        "XM1 folda inp tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'\n"
        "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' nrd='0.29 / W' sa=0 mult=16 m=16\n"
        "XM2 foldb inn tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 w2={W * 2} mult=16 m=16\n"
        ".ends\n"
    )
    edited, moved = probe.move_gates(text, "ota", {"inp": "gatep", "inn": "gaten"})
    assert moved == ["XM1", "XM2"]
    assert len(changed(text, edited)) == 3
    assert "XM1 folda gatep tail tail" in edited
    assert "XM2 foldb gaten tail tail" in edited


def test_other_subcircuits_are_left_alone(ota):
    text = SMALL.replace(".subckt amp in out", ".subckt amp inp out") + ota
    text = text.replace("XN1 mid in ", "XN1 mid inp ")
    edited, moved = probe.move_gates(text, "ota", {"inp": "gatep"})
    assert moved == ["XPIP"]
    assert "XN1 mid inp vss vss" in edited


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_subckt(ota):
    with pytest.raises(probe.NetlistError, match=r"no \.subckt amp"):
        probe.move_gates(ota, "amp", {"inp": "gatep"})


def test_no_gate_on_named_net(ota):
    with pytest.raises(probe.NetlistError, match="no transistor gate on net outp"):
        probe.move_gates(ota, "ota", {"inp": "gatep", "outp": "gateo"})


def test_no_gate_on_absent_net(ota):
    with pytest.raises(probe.NetlistError, match="no transistor gate on net nowhere"):
        probe.move_gates(ota, "ota", {"nowhere": "gatex"})


@pytest.mark.parametrize("line, message", [
    ("XPIP folda inp tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=16", "3 terminals"),
    ("XPIP folda inp tail tail tail sky130_fd_pr__pfet_01v8 w=10", "5 terminals"),
    ("XPIP folda inp tail tail sky130_fd_pr__pfet_01v8 w=10 l", "parameters"),
    ("XPIP folda inp sky130_fd_pr__pfet_01v8 tail tail w=10 l=0.5", "not the last field"),
])
def test_garbled_transistor_line(ota, line, message):
    text = ota.replace("XPIP folda inp tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=16", line)
    assert text != ota
    with pytest.raises(probe.NetlistError, match=message):
        probe.move_gates(text, "ota", {"inp": "gatep"})


def test_missing_ends(ota):
    with pytest.raises(probe.NetlistError, match="no .ends"):
        probe.move_gates(ota.replace(".ends", ""), "ota", {"inp": "gatep"})


def test_continuation_without_statement():
    with pytest.raises(probe.NetlistError, match="continuation"):
        probe.move_gates("+ in out\n.subckt amp in out\n.ends\n", "amp", {"in": "probe"})


@pytest.mark.parametrize("ports, expose, message", [
    ({"inp": "tail"}, (), "already a net"),
    ({"inp": "inn"}, (), "already a net"),
    ({"inp": "gate", "inn": "gate"}, (), "named twice"),
    ({"inp": "gatep"}, ("outp",), "already a port"),
    ({"inp": "gatep"}, ("nowhere",), "not a net"),
    ({"inp": "w=1"}, (), "not a usable port name"),
    ({}, (), "no net to move"),
])
def test_refused_names(ota, ports, expose, message):
    with pytest.raises(probe.NetlistError, match=message):
        probe.move_gates(ota, "ota", ports, expose)


def test_transistor_models(ota):
    models = probe.transistors(ota, "ota")
    assert models["XNSA"] == "nfet_01v8"
    assert models["XPIP"] == "pfet_01v8"
    assert "XCCA" not in models
    assert len(models) == 38


def test_transistor_models_of_missing_subckt(ota):
    with pytest.raises(probe.NetlistError, match="no .subckt amp"):
        probe.transistors(ota, "amp")
