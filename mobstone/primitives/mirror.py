# ----------------------------------------------------------------------------
# mirror.py   interdigitated current mirror with dummies
# ----------------------------------------------------------------------------

from mobstone import draw, tech
from mobstone.primitives import params, pattern, row

RATIO_MAX = 32
DUMMIES_MAX = 4


def name(device="nfet_01v8", w=1.0, l=0.5, ratio=(1, 1), unit=4, dummies=1, **_):
    prefix = device.split("_")[0][0] + "mirror" + params.flavour_tag(device)
    return (f"{prefix}_{ratio[0]}to{ratio[1]}_w{draw.fmt(w)}_l{draw.fmt(l)}"
            f"_u{unit}_d{dummies}")


def expected(device="nfet_01v8", w=1.0, l=0.5, ratio=(1, 1), unit=4, dummies=1, **_):
    found = [(device, w, l, ratio[0] * unit, "DA"), (device, w, l, ratio[1] * unit, "DB")]
    if dummies:
        found.append((device, w, l, 2 * dummies, pattern.DUMMY))
    return found


def check(device, w, l, ratio, unit, dummies):
    info, w, l, _ = params.mos(device, w, l, 1)
    if not isinstance(ratio, (tuple, list)) or len(ratio) != 2:
        raise ValueError(f"ratio: {ratio!r} is not a pair a:b")
    ratio = (params.count("ratio", ratio[0], 1, RATIO_MAX), params.count("ratio", ratio[1], 1, RATIO_MAX))
    unit = params.count("unit", unit, 1, tech.FINGERS_MAX)
    counts = (ratio[0] * unit, ratio[1] * unit)
    if counts[0] % 2 or counts[1] % 2:
        raise ValueError(f"unit: {unit} fingers at {ratio[0]}:{ratio[1]} gives A {counts[0]} and B "
                         f"{counts[1]} fingers, and a row whose strips are shared can put both "
                         "centroids on its centre only with an even count each")
    dummies = params.count("dummies", dummies, 0, DUMMIES_MAX)
    return info, w, l, ratio, unit, dummies


def finger_pattern(ratio, unit):
    """Fingers of devices A and B, symmetric about the row centre.

    Fingers pair up around their drain strips, and the pairs are spread
    evenly. Where both devices have an odd number of pairs, one finger of
    the larger device goes to each end of the row, which then ends on that
    device's drain.
    """
    pairs = {"A": ratio[0] * unit // 2, "B": ratio[1] * unit // 2}
    ends = []
    if pairs["A"] % 2 and pairs["B"] % 2:
        end = "A" if pairs["A"] >= pairs["B"] else "B"
        pairs[end] -= 1
        ends = [end]
    middle = pattern.symmetric({label: count for label, count in pairs.items() if count})
    return ends + [label for label in middle for _ in range(2)] + ends


def mirror(layout, device="nfet_01v8", w=1.0, l=0.5, ratio=(1, 1), unit=4, dummies=1):
    """Current mirror of devices A and B in a ratio a:b, ports DA DB G S B.

    Each unit is `unit` fingers. The fingers of A and B are interdigitated
    so that both devices have their centroid on the row centre, and
    neighbouring fingers share their strips. `dummies` shorted fingers
    close each end. The gate is common and the source shared. The cell
    property "pattern" holds the finger pattern (X for a dummy).
    """
    info, w, l, ratio, unit, dummies = check(device, w, l, ratio, unit, dummies)

    fingers = finger_pattern(ratio, unit)
    strips = pattern.strip_nets(fingers, {"A": "DA", "B": "DB"}, "S")
    gates, strips = pattern.add_dummies(["G"] * len(fingers), strips, dummies, "S")
    sides = row.tap_sides(device, w, above=row.reach_above(len(row.order(strips))),
                          below=row.reach_below(l, len(row.order(gates)), len(gates)))

    cell = layout.create_cell(name(device, w, l, ratio, unit, dummies))
    drawn = row.draw_row(cell, device, w, l, gates, strips)
    row.finish(cell, [drawn], {"B": row.tap_middles(drawn, drawn, sides)})
    bottom, top = row.body_taps(cell, device, drawn, drawn, sides)
    well = row.draw_well(cell, device, drawn.x1, bottom, drawn.x2, top)
    row.draw_marker(cell, device, [drawn], well)

    row.label_tracks(cell, [drawn], ("DA", "DB", "G", "S"))
    full = "X" * dummies + "".join(fingers) + "X" * dummies
    cell.set_property("pattern", full)
    cell.set_property("ports", "DA DB G S B")
    return draw.to_origin(cell)
