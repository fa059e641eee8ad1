# ----------------------------------------------------------------------------
# test_oppoint.py   headroom of the OTA's saturated transistors
# ----------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

from mobstone import kit
from mobstone.integrator import match, oppoint, schematic, sizing

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "integrator" / "oppoint.py"
SHEET = ROOT / "cells" / "integrator" / "integrator.sch"
LIMIT = oppoint.headroom_limit()


def line(name, headroom, vdsat=0.15, current=1e-4, gm=1e-3, vgs=0.8):
    return f"{name} {current:g} {gm:g} {vgs:g} {vdsat + headroom:.6f} {vdsat:g}"


def points(*rows):
    return oppoint.parse("# name id gm vgs vds vdsat\n" + "\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Limit, worst device, missing and garbled input
# ----------------------------------------------------------------------------

def test_limit_is_the_headroom_row():
    assert LIMIT == pytest.approx(0.100)


def test_just_past_the_limit_fails():
    found = points(line("XNSA", LIMIT - 1e-4), line("XPTA", 0.3))
    verdict = oppoint.judge(found, ["XNSA", "XPTA"], LIMIT)
    assert not verdict.passed
    assert [point.name for point in verdict.short] == ["XNSA"]


def test_just_inside_the_limit_passes():
    found = points(line("XNSA", LIMIT + 1e-4), line("XPTA", 0.3))
    assert oppoint.judge(found, ["XNSA", "XPTA"], LIMIT).passed


def test_pfet_signs_are_magnitudes():
    # a pfet's vds and vdsat are negative; the headroom is of the magnitudes
    found = oppoint.parse("XPTA -1.6e-4 2e-3 -0.9 -0.295 -0.146\n")
    assert found["XPTA"].headroom == pytest.approx(0.149)
    assert found["XPTA"].gmid == pytest.approx(12.5)


@pytest.mark.parametrize("order", [("XNSA", "XPTA"), ("XPTA", "XNSA")])
def test_worst_device_in_both_orders(order):
    headrooms = {"XNSA": 0.146, "XPTA": 0.149}
    found = points(*(line(name, headrooms[name]) for name in order))
    for devices in (list(order), list(reversed(order))):
        verdict = oppoint.judge(found, devices, LIMIT)
        assert verdict.worst.name == "XNSA"
        assert verdict.worst.headroom == pytest.approx(0.146)


@pytest.mark.parametrize("order", [("XNSA", "XPTA"), ("XPTA", "XNSA")])
def test_short_devices_listed_worst_first(order):
    headrooms = {"XNSA": 0.05, "XPTA": 0.08}
    found = points(*(line(name, headrooms[name]) for name in order))
    verdict = oppoint.judge(found, list(order), LIMIT)
    assert [point.name for point in verdict.short] == ["XNSA", "XPTA"]


def test_missing_device_fails():
    found = points(line("XNSA", 0.3))
    with pytest.raises(oppoint.OperatingPointError, match="missing from the operating point: XPTA"):
        oppoint.judge(found, ["XNSA", "XPTA"], LIMIT)


def test_no_devices_fails():
    with pytest.raises(oppoint.OperatingPointError, match="no devices"):
        oppoint.judge(points(line("XNSA", 0.3)), [], LIMIT)


def test_device_without_current_fails():
    found = points(line("XNSA", 0.3, current=0))
    with pytest.raises(oppoint.OperatingPointError, match="XNSA carries no current"):
        oppoint.judge(found, ["XNSA"], LIMIT)


@pytest.mark.parametrize("text, fragment", [
    ("XNSA 1e-4 1e-3 0.8 0.4\n", "5 fields, 6 expected"),
    ("XNSA 1e-4 1e-3 0.8 0.4 0.15 7\n", "7 fields, 6 expected"),
    ("XNSA 1e-4 1e-3 0.8 0.4 vdsat\n", "not a number"),
    ("XNSA 1e-4 1e-3 0.8 nan 0.15\n", "not finite"),
    ("XNSA 1e-4 1e-3 0.8 0.4 0.15\nXNSA 1e-4 1e-3 0.8 0.4 0.15\n", "XNSA repeated"),
])
def test_garbled_output_fails(text, fragment):
    with pytest.raises(oppoint.OperatingPointError, match=fragment):
        oppoint.parse(text)


def test_switches_and_capacitors_are_not_judged():
    sizes = schematic.read_sizes(sizing.SCHEMATIC)
    judged = oppoint.saturated(sizes)
    assert "XNSA" in judged and "XPIP" in judged and "XNB4" in judged
    assert not [name for name in judged if name.startswith(("XS", "XC")) or name in ("XNI1", "XNI2", "XPI1", "XPI2")]
    assert len(judged) == 18


def test_command_line_fails_on_short_device(tmp_path):
    sizes = schematic.read_sizes(sizing.SCHEMATIC)
    rows = [line(name, 0.3) for name in oppoint.saturated(sizes)]
    good = tmp_path / "good.txt"
    good.write_text("\n".join(rows) + "\n")
    short = tmp_path / "short.txt"
    short.write_text("\n".join(rows[1:] + [line(oppoint.saturated(sizes)[0], 0.05)]) + "\n")
    assert oppoint.main([str(good)]) == 0
    assert oppoint.main([str(short)]) == 1
    assert oppoint.main([str(tmp_path / "absent.txt")]) == 1


# ----------------------------------------------------------------------------
# Fingers of one device
# ----------------------------------------------------------------------------

def finger(name, headroom, current=1e-4, gm=1e-3, vgs=0.8, vdsat=0.15):
    return oppoint.Point(name, current, gm, vgs, vdsat + headroom, vdsat)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_fingers_sum_current_and_keep_the_worst_headroom(order):
    fingers = [finger("X3", 0.146, current=1e-4, gm=1e-3, vgs=0.81),
               finger("X7", 0.149, current=2e-4, gm=3e-3, vgs=0.79)]
    point = oppoint.merge("XNSA", [(fingers[index], False) for index in order])
    assert point.name == "XNSA"
    assert point.id == pytest.approx(3e-4)
    assert point.gm == pytest.approx(4e-3)
    assert point.headroom == pytest.approx(0.146)
    assert point.vgs == pytest.approx(0.81)


def test_swapped_finger_is_turned_round():
    # gate at 0.9 V, drain at 0.8 V and source at 0 V, read from the drain
    turned = oppoint.merge("XNSA", [(oppoint.Point("X3", 1e-4, 1e-3, 0.1, -0.8, 0.15), True)])
    assert turned.vgs == pytest.approx(0.9)
    assert turned.vds == pytest.approx(0.8)
    assert turned.headroom == pytest.approx(0.65)


def test_swapped_finger_with_the_worst_headroom():
    fingers = [(finger("X3", 0.3), False), (oppoint.Point("X7", 1e-4, 1e-3, 0.8 - 0.2, -0.2, 0.15), True)]
    point = oppoint.merge("XNSA", fingers)
    assert point.headroom == pytest.approx(0.05)
    assert point.vgs == pytest.approx(0.8)
    assert point.id == pytest.approx(2e-4)


def test_device_without_fingers_fails():
    with pytest.raises(oppoint.OperatingPointError, match="XNSA has no fingers"):
        oppoint.merge("XNSA", [])


def test_devices_from_their_fingers():
    measured = points(line("X3", 0.2, current=1e-4), line("X7", 0.16, current=2e-4), line("X9", 0.3))
    found = oppoint.combine(measured, {"XNSA": (("X3", False), ("X7", False)), "XPTA": (("X9", False),)})
    assert list(found) == ["XNSA", "XPTA"]
    assert found["XNSA"].id == pytest.approx(3e-4)
    assert found["XNSA"].headroom == pytest.approx(0.16)
    assert found["XPTA"].headroom == pytest.approx(0.3)


def test_finger_missing_from_the_operating_point_fails():
    measured = points(line("X3", 0.2), line("X9", 0.3))
    with pytest.raises(oppoint.OperatingPointError, match="missing from the operating point: X7$"):
        oppoint.combine(measured, {"XNSA": (("X3", False), ("X7", False)), "XPTA": (("X9", False),)})


def test_written_points_read_back():
    written = [finger("XNSA", 0.146, current=3.90347e-4), oppoint.Point("XPTA", 1.9e-4, 2e-3, 1.17598, 0.294818, 0.147697)]
    found = oppoint.parse(oppoint.write(written))
    assert list(found) == ["XNSA", "XPTA"]
    assert found["XPTA"] == written[1]
    assert found["XNSA"].headroom == pytest.approx(0.146)


# ----------------------------------------------------------------------------
# Schematic transistors in a renamed netlist
# ----------------------------------------------------------------------------

# Two sinks on the same gate, told apart only by their widths, each with a
# diode load that binds once its sink has fixed the drain net
SINKS = """\
.subckt cell in vdd vss
XA da in vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XB db in vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 mult=1 m=1
XLA da da vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XLB db db vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
.ends
"""

SINKS_RENAMED = [
    "X0 a_120_n37# in vss vss sky130_fd_pr__nfet_01v8 w=4 l=1",
    "X1 a_240_n74# in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1",
    "X2 a_120_n37# a_120_n37# vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1",
    "X3 a_240_n74# a_240_n74# vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1",
]

# A mirror whose output device has four fingers and its cascode two, the
# drain and source of every other finger swapped as an extraction writes them
MIRROR = """\
.subckt cell in out bias vss
XREF in in vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 mult=1 m=1
XOUT mid in vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 mult=4 m=4
XCAS out bias mid vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 mult=2 m=2
.ends
"""

MIRROR_SPLIT = [
    "X0 in in vss vss sky130_fd_pr__nfet_01v8 w=8 l=2",
    "X1 a_7# in vss vss sky130_fd_pr__nfet_01v8 w=8 l=2",
    "X2 vss in a_7# vss sky130_fd_pr__nfet_01v8 w=8 l=2",
    "X3 out bias a_7# vss sky130_fd_pr__nfet_01v8 w=2 l=1",
    "X4 a_7# in vss vss sky130_fd_pr__nfet_01v8 w=8 l=2",
    "X5 a_7# bias out vss sky130_fd_pr__nfet_01v8 w=2 l=1",
    "X6 out bias a_7# vss sky130_fd_pr__nfet_01v8 w=2 l=1",
    "X7 vss in a_7# vss sky130_fd_pr__nfet_01v8 w=8 l=2",
    "X8 a_7# bias out vss sky130_fd_pr__nfet_01v8 w=2 l=1",
]


def extracted(ports, lines):
    return "\n".join([f".subckt cell {ports}", *lines, ".ends cell"]) + "\n"


def bind(reference, lines, targets, ports="in vdd vss"):
    return match.bind(match.transistors(reference, "cell"), match.transistors(extracted(ports, lines), "cell"),
                      targets)


def bound(found):
    return {name: binding.names for name, binding in found.items()}


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_widths_in_both_orders(reverse):
    lines = SINKS_RENAMED[::-1] if reverse else SINKS_RENAMED
    reference = SINKS
    targets = ["XA", "XB", "XLA", "XLB"]
    if reverse:
        body = SINKS.splitlines()
        reference = "\n".join([body[0], *body[1:-1][::-1], body[-1]]) + "\n"
        targets = targets[::-1]
    found = bind(reference, lines, targets)
    assert bound(found) == {"XA": ["X1"], "XB": ["X0"], "XLA": ["X3"], "XLB": ["X2"]}
    assert list(found) == targets


@pytest.mark.parametrize("width", [2.019, 1.981])
def test_width_just_inside_the_tolerance_binds(width):
    lines = [line.replace("w=2 ", f"w={width} ") for line in SINKS_RENAMED]
    assert bound(bind(SINKS, lines, ["XA", "XB"])) == {"XA": ["X1"], "XB": ["X0"]}


@pytest.mark.parametrize("width", [2.03, 1.97])
def test_width_just_past_the_tolerance_fails(width):
    lines = [line.replace("w=2 ", f"w={width} ") for line in SINKS_RENAMED]
    with pytest.raises(match.MatchError) as failure:
        bind(SINKS, lines, ["XA", "XB", "XLA", "XLB"])
    message = str(failure.value)
    assert message.startswith("1 of 4 transistors not bound")
    assert f"XA (nfet_01v8 L=1 W total 2, d da g in s vss b vss) is unbound: its terminals fit X1 W total {width:g}" \
        in message
    assert "XB" not in message


def test_split_device_binds_every_finger():
    found = bind(MIRROR, MIRROR_SPLIT, ["XREF", "XOUT", "XCAS"], ports="in out bias vss")
    assert found["XREF"].fingers == (("X0", False),)
    assert found["XOUT"].fingers == (("X1", False), ("X2", True), ("X4", False), ("X7", True))
    # W spans the nf fingers of a line, as in BSIM4, so XCAS is 4 x 2 wide
    assert found["XCAS"].fingers == (("X3", False), ("X5", True), ("X6", False), ("X8", True))


def test_split_device_short_of_a_finger_fails():
    lines = [line for line in MIRROR_SPLIT if not line.startswith("X7 ")]
    with pytest.raises(match.MatchError, match=r"XOUT .* is unbound: its terminals fit X1 X2 X4 W total 24, "
                                                r"none within 1% of W total 32"):
        bind(MIRROR, lines, ["XOUT"], ports="in out bias vss")


def test_identical_devices_on_unnamed_nets_are_ambiguous():
    reference = "\n".join(line for line in SINKS.splitlines() if not line.startswith("XL")).replace("W=4", "W=2")
    lines = [line.replace("w=4", "w=2") for line in SINKS_RENAMED[:2]]
    with pytest.raises(match.MatchError) as failure:
        bind(reference + "\n", lines, ["XA", "XB"])
    message = str(failure.value)
    assert "2 of 2 transistors not bound" in message
    assert "XA (nfet_01v8 L=1 W total 2, d da g in s vss b vss) is ambiguous between X0 / X1" in message
    assert "XB (nfet_01v8 L=1 W total 2, d db g in s vss b vss) is ambiguous between X0 / X1" in message


def test_other_model_or_length_is_unbound():
    lines = [SINKS_RENAMED[0], SINKS_RENAMED[1].replace("l=1", "l=1.01")]
    with pytest.raises(match.MatchError, match="XA .* is unbound: no free transistor of its model and length"):
        bind(SINKS, lines, ["XA"])
    lines = [SINKS_RENAMED[0], SINKS_RENAMED[1].replace("nfet_01v8", "nfet_01v8_lvt")]
    with pytest.raises(match.MatchError, match="XA .* is unbound"):
        bind(SINKS, lines, ["XA"])


def test_unknown_target_fails():
    with pytest.raises(match.MatchError, match="not transistors of the reference: XC"):
        bind(SINKS, SINKS_RENAMED, ["XA", "XC"])
    with pytest.raises(match.MatchError, match="no transistors to bind"):
        bind(SINKS, SINKS_RENAMED, [])


@pytest.mark.parametrize("line, message", [
    ("X1 a_240_n74# in vss sky130_fd_pr__nfet_01v8 w=2 l=1", "3 terminals"),
    ("X1 a_240_n74# in vss vss sky130_fd_pr__nfet_01v8 w=two l=1", r"X1: w=two is not a number"),
    ("X1 a_240_n74# in vss vss sky130_fd_pr__nfet_01v8 w='2*W' l=1", r"X1: w='2\*W' is not a number"),
    ("X1 a_240_n74# in vss vss sky130_fd_pr__nfet_01v8 w=0 l=1", "X1: w=0 is not a positive number"),
    ("X1 a_240_n74# in vss vss sky130_fd_pr__nfet_01v8 w=2", "X1: no l"),
    ("X1 a_240_n74# in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 w=3", "X1: w is given twice"),
    ("X1 a_240_n74# in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2", "X1: mult=2 and m=1 disagree"),
    ("X1 a_240_n74# in vss vss sky130_fd_pr__nfet_01v8 w=2 l", "parameters"),
])
def test_garbled_device_line_fails(line, message):
    lines = [SINKS_RENAMED[0], line, *SINKS_RENAMED[2:]]
    with pytest.raises(match.MatchError, match=message):
        bind(SINKS, lines, ["XA"])


def test_netlist_without_transistors_fails():
    with pytest.raises(match.MatchError, match="holds no transistors"):
        match.transistors(".subckt cell a b\nR1 a b 1k\n.ends\n", "cell")


def test_scaled_numbers():
    text = extracted("in vdd vss", ["X0 d in vss vss sky130_fd_pr__nfet_01v8 w=2.5u l=150n m=2 mult=2"])
    device = match.transistors(text, "cell")[0]
    assert device.width == pytest.approx(5e-6)
    assert device.length == pytest.approx(1.5e-7)


# ----------------------------------------------------------------------------
# The bench on the schematic at tt, against a second simulation and a formula
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("oppoint")
    models = "\n".join(kit.section("tt"))
    header = folder / "header.spice"
    header.write_text(kit.header("tt", 27))
    netlist = schematic.netlist(SHEET, folder / "xschem")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder / "run"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder, models, result.stdout, oppoint.parse((folder / "run" / oppoint.OUTPUT).read_text())


def test_bench_prints_the_worst_headroom(typical_run):
    _, _, stdout, found = typical_run
    judged = oppoint.saturated(schematic.read_sizes(sizing.SCHEMATIC))
    worst = oppoint.judge(found, judged, LIMIT).worst
    assert f"headroom_mv = {worst.headroom * 1e3:.6g}" in stdout


def test_sink_against_a_direct_operating_point(typical_run):
    # XNSA alone, at the gate and drain voltages that the bench found:
    # the same current and gm to 1 % shows that the bench reads the sink
    # with its 17 fingers and its terminals in order.
    folder, models, _, found = typical_run
    sink = found["XNSA"]
    size = schematic.read_sizes(sizing.SCHEMATIC)["XNSA"]
    deck = folder / "sink.sp"
    deck.write_text(
        f"* XNSA alone\n{models}\n.option num_threads=1\n.temp 27\n"
        f"Xs d g 0 0 sky130_fd_pr__nfet_01v8 w={size['w']} l={size['l']} mult={size['m']} m={size['m']}\n"
        f"Vd d 0 {sink.vds}\nVg g 0 {sink.vgs}\n"
        f".control\nop\nprint @m.xs.msky130_fd_pr__nfet_01v8[id] @m.xs.msky130_fd_pr__nfet_01v8[gm]\n"
        f".endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True).stdout
    values = {}
    for text in out.splitlines():
        if "=" in text and "msky130" in text:
            key, _, value = text.partition("=")
            values[key.strip().split("[")[-1].rstrip("]")] = float(value)
    assert set(values) == {"id", "gm"}, out[-2000:]
    assert values["id"] == pytest.approx(sink.id, rel=0.01)
    assert values["gm"] == pytest.approx(sink.gm, rel=0.01)


def test_sink_headroom_against_formula(typical_run):
    # In moderate inversion vdsat is about 2 / (gm/ID); the model's vdsat
    # lies within 20 % of it, which a swapped vds and vdsat or a factor of
    # two would not.
    sink = typical_run[3]["XNSA"]
    assert abs(sink.vdsat) == pytest.approx(2 / sink.gmid, rel=0.2)
    assert sink.headroom == pytest.approx(abs(sink.vds) - 2 / sink.gmid, abs=0.04)


# ----------------------------------------------------------------------------
# Every corner, through signoff's own headers
# ----------------------------------------------------------------------------

SIM_RUNS = ROOT / "build" / "signoff" / "integrator.sim.oppoint" / "spec" / "oppoint"


@pytest.mark.parametrize("corner", ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
def test_headroom_at_every_corner(corner):
    netlist = ROOT / "build" / "xschem" / "integrator.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make schematics")
    result = subprocess.run(["signoff", "sim", "signoff/integrator.toml", "oppoint", "--corner", corner,
                             "--schematic"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    path = SIM_RUNS / corner / oppoint.OUTPUT
    assert path.is_file(), result.stdout[-2000:]
    verdict = oppoint.judge(oppoint.parse(path.read_text()),
                            oppoint.saturated(schematic.read_sizes(sizing.SCHEMATIC)), LIMIT)
    assert verdict.passed, " ".join(f"{point.name} {point.headroom * 1e3:.0f} mV" for point in verdict.short)
