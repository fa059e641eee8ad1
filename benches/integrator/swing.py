# ----------------------------------------------------------------------------
# swing.py   OTA gain over the differential output range
# ----------------------------------------------------------------------------

import sys

import harness

LIMIT   = 0.8
STEP    = 0.05
FLOOR   = 54.0
HALF    = 0.5
GAIN_AT = 1e3


def levels():
    count = round(LIMIT / STEP)
    return [round(index * STEP, 6) for index in range(-count, count + 1)]


def control():
    lines = [
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        "alter vtdm0 acmag = 0.5",
        "alter vtdm1 acmag = 0.5",
        "alter vtdm1 acphase = 180",
    ]
    for level in levels():
        lines += [
            f"alter vlp dc = {harness.VCMO - harness.VCMI - level / 2:.6g}",
            f"alter vln dc = {harness.VCMO - harness.VCMI + level / 2:.6g}",
            "op",
            "let output = v(outp) - v(outn)",
            f"echo \"{level:g} $&output\" >> swing_output.txt",
            f"ac lin 1 {GAIN_AT:g} {GAIN_AT:g}",
            "wrdata swing_gain.txt v(outp) v(outn) v(gatep) v(gaten)",
            "destroy all",
        ]
    return lines


def read_gains(folder):
    """(differential output, gain in dB) at each level, in level order."""
    outputs = harness.read_values(folder / "swing_output.txt")
    path = folder / "swing_gain.txt"
    if not path.is_file():
        raise harness.BenchError("swing_gain.txt was not written")

    gains = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0][0].isdigit():
            continue
        values = [float(field) for field in fields]
        outp, outn, gatep, gaten = (complex(values[column], values[column + 1]) for column in (1, 3, 5, 7))
        gains.append(harness.db((outp - outn) / (gatep - gaten)))

    if len(gains) != len(levels()) or len(outputs) != len(levels()):
        raise harness.BenchError(f"{len(gains)} gains and {len(outputs)} outputs for {len(levels())} levels")
    return [(outputs[f"{level:g}"], gain) for level, gain in zip(levels(), gains)]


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


def swing(run):
    lines, _ = harness.circuit(run)
    for name in ("swing_output.txt", "swing_gain.txt"):
        (run.folder / name).unlink(missing_ok=True)

    harness.simulate(run.folder, "swing", harness.deck(f"output swing, corner {run.corner}", lines, control()))

    points = read_gains(run.folder)
    rows = ["output_v,gain_db"] + [f"{output:.6f},{gain:.4f}" for output, gain in sorted(points)]
    (run.folder / "swing.csv").write_text("\n".join(rows) + "\n")
    return figures_of(points)


if __name__ == "__main__":
    sys.exit(harness.main(swing))
