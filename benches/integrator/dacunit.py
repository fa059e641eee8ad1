# ----------------------------------------------------------------------------
# dacunit.py   transferred charge of each DAC1 unit
# ----------------------------------------------------------------------------

import os
import sys

import harness

from mobstone.integrator import sizing

UNITS     = 7
OPTIONS   = "reltol=1e-4 vntol=1e-7"
TRAN_STEP = 1e-9
SETTLE    = 0.5e-9
# Index of the first raised line among the samples
FIRST     = 3


def samples():
    """Reset, one idle sample, then each line raised alone and lowered again, and a last idle one."""
    run = [harness.Sample(reset=True), harness.Sample(reset=True), harness.Sample()]
    for line in range(UNITS):
        code = tuple(int(index == line) for index in range(UNITS))
        run += [harness.Sample(code=code), harness.Sample()]
    return run + [harness.Sample()]


def control(stop):
    lines = [
        "set numdgt=12",
        "set wr_singlescale",
        f"option {OPTIONS}",
        f"tran {TRAN_STEP:g} {stop:.9g} 0 {TRAN_STEP:g}",
        "wrdata dacunit_wave.txt v(outp) v(outn)",
        "echo \"# unit half capacitance\" > dacunit_units.txt",
    ]
    # Each half's unit as the simulator drew it, mismatch included
    for line in range(1, UNITS + 1):
        for half in ("p", "n"):
            lines += [f"let unit = @c.xdut.xc{line}{half}.c1[capacitance]",
                      f"echo \"{line} {half} $&unit\" >> dacunit_units.txt"]
    return lines


def unit_capacitances(path):
    """{(line, half): capacitance} of every DAC1 unit."""
    if not path.is_file():
        raise harness.BenchError(f"{path.name} was not written")
    found = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip() or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3 or fields[1] not in ("p", "n"):
            raise harness.BenchError(f"{path.name}:{number}: unreadable line {text!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise harness.BenchError(f"{path.name}:{number}: {fields[2]!r} is not a number") from None
        if not value > 0:
            raise harness.BenchError(f"{path.name}:{number}: capacitance {value:g}")
        found[(int(fields[0]), fields[1])] = value
    missing = [f"{line}{half}" for line in range(1, UNITS + 1) for half in ("p", "n") if (line, half) not in found]
    if missing:
        raise harness.BenchError(f"{path.name}: no capacitance of unit {' '.join(missing)}")
    return found


def held_values(rows, periods):
    """Differential output at the end of every p2."""
    return [harness.value_at_time(rows, 1, period.p2_fall - SETTLE)
            - harness.value_at_time(rows, 2, period.p2_fall - SETTLE) for period in periods]


def unit_steps(held):
    """Differential output step of raising each line, the mean of the rise and
    the negated fall, which removes what every p2 adds alike."""
    steps = []
    for line in range(UNITS):
        before, raised, lowered = held[FIRST + 2 * line - 1], held[FIRST + 2 * line], held[FIRST + 2 * line + 1]
        steps.append(((raised - before) - (lowered - raised)) / 2)
    return steps


def worst_deviation(values):
    """Largest |value - mean| over the mean, in percent."""
    mean = sum(values) / len(values)
    if mean == 0:
        raise harness.BenchError("the units transfer no charge")
    return max(abs(value - mean) for value in values) / abs(mean) * 100


def figures_of(steps, feedback, units):
    """Pair figures from the output steps, single halves from the units' capacitances."""
    differential = list(steps)
    halves = [[units[(line, half)] for line in range(1, UNITS + 1)] for half in ("p", "n")]
    return {
        "unit_error_pct": worst_deviation(differential),
        "half_error_pct": max(worst_deviation(half) for half in halves),
        "unit_charge_fc": abs(sum(differential) / len(differential)) * feedback * 1e15,
    }


def dacunit(run):
    drive, periods = harness.clocked(run.vdd, samples())
    lines, _ = harness.circuit(run, drive, clocked=True)
    for name in ("dacunit_wave.txt", "dacunit_units.txt"):
        (run.folder / name).unlink(missing_ok=True)

    stop = periods[-1].p2_fall + harness.EDGE
    harness.simulate(run.folder, "dacunit", harness.deck(f"DAC1 units, corner {run.corner}", lines, control(stop)))
    steps = unit_steps(held_values(harness.read_wave(run.folder / "dacunit_wave.txt"), periods))
    units = unit_capacitances(run.folder / "dacunit_units.txt")

    rows_text = ["line,differential_v,half_p_f,half_n_f"]
    rows_text += [f"d{line + 1},{step:.9e},{units[(line + 1, 'p')]:.9e},{units[(line + 1, 'n')]:.9e}"
                  for line, step in enumerate(steps)]
    (run.folder / "dacunit.csv").write_text("\n".join(rows_text) + "\n")

    figures = figures_of(steps, sizing.capacitors()["CF"], units)
    print(f"note: seed {os.environ.get('SIGNOFF_SEED', 'none')}, unit charge {figures['unit_charge_fc']:.3f} fC",
          file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(harness.main(dacunit))
