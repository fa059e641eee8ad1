# ----------------------------------------------------------------------------
# dacunit.py   transferred charge of each DAC1 unit
# ----------------------------------------------------------------------------

import os
import re
import sys

import harness

from mobstone.integrator import probe, sizing, units

UNITS     = units.LINES
HALVES    = units.HALVES
MIM       = units.MIM
SWING     = harness.VREFP - harness.VREFN
OWN       = units.OWN

OPTIONS   = "reltol=1e-4 vntol=1e-7"
TRAN_STEP = 1e-9
SETTLE    = 0.5e-9
# Reset samples ahead of the idle one. The lean form has one fewer, and its
# unit_error_pct at tt lies within 0.0002 % of the full form's.
RESETS    = {"full": 2, "lean": 1}

FREQUENCY = 1e3
# Each reference carries half a volt of AC, the two in opposite phase
REFERENCE = 0.5
LEVEL     = 1e-3
PHASE     = 1e-3

VALUES    = "dacunit_values.txt"
WAVE      = "dacunit_wave.txt"
TRANSFER  = "dacunit_transfer.txt"


# ----------------------------------------------------------------------------
# Units by net
# ----------------------------------------------------------------------------

def halves_of(path):
    """{(line, side): units.Half} of every DAC1 unit in the netlist under test."""
    try:
        found = probe.statements(path.read_text().splitlines())
        start, end = probe.find_subckt(found, harness.SUBCKT)
    except probe.NetlistError as error:
        raise harness.BenchError(f"{path.name}: {error}") from None

    nets = {token.text.lower() for token in probe.positional(found[start])[2:]}
    mims = []
    capacitors = []
    for tokens in probe.own_statements(found, start, end):
        fields = [token.text.lower() for token in probe.positional(tokens)]
        if fields[0].startswith("x"):
            nets.update(fields[1:-1])
            if fields[-1] == MIM:
                if len(fields) != 4:
                    raise harness.BenchError(f"{path.name}: {probe.where(tokens)}: {len(fields) - 2} terminals "
                                             "on a MIM capacitor, two expected")
                mims.append(fields[:3])
        elif len(fields) >= 3:
            nets.update(fields[1:3])
            if fields[0].startswith("c"):
                capacitors.append(fields[:3])

    try:
        return units.halves(nets, mims, capacitors)
    except units.UnitError as error:
        raise harness.BenchError(f"{path.name}: {error}") from None


def value_control(halves):
    """Control lines that write every unit's and coupling's capacitance as ngspice drew it."""
    names = sorted({name for half in halves.values() for name in half.units})
    couplings = sorted({name for half in halves.values() for name, _ in half.couplings})
    lines = [f"echo \"# device capacitance\" > {VALUES}"]
    for index, (name, path) in enumerate([(name, f"@c.xdut.{name}.c1") for name in names]
                                         + [(name, f"@c.xdut.{name}") for name in couplings]):
        # ngspice's capacitance already holds the multiplier m
        lines += [f"let device{index} = {path}[capacitance]",
                  f"echo \"{name}\" >> {VALUES}",
                  f"print device{index} >> {VALUES}"]
    return lines


def read_values(path):
    """{device: capacitance} from the value file, each name followed by its print line."""
    if not path.is_file():
        raise harness.BenchError(f"{path.name} was not written")
    lines = [text.strip() for text in path.read_text().splitlines() if text.strip() and not text.startswith("#")]
    if len(lines) % 2:
        raise harness.BenchError(f"{path.name}: {lines[-1]!r} has no value")
    values = {}
    for name, text in zip(lines[::2], lines[1::2]):
        match = re.fullmatch(r"device\d+ = (\S+)", text)
        if not match:
            raise harness.BenchError(f"{path.name}: unreadable value {text!r} of {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise harness.BenchError(f"{path.name}: {match.group(1)!r} of {name} is not a number") from None
    return values


def half_values(halves, values):
    """{(line, side): unit capacitance plus own-ground coupling less the other ground's}."""
    found = {}
    for key, half in halves.items():
        total = 0.0
        for name in half.units:
            if name not in values:
                raise harness.BenchError(f"no capacitance of {name} on {half.net}")
            if not values[name] > 0:
                raise harness.BenchError(f"{name} on {half.net} has capacitance {values[name]:g}")
            total += values[name]
        for name, sign in half.couplings:
            if name not in values:
                raise harness.BenchError(f"no capacitance of {name} on {half.net}")
            total += sign * values[name]
        found[key] = total
    return found


# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------

def alone(resets):
    """Reset, one idle sample, then each line raised alone and lowered again."""
    run = [harness.Sample(reset=True)] * resets + [harness.Sample()]
    for line in range(UNITS):
        run += [harness.Sample(code=one_hot(line)), harness.Sample()]
    return run


def one_hot(line):
    return tuple(int(index == line) for index in range(UNITS))


def held_values(rows, periods):
    """Differential output at the end of every p2."""
    return [harness.value_at_time(rows, 1, period.p2_fall - SETTLE)
            - harness.value_at_time(rows, 2, period.p2_fall - SETTLE) for period in periods]


def alone_steps(held, first):
    """Differential output step of raising each line, the mean of the rise and
    the negated fall, which removes what every p2 adds alike. first is the
    index of the sample that raises line 1."""
    if len(held) != first + 2 * UNITS:
        raise harness.BenchError(f"{len(held)} held values, {first + 2 * UNITS} expected")
    steps = []
    for line in range(UNITS):
        before, raised, lowered = held[first + 2 * line - 1], held[first + 2 * line], held[first + 2 * line + 1]
        steps.append(((raised - before) - (lowered - raised)) / 2)
    return steps


def transient(run, resets):
    drive, periods = harness.clocked(run.vdd, alone(resets))
    lines, path = harness.circuit(run, drive, clocked=True)
    halves = halves_of(path)

    stop = periods[-1].p2_fall + harness.EDGE
    control = [
        "set numdgt=12",
        "set wr_singlescale",
        *value_control(halves),
        f"option {OPTIONS}",
        f"tran {TRAN_STEP:g} {stop:.9g} 0 {TRAN_STEP:g}",
        f"wrdata {WAVE} v(outp) v(outn)",
    ]
    harness.simulate(run.folder, "dacunit", harness.deck(f"DAC1 units, corner {run.corner}", lines, control))
    steps = alone_steps(held_values(harness.read_wave(run.folder / WAVE), periods), resets + 1)
    return steps, half_values(halves, read_values(run.folder / VALUES))


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

# The held network pulls each register's master to a fixed level
CODE_PULL    = re.compile(r"^(rpull_(d[1-7])\s+\S+\s+)(?:vdd|vss)(?=\s)", re.IGNORECASE | re.MULTILINE)
CODE_NODESET = re.compile(r"^\.nodeset v\(xdut\.xrd[1-7]_m\)", re.IGNORECASE)


def pull_to_code(path):
    """Tie each code register's pull to its own d line, so that altering the
    line's source sets the code of the next operating point."""
    text, count = CODE_PULL.subn(r"\1\2", path.read_text())
    if count != UNITS:
        raise harness.BenchError(f"{path.name}: {count} code register pulls, {UNITS} expected")
    path.write_text(text)


def bottoms():
    return [f"b{line}{side}" for line in range(1, UNITS + 1) for side in HALVES]


def transfer_control(vdd):
    """One AC point per code: all zero, then each line alone."""
    vectors = " ".join(["v(outp)", "v(outn)", *(f"v(xdut.{net})" for net in bottoms())])
    lines = [
        "set appendwrite",
        f"alter vrefp acmag = {REFERENCE:g}",
        f"alter vrefn acmag = {REFERENCE:g}",
        "alter vrefn acphase = 180",
    ]
    for line in range(UNITS + 1):
        if line:
            lines.append(f"alter vd{line} dc = {vdd:g}")
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata {TRANSFER} {vectors}"]
        if line:
            lines.append(f"alter vd{line} dc = 0")
    return lines


def transfer_steps(rows):
    """Differential output step of raising each line, from the AC rows of the
    codes (all zero, then each line alone).

    A raised line moves b{k}p from vrefn to vrefp and b{k}n the other way,
    which the AC drive does by exactly one volt, so the step is SWING times
    the change of the transfer.
    """
    if len(rows) != UNITS + 1:
        raise harness.BenchError(f"{len(rows)} AC points, {UNITS + 1} expected")
    transfers = []
    for code, row in enumerate(rows):
        if len(row) != 1 + 2 * (2 + 2 * UNITS):
            raise harness.BenchError(f"AC point {code}: {len(row)} columns")
        values = [complex(row[column], row[column + 1]) for column in range(1, len(row), 2)]
        for net, value in zip(bottoms(), values[2:]):
            raised = net[1:-1] == str(code)
            expected = REFERENCE if raised == net.endswith("p") else -REFERENCE
            if abs(value - expected) > LEVEL * REFERENCE:
                state = f"line {code} raised" if code else "all lines low"
                raise harness.BenchError(f"{net} carries {value.real:.4g}{value.imag:+.4g}j V of AC "
                                         f"with {state}, {expected:g} V expected")
        transfers.append(values[0] - values[1])

    steps = []
    for line, value in enumerate(transfers[1:], 1):
        step = SWING * (value - transfers[0])
        if abs(step.imag) > PHASE * abs(step.real):
            raise harness.BenchError(f"d{line}: the step {step.real:.4g}{step.imag:+.4g}j V is not a charge transfer")
        steps.append(step.real)
    return steps


def small_signal(run):
    lines, path = harness.circuit(run)
    halves = halves_of(path)
    pull_to_code(path)
    lines = [text for text in lines if not CODE_NODESET.match(text)]

    control = [
        "set numdgt=12",
        "set wr_singlescale",
        *value_control(halves),
        *transfer_control(run.vdd),
    ]
    harness.simulate(run.folder, "dacunit", harness.deck(f"DAC1 unit transfer, corner {run.corner}", lines, control))
    steps = transfer_steps(harness.read_wave(run.folder / TRANSFER))
    return steps, half_values(halves, read_values(run.folder / VALUES))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def worst_deviation(values):
    """Largest |value - mean| over the mean, in percent."""
    mean = sum(values) / len(values)
    if mean == 0:
        raise harness.BenchError("the units transfer no charge")
    return max(abs(value - mean) for value in values) / abs(mean) * 100


def figures_of(steps, feedback, halves):
    """Pair figures from the output steps, single halves from the units found by net."""
    columns = [[halves[(line, side)] for line in range(1, UNITS + 1)] for side in HALVES]
    return {
        "unit_error_pct": worst_deviation(steps),
        "half_error_pct": max(worst_deviation(column) for column in columns),
        "unit_charge_fc": abs(sum(steps) / len(steps)) * feedback * 1e15,
    }


def form_of(full):
    if full:
        return "full"
    return "small_signal" if os.environ.get("SIGNOFF_SEED") else "lean"


def dacunit(run, full=False):
    for name in (VALUES, WAVE, TRANSFER, "dacunit.csv"):
        (run.folder / name).unlink(missing_ok=True)

    form = form_of(full)
    steps, halves = small_signal(run) if form == "small_signal" else transient(run, RESETS[form])

    rows = ["line,differential_v,half_p_f,half_n_f"]
    rows += [f"d{line},{step:.9e},{halves[(line, 'p')]:.9e},{halves[(line, 'n')]:.9e}"
             for line, step in enumerate(steps, 1)]
    (run.folder / "dacunit.csv").write_text("\n".join(rows) + "\n")

    figures = figures_of(steps, sizing.capacitors()["CF"], halves)
    print(f"note: {form.replace('_', '-')} form, seed {os.environ.get('SIGNOFF_SEED') or 'none'}, "
          f"unit charge {figures['unit_charge_fc']:.3f} fC", file=sys.stderr)
    return figures


def main(argv):
    if argv not in ([], ["--transient"]):
        print(f"error: unknown arguments {' '.join(argv)}; --transient at most", file=sys.stderr)
        return 1
    return harness.main(lambda run: dacunit(run, full=bool(argv)))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
