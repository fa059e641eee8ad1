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

BAND     = 1e-3
VNTOL    = 1e-7
ALL_UP   = (1,) * 7
ALL_DOWN = (0,) * 7


@dataclasses.dataclass(frozen=True)
class Form:
    """Time step and holds of one settling run, and whether ordinary periods follow for the supply current."""
    step: float
    long: float         # p2 of the three steps, whose end gives their final value
    wrap_hold: float    # p2 of each model wrap
    supply: bool
    reltol: float


# make characterise holds the lean form to the full one at tt and ss_hot.
# Trial runs side by side (lean_trial.py, doc/integrator.rst section 5.1)
# took the largest step at which most time points lie: a 0.3 ns step at
# reltol 2e-4 moved every figure by at most 0.035 ns from 0.2 ns at 1e-4
# and ran 1.5 times faster. Looser tolerances moved the wraps whose error
# crosses the band at a shallow angle by 0.4 ns or more.
FULL = Form(step=0.1e-9, long=10 * harness.HIGH, wrap_hold=3 * harness.HIGH, supply=False, reltol=1e-4)
LEAN = Form(step=0.3e-9, long=3 * harness.HIGH, wrap_hold=2 * harness.HIGH, supply=True, reltol=2e-4)


def step_samples(form):
    """The first long sample is the first after reset, the second the wrap, the
    third the same input step as the first, later in the run."""
    return [
        harness.Sample(reset=True),
        harness.Sample(reset=True),
        harness.Sample(differential=LARGEST, hold=form.long),
        harness.Sample(code=ALL_UP, differential=LARGEST),
        harness.Sample(code=ALL_DOWN, carry=1, hold=form.long),
        harness.Sample(differential=LARGEST, hold=form.long),
    ]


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

    def samples(self, hold):
        """A period that sets the code ahead of the wrap, without input, then the wrap.

        The output is not reset, so each wrap starts from the level that
        the steps before it left.
        """
        return [harness.Sample(code=self.before),
                harness.Sample(code=self.code, carry=self.carry, differential=self.input * VOLTS_PER_STEP,
                               hold=hold)]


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


def control(stop, form):
    return [
        "set numdgt=10",
        "set wr_singlescale",
        f"option reltol={form.reltol:g} vntol={VNTOL:g}",
        f"tran {form.step:g} {stop:.9g} 0 {form.step:g}",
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


# ----------------------------------------------------------------------------
# Supply current over ordinary periods after the wraps
# ----------------------------------------------------------------------------

RESET   = 2
RUN_IN  = 4
AVERAGE = 10
TONE    = 16

# Phases whose sources charge the block's gates
PHASES = ("p1", "p1e", "p2")


def operation(samples=RUN_IN + AVERAGE, amplitude=STABLE_STEPS, tone=TONE):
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
        found.append(harness.Sample(code=thermometer(state), carry=int(carry[k]),
                                    differential=float(x[k]) * VOLTS_PER_STEP))
    return found


def in_operation():
    """A reset, then the model's samples. The input of each sample is taken in
    the p1 ahead of it, so the first sample of operation follows the reset."""
    return [harness.Sample(reset=True)] * RESET + operation()


def supply_window(periods, average=AVERAGE):
    """The last `average` periods, and the start and stop of their whole periods."""
    chosen = periods[-average:]
    return chosen, chosen[0].start, chosen[-1].p1_fall + harness.EDGE + harness.GAP


def supply_measures(start, stop):
    """Control lines that write the mean supply current from start to stop, and the phase sources' currents."""
    return [
        f"meas tran supply avg i(vdd) from={start:.9g} to={stop:.9g}",
        "let idd = -supply",
        "echo \"idd $&idd\" > supply.txt",
        "wrdata supply_wave.txt " + " ".join(f"i(v{phase})" for phase in PHASES),
    ]


def high_intervals(period):
    """(phase, rise, fall) of each phase's high interval in a period, each from the start of its ramp."""
    return [("p2", period.start, period.p2_fall), ("p1", period.p1_rise, period.p1_fall),
            ("p1e", period.p1_rise, period.p1e_fall)]


def delivered(rows, column, rise, fall):
    """Charge that a phase source puts out from rise to fall.

    ngspice takes backward-Euler steps after each breakpoint, where an
    edge's charge moves, and there a point's current is the mean over the
    step that ends at it. Each point's current times the step before it
    therefore sums to that charge exactly, where a trapezoidal sum reads a
    0.1 ns edge into 100 fF 2 % high. The ringing of the trapezoidal steps
    between breakpoints cancels in pairs.
    """
    # printed times are rounded, so points within a picosecond count as the edge
    inside = [row for row in rows if rise - 1e-12 <= row[0] <= fall + 1e-12]
    if len(inside) < 2 or abs(inside[0][0] - rise) > 1e-12 or abs(fall - inside[-1][0]) > 1e-12:
        raise harness.BenchError(f"the run has no time points at {rise:g} s and {fall:g} s")
    return -sum((later[0] - earlier[0]) * later[column] for earlier, later in zip(inside, inside[1:]))


def phase_drive(rows, periods, start, stop):
    """Mean current that drivers on vdd would supply to the phases.

    A driver takes from vdd whatever its output draws while it is high,
    ramp included, and returns nothing to vdd, so the charge of each high
    interval over the window is the drive.
    """
    charge = 0.0
    for period in periods:
        for phase, rise, fall in high_intervals(period):
            charge += delivered(rows, 1 + PHASES.index(phase), rise, fall)
    return charge / (stop - start)


def supply_figures(folder, periods, start, stop):
    """Supply figures of supply.txt and supply_wave.txt; a measure that found nothing is an error."""
    supply = harness.read_values(folder / "supply.txt")
    if "idd" not in supply:
        raise harness.BenchError("supply.txt has no idd")
    phases = phase_drive(harness.read_wave(folder / "supply_wave.txt"), periods, start, stop)
    return {"idd_ma": supply["idd"] * 1e3,
            "phase_drive_ua": phases * 1e6,
            "idd_with_drive_ma": (supply["idd"] + phases) * 1e3}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def settling(run, form=LEAN, budget=False, chosen=None):
    """Figures of one settling run; chosen replaces the model's wraps."""
    found = wraps()[0] if chosen is None else list(chosen)
    samples = step_samples(form)
    wrap_periods = {}
    for wrap in found:
        samples += wrap.samples(form.wrap_hold)
        wrap_periods[wrap] = len(samples) - 1
    if form.supply:
        samples += in_operation()
    drive, periods = harness.clocked(run.vdd, samples)
    lines, _ = harness.circuit(run, drive, clocked=True)
    if budget:
        lines += budget_lines()
    for name in ("settling_wave.txt", "supply.txt", "supply_wave.txt"):
        (run.folder / name).unlink(missing_ok=True)

    if form.supply:
        averaged, start, stop = supply_window(periods)
        commands = control(stop, form) + supply_measures(start, stop)
    else:
        stop = periods[-1].p1_rise
        commands = control(stop, form)
    harness.simulate(run.folder, "settling", harness.deck(f"settling, corner {run.corner}", lines, commands))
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

    if form.supply:
        figures.update(supply_figures(run.folder, averaged, start, stop))
    return figures


FORMS = {(): LEAN, ("--full",): FULL, ("--budget",): dataclasses.replace(LEAN, supply=False)}


def main(argv):
    key = tuple(argv)
    if key not in FORMS:
        print(f"error: unknown arguments {' '.join(argv)}; one of --full or --budget at most", file=sys.stderr)
        return 1
    form, budget = FORMS[key], key == ("--budget",)
    return harness.main(lambda run: harness.shared(run, f"settling{''.join(key)}",
                                                   lambda run: settling(run, form, budget)))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
