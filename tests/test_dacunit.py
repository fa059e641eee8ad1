# ----------------------------------------------------------------------------
# test_dacunit.py   DAC1 unit charge against a small-signal transfer
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from mobstone.integrator import schematic, sizing

ROOT    = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "integrator"
SHEET   = ROOT / "cells" / "integrator" / "integrator.sch"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import harness  # noqa: E402

AGREEMENT = 1e-4
SWING     = harness.VREFP - harness.VREFN
FREQUENCY = 1e3


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    return schematic.netlist(SHEET, tmp_path_factory.mktemp("xschem"))


@pytest.fixture(scope="module")
def transient(header, netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("dacunit")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(BENCHES / "dacunit.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    rows = (folder / "dacunit.csv").read_text().splitlines()[1:]
    steps = {row.split(",")[0]: float(row.split(",")[1]) for row in rows}
    return figures, steps


def transfer(header, netlist, folder, capacitor, level):
    """Small-signal transfer at FREQUENCY from one capacitor's bottom plate to outp - outn."""
    folder.mkdir(parents=True, exist_ok=True)
    run = harness.Setting(header, netlist, folder, "tt", 1.8)
    lines, path = harness.circuit(run)

    # Cut the bottom plate from its switches and drive it at its held level
    text = path.read_text()
    pattern = re.compile(rf"^({capacitor} \S+ )(\S+)( )", re.MULTILINE | re.IGNORECASE)
    edited, count = pattern.subn(r"\1bottom_probe\3", text)
    assert count == 1, f"no line for {capacitor}"
    edited = edited.replace(".subckt integrator ", ".subckt integrator bottom_probe ", 1)
    path.write_text(edited)
    lines = [re.sub(r"^(Xdut\s+)", r"\1bottom ", line) for line in lines]
    lines.append(harness.element("Vbottom", "bottom", "0", f"dc {level:g} ac 1"))

    control = ["set wr_singlescale", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               "wrdata transfer.txt v(outp) v(outn)"]
    harness.simulate(folder, "transfer", harness.deck("bottom plate transfer", lines, control))
    fields = [float(value) for value in (folder / "transfer.txt").read_text().split()[-5:]]
    return complex(fields[1], fields[2]) - complex(fields[3], fields[4])


def test_unit_charge_against_small_signal_transfer(header, netlist, transient, tmp_path):
    _, steps = transient
    rising = transfer(header, netlist, tmp_path / "p", "xc1p", harness.VREFN)
    falling = transfer(header, netlist, tmp_path / "n", "xc1n", harness.VREFP)
    predicted = SWING * (rising.real - falling.real)
    assert abs(rising.imag) < 1e-3 * abs(rising.real)
    assert steps["d1"] == pytest.approx(predicted, rel=AGREEMENT)


def test_unit_charge_by_hand(transient):
    figures, _ = transient
    capacitors = sizing.capacitors()
    charge = 2 * capacitors["unit_f"] * SWING
    # finite loop gain takes a few parts in 10^4
    assert figures["unit_charge_fc"] == pytest.approx(charge * 1e15, rel=2e-3)


def test_systematic_error_without_mismatch(transient):
    figures, _ = transient
    assert figures["unit_error_pct"] < 0.05
    # without mismatch every unit capacitance is the same
    assert figures["half_error_pct"] < 1e-9
