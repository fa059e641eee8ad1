# ----------------------------------------------------------------------------
# test_oppoint.py   headroom of the OTA's saturated transistors
# ----------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

from mobstone.integrator import oppoint, schematic, sizing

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
# The bench on the schematic at tt, against a second simulation and a formula
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    folder = tmp_path_factory.mktemp("oppoint")
    library = pathlib.Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    header = folder / "header.spice"
    header.write_text(f"* header, tt 27 C\n.lib {library} tt\n.temp 27\n.param vdd=1.8\n")
    netlist = schematic.netlist(SHEET, folder / "xschem")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder / "run"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder, library, result.stdout, oppoint.parse((folder / "run" / oppoint.OUTPUT).read_text())


def test_bench_prints_the_worst_headroom(typical_run):
    _, _, stdout, found = typical_run
    judged = oppoint.saturated(schematic.read_sizes(sizing.SCHEMATIC))
    worst = oppoint.judge(found, judged, LIMIT).worst
    assert f"headroom_mv = {worst.headroom * 1e3:.6g}" in stdout


def test_sink_against_a_direct_operating_point(typical_run):
    # XNSA alone, at the gate and drain voltages that the bench found:
    # the same current and gm to 1 % shows that the bench reads the sink
    # with its 17 fingers and its terminals in order.
    folder, library, _, found = typical_run
    sink = found["XNSA"]
    size = schematic.read_sizes(sizing.SCHEMATIC)["XNSA"]
    deck = folder / "sink.sp"
    deck.write_text(
        f"* XNSA alone\n.lib {library} tt\n.option num_threads=1\n.temp 27\n"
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
