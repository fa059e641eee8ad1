# ----------------------------------------------------------------------------
# diffpair.py   common-centroid differential pair
# ----------------------------------------------------------------------------

from mobstone import draw, tech
from mobstone.primitives import params, pattern, row

STYLES = ("abba", "cross")
BODIES = ("tap", "source")
DUMMIES_MAX = 4
ROW_GAP = 0.40
DRAINS = {"A": "DA", "B": "DB"}
GATES = {"A": "GA", "B": "GB"}


def name(device="nfet_01v8", w=1.0, l=0.5, fingers=2, style="abba", dummies=1, body="tap", **_):
    prefix = device.split("_")[0][0] + "pair" + params.flavour_tag(device)
    text = f"{prefix}_{style}_w{draw.fmt(w)}_l{draw.fmt(l)}_f{fingers}_d{dummies}"
    return text + ("_sourcebody" if body == "source" else "")


def expected(device="nfet_01v8", w=1.0, l=0.5, fingers=2, style="abba", dummies=1, **_):
    rows = 2 if style == "cross" else 1
    found = [(device, w, l, fingers, "DA"), (device, w, l, fingers, "DB")]
    if dummies:
        found.append((device, w, l, 2 * dummies * rows, pattern.DUMMY))
    return found


def rows_of(style, fingers):
    """Finger labels of each row, bottom row first.

    An ABBA row of a multiple of four fingers a side is built from finger
    pairs that share a drain strip, so it ends on the source and both drains
    see the same diffusion. Otherwise the groups are single fingers and the
    row ends on DA.
    """
    if style == "abba" and fingers % 4 == 0:
        return [[label for label in "ABBA" * (fingers // 4) for _ in range(2)]]
    if style == "abba":
        return [list("ABBA" * (fingers // 2))]
    half = fingers // 2
    return [["A"] * half + ["B"] * half, ["B"] * half + ["A"] * half]


def diffpair(layout, device="nfet_01v8", w=1.0, l=0.5, fingers=2, style="abba", dummies=1, body="tap"):
    """Differential pair of devices A and B, ports DA DB GA GB S, and B unless tied.

    `fingers` is per side. Style "abba" is one row of ABBA groups and
    "cross" two rows, AB over BA, with each quadrant holding half of a
    side's fingers. Either way both devices have their centroid on the
    cell's centre. `dummies` shorted fingers close each row end. Body
    "source" ties the pfet's own nwell to the common source S. Tap strips
    lie above the top row and, where the width needs it or the style is
    cross, below the bottom row.
    """
    info, w, l, fingers = params.mos(device, w, l, fingers)
    params.choice("style", style, STYLES)
    params.choice("body", body, BODIES)
    dummies = params.count("dummies", dummies, 0, DUMMIES_MAX)
    if fingers % 2:
        raise ValueError(f"fingers: {fingers} per side is not even; both styles split a side in two")
    if body == "source" and info["well"] is None:
        raise ValueError(f"body: source needs a well of the pair's own, which {device} has not")

    planned = []
    for labels in rows_of(style, fingers):
        gates = [GATES[label] for label in labels]
        strips = pattern.strip_nets(labels, DRAINS, "S")
        planned.append(pattern.add_dummies(gates, strips, dummies, "S"))

    # One row takes a second tap strip below where its width needs it. The
    # cross pair always has one below and one above, so each row sees a tap
    # on its outer side.
    lowest_gates, highest_strips = planned[0][0], planned[-1][1]
    below = row.reach_below(l, len(row.order(lowest_gates)), len(lowest_gates))
    above = row.reach_above(len(row.order(highest_strips)))
    if len(planned) == 1:
        sides = row.tap_sides(device, w, above=above, below=below)
    else:
        row.tap_sides(device, w, below=below)
        row.tap_sides(device, w, above=above)
        sides = ("above", "below")

    cell = layout.create_cell(name(device, w, l, fingers, style, dummies, body))
    drawn = []
    y0 = 0.0
    for gates, strips in planned:
        if drawn:
            y0 = row.snap(drawn[-1].y_high + ROW_GAP + row.depth(l, len(row.order(gates)), len(gates)))
        drawn.append(row.draw_row(cell, device, w, l, gates, strips, 0.0, y0))
    tie = "S" if body == "source" else "B"
    row.finish(cell, drawn, {tie: row.tap_middles(drawn[0], drawn[-1], sides)})

    bottom, top = row.body_taps(cell, device, drawn[0], drawn[-1], sides, "B" if body == "tap" else None)
    well = row.draw_well(cell, device, drawn[0].x1, bottom, drawn[0].x2, top)
    row.draw_marker(cell, device, drawn, well)

    row.label_tracks(cell, drawn, ("DA", "DB", "GA", "GB", "S"))

    layout_rows = []
    for labels in rows_of(style, fingers):
        layout_rows.append("X" * dummies + "".join(labels) + "X" * dummies)
    cell.set_property("pattern", "/".join(layout_rows))
    cell.set_property("ports", "DA DB GA GB S" + (" B" if body == "tap" else ""))
    return draw.to_origin(cell)
