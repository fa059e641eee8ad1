# ----------------------------------------------------------------------------
# current.py   OTA supply current with its CMFB clocked
# ----------------------------------------------------------------------------

import sys

import harness

PERIOD  = 50e-9
GAP     = 1e-9
EDGE    = 0.1e-9
SETTLE  = 1e-6
AVERAGE = 10
STEP    = 0.1e-9
NODES   = ("outp", "outn", "vgp", "vgn", "cmfb")

# The DC loops only set the starting point here. At 1 GH the transient of
# the schematic's netlist stalls in its first femtoseconds (timestep too
# small at tt_hot), and 1 kH still stands above 100 Gohm at fs.
L_CLOCKED = 1e3


def clocks(vdd):
    """p2 high from the start, so the operating point is the integrating phase."""
    high = PERIOD / 2 - 2 * EDGE - GAP
    p2_fall = PERIOD / 2 - EDGE - GAP
    p1_rise = p2_fall + EDGE + GAP
    return (
        harness.element("Vp1", "p1", "0", f"pulse(0 {vdd:g} {p1_rise:.6g} {EDGE:g} {EDGE:g} {high:.6g} {PERIOD:g})"),
        harness.element("Vp2", "p2", "0", f"pulse({vdd:g} 0 {p2_fall:.6g} {EDGE:g} {EDGE:g} "
                                          f"{PERIOD - high - 2 * EDGE:.6g} {PERIOD:g})"),
    )


def timing():
    """Stop time, and the sampling instant late in the last integrating phase."""
    stop = SETTLE + AVERAGE * PERIOD
    high = PERIOD / 2 - 2 * EDGE - GAP
    sample = stop - PERIOD + EDGE + high - 0.5e-9
    return stop, sample


def control(stop, sample):
    lines = [
        "set numdgt=10",
        f"tran {STEP:g} {stop:.6g} 0 {STEP:g}",
        f"meas tran supply avg i(vdd) from={SETTLE:.6g} to={stop:.6g}",
        "let idd = -supply",
        "echo \"idd $&idd\" > supply.txt",
    ]
    for node in NODES:
        lines += [f"meas tran {node}_end find v({node}) at={sample:.6g}",
                  f"echo \"{node} $&{node}_end\" >> steady_state.txt"]
    return lines


def current(run):
    lines, _ = harness.circuit(run, clocks(run.vdd), L_CLOCKED)
    for name in ("supply.txt", "steady_state.txt"):
        (run.folder / name).unlink(missing_ok=True)

    stop, sample = timing()
    harness.simulate(run.folder, "current", harness.deck(f"supply current, corner {run.corner}", lines,
                                                         control(stop, sample)))

    supply = harness.read_values(run.folder / "supply.txt")
    if "idd" not in supply:
        return {}
    return {"idd_ma": supply["idd"] * 1e3}


if __name__ == "__main__":
    sys.exit(harness.main(current))
