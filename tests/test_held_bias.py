# ----------------------------------------------------------------------------
# test_held_bias.py   held benches keep the bias on at every start
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

from mobstone import kit

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "integrator"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import harness  # noqa: E402

# ibias in the state that ngspice reached at ss_hot with the OTA's extracted
# netlist, where cmfb sat at -0.66 V and the bias current flowed through
# the p1 switches of the CMFB into the held common-mode copy
SPURIOUS = -0.27


def forced(netlist, folder, hold):
    """Current that a source holding ibias at SPURIOUS must take, A.

    Where the state is an operating point of the bench, the circuit takes
    the bias current itself and the source takes none; elsewhere the source
    takes all 20 uA.
    """
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header("ss", 125))
    run = harness.Setting(header, netlist, folder, "ss_hot", 1.8)
    previous = harness.R_HOLD
    harness.R_HOLD = hold
    try:
        lines, _ = harness.circuit(run, harness.held(run.vdd))
    finally:
        harness.R_HOLD = previous
    lines.append(harness.element("Vforce", "ibias", "0", f"{SPURIOUS:g}"))
    control = ["set numdgt=8", "op", "print i(vforce) v(cmfb) > state.txt"]
    harness.simulate(folder, "held", harness.deck("held bench with ibias forced low", lines, control))
    values = {}
    for line in (folder / "state.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        values[name.strip()] = float(value)
    if set(values) != {"i(vforce)", "v(cmfb)"}:
        pytest.fail(f"state.txt holds {sorted(values)}")
    return values["i(vforce)"]


def test_spurious_state_is_no_operating_point(integrator_netlist, tmp_path):
    assert forced(integrator_netlist, tmp_path / "held", harness.R_HOLD) == pytest.approx(harness.IBIAS, rel=0.05)

