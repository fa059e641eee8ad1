# ----------------------------------------------------------------------------
# test_integrator.py   integrator schematic, registers and settling
# ----------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from mobstone import kit
from mobstone.integrator import probe, schematic, sheets, sizing

ROOT    = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "integrator"
FOLDER  = ROOT / "cells" / "integrator"
SHEET   = FOLDER / "integrator.sch"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import settling  # noqa: E402

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcmi", "vcmo", "vrefp", "vrefn", "ibias",
         "p1", "p1e", "p2", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "cup", "cdn", "rst")
KIT_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
               "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__cap_mim_m3_1"}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# One unit step of the differential output, 2 Cu (vrefp - vrefn) / CF
UNIT_MV = 2 * 0.8 / 30 * 1e3


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return schematic.netlist(SHEET, tmp_path_factory.mktemp("xschem"))


@pytest.fixture(scope="module")
def flat(netlist):
    text = probe.flatten(netlist.read_text(), "integrator", sheets.SUBCKTS)
    lines = [line.split() for line in text.splitlines() if line and not line.startswith(("*", "."))]
    return {fields[0]: fields for fields in lines}


def model_of(fields):
    return next(field for field in fields[1:] if field.startswith("sky130_fd_pr__"))


def parameter(fields, key):
    return next(field.split("=", 1)[1] for field in fields if field.lower().startswith(f"{key.lower()}="))


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def test_ports_follow_the_plan(netlist):
    assert schematic.parse_netlist(netlist).ports == PORTS


def test_sheets_match_the_sizing_code():
    assert sheets.main(["--check"]) == 0


def test_edited_sheet_is_caught(tmp_path):
    for path in FOLDER.glob("*.sym"):
        shutil.copy(path, tmp_path)
    for path in FOLDER.glob("*.sch"):
        shutil.copy(path, tmp_path)
    edited = tmp_path / "integrator_caps.sch"
    assert "MF=30" in edited.read_text()
    edited.write_text(edited.read_text().replace("MF=30", "MF=29", 1))
    assert sheets.main(["--check", "--out", str(tmp_path)]) == 1
    (tmp_path / "dffr.sym").unlink()
    assert sheets.main(["--check", "--out", str(tmp_path)]) == 1


def test_only_kit_devices_inside(flat):
    assert flat
    models = {model_of(fields) for fields in flat.values()}
    assert models <= KIT_DEVICES
    assert all(name.lower().startswith("x") for name in flat)


def test_flip_flops_use_standard_devices_only(netlist):
    text = probe.flatten(netlist.read_text(), "dffr")
    models = {field for line in text.splitlines() for field in line.split() if field.startswith("sky130_fd_pr__")}
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def test_capacitors_take_the_unit_of_the_sizing_code(flat):
    side, _ = sizing.unit_capacitor()
    switched = sizing.fraction_side(sizing.CMFB_SWITCHED_AREA)
    units = {}
    for name, fields in flat.items():
        if model_of(fields) != "sky130_fd_pr__cap_mim_m3_1":
            continue
        # the OTA's switched CMFB capacitors are a quarter unit
        wanted = switched if name.upper() in ("XOTA_XCSA", "XOTA_XCSB") else side
        assert float(parameter(fields, "W")) == wanted and float(parameter(fields, "L")) == wanted, name
        units[name.upper()] = int(parameter(fields, "m"))
    counts = sizing.UNITS
    for half in ("P", "N"):
        assert units[f"XCS{half}"] == counts["Cs"]
        assert units[f"XCF{half}"] == counts["CF"]
        assert [units[f"XC{line}{half}"] for line in range(1, 8)] == [1] * counts["C2"]
    assert units["XC4R"] == units["XC4F"] == counts["C4"]


def test_dac_units_sit_on_the_virtual_grounds(flat):
    for line in range(1, 8):
        assert flat[f"XC{line}P"][1] == "vgn"
        assert flat[f"XC{line}N"][1] == "vgp"
    # integrating capacitors from each virtual ground to the opposite output
    assert flat["XCFP"][1:3] == ["vgn", "outp"]
    assert flat["XCFN"][1:3] == ["vgp", "outn"]


def test_registers_clock_on_p2(netlist):
    text = netlist.read_text()
    registers = re.findall(r"^(xr\w+) vdd vss (\w+) (\w+) (\w+) (\w+) dffr$", text, re.MULTILINE)
    found = {name: (data, clock, clear) for name, data, clock, clear, _ in registers}
    assert sorted(found) == sorted([f"xrd{line}" for line in range(1, 8)] + ["xrcup", "xrcdn", "xrs"])
    assert {clock for _, clock, _ in found.values()} == {"p2"}
    assert found["xrcup"][2] == found["xrcdn"][2] == found["xrs"][2] == "p1"
    assert {found[f"xrd{line}"][2] for line in range(1, 8)} == {"vss"}
    # the carry's presence, decoded ahead of its register
    assert found["xrs"][0] == "cp"


# ----------------------------------------------------------------------------
# Settling, with its clocks, at tt and ss_cold
# ----------------------------------------------------------------------------

STEPS_CONFIG = "tests/cases/integrator/settling_steps.toml"
SIM_RUNS     = ROOT / "build" / "signoff" / "integrator.steps.sim.settling" / "spec" / "settling"


def typical(netlist, folder):
    """The lean settling run at tt with every wrap, but without the supply periods."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header("tt", 27))
    run_folder = folder / "run"
    run_folder.mkdir()
    run = settling.harness.Setting(header, pathlib.Path(netlist), run_folder, "tt", 1.8)
    return settling.settling(run, dataclasses.replace(settling.LEAN, supply=False))


def cold():
    """The three steps alone at ss_cold, with signoff's header of that corner."""
    if not (ROOT / "build" / "xschem" / "integrator.spice").is_file():
        pytest.fail("build/xschem/integrator.spice is missing: run make schematics")
    # signoff sim exits 1 when a row is missed, which the settling row may be
    # at ss_cold, so the run is judged by the figures it printed
    result = subprocess.run(["signoff", "sim", STEPS_CONFIG, "settling", "--corner", "ss_cold", "--schematic"],
                            cwd=ROOT, capture_output=True, text=True)
    log = SIM_RUNS / "ss_cold" / "command.log"
    assert log.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    assert "settle_first_ns" in figures and "p1_code_move_mv" in figures, result.stdout[-2000:]
    return figures


@pytest.fixture(scope="module")
def runs(netlist, tmp_path_factory):
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        at_tt = pool.submit(typical, netlist, tmp_path_factory.mktemp("settling"))
        at_cold = pool.submit(cold)
        return {"tt": at_tt.result(), "ss_cold": at_cold.result()}


def test_steps_by_hand(runs):
    figures = runs["tt"]
    # Cs / CF times the largest stable input, and a wrap of -7 + 8 units
    assert figures["step_first_mv"] == pytest.approx(0.5 * settling.LARGEST * 1e3, rel=5e-3)
    assert figures["step_later_mv"] == pytest.approx(figures["step_first_mv"], rel=1e-3)
    assert figures["step_wrap_mv"] == pytest.approx(-UNIT_MV, rel=1e-2)


def test_held_output_ignores_code_in_p1(runs):
    # Without the registers the p1 ahead of a wrap would move the output by
    # seven units, 373 mV
    for corner, figures in runs.items():
        assert abs(figures["p1_code_move_mv"]) < 1.0, corner
        assert abs(figures["p1_code_move_mv"] - figures["p1_quiet_move_mv"]) < 0.5, corner


def own_step_times(figures):
    return {name: value for name, value in figures.items()
            if name.startswith("settle_") and name.endswith("_ns") and not name.endswith("_packet_ns")
            and name != "settle_ns"}


def test_first_sample_after_reset_settles_like_any_other(runs):
    figures = runs["tt"]
    assert figures["settle_first_ns"] == pytest.approx(figures["settle_later_ns"], rel=0.1)
    times = own_step_times(figures)
    assert {"settle_first_ns", "settle_wrap_ns", "settle_later_ns"} < set(times)
    assert figures["settle_ns"] == max(times.values())


def test_model_wraps_by_hand(runs):
    # each wrap moves the output by (x - y) steps of 2 Cu (vrefp - vrefn) / CF,
    # with y the count change plus 8 c, and its largest packet is C4's
    figures = runs["tt"]
    found, _ = settling.wraps()
    for wrap in found:
        y = sum(wrap.code) - sum(wrap.before) + 8 * wrap.carry
        hand = (wrap.input - y) * UNIT_MV
        assert figures[f"step_{wrap.name}_mv"] == pytest.approx(hand, rel=0.02, abs=0.2), wrap.name
        assert figures[f"packet_{wrap.name}_mv"] == pytest.approx(8 * UNIT_MV, rel=1e-6)
        assert figures[f"settle_{wrap.name}_packet_ns"] <= figures[f"settle_{wrap.name}_ns"] + 0.05


def test_first_sample_after_reset_settles_like_any_other_at_ss_cold(runs):
    figures = runs["ss_cold"]
    assert figures["settle_first_ns"] == pytest.approx(figures["settle_later_ns"], rel=0.1)
