# ----------------------------------------------------------------------------
# report.py   tables and figures of the integrator's datasheet
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

from mobstone.integrator import gmid, limits, oppoint, schematic, sizing

# run folders of signoff run signoff/integrator.toml, spec/BENCH/CORNER
RUNS = pathlib.Path("build") / "signoff" / "integrator" / "spec"
TABLES = pathlib.Path("doc") / "integrator_tables.rst"
PLOT = pathlib.Path("doc") / "figures" / "ota_loopgain.png"
SETTLING_PLOT = pathlib.Path("doc") / "figures" / "integrator_settling.png"
HISTOGRAM = pathlib.Path("doc") / "figures" / "integrator_dacunit.png"
SAMPLES = 20
CORNERS = tuple(gmid.CORNERS)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Next-stage load of the benches, per half
NEXT_STAGE = 0.5e-12

ROWS = ("dc_gain", "phase_margin", "settling", "swing", "swing_gain", "supply_current", "dac_unit_corners",
        "dac_unit_systematic", "cm_phase_margin", "headroom")
STEPS = ("first", "wrap", "later")


class ReportError(Exception):
    pass


def figures(folder):
    """name = value lines of a run's command.log."""
    log = pathlib.Path(folder) / "command.log"
    if not log.is_file():
        raise ReportError(f"{log}: no such file")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def spec_rows():
    found = limits.rows()
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise ReportError(f"no row {' '.join(missing)} in {limits.CONFIG.name}")
    return [found[name] for name in ROWS]


def collect(runs):
    """{bench: {corner: figures}} of every bench and corner."""
    benches = sorted({row.bench for row in spec_rows()})
    return {bench: {corner: figures(pathlib.Path(runs) / bench / corner) for corner in CORNERS}
            for bench in benches}


def value(found, bench, corner, name):
    try:
        return found[bench][corner][name]
    except KeyError:
        raise ReportError(f"{bench} at {corner} printed no {name}") from None


def worst(found, bench, name, sense):
    """(corner, value) of the worst corner; sense is min (a floor) or max (a ceiling)."""
    pairs = [(corner, value(found, bench, corner, name)) for corner in CORNERS]
    pick = min if sense == "min" else max
    return pick(pairs, key=lambda pair: pair[1])


def feedback_factor(found, corner):
    """beta from the loop gain over the OTA gain at 1 kHz."""
    return 10 ** ((value(found, "loopgain", corner, "loop_gain_db")
                   - value(found, "loopgain", corner, "dc_gain_db")) / 20)


def figure_of_merit(found, corner):
    """OTA unity-gain frequency times the integrating-phase load over the supply current, MHz pF / mA."""
    beta = feedback_factor(found, corner)
    load = NEXT_STAGE + sizing.CF * (1 - beta)
    unity = value(found, "loopgain", corner, "ota_unity_mhz")
    return unity * load * 1e12 / value(found, "current", corner, "idd_ma"), beta, load


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def corner_table(found):
    header = ["row", "limit"] + list(CORNERS) + ["worst"]
    rows = []
    for row in spec_rows():
        values = [value(found, row.bench, corner, row.figure) for corner in CORNERS]
        corner, least = worst(found, row.bench, row.figure, row.sense)
        bound = ">=" if row.sense == "min" else "<="
        rows.append([row.name, f"{bound} {row.limit:g} {row.unit}"] + [f"{number:.4g}" for number in values]
                    + [f"{least:.4g} ({corner})"])
    return rst_table(header, rows)


def device_table(runs, sizes):
    """W, L and fingers from the schematic, Id and gm/ID at tt, least headroom over the corners."""
    devices = oppoint.saturated(sizes)
    points = {}
    for corner in CORNERS:
        path = pathlib.Path(runs) / "oppoint" / corner / oppoint.OUTPUT
        if not path.is_file():
            raise ReportError(f"{path}: no such file")
        points[corner] = oppoint.parse(path.read_text())
        missing = sorted(set(devices) - set(points[corner]))
        if missing:
            raise ReportError(f"{path}: missing {' '.join(missing)}")
    header = ["device", "W, um", "L, um", "fingers", "Id at tt, uA", "gm/ID at tt, 1/V",
              "least Vds - Vdsat, mV"]
    rows = []
    for name in devices:
        size = sizes[name]
        typical = points["tt"][name]
        corner = min(CORNERS, key=lambda corner: points[corner][name].headroom)
        rows.append([name, f"{size['w']:g}", f"{size['l']:g}", str(size["m"]), f"{abs(typical.id) * 1e6:.1f}",
                     f"{typical.gmid:.2f}", f"{points[corner][name].headroom * 1e3:.0f} ({corner})"])
    return rst_table(header, rows)


SWITCH_USE = {
    "sample":       "Cs bottom to the input (p1)",
    "share":        "Cs bottom to vcmo (p2)",
    "top":          "Cs and C4 tops to vcmi (p1e)",
    "integrate":    "Cs top to the virtual ground (p2)",
    "carry":        "S1 to S4, C4 tops to the virtual grounds",
    "carry_high":   "C4 bottom to vrefp",
    "carry_low":    "C4 bottom to vrefn",
    "unit_high":    "DAC1 bottom to vrefp",
    "unit_low":     "DAC1 bottom to vrefn",
    "reset_ground": "virtual ground to vcmi (rst)",
    "reset_output": "output to vcmo (rst)",
}


def switch_table():
    """Every switch group of the sizing code with its devices."""
    missing = sorted(set(sizing.SWITCHES) ^ set(SWITCH_USE))
    if missing:
        raise ReportError(f"switch groups without a use or without sizes: {' '.join(missing)}")
    header = ["switch", "use", "nfet W/L, um", "pfet W/L, um", "devices"]
    rows = []
    for name, (n_width, p_width) in sizing.SWITCHES.items():
        if name in sizing.LOW_THRESHOLD:
            n_length = sizing.LOW_THRESHOLD_LENGTH["nfet_01v8_lvt"]
            p_length = sizing.LOW_THRESHOLD_LENGTH["pfet_01v8_lvt"]
            kind = "01v8_lvt"
        else:
            n_length = p_length = sizing.SWITCH_LENGTH
            kind = "01v8"
        rows.append([name, SWITCH_USE[name], f"{n_width:g}/{n_length:g}", f"{p_width:g}/{p_length:g}", kind])
    return rst_table(header, rows)


def merit_table(found):
    header = ["corner", "OTA unity, MHz", "beta", "load, pF", "Idd, mA", "FoM, MHz pF/mA"]
    rows = []
    for corner in CORNERS:
        merit, beta, load = figure_of_merit(found, corner)
        rows.append([corner, f"{value(found, 'loopgain', corner, 'ota_unity_mhz'):.1f}", f"{beta:.3f}",
                     f"{load * 1e12:.2f}", f"{value(found, 'current', corner, 'idd_ma'):.3f}", f"{merit:.0f}"])
    return rst_table(header, rows)


# ----------------------------------------------------------------------------
# DAC1 units over the mismatch samples
# ----------------------------------------------------------------------------

def unit_deviations(folder):
    """Deviation of each unit from the mean of seven, in percent: (pair, half p, half n) lists.

    The pair is the transferred charge, a half the unit's capacitance.
    """
    path = pathlib.Path(folder) / "dacunit.csv"
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "line,differential_v,half_p_f,half_n_f":
        raise ReportError(f"{path}: unexpected header")
    columns = [[], [], []]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != 4 or fields[0] != f"d{number - 1}":
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        try:
            for column, field in zip(columns, fields[1:]):
                column.append(float(field))
        except ValueError:
            raise ReportError(f"{path}:{number}: not a number") from None
    if len(columns[0]) != 7:
        raise ReportError(f"{path}: {len(columns[0])} units, seven expected")
    found = []
    for steps in columns:
        mean = sum(steps) / len(steps)
        if mean == 0:
            raise ReportError(f"{path}: a column without charge")
        found.append([(step - mean) / mean * 100 for step in steps])
    return found


def samples(runs, count=SAMPLES):
    """{sample: (figures, deviations)} of the dacunit runs with mismatch."""
    found = {}
    for index in range(1, count + 1):
        folder = pathlib.Path(runs) / "dacunit" / f"tt_sample_{index}"
        found[index] = (figures(folder), unit_deviations(folder))
    return found


def save(figure, out):
    from matplotlib import pyplot

    figure.tight_layout()
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def sigma(values):
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def sample_table(found, limit):
    pairs = [deviation for _, (pair, _, _) in found.values() for deviation in pair]
    halves = [deviation for _, (_, p, n) in found.values() for deviation in p + n]
    errors = [figures["unit_error_pct"] for figures, _ in found.values()]
    worst_sample = max(found, key=lambda index: found[index][0]["unit_error_pct"])
    header = ["figure", "value"]
    rows = [
        ["samples", str(len(found))],
        ["worst unit_error_pct, %", f"{max(errors):.4f} (sample {worst_sample})"],
        ["mean unit_error_pct, %", f"{sum(errors) / len(errors):.4f}"],
        ["limit, %", f"{limit:g}"],
        ["sigma of a unit (pair) against the mean of seven, %", f"{sigma(pairs):.4f}"],
        ["sigma of a single half against its mean of seven, %", f"{sigma(halves):.4f}"],
        ["worst half_error_pct, %", f"{max(figures['half_error_pct'] for figures, _ in found.values()):.4f}"],
    ]
    return rst_table(header, rows)


def histogram(found, out, caption):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pairs = [deviation for _, (pair, _, _) in found.values() for deviation in pair]
    halves = [deviation for _, (_, p, n) in found.values() for deviation in p + n]
    figure, axes = pyplot.subplots(figsize=(7, 4))
    bins = [index * 0.02 - 0.3 for index in range(31)]
    axes.hist(halves, bins=bins, alpha=0.5, label=f"single half, sigma {sigma(halves):.3f} %")
    axes.hist(pairs, bins=bins, alpha=0.7, label=f"unit (pair), sigma {sigma(pairs):.3f} %")
    axes.set_xlabel("deviation from the mean of seven, %")
    axes.set_ylabel("units")
    axes.legend(fontsize=8)
    axes.set_title(f"DAC1 units over {len(found)} mismatch samples at tt\n{caption}", fontsize=9)
    save(figure, out)


# ----------------------------------------------------------------------------
# Plots of the corners
# ----------------------------------------------------------------------------

def read_curves(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    names = lines[0].split(",")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(names):
            raise ReportError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        for name, field in zip(names, fields):
            try:
                columns[name].append(float(field))
            except ValueError:
                raise ReportError(f"{path}:{number}: {field!r} is not a number") from None
    return columns


def plot(runs, found, out, caption):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corner, margin = worst(found, "loopgain", "phase_margin_deg", "min")
    curves = read_curves(pathlib.Path(runs) / "loopgain" / corner / "loopgain.csv")
    figure, (magnitude, phase) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    magnitude.semilogx(curves["frequency_hz"], curves["dm_gain_db"], label="differential loop")
    magnitude.semilogx(curves["frequency_hz"], curves["cm_gain_db"], "--", label="common-mode loop")
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain, dB")
    magnitude.legend()
    magnitude.grid(True, which="both", alpha=0.3)
    phase.semilogx(curves["frequency_hz"], curves["dm_phase_deg"])
    phase.semilogx(curves["frequency_hz"], curves["cm_phase_deg"], "--")
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_ylabel("phase, deg")
    phase.set_xlabel("frequency, Hz")
    phase.grid(True, which="both", alpha=0.3)
    magnitude.set_title(f"Integrator loop gain at {corner}, phase margin {margin:.1f} deg\n{caption}", fontsize=9)
    save(figure, out)
    return corner


def read_wave(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0].isdigit():
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ReportError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise ReportError(f"{path}: no waveform")
    return rows


def settling_plot(runs, found, out, caption):
    """Output of the settling run at the slowest corner, and its error after each step."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corner, slowest = worst(found, "settling", "settle_ns", "max")
    rows = read_wave(pathlib.Path(runs) / "settling" / corner / "settling_wave.txt")
    times = [row[0] * 1e9 for row in rows]
    output = [row[1] * 1e3 for row in rows]
    figure, (whole, error) = pyplot.subplots(2, 1, figsize=(7, 6.5))
    whole.plot(times, output, linewidth=0.8)
    whole.set_xlabel("time, ns")
    whole.set_ylabel("outp - outn, mV")
    whole.grid(True, alpha=0.3)
    whole.set_title(f"Settling at {corner}, worst {slowest:.1f} ns\n{caption}", fontsize=9)

    for step in STEPS:
        start = value(found, "settling", corner, f"start_{step}_ns")
        hold = value(found, "settling", corner, f"hold_{step}_ns")
        size = abs(value(found, "settling", corner, f"step_{step}_mv"))
        final = min(rows, key=lambda row: abs(row[0] * 1e9 - (start + hold - 0.5)))[1] * 1e3
        points = [(time - start, abs(level - final) / size * 100) for time, level in zip(times, output)
                  if start <= time <= start + 40]
        error.semilogy([point[0] for point in points], [max(point[1], 1e-5) for point in points],
                       linewidth=0.9, label=f"{step}, {value(found, 'settling', corner, f'settle_{step}_ns'):.1f} ns")
    error.axhline(0.1, color="grey", linewidth=0.8)
    error.axvline(20, color="grey", linewidth=0.8, linestyle=":")
    error.set_ylim(1e-4, 1e3)
    error.set_xlabel("time from the rising edge of p2, ns")
    error.set_ylabel("|error| / step, %")
    error.legend(fontsize=8)
    error.grid(True, which="both", alpha=0.3)
    save(figure, out)
    return corner


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables and figures of the integrator from signoff's run folders.")
    parser.add_argument("--runs", default=str(RUNS), help="signoff's spec folder of the integrator")
    parser.add_argument("--tables", default=str(TABLES), help="reStructuredText file to write")
    parser.add_argument("--plot", default=str(PLOT), help="Bode plot to write")
    parser.add_argument("--settling-plot", default=str(SETTLING_PLOT), help="settling plot to write")
    parser.add_argument("--histogram", default=str(HISTOGRAM), help="DAC1 unit histogram to write")
    parser.add_argument("--run", required=True, help="the run that made the folders, named in the files")
    options = parser.parse_args(argv)

    try:
        found = collect(options.runs)
        sizes = schematic.read_sizes(sizing.SCHEMATIC)
        mismatch = samples(options.runs)
        corner = plot(options.runs, found, options.plot, options.run)
        slowest = settling_plot(options.runs, found, options.settling_plot, options.run)
        histogram(mismatch, options.histogram, options.run)
        text = [
            f".. Generated by python -m mobstone.integrator.report from the run folders of {options.run}.",
            "",
            ".. _integrator-corner-table:",
            "",
            corner_table(found),
            "",
            ".. _integrator-sample-table:",
            "",
            sample_table(mismatch, limits.rows()["dac_unit"].limit),
            "",
            ".. _integrator-switch-table:",
            "",
            switch_table(),
            "",
            ".. _ota-device-table:",
            "",
            device_table(options.runs, sizes),
            "",
            ".. _ota-merit-table:",
            "",
            merit_table(found),
            "",
        ]
    except (ReportError, OSError, ValueError, KeyError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    pathlib.Path(options.tables).write_text("\n".join(text))
    print(f"wrote {options.tables}, {options.plot} (at {corner}), {options.settling_plot} (at {slowest}) "
          f"and {options.histogram}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
