# ----------------------------------------------------------------------------
# settling.py   integrator settling after reset and at the wraps
# ----------------------------------------------------------------------------

import dataclasses
import math
import sys

import numpy as np

import harness

from mobstone.model import loop, table

# Largest stable input of the behavioural model (make model), in DAC steps,
# and one step of differential input at the circuit's scaling
STABLE_STEPS = 2.90
VOLTS_PER_STEP = table.volts_per_step_input()
LARGEST = STABLE_STEPS * VOLTS_PER_STEP

# Output volts of one DAC step's packet
VOLTS_PER_PACKET_STEP = table.volts_per_step_integrator()

LONG      = 10 * harness.HIGH
# A model wrap's final value comes from a p2 held three times longer, which
# keeps the run short. Six times moved the worst wrap at ss_hot by 0.02 ns.
WRAP_HOLD = 3 * harness.HIGH
BAND      = 1e-3
TRAN_STEP = 0.1e-9
OPTIONS   = "reltol=1e-4 vntol=1e-7"
ALL_UP    = (1,) * 7
ALL_DOWN  = (0,) * 7

# The first long sample is the first after reset, the second the wrap, the
# third the same input step as the first, later in the run.
SAMPLES = (
    harness.Sample(reset=True),
    harness.Sample(reset=True),
    harness.Sample(differential=LARGEST, hold=LONG),
    harness.Sample(code=ALL_UP, differential=LARGEST),
    harness.Sample(code=ALL_DOWN, carry=1, hold=LONG),
    harness.Sample(differential=LARGEST, hold=LONG),
)
STEPS = {"first": 2, "wrap": 4, "later": 5}
# p1 ahead of the wrap, where the code falls and the carry rises
CODE_CHANGE_PERIOD = 3
QUIET_PERIOD = 4

# Wraps of the behavioural model on a slow sine at the largest stable
# input, the one nearest each input and carry sign, within half a step.
WRAP_TONE    = 5
WRAP_SAMPLES = 4096
WRAP_SETTLE  = 64
WRAP_INPUTS  = (0.0, 0.84, -0.84, 2.8, -2.8)
WRAP_WITHIN  = 0.5


@dataclasses.dataclass(frozen=True)
class Wrap:
    name: str
    before: tuple       # code of the sample ahead of the wrap
    code: tuple
    carry: int
    input: float        # DAC steps
    packet: float       # largest of DAC1's and C4's packets, DAC steps

    @property
    def samples(self):
        """A period that sets the code ahead of the wrap, without input, then the wrap.

        The output is not reset, so each wrap starts from the level that
        the steps before it left.
        """
        return [harness.Sample(code=self.before),
                harness.Sample(code=self.code, carry=self.carry, differential=self.input * VOLTS_PER_STEP,
                               hold=WRAP_HOLD)]


def thermometer(state):
    return tuple(int(state > line) for line in range(loop.ELEMENTS))


def wraps(amplitude=STABLE_STEPS, inputs=WRAP_INPUTS, within=WRAP_WITHIN):
    """The model's wraps nearest each input for each carry sign, no wrap twice.

    Returns the wraps and the (input, sign) pairs that have none within
    `within` steps.
    """
    steps = np.arange(WRAP_SAMPLES)
    x = amplitude * np.sin(2 * math.pi * WRAP_TONE * steps / WRAP_SAMPLES)
    run = loop.simulate(x[np.newaxis, :], "shaping")
    y, carry = run.y[0].astype(int), run.carry[0].astype(int)
    state = np.cumsum(y - loop.CARRY_WEIGHT * carry)

    found, missing, taken = [], [], set()
    for target in inputs:
        for sign in (1, -1):
            candidates = [k for k in range(WRAP_SETTLE, WRAP_SAMPLES) if carry[k] == sign]
            if not candidates:
                missing.append((target, sign))
                continue
            k = min(candidates, key=lambda index: abs(x[index] - target))
            if abs(x[k] - target) > within:
                missing.append((target, sign))
                continue
            if k in taken:
                continue
            taken.add(k)
            packet = max(abs(int(state[k]) - int(state[k - 1])), loop.CARRY_WEIGHT * abs(sign))
            found.append(Wrap(f"wrap_{'up' if sign > 0 else 'down'}_{x[k]:+.2f}".replace(".", "p")
                              .replace("+", "").replace("-", "m"),
                              thermometer(state[k - 1]), thermometer(state[k]), sign,
                              float(x[k]), float(packet)))
    return found, missing


def settle_time(rows, start, stop, band=BAND, reference=None):
    """(settling time from start, step, final value) of the differential output.

    The final value is read just before stop, the step against the value just
    before start. The time is the last instant the output lies outside
    band times the step around the final value, or band times `reference`
    (volts) where one is given.
    """
    before = harness.value_at_time(rows, 1, start - 0.5e-9)
    final = harness.value_at_time(rows, 1, stop - 0.5e-9)
    step = final - before
    if step == 0:
        raise harness.BenchError(f"no step at {start:g} s")
    if reference is not None and not reference > 0:
        raise harness.BenchError(f"reference {reference!r} V is no size")
    tolerance = band * (abs(step) if reference is None else reference)

    inside = [row for row in rows if start <= row[0] <= stop - 0.5e-9]
    if len(inside) < 2:
        raise harness.BenchError(f"too few points in the p2 from {start:g} s")
    last_out = None
    for earlier, later in zip(inside, inside[1:]):
        if abs(later[1] - final) > tolerance:
            last_out = later
        elif abs(earlier[1] - final) > tolerance:
            # crossing into the band between earlier and later
            error_early = abs(earlier[1] - final) - tolerance
            error_late = abs(later[1] - final) - tolerance
            fraction = error_early / (error_early - error_late)
            last_out = (earlier[0] + fraction * (later[0] - earlier[0]), None)
    settled = 0.0 if last_out is None else last_out[0] - start
    return settled, step, final


def control(stop):
    return [
        "set numdgt=10",
        "set wr_singlescale",
        f"option {OPTIONS}",
        f"tran {TRAN_STEP:g} {stop:.9g} 0 {TRAN_STEP:g}",
        "let vout = v(outp) - v(outn)",
        "wrdata settling_wave.txt vout v(vgp) v(vgn) v(outp) v(outn)",
    ]


def kick(rows, start, stop):
    """Largest move of the differential virtual ground from its final value in a p2, volts."""
    final = harness.value_at_time(rows, 2, stop - 0.5e-9) - harness.value_at_time(rows, 3, stop - 0.5e-9)
    moves = [abs(row[2] - row[3] - final) for row in rows if start <= row[0] <= stop]
    if not moves:
        raise harness.BenchError(f"no points in the p2 from {start:g} s")
    return max(moves)


# Wiring budget of the layout plan for the whole node, per half, as bench
# capacitors to ground
BUDGET = {"vgp": 60e-15, "vgn": 60e-15, "outp": 100e-15, "outn": 100e-15}


def budget_lines():
    return ["* wiring budget"] + [harness.element(f"Cb{net}", net, "0", f"{farads:g}")
                                  for net, farads in BUDGET.items()]


def settling(run, budget=False):
    found, _ = wraps()
    samples = list(SAMPLES)
    wrap_periods = {}
    for wrap in found:
        samples += wrap.samples
        wrap_periods[wrap] = len(samples) - 1
    drive, periods = harness.clocked(run.vdd, samples)
    lines, _ = harness.circuit(run, drive, clocked=True)
    if budget:
        lines += budget_lines()
    (run.folder / "settling_wave.txt").unlink(missing_ok=True)

    stop = periods[-1].p1_rise
    harness.simulate(run.folder, "settling", harness.deck(f"settling, corner {run.corner}", lines, control(stop)))
    rows = harness.read_wave(run.folder / "settling_wave.txt")

    figures = {}
    for name, index in STEPS.items():
        period = periods[index]
        settled, step, _ = settle_time(rows, period.start, period.p2_fall)
        figures[f"settle_{name}_ns"] = settled * 1e9
        figures[f"step_{name}_mv"] = step * 1e3
        figures[f"start_{name}_ns"] = period.start * 1e9
        figures[f"hold_{name}_ns"] = (period.p2_fall - period.start) * 1e9
    for wrap, index in wrap_periods.items():
        period = periods[index]
        packet = wrap.packet * VOLTS_PER_PACKET_STEP
        settled, step, _ = settle_time(rows, period.start, period.p2_fall)
        against_packet, _, _ = settle_time(rows, period.start, period.p2_fall, reference=packet)
        figures[f"settle_{wrap.name}_ns"] = settled * 1e9
        figures[f"settle_{wrap.name}_packet_ns"] = against_packet * 1e9
        figures[f"step_{wrap.name}_mv"] = step * 1e3
        figures[f"packet_{wrap.name}_mv"] = packet * 1e3
        figures[f"kick_{wrap.name}_mv"] = kick(rows, period.start, period.p2_fall) * 1e3
        figures[f"input_{wrap.name}_steps"] = wrap.input
    wrap_period = periods[STEPS["wrap"]]
    figures["kick_wrap_mv"] = kick(rows, wrap_period.start, wrap_period.p2_fall) * 1e3
    figures["kick_mv"] = max(kick(rows, periods[index].start, periods[index].p2_fall)
                             for index in (STEPS["wrap"], *wrap_periods.values())) * 1e3
    figures["settle_ns"] = max(figures[f"settle_{name}_ns"]
                               for name in (*STEPS, *(wrap.name for wrap in wrap_periods)))

    for name, index in (("code", CODE_CHANGE_PERIOD), ("quiet", QUIET_PERIOD)):
        period = periods[index]
        before = harness.value_at_time(rows, 1, period.p1_rise + 1e-9)
        after = harness.value_at_time(rows, 1, period.p1e_fall - 0.2e-9)
        figures[f"p1_{name}_move_mv"] = (after - before) * 1e3
    return figures


def main(argv):
    if argv not in ([], ["--budget"]):
        print(f"error: unknown arguments {' '.join(argv)}; only --budget", file=sys.stderr)
        return 1
    return harness.main(lambda run: settling(run, budget=bool(argv)))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
