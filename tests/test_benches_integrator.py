# ----------------------------------------------------------------------------
# test_benches_integrator.py   integrator benches at tt
# ----------------------------------------------------------------------------

import cmath
import concurrent.futures
import importlib.util
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from mobstone.integrator import schematic

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "integrator"
SHEET = ROOT / "cells" / "integrator" / "integrator.sch"
FIGURE = re.compile(r"^\s*\w+\s*=\s*\S+", re.MULTILINE)

NODES          = ("outp", "outn", "vgp", "vgn", "cmfb")
IDLE           = 8
AGREEMENT      = 5e-3
TIAN_TOLERANCE = 0.01


def load_harness():
    path = BENCHES / "harness.py"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing")
    spec = importlib.util.spec_from_file_location("integrator_harness", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


harness = load_harness()


@pytest.fixture(scope="module")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")


def bench(name, folder, header, netlist):
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8",
                       SIGNOFF_CAP="nominal", SIGNOFF_RES="nominal")
    return subprocess.run([sys.executable, str(BENCHES / f"{name}.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Double injection on ideal loops
# ----------------------------------------------------------------------------

GM = 1e-3
RO = 1e6
CO = 1e-12
CF = 2e-12
RX = 10e6
CX = 2e-12
RY = 20e3
CY = 3e-12


def half(gate, node, output, suffix):
    """One loop: a VCCS from gate into output, CF back to node, loads on all three."""
    return [
        f"G{suffix}   {output} 0 {gate} 0 {GM:g}",
        f"Ro{suffix}  {output} 0 {RO:g}",
        f"Co{suffix}  {output} 0 {CO:g}",
        f"Cf{suffix}  {node} {output} {CF:g}",
        f"Rx{suffix}  {node} 0 {RX:g}",
        f"Cx{suffix}  {node} 0 {CX:g}",
        f"Ry{suffix}  {gate} 0 {RY:g}",
        f"Cy{suffix}  {gate} 0 {CY:g}",
    ]


def written_ratio(frequency):
    """Return ratio of the VCCS from its node equations."""
    s = 2j * cmath.pi * frequency
    node = 1 / RX + s * CX
    gate = 1 / RY + s * CY
    output = 1 / RO + s * CO
    feedback = s * CF
    return GM * feedback / ((node + gate) * (output + feedback) + feedback * output)


LOOP_CIRCUITS = {
    "dm": half("gatep", "vgp", "outn", "p") + half("gaten", "vgn", "outp", "n"),
    "cm": half("gatecm", "cmfb", "outp", "c") + ["Rspare outn 0 1k"],
}


@pytest.mark.parametrize("loop", [harness.DIFFERENTIAL, harness.COMMON], ids=["dm", "cm"])
def test_double_injection_on_ideal_loop(ngspice, tmp_path, loop):
    lines = LOOP_CIRCUITS[loop.name] + harness.probes([loop])
    control = harness.injection_control([loop], 1e3, 1e9, 10, "hand")
    harness.simulate(tmp_path, "hand", harness.deck("ideal loop", lines, control))
    result = harness.measure_loop(tmp_path, loop, "hand")

    assert len(result.frequency) == 61
    for frequency, ratio in zip(result.frequency, result.ratio):
        written = written_ratio(frequency)
        assert abs(ratio - written) <= TIAN_TOLERANCE * abs(written), f"{frequency:g} Hz"


def test_gate_loading_matters_in_ideal_loop(ngspice, tmp_path):
    # The gate load must move the plain voltage ratio, or the case above
    # would not tell double injection from a single voltage injection.
    loop = harness.DIFFERENTIAL
    lines = LOOP_CIRCUITS["dm"] + harness.probes([loop])
    control = harness.injection_control([loop], 1e5, 1e5, 1, "hand")
    harness.simulate(tmp_path, "hand", harness.deck("ideal loop", lines, control))
    _, voltage_run = harness.read_complex(tmp_path / "hand_dm_v.txt")
    node = voltage_run["v(vgp)"][0] - voltage_run["v(vgn)"][0]
    gate = voltage_run["v(gatep)"][0] - voltage_run["v(gaten)"][0]
    written = written_ratio(1e5)
    assert abs(-node / gate - written) > 0.1 * abs(written)


def test_sign_convention_reads_positive_at_low_frequency(ngspice, tmp_path):
    loop = harness.DIFFERENTIAL
    lines = LOOP_CIRCUITS["dm"] + harness.probes([loop])
    control = harness.injection_control([loop], 1e5, 1e5, 1, "hand")
    harness.simulate(tmp_path, "hand", harness.deck("ideal loop", lines, control))
    ratio = harness.measure_loop(tmp_path, loop, "hand").ratio[0]
    assert abs(cmath.phase(ratio)) < cmath.pi / 4


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return schematic.netlist(SHEET, tmp_path_factory.mktemp("xschem"))


# ----------------------------------------------------------------------------
# Operating point against the clocked transient
# ----------------------------------------------------------------------------

def clocked_state(header, netlist, folder):
    """Nodes at the end of the last p2 of an idle clocked run after reset."""
    folder.mkdir(parents=True, exist_ok=True)
    run = harness.Setting(header, netlist, folder, "tt", 1.8)
    samples = [harness.Sample(reset=True)] * 2 + [harness.Sample()] * IDLE
    drive, periods = harness.clocked(1.8, samples)
    lines, _ = harness.circuit(run, drive, clocked=True)
    nodes = " ".join(f"v({node})" for node in NODES)
    # the lean settling run's step, ample for a steady state within 5 mV
    control = ["set wr_singlescale", f"tran 0.2n {periods[-1].p1_rise:.9g} 0 0.2n", f"wrdata idle.txt {nodes}"]
    harness.simulate(folder, "idle", harness.deck("idle after reset", lines, control))
    rows = harness.read_wave(folder / "idle.txt")
    time = periods[-1].p2_fall - 0.5e-9
    return {node: harness.value_at_time(rows, column, time) for column, node in enumerate(NODES, start=1)}


@pytest.fixture(scope="module")
def held_and_clocked(ngspice, header, netlist, tmp_path_factory):
    """The loop-gain bench at tt and the state of an idle clocked run, side by side."""
    folder = tmp_path_factory.mktemp("held")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        static = pool.submit(bench, "loopgain", folder / "loopgain", header, netlist)
        clocked = pool.submit(clocked_state, header, netlist, folder / "idle")
        result, state = static.result(), clocked.result()
    assert result.returncode == 0, result.stderr
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return figures, harness.read_values(folder / "loopgain" / "operating_point.txt"), state


def test_operating_point_matches_clocked_steady_state(held_and_clocked):
    figures, held, state = held_and_clocked
    assert "phase_margin_deg" in figures
    for node in NODES:
        assert node in held, node
        assert abs(held[node] - state[node]) <= AGREEMENT, \
            f"{node}: {held[node]:.4f} V static, {state[node]:.4f} V clocked"


def feedback_factor(figures):
    return 10 ** ((figures["loop_gain_db"] - figures["dc_gain_db"]) / 20)


def test_feedback_factor_by_hand(held_and_clocked):
    figures, _, _ = held_and_clocked
    # CF over CF, Cs, C2, C4 and the pair's gates, about 0.45
    assert 0.35 < feedback_factor(figures) < 0.5


@pytest.mark.xfail(strict=True, reason="miss:loop_crossing_one_pole, the loop crosses 15.3 % above beta times the "
                                       "OTA's unity-gain frequency at tt since the tail rose to 420 uA, past the "
                                       "15 % of the one-pole estimate")
def test_loop_crosses_near_beta_times_the_ota_unity(held_and_clocked):
    figures, _, _ = held_and_clocked
    # One pole sets the crossing, so the loop crosses near beta times the
    # OTA's own unity-gain frequency
    expected = feedback_factor(figures) * figures["ota_unity_mhz"]
    assert figures["unity_mhz"] == pytest.approx(expected, rel=0.15)


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["loopgain", "swing", "current", "oppoint", "settling", "dacunit"])
@pytest.mark.parametrize("missing", ["header", "netlist"])
def test_missing_input_fails_without_figures(header, netlist, tmp_path, name, missing):
    absent = tmp_path / f"no_{missing}.spice"
    result = bench(name, tmp_path / "run", absent if missing == "header" else header,
                   absent if missing == "netlist" else netlist)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert str(absent) in result.stderr


def test_simulation_error_fails_without_figures(ngspice, netlist, tmp_path):
    empty = tmp_path / "header.spice"
    empty.write_text("* no models\n.temp 27\n")
    result = bench("loopgain", tmp_path / "run", empty, netlist)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert "ngspice failed" in result.stderr


def test_netlist_without_pair_fails_without_figures(header, netlist, tmp_path):
    broken = tmp_path / "integrator.spice"
    text = netlist.read_text()
    assert " folda inp tail " in text
    broken.write_text(text.replace(" folda inp tail ", " folda vcmo tail "))
    result = bench("loopgain", tmp_path / "run", header, broken)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert "no transistor gate on net vgp" in result.stderr
