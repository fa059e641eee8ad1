# ----------------------------------------------------------------------------
# current.py   integrator supply current in operation
# ----------------------------------------------------------------------------

import math
import sys

import numpy as np

import harness
import settling

from mobstone.model import loop

RESET     = 2
RUN_IN    = 4
AVERAGE   = 10
TONE      = 16
TRAN_STEP = 0.1e-9


def operation(samples=RUN_IN + AVERAGE, amplitude=settling.STABLE_STEPS, tone=TONE):
    """Samples that follow the behavioural model on a sine at the largest stable input.

    The code and the carry are the model's own for that input, so the
    integrator output follows the model's first integrator u1.
    """
    x = amplitude * np.sin(2 * math.pi * np.arange(samples) / tone)
    run = loop.simulate(x[np.newaxis, :], "shaping")
    y, carry = run.y[0].astype(int), run.carry[0].astype(int)

    found = []
    state = 0
    for k in range(samples):
        state = state + y[k] - loop.CARRY_WEIGHT * carry[k]
        if not 0 <= state <= loop.ELEMENTS:
            raise harness.BenchError(f"sample {k}: accumulator {state} outside 0..{loop.ELEMENTS}")
        code = tuple(int(state > line) for line in range(loop.ELEMENTS))
        found.append(harness.Sample(code=code, carry=int(carry[k]),
                                    differential=float(x[k]) * settling.VOLTS_PER_STEP))
    return found


# Phases whose sources charge the block's gates. A driver on vdd would
# supply each rising edge's charge and return none of it.
PHASES = ("p1", "p1e", "p2")


def control(start, stop):
    delivered = " + ".join(f"(abs(i(v{phase})) - i(v{phase})) / 2" for phase in PHASES)
    return [
        "set numdgt=10",
        f"tran {TRAN_STEP:g} {stop:.9g} 0 {TRAN_STEP:g}",
        f"meas tran supply avg i(vdd) from={start:.9g} to={stop:.9g}",
        f"let delivered = {delivered}",
        f"meas tran phases avg delivered from={start:.9g} to={stop:.9g}",
        "let idd = -supply",
        "echo \"idd $&idd\" > supply.txt",
        "echo \"phases $&phases\" >> supply.txt",
    ]


def current(run):
    # The input of each sample is taken in the p1 ahead of it, so the first
    # sample of operation follows the last reset sample.
    samples = [harness.Sample(reset=True)] * RESET + operation()
    drive, periods = harness.clocked(run.vdd, samples)
    lines, _ = harness.circuit(run, drive, clocked=True)
    (run.folder / "supply.txt").unlink(missing_ok=True)

    start = periods[-AVERAGE].start
    stop = periods[-1].p1_fall + harness.EDGE + harness.GAP
    harness.simulate(run.folder, "current", harness.deck(f"supply current, corner {run.corner}", lines,
                                                         control(start, stop)))
    supply = harness.read_values(run.folder / "supply.txt")
    if "idd" not in supply or "phases" not in supply:
        return {}
    return {"idd_ma": supply["idd"] * 1e3,
            "phase_drive_ua": supply["phases"] * 1e6,
            "idd_with_drive_ma": (supply["idd"] + supply["phases"]) * 1e3}


if __name__ == "__main__":
    sys.exit(harness.main(current))
