# ----------------------------------------------------------------------------
# report.py   tables and the Bode plot of the OTA's datasheet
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
CORNERS = tuple(gmid.CORNERS)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Load of the integrating phase in the loop-gain bench, per half
NEXT_STAGE = 0.5e-12
OUTPUT_WIRING = 0.05e-12

ROWS = ("dc_gain", "phase_margin", "swing", "swing_gain", "supply_current", "cm_phase_margin", "headroom")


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
    load = NEXT_STAGE + OUTPUT_WIRING + sizing.CF * (1 - beta)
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


def merit_table(found):
    header = ["corner", "OTA unity, MHz", "beta", "load, pF", "Idd, mA", "FoM, MHz pF/mA"]
    rows = []
    for corner in CORNERS:
        merit, beta, load = figure_of_merit(found, corner)
        rows.append([corner, f"{value(found, 'loopgain', corner, 'ota_unity_mhz'):.1f}", f"{beta:.3f}",
                     f"{load * 1e12:.2f}", f"{value(found, 'current', corner, 'idd_ma'):.3f}", f"{merit:.0f}"])
    return rst_table(header, rows)


# ----------------------------------------------------------------------------
# Bode plot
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
            columns[name].append(float(field))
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
    magnitude.set_title(f"OTA loop gain at {corner}, phase margin {margin:.1f} deg\n{caption}", fontsize=9)
    figure.tight_layout()
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100, metadata={"Software": None})
    pyplot.close(figure)
    return corner


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables and Bode plot of the OTA from signoff's run folders.")
    parser.add_argument("--runs", default=str(RUNS), help="signoff's spec folder of the integrator")
    parser.add_argument("--tables", default=str(TABLES), help="reStructuredText file to write")
    parser.add_argument("--plot", default=str(PLOT), help="PNG to write")
    parser.add_argument("--run", required=True, help="the run that made the folders, named in the files")
    options = parser.parse_args(argv)

    try:
        found = collect(options.runs)
        sizes = schematic.read_sizes(sizing.SCHEMATIC)
        corner = plot(options.runs, found, options.plot, options.run)
        text = [
            f".. Generated by python -m mobstone.integrator.report from the run folders of {options.run}.",
            "",
            ".. _ota-corner-table:",
            "",
            corner_table(found),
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
    except (ReportError, OSError, ValueError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    pathlib.Path(options.tables).write_text("\n".join(text))
    print(f"wrote {options.tables} and {options.plot} (Bode plot at {corner})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
