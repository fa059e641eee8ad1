# ----------------------------------------------------------------------------
# settling.py   integrator settling after reset and at a wrap
# ----------------------------------------------------------------------------

import sys

import harness

from mobstone.model import table

# Largest stable input of the behavioural model (make model), in DAC steps,
# and one step of differential input at the circuit's scaling
STABLE_STEPS = 2.90
VOLTS_PER_STEP = table.volts_per_step_input()
LARGEST = STABLE_STEPS * VOLTS_PER_STEP

LONG      = 10 * harness.HIGH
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


def settle_time(rows, start, stop, band=BAND):
    """(settling time from start, step, final value) of the differential output.

    The final value is read just before stop, the step against the value just
    before start. The time is the last instant the output lies outside
    band times the step around the final value.
    """
    before = harness.value_at_time(rows, 1, start - 0.5e-9)
    final = harness.value_at_time(rows, 1, stop - 0.5e-9)
    step = final - before
    if step == 0:
        raise harness.BenchError(f"no step at {start:g} s")
    tolerance = band * abs(step)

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


def settling(run):
    drive, periods = harness.clocked(run.vdd, list(SAMPLES))
    lines, _ = harness.circuit(run, drive, clocked=True)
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
    figures["settle_ns"] = max(figures[f"settle_{name}_ns"] for name in STEPS)

    for name, index in (("code", CODE_CHANGE_PERIOD), ("quiet", QUIET_PERIOD)):
        period = periods[index]
        before = harness.value_at_time(rows, 1, period.p1_rise + 1e-9)
        after = harness.value_at_time(rows, 1, period.p1e_fall - 0.2e-9)
        figures[f"p1_{name}_move_mv"] = (after - before) * 1e3
    return figures


if __name__ == "__main__":
    sys.exit(harness.main(settling))
