# ----------------------------------------------------------------------------
# swing.py   OTA gain over the differential output range
# ----------------------------------------------------------------------------

import math
import sys

import harness

LIMIT      = 0.8
STEP       = 0.05
FLOOR      = 54.0
HALF       = 0.5
GAIN_AT    = 1e3
SPAN       = 0.25
RESOLUTION = 0.005
BASE       = harness.VCMO - harness.VCMI

SETUP = [
    "set numdgt=10",
    "set wr_singlescale",
    "set wr_vecnames",
    "set appendwrite",
    "alter vtdm0 acmag = 0.5",
    "alter vtdm1 acmag = 0.5",
    "alter vtdm1 acphase = 180",
]


# ----------------------------------------------------------------------------
# Grid of levels
# ----------------------------------------------------------------------------

def levels():
    count = round(LIMIT / STEP)
    return [round(index * STEP, 6) for index in range(-count, count + 1)]


def grid_control():
    lines = list(SETUP)
    for level in levels():
        lines += [
            f"alter vlp dc = {BASE - level / 2:.6g}",
            f"alter vln dc = {BASE + level / 2:.6g}",
            "op",
            "let output = v(outp) - v(outn)",
            f"echo \"{level:g} $&output\" >> swing_output.txt",
            f"ac lin 1 {GAIN_AT:g} {GAIN_AT:g}",
            "wrdata swing_gain.txt v(outp) v(outn) v(gatep) v(gaten)",
            "destroy all",
        ]
    return lines


# ----------------------------------------------------------------------------
# Search for the edges
# ----------------------------------------------------------------------------

def outward():
    """Levels of the fixed points on one side, from the centre out."""
    count = round(HALF / SPAN)
    return [round(index * SPAN, 6) for index in range(1, count + 1)] + [LIMIT]


def point(level):
    """Operating point and gain at level, a number or a $variable; leaves $output and $gain."""
    return [
        f"set level = {level}",
        f"let vp = {BASE:g} - ($level) / 2",
        f"let vn = {BASE:g} + ($level) / 2",
        "alter vlp dc = $&vp",
        "alter vln dc = $&vn",
        "op",
        "let output = v(outp) - v(outn)",
        "set output = \"$&output\"",
        "echo \"$level $output\" >> swing_output.txt",
        f"ac lin 1 {GAIN_AT:g} {GAIN_AT:g}",
        "wrdata swing_gain.txt v(outp) v(outn) v(gatep) v(gaten)",
        "let gain = db((v(outp) - v(outn)) / (v(gatep) - v(gaten)))",
        "set gain = \"$&gain\"",
        "destroy all",
    ]


def bracket(side, reaches):
    """Walk out from the centre over the fixed points of one side, reaches being
    their levels' magnitudes: the last at or above FLOOR sets $inside, the first
    below it $outside."""

    def step(index):
        lines = [f"if ${side}_{index} < {FLOOR:g}",
                 f"set outside = {reaches[index]}",
                 "else",
                 f"set inside = {reaches[index]}"]
        if index + 1 < len(reaches):
            lines += step(index + 1)
        return lines + ["end"]

    return ["set inside = 0", "set outside = 0", f"if $centre >= {FLOOR:g}", *step(0), "end"]


def bisection(sign):
    """Halve [$inside, $outside] in level until it is RESOLUTION wide; no edge leaves $outside at 0."""
    return [
        f"while $outside - $inside > {RESOLUTION:g}",
        "let middle = ($inside + $outside) / 2",
        "set middle = \"$&middle\"",
        *point(f"{sign}$middle"),
        f"if $gain < {FLOOR:g}",
        "set outside = $middle",
        "else",
        "set inside = $middle",
        "end",
        "end",
    ]


def search_control():
    lines = list(SETUP) + point("0") + ["set centre = $gain"]

    # fixed points
    reaches = {}
    for side, sign in (("lower", "-"), ("upper", "")):
        reaches[side] = []
        for index, magnitude in enumerate(outward()):
            reach = f"{magnitude:g}"

            # The DC loops leave the output a little short of the level, and
            # gain_at_1vpp_db is interpolated at the range's ends over the wide
            # step to the next point out. The end is set instead from the
            # output of the point before it, so that it falls on the end.
            if magnitude == HALF and index:
                lines += [f"let end = {HALF:g} * ($level) / ($output)", f"set {side}_end = \"$&end\""]
                reach = f"${side}_end"
            lines += point(f"{sign}{reach}") + [f"set {side}_{index} = $gain"]
            reaches[side].append(reach)

    # edges
    for side, sign in (("lower", "-"), ("upper", "")):
        lines += bracket(side, reaches[side]) + bisection(sign)
    return lines


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise harness.BenchError(f"{path.name}: unreadable line {line!r}") from None
    if not math.isfinite(value):
        raise harness.BenchError(f"{path.name}: not finite: {line!r}")
    return value


def read_runs(folder):
    """(level, output) of every operating point and the gain in dB of every AC
    point, each in the order they ran."""
    outputs = []
    path = folder / "swing_output.txt"
    if not path.is_file():
        raise harness.BenchError("swing_output.txt was not written")
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise harness.BenchError(f"{path.name}: unreadable line {line!r}")
        outputs.append(tuple(number(field, path, line) for field in fields))

    gains = []
    path = folder / "swing_gain.txt"
    if not path.is_file():
        raise harness.BenchError("swing_gain.txt was not written")
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] == "frequency":
            continue
        if len(fields) != 9:
            raise harness.BenchError(f"{path.name}: unreadable line {line!r}")
        values = [number(field, path, line) for field in fields]
        outp, outn, gatep, gaten = (complex(values[column], values[column + 1]) for column in (1, 3, 5, 7))
        if gatep == gaten or outp == outn:
            raise harness.BenchError(f"{path.name}: no gain in {line!r}")
        gains.append(harness.db((outp - outn) / (gatep - gaten)))
    return outputs, gains


def read_gains(folder):
    """(differential output, gain in dB) at each level of the grid, in level order."""
    outputs, gains = read_runs(folder)
    if len(gains) != len(levels()) or len(outputs) != len(levels()):
        raise harness.BenchError(f"{len(gains)} gains and {len(outputs)} outputs for {len(levels())} levels")
    if [level for level, _ in outputs] != levels():
        raise harness.BenchError("swing_output.txt: the levels differ from the grid")
    return [(output, gain) for (_, output), gain in zip(outputs, gains)]


def read_points(folder):
    """(differential output, gain in dB) of every point that the search ran."""
    outputs, gains = read_runs(folder)
    least = 1 + 2 * len(outward())
    if len(gains) != len(outputs) or len(outputs) < least:
        raise harness.BenchError(f"{len(gains)} gains and {len(outputs)} outputs, "
                                 f"at least {least} of each expected")
    return [(output, gain) for (_, output), gain in zip(outputs, gains)]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def edge(points, start, step):
    """Output where the gain falls through FLOOR walking from start, and whether it was found."""
    index = start
    while 0 <= index + step < len(points):
        (inside, inside_gain), (outside, outside_gain) = points[index], points[index + step]
        if outside_gain < FLOOR:
            fraction = (inside_gain - FLOOR) / (inside_gain - outside_gain)
            return inside + fraction * (outside - inside), True
        index += step
    return points[index][0], False


def interpolated(points, at):
    for (low, low_gain), (high, high_gain) in zip(points, points[1:]):
        if low <= at <= high:
            return low_gain + (at - low) / (high - low) * (high_gain - low_gain)
    return None


def figures_of(points):
    points = sorted(points)
    centre = min(range(len(points)), key=lambda index: abs(points[index][0]))
    figures = {}

    if points[centre][1] < FLOOR:
        figures["swing_vpp"] = 0.0
    else:
        lower, lower_found = edge(points, centre, -1)
        upper, upper_found = edge(points, centre, 1)
        if not (lower_found and upper_found):
            print(f"note: the gain holds {FLOOR:g} dB to the end of the +-{LIMIT:g} V range, "
                  "so swing_vpp is a lower bound", file=sys.stderr)
        figures["swing_vpp"] = upper - lower

    ends = [interpolated(points, -HALF), interpolated(points, HALF)]
    if None in ends:
        print(f"note: the outputs did not reach +-{HALF:g} V", file=sys.stderr)
    else:
        inside = [gain for output, gain in points if -HALF <= output <= HALF]
        figures["gain_at_1vpp_db"] = min(inside + ends)
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def swing(run, grid=False):
    lines, _ = harness.circuit(run)
    for name in ("swing_output.txt", "swing_gain.txt"):
        (run.folder / name).unlink(missing_ok=True)

    control = grid_control() if grid else search_control()
    harness.simulate(run.folder, "swing", harness.deck(f"output swing, corner {run.corner}", lines, control))

    points = read_gains(run.folder) if grid else read_points(run.folder)
    rows = ["output_v,gain_db"] + [f"{output:.6f},{gain:.4f}" for output, gain in sorted(points)]
    (run.folder / "swing.csv").write_text("\n".join(rows) + "\n")
    return figures_of(points)


def main(argv):
    if argv not in ([], ["--grid"]):
        print(f"error: unknown arguments {' '.join(argv)}; --grid at most", file=sys.stderr)
        return 1
    return harness.main(lambda run: swing(run, grid=bool(argv)))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
