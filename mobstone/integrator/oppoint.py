# ----------------------------------------------------------------------------
# oppoint.py   operating point of the OTA's transistors and their headroom
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import math
import pathlib
import re
import sys

from mobstone.integrator import limits

OUTPUT = "oppoint.txt"
FIELDS = ("id", "gm", "vgs", "vds", "vdsat")

# CMFB switches and phase inverters are not judged, because they never
# work in saturation
SWITCHES = re.compile(r"^X(S\d+[NP]|[NP]I\d+)$")


class OperatingPointError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    id: float
    gm: float
    vgs: float
    vds: float
    vdsat: float

    @property
    def headroom(self):
        return abs(self.vds) - abs(self.vdsat)

    @property
    def gmid(self):
        return self.gm / abs(self.id)


def saturated(sizes):
    """Transistors of a sizes table that work in saturation, sorted."""
    return sorted(name for name, size in sizes.items()
                  if name.startswith("X") and not name.startswith("XC") and not SWITCHES.match(name))


def model_name(name, kind, path):
    """The BSIM4 device inside the kit's subcircuit of instance path + name."""
    return f"@m.{path}{name.lower()}.msky130_fd_pr__{kind}"


def control(devices, path, output=OUTPUT):
    """ngspice control lines that write one line per device to output after an op.

    devices maps an instance name to its model without the kit prefix
    (nfet_01v8), and path is the hierarchy ahead of it (xdut. in the
    flattened integrator).
    """
    lines = [f"echo \"# name {' '.join(FIELDS)}\" > {output}"]
    for name in sorted(devices):
        vector = model_name(name, devices[name], path)
        values = []
        for field in FIELDS:
            lines.append(f"let op_{field} = {vector}[{field}]")
            values.append(f"$&op_{field}")
        lines.append(f"echo \"{name} {' '.join(values)}\" >> {output}")
    return lines


def merge(name, fingers):
    """One point from the fingers of a device, each a (point, swapped) pair.

    ngspice gives id, gm and vdsat of a finger whichever way round it sits,
    but vgs and vds from its own source, so a finger whose drain and source
    are swapped against the device is turned round first. The device takes
    the summed id and gm and the voltages of its finger with least headroom.
    """
    if not fingers:
        raise OperatingPointError(f"{name} has no fingers")
    turned = [Point(point.name, point.id, point.gm, point.vgs - point.vds, -point.vds, point.vdsat)
              if swapped else point for point, swapped in fingers]
    worst = min(turned, key=lambda point: (point.headroom, point.name))
    return Point(name, sum(point.id for point in turned), sum(point.gm for point in turned),
                 worst.vgs, worst.vds, worst.vdsat)


def combine(points, fingers):
    """Points of devices from the points of their fingers.

    fingers maps a device to its (finger, swapped) pairs, and a finger
    missing from points raises.
    """
    missing = sorted({name for pairs in fingers.values() for name, _ in pairs} - set(points))
    if missing:
        raise OperatingPointError(f"missing from the operating point: {' '.join(missing)}")
    return {device: merge(device, [(points[name], swapped) for name, swapped in pairs])
            for device, pairs in fingers.items()}


def write(points):
    """Text of an OUTPUT file."""
    lines = [f"# name {' '.join(FIELDS)}"]
    for point in points:
        lines.append(" ".join([point.name, *(f"{getattr(point, field):.10g}" for field in FIELDS)]))
    return "\n".join(lines) + "\n"


def parse(text):
    """Points of an OUTPUT file; a garbled or repeated line raises."""
    points = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 1 + len(FIELDS):
            raise OperatingPointError(f"line {number}: {len(fields)} fields, {1 + len(FIELDS)} expected: {line!r}")
        try:
            values = [float(value) for value in fields[1:]]
        except ValueError:
            raise OperatingPointError(f"line {number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise OperatingPointError(f"line {number}: not finite: {line!r}")
        name = fields[0]
        if name in points:
            raise OperatingPointError(f"line {number}: {name} repeated")
        points[name] = Point(name, *values)
    return points


@dataclasses.dataclass
class Verdict:
    worst: Point
    short: list      # devices under the limit, worst first

    @property
    def passed(self):
        return not self.short


def headroom_limit():
    """Least |vds| - |vdsat| in V, from the headroom row of the sign-off configuration."""
    row = limits.rows()["headroom"]
    if row.sense != "min" or row.unit != "mV":
        raise OperatingPointError(f"headroom row: {row.sense} in {row.unit}, a floor in mV expected")
    return row.limit * 1e-3


def judge(points, devices, limit):
    """Worst headroom over devices; a device missing from points raises."""
    if not devices:
        raise OperatingPointError("no devices to judge")
    missing = sorted(set(devices) - set(points))
    if missing:
        raise OperatingPointError(f"missing from the operating point: {' '.join(missing)}")
    for name in devices:
        if points[name].id == 0:
            raise OperatingPointError(f"{name} carries no current")
    chosen = sorted((points[name] for name in devices), key=lambda point: (point.headroom, point.name))
    return Verdict(chosen[0], [point for point in chosen if point.headroom < limit])


def table(points, devices):
    lines = [f"{'device':<6}  {'id, uA':>8}  {'gm/ID, 1/V':>10}  {'|vds|, V':>8}  {'|vdsat|, V':>10}  {'headroom, mV':>12}"]
    for name in devices:
        point = points[name]
        lines.append(f"{name:<6}  {abs(point.id) * 1e6:>8.1f}  {point.gmid:>10.2f}  {abs(point.vds):>8.3f}  "
                     f"{abs(point.vdsat):>10.3f}  {point.headroom * 1e3:>12.0f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line: the tables that the bench left in signoff's run folders
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the headroom of an OTA operating point file.")
    parser.add_argument("files", nargs="+", help=f"{OUTPUT} files written by benches/integrator/oppoint.py")
    parser.add_argument("--limit", type=float, help="least |vds| - |vdsat|, V (default: the headroom row)")
    options = parser.parse_args(argv)

    from mobstone.integrator import schematic, sizing
    devices = saturated(schematic.read_sizes(sizing.SCHEMATIC))
    limit = headroom_limit() if options.limit is None else options.limit
    status = 0
    for path in options.files:
        path = pathlib.Path(path)
        try:
            points = parse(path.read_text())
            verdict = judge(points, devices, limit)
        except (OSError, OperatingPointError) as error:
            print(f"{path}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"# {path}\n{table(points, devices)}")
        print(f"worst {verdict.worst.name} {verdict.worst.headroom * 1e3:.0f} mV")
        if not verdict.passed:
            print(f"under {limit * 1e3:.0f} mV: {' '.join(point.name for point in verdict.short)}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
