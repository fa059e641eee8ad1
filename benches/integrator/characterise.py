# ----------------------------------------------------------------------------
# characterise.py   lean benches held to their full forms
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]

LEAN    = "signoff/integrator.toml"
FULL    = "benches/integrator/characterise.toml"
CORNERS = ("tt", "ss_hot")
SAMPLES = 20

FIGURE = re.compile(r"^(\w+) = (\S+)$")


@dataclasses.dataclass(frozen=True)
class Tolerance:
    bench: str
    pattern: str        # figures it holds, a regular expression
    about: str
    limit: float
    relative: bool = False
    unit: str = ""


# swing_vpp has no tolerance in the plan, and 10 mV is a fifth of the
# grid's 50 mV step
TOLERANCES = (
    Tolerance("settling", r"settle(_(first|wrap|later)|_wrap_(up|down)_m?\d+p\d+)?_ns",
              "settle_ns and every step against its own size", 0.1, unit="ns"),
    Tolerance("current", r"idd_ma|idd_with_drive_ma", "idd_ma, idd_with_drive_ma", 0.005, relative=True, unit="%"),
    Tolerance("dacunit", r"unit_error_pct", "unit_error_pct", 0.01, unit="%"),
    Tolerance("swing", r"gain_at_1vpp_db", "gain_at_1vpp_db", 0.1, unit="dB"),
    Tolerance("swing", r"swing_vpp", "swing_vpp", 0.01, unit="V"),
)


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures of a run folder
# ----------------------------------------------------------------------------

def read_log(path):
    """name = value figures of one bench run's command.log; a garbled figure raises."""
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if " = " not in line or line.startswith(("note:", "error:")):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise CharacteriseError(f"{path}:{number}: unreadable figure {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{path}:{number}: {line.strip()} is not finite")
        figures[match.group(1)] = value
    return figures


def read_runs(out, bench):
    """{point: figures} of every run of bench under a signoff sim folder."""
    folder = out / "spec" / bench
    if not folder.is_dir():
        raise CharacteriseError(f"{folder}: no runs of {bench}")
    runs = {point.name: read_log(point / "command.log") for point in sorted(folder.iterdir()) if point.is_dir()}
    if not runs:
        raise CharacteriseError(f"{folder}: no runs of {bench}")
    return runs


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Difference:
    bench: str
    point: str
    figure: str
    lean: float
    full: float
    tolerance: Tolerance

    @property
    def size(self):
        change = self.lean - self.full
        if self.tolerance.relative:
            if self.full == 0:
                return math.inf
            return abs(change / self.full)
        return abs(change)

    @property
    def passed(self):
        return self.size <= self.tolerance.limit

    def shown(self):
        size = self.size * 100 if self.tolerance.relative else self.size
        limit = self.tolerance.limit * 100 if self.tolerance.relative else self.tolerance.limit
        return f"{size:.4g} {self.tolerance.unit} (limit {limit:g})"


def compare(lean, full, tolerance):
    """Differences of every figure that tolerance holds, in {point: figures} of both forms.

    A point or figure that one form has and the other lacks raises, and so
    does a tolerance that holds no figure at all.
    """
    if set(lean) != set(full):
        raise CharacteriseError(f"{tolerance.bench}: the lean form ran at {', '.join(sorted(lean))}, "
                                f"the full form at {', '.join(sorted(full))}")
    found = []
    for point in sorted(full):
        pattern = re.compile(tolerance.pattern)
        names = sorted(name for name in set(lean[point]) | set(full[point]) if pattern.fullmatch(name))
        for name in names:
            if name not in lean[point] or name not in full[point]:
                form = "lean" if name not in lean[point] else "full"
                raise CharacteriseError(f"{tolerance.bench} at {point}: the {form} form printed no {name}")
            found.append(Difference(tolerance.bench, point, name, lean[point][name], full[point][name], tolerance))
    if not found:
        raise CharacteriseError(f"{tolerance.bench}: no figure matches {tolerance.pattern}")
    return found


def worst(differences):
    """The difference furthest past, or nearest to, its limit."""
    return max(differences, key=lambda difference: difference.size / difference.tolerance.limit)


def table(differences):
    """reStructuredText table of the worst difference of each tolerance."""
    groups = {}
    for difference in differences:
        groups.setdefault(difference.tolerance, []).append(difference)
    rows = [("Bench", "Figures", "Runs", "Worst figure", "Point", "Lean", "Full", "Difference")]
    for tolerance, members in groups.items():
        chosen = worst(members)
        rows.append((tolerance.bench, tolerance.about, str(len({one.point for one in members})),
                     chosen.figure, chosen.point, f"{chosen.lean:.6g}", f"{chosen.full:.6g}", chosen.shown()))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(config, benches, out, corners, samples):
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--schematic",
               "--samples", str(samples), "--out", str(out)]
    print("+ " + " ".join(command), flush=True)
    # signoff sim exits 1 when a row is missed, so the runs are judged by
    # the figures that they printed
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the lean integrator benches to their full forms.")
    parser.add_argument("--out", default="build/characterise", help="folder of the runs")
    parser.add_argument("--reuse", action="store_true", help="compare the runs already in --out")
    options = parser.parse_args(argv)
    out = ROOT / options.out

    plans = {
        "corners": (("settling", "current", "swing", "dacunit"), CORNERS, 0),
        "samples": (("dacunit",), ("tt",), SAMPLES),
    }
    if not options.reuse:
        for form, config in (("lean", LEAN), ("full", FULL)):
            for plan, (benches, corners, samples) in plans.items():
                simulate(config, benches, out / form / plan, corners, samples)

    differences = []
    try:
        for tolerance in TOLERANCES:
            for plan, (benches, _, _) in plans.items():
                if tolerance.bench not in benches:
                    continue
                lean = read_runs(out / "lean" / plan, tolerance.bench)
                full = read_runs(out / "full" / plan, tolerance.bench)
                differences += compare(lean, full, tolerance)
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = table(differences)
    (out / "table.rst").write_text(text + "\n")
    print(text)
    failed = [difference for difference in differences if not difference.passed]
    for difference in failed:
        print(f"lean {difference.bench} at {difference.point}: {difference.figure} {difference.lean:.6g} "
              f"against {difference.full:.6g}, {difference.shown()}")
    print(f"{len(differences) - len(failed)} of {len(differences)} figures within tolerance")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
