# ----------------------------------------------------------------------------
# ota_layout.py   layout of the integrator's OTA region
# ----------------------------------------------------------------------------

import argparse
import ast
import dataclasses
import sys

import klayout.db as kdb

from mobstone import draw, tech
from mobstone.integrator import schematic, sizing
from mobstone.primitives import diffpair, guardring, mimarray, pattern, row
from mobstone.integrator.region import plot_gds, write_gds

R = tech.rule
snap = draw.snap

NAME = "ota"
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcmo", "ibias", "p1", "p2")

# ----------------------------------------------------------------------------
# Geometry, um
# ----------------------------------------------------------------------------

RING = 0.5
RING_MARGIN = 1.0
SECTION_GAP = 1.8
BLOCK_GAP = 2.0
COLUMN = 0.4
COLUMN_PITCH = 0.8
COLUMN_LEAST = 1.0
CHANNEL_SPLIT = 1.0
BRIDGE_CLEAR = 2.0
CHANNEL_EDGE = 0.5
CHANNEL_GAP = 1.5
EXTENSION_START = 0.3
ARRAY_GAP = 4.0
ARRAY_STACK_GAP = 4.0
RISER = 0.4
RISER_CLEAR = 0.5
SHIELD_GAP = 1.5
SWITCHED_CLEAR = 0.5
FEED_DROP = 1.0
FEED = 0.4
FEED_PITCH = 1.8
FEED_CLEAR = 2.0
PAIR_WIDTH_MAX = 10.0
DUMMIES = 1

# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

# (schematic instance, drain net, gate net) of each group, source and body
SINKS = {
    "devices": [("XNSA", "folda", "cmfb"), ("XNSB", "foldb", "cmfb"), ("XNB0", "ibias", "ibias"),
                ("XNB1", "pb1", "ibias"), ("XNB3", "pb2", "ibias")],
    "device": "nfet_01v8", "source": "vss", "body": "vss", "rows": 4, "matched": ("XNSA", "XNSB"),
}
SOURCES = {
    "devices": [("XPT", "tail", "pb1"), ("XPTA", "pca", "pb1"), ("XPTB", "pcb", "pb1"),
                ("XPB1", "pb1", "pb1"), ("XPB3", "nb4", "pb1")],
    "device": "pfet_01v8", "source": "vdd", "body": "vdd", "rows": 4, "matched": ("XPTA", "XPTB"),
}

# one row each: (instance, device, drain, gate, source, body)
NCASCODES = [("XNCA", "nfet_01v8", "outn", "nb4", "folda", "vss"),
             ("XNCB", "nfet_01v8", "outp", "nb4", "foldb", "vss")]
PCASCODES = [("XPCA", "pfet_01v8", "outn", "pb2", "pca", "pca"),
             ("XPCB", "pfet_01v8", "outp", "pb2", "pcb", "pcb")]
BIAS = [("XNB4", "nfet_01v8", "nb4", "nb4", "vss", "vss"),
        ("XPB2", "pfet_01v8", "pb2", "pb2", "vdd", "vdd")]

# CMFB switches as shared-strip rows: (instances, gates, strips); the pfet
# rows take the complementary phases
SWITCH_ROWS = [
    (("XS3", "XS1", "XS5", "XS7"), ("p2", "p1", "p1", "p2"), ("outp", "sta", "vcmo", "stb", "outn")),
    (("XS4", "XS2", "XS6", "XS8"), ("p2", "p1", "p1", "p2"), ("cmfb", "sba", "ibias", "sbb", "cmfb")),
]
COMPLEMENT = {"p1": "p1b", "p2": "p2b"}
INVERTERS = (("XNI1", "XNI2"), ("XPI1", "XPI2"), ("p1", "p2"), ("p1b", "p2b"))

PAIR = {"A": ("XPIP", "folda", "inp"), "B": ("XPIN", "foldb", "inn"), "source": "tail"}
PAIR_PORTS = {"DA": "folda", "DB": "foldb", "GA": "inp", "GB": "inn", "S": "tail"}

# MIM arrays: the generator gives each group a bottom net of its own, so the
# two sense groups get their own bottom names here and are joined on cmfb
SENSE = {"groups": [("XCCA", "outp", "cmfba"), ("XCCB", "outn", "cmfbb")], "dummy": "vss"}
SWITCHED = {"groups": [("XCSA", "sta", "sba"), ("XCSB", "stb", "sbb")], "dummy": "vss"}
JOINED = {"cmfba": "cmfb", "cmfbb": "cmfb"}

# The switched capacitors sit beside the CMFB block, one a side of a vss
# shield, and their plates are wired to the switch strips there rather than
# through the channel, because every phase edge moves the charge on these
# nodes onto cmfb.
LOCAL = ("sta", "sba", "stb", "sbb")


@dataclasses.dataclass
class Section:
    """One finger row with its own tap strips, and its nwell for a pfet."""

    device: str
    w: float
    l: float
    gates: list
    strips: list
    body: str
    owners: list = dataclasses.field(default_factory=list)
    offset: float = 0.0


@dataclasses.dataclass
class Track:
    net: str
    y1: float
    y2: float
    x1: float
    x2: float

    @property
    def middle(self):
        return snap((self.y1 + self.y2) / 2)


@dataclasses.dataclass
class Block:
    cell: object
    tracks: list
    fingers: dict


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def read_sizes(path=None):
    return schematic.read_sizes(path or sizing.SCHEMATIC)


def common_size(sizes, names):
    """w and l shared by every named instance, which one row needs."""
    missing = [name for name in names if name not in sizes]
    if missing:
        raise ValueError(f"sizes: no {', '.join(missing)}")
    found = {(sizes[name]["w"], sizes[name]["l"]) for name in names}
    if len(found) != 1:
        raise ValueError(f"sizes: {', '.join(names)} differ in w or l ({sorted(found)}) and cannot share a row")
    w, l = found.pop()
    return snap(w), snap(l)


def pair_fingers(total, m):
    """Fingers a side and finger width for the cross pair: an even count, the width on the grid."""
    fingers = m + m % 2
    while fingers <= tech.FINGERS_MAX:
        width = total / fingers
        if width <= PAIR_WIDTH_MAX + 1e-9 and tech.on_grid(width):
            return fingers, snap(width)
        fingers += 2
    raise ValueError(f"sizes: no even finger count splits {total} um into widths on the grid")


# ----------------------------------------------------------------------------
# Finger arrangement
# ----------------------------------------------------------------------------

def spread(counts):
    """Each label's count spread evenly over one sequence."""
    total = sum(counts.values())
    places = []
    for rank, (label, count) in enumerate(counts.items()):
        for index in range(count):
            places.append((round((index + 0.5) * total / count, 9), rank, label))
    return [label for _, _, label in sorted(places)]


def shares(total, parts, slack=1):
    """Ways to share `total` over `parts`, each share within `slack` of an even share."""
    low = max(0, total // parts - slack)
    high = -(-total // parts) + slack

    def walk(left, remaining):
        if remaining == 1:
            if low <= left <= high:
                yield (left,)
            return
        for share in range(low, min(high, left) + 1):
            for rest in walk(left - share, remaining - 1):
                yield (share,) + rest

    return list(walk(total, parts))


def fills(labels, units, room):
    """Every way to share the pairs of `labels` so that row r takes exactly room[r] of them."""
    if not labels:
        if not any(room):
            yield {}
        return
    label, rest = labels[0], labels[1:]

    def walk(left, index):
        if index == len(room) - 1:
            if left <= room[index]:
                yield (left,)
            return
        for share in range(min(left, room[index]) + 1):
            for tail in walk(left - share, index + 1):
                yield (share,) + tail

    for share in walk(units[label], 0):
        for others in fills(rest, units, [space - taken for space, taken in zip(room, share)]):
            yield {label: share} | others


@dataclasses.dataclass
class Plan:
    """Pairs of each label in each row, and the single fingers at the row ends."""

    pairs: list
    left: list
    right: list
    score: tuple = ()


def place_singles(plan, singles):
    """Single fingers of the other devices at free row ends, the narrowest block first."""
    rows = len(plan.pairs)
    for label in singles:
        free = [(side, index) for side in ("left", "right") for index in range(rows)
                if getattr(plan, side)[index] is None]
        if not free:
            return False
        side, index = min(free, key=lambda place: (footprint(plan, place), place))
        getattr(plan, side)[index] = label
    return True


def extents(plan):
    """Fingers left and right of the centre line in each row."""
    sizes = [sum(pairs.values()) for pairs in plan.pairs]
    return ([size + (label is not None) for size, label in zip(sizes, plan.left)],
            [size + (label is not None) for size, label in zip(sizes, plan.right)])


def footprint(plan, place=None):
    """(width, empty places) of the rows, in fingers, with a single finger added at `place`."""
    left, right = extents(plan)
    if place is not None:
        side, index = place
        (left if side == "left" else right)[index] += 1
    width = max(left) + max(right)
    return width, sum(max(left) - value for value in left) + sum(max(right) - value for value in right)


def plans(counts, rows, matched):
    """Row plans that put the matched pair on one centroid, rows at one pitch."""
    first, second = matched
    units = {label: count // 2 for label, count in counts.items()}
    odd = counts[first] % 2
    others = [label for label in counts if label not in matched and units[label]]
    singles = [label for label, count in counts.items() if count % 2 and label not in matched]
    total = sum(units.values())
    ends = [(row, other) for row in range(rows) for other in range(rows) if row != other] if odd else [(0, 0)]

    for a in shares(units[first], rows):
        for b in shares(units[second], rows):
            for row_a, row_b in ends:
                height_a = sum(2 * row * count for row, count in enumerate(a)) + odd * row_a
                height_b = sum(2 * row * count for row, count in enumerate(b)) + odd * row_b
                if height_a != height_b:
                    continue
                for sizes in shares(total, rows):
                    if odd and sizes[row_a] != sizes[row_b]:
                        continue
                    room = [size - taken - other for size, taken, other in zip(sizes, a, b)]
                    if min(room) < 0:
                        continue
                    for share in fills(others, units, room):
                        pairs = [{first: a[row], second: b[row]} | {label: share[label][row] for label in others}
                                 for row in range(rows)]
                        if any(sum(count % 2 for count in row.values()) > 1 for row in pairs):
                            continue
                        plan = Plan(pairs, [None] * rows, [None] * rows)
                        if odd:
                            plan.left[row_a], plan.left[row_b] = first, second
                        if place_singles(plan, singles):
                            yield plan


def height_gap(plan, counts, first):
    """Summed distance in rows of the other devices' mean heights from the matched pair's."""
    def height(label):
        total = sum(2 * row * pairs.get(label, 0) for row, pairs in enumerate(plan.pairs))
        total += sum(row for ends in (plan.left, plan.right) for row, single in enumerate(ends) if single == label)
        return total / counts[label]
    return round(sum(abs(height(label) - height(first)) for label in counts if counts[label] > 1), 6)


def arrange(counts, rows, matched):
    """Finger labels of each row with the row's offset in fingers.

    The matched pair share one centroid. Every row's pairs of fingers form a
    mirror image about one vertical centre line, so that each device is
    centred on it in x, and the rows are offset to bring their centres onto
    it. The rows are drawn at one pitch and the pair's fingers are shared
    out over them so that their heights balance. An odd count leaves one
    finger of each matched device at the left end of two rows of equal
    length, whose heights the sharing takes into account.
    """
    first, second = matched
    if counts.get(first) != counts.get(second):
        raise ValueError(f"rows: {first} and {second} have {counts.get(first)} and {counts.get(second)} fingers, "
                         "and only equal counts can share a centroid")
    singles = [label for label, count in counts.items() if count % 2]
    if len(singles) > 2 * rows:
        raise ValueError(f"rows: {len(singles)} devices of odd finger count need more than {rows} rows")
    best = None
    for plan in plans(counts, rows, matched):
        width, empty = footprint(plan)
        uneven = sum(abs(pairs[first] - pairs[second]) for pairs in plan.pairs)
        plan.score = (width, uneven, empty, height_gap(plan, counts, first))
        if best is None or plan.score < best.score:
            best = plan
    if best is None:
        raise ValueError(f"rows: no arrangement of {', '.join(f'{label} {count}' for label, count in counts.items())} "
                         f"in {rows} rows puts {first} and {second} on one centroid")

    left, _ = extents(best)
    arranged = []
    for index, pairs in enumerate(best.pairs):
        order = list(matched) if index % 2 == 0 else [second, first]
        order += [label for label in pairs if label not in matched]
        half = {label: pairs[label] // 2 for label in order if pairs[label] // 2}
        middle = [label for label in order if pairs[label] % 2]
        units = spread(half) if half else []
        units = units + middle + units[::-1]
        labels = [label for label in units for _ in range(2)]
        labels = ([best.left[index]] if best.left[index] else []) + labels
        labels += [best.right[index]] if best.right[index] else []
        arranged.append((max(left) - left[index], labels))
    return arranged


def with_dummies(gates, strips, dummies):
    """Dummy fingers at both ends, shorted whole to the end strip's net."""
    if not dummies:
        return list(gates), list(strips)
    left, right = strips[0], strips[-1]
    return ([left] * dummies + list(gates) + [right] * dummies,
            [left] * dummies + list(strips) + [right] * dummies)


def group_sections(group, sizes):
    names = [name for name, _, _ in group["devices"]]
    w, l = common_size(sizes, names)
    counts = {name: sizes[name]["m"] for name in names}
    drains = {name: drain for name, drain, _ in group["devices"]}
    gate_of = {name: gate for name, _, gate in group["devices"]}
    sections = []
    for offset, labels in arrange(counts, group["rows"], group["matched"]):
        strips = pattern.strip_nets(labels, drains, group["source"])
        gates, strips = with_dummies([gate_of[label] for label in labels], strips, DUMMIES)
        owners = [None] * DUMMIES + labels + [None] * DUMMIES
        sections.append(Section(group["device"], w, l, gates, strips, group["body"], owners,
                                snap(offset * row.finger_pitch(l))))
    return sections


def single_sections(devices, sizes, dummies=DUMMIES):
    sections = []
    for name, device, drain, gate, source, body in devices:
        w, l = common_size(sizes, [name])
        labels = [name] * sizes[name]["m"]
        strips = pattern.strip_nets(labels, {name: drain}, source)
        gates, strips = with_dummies([gate] * len(labels), strips, dummies)
        owners = [None] * dummies + labels + [None] * dummies
        sections.append(Section(device, w, l, gates, strips, body, owners))
    return sections


def cmfb_sections(sizes):
    """Switch rows, phase inverters and the two small bias diodes."""
    nfets, pfets = [], []
    for names, gates, strips in SWITCH_ROWS:
        wn, l = common_size(sizes, [name + "N" for name in names])
        wp, lp = common_size(sizes, [name + "P" for name in names])
        if lp != l:
            raise ValueError(f"sizes: the switches {', '.join(names)} have nfet l {l} and pfet l {lp}")
        nfets.append(Section("nfet_01v8", wn, l, list(gates), list(strips), "vss", [name + "N" for name in names]))
        pfets.append(Section("pfet_01v8", wp, l, [COMPLEMENT[gate] for gate in gates], list(strips), "vdd",
                             [name + "P" for name in names]))
    nnames, pnames, inputs, outputs = INVERTERS
    wn, ln = common_size(sizes, nnames)
    wp, lp = common_size(sizes, pnames)
    nfets.append(Section("nfet_01v8", wn, ln, list(inputs), [outputs[0], "vss", outputs[1]], "vss", list(nnames)))
    pfets.append(Section("pfet_01v8", wp, lp, list(inputs), [outputs[0], "vdd", outputs[1]], "vdd", list(pnames)))
    bias = single_sections(BIAS, sizes, dummies=0)
    return bias[:1] + nfets + pfets + bias[1:]


# ----------------------------------------------------------------------------
# Blocks of rows
# ----------------------------------------------------------------------------

def row_width(section):
    fingers = len(section.gates)
    return snap(2 * row.SD_END + fingers * section.l + (fingers - 1) * row.SD_MID)


def supply_strip(cell, device, net, x1, x2, y):
    """Tap strip with met2 over it, so that it joins its net like a track."""
    metal = row.draw_tap_strip(cell, device, x1, x2, y)
    top = snap(y + row.TAP_HEIGHT)
    inset = R("via.5a")
    draw.cut_array(cell, "via", metal.left * tech.DBU + inset, y, metal.right * tech.DBU - inset, top, rows=1)
    draw.rect(cell, "met2", x1, y, x2, top)
    return Track(net, y, top, x1, x2)


def draw_block(layout, name, sections, ring=True, even=False):
    """Rows stacked with tap strips between them, every track open to the left.

    Neighbouring sections of one device and body share the tap strip between
    them. Every gate, strip and tap track runs across the block on met2 and
    is joined to its net by the channel at the left, so no jumper crosses a
    tap strip. A p-tap guard ring on vss surrounds the rows. With `even`,
    every row leaves room for the block's most gate and strip tracks, which
    puts the rows of one device at one pitch.
    """
    cell = layout.create_cell(name)
    left = -row.TRACK_MARGIN
    right = snap(max(section.offset + row_width(section) for section in sections) + row.TRACK_MARGIN)
    most_gates = max(len(row.order(section.gates)) for section in sections)
    most_strips = max(len(row.order(section.strips)) for section in sections)
    tracks, fingers = [], {}
    previous, drawn, y = None, None, 0.0
    well_low = None

    def close_well(section_top):
        if previous is not None and tech.DEVICES[previous.device]["well"]:
            row.draw_well(cell, previous.device, left, well_low, right, section_top)

    for section in sections:
        gate_count = most_gates if even else len(row.order(section.gates))
        strip_count = most_strips if even else len(row.order(section.strips))
        row.tap_sides(section.device, section.w, above=row.reach_above(strip_count),
                      below=row.reach_below(section.l, gate_count, len(section.gates)))
        shared = previous is not None and (previous.device, previous.body) == (section.device, section.body)
        if not shared:
            if previous is not None:
                close_well(snap(tap_y + row.TAP_HEIGHT))
                y = snap(tap_y + row.TAP_HEIGHT + SECTION_GAP)
            tap_y = y
            well_low = tap_y
            tracks.append(supply_strip(cell, section.device, section.body, left, right, tap_y))
        y0 = snap(tap_y + row.TAP_HEIGHT + row.TAP_GAP + row.depth(section.l, gate_count, len(section.gates)))
        drawn = row.draw_row(cell, section.device, section.w, section.l, section.gates, section.strips,
                             section.offset, y0)
        for item in drawn.gate_tracks + drawn.diff_tracks:
            draw.rect(cell, "met2", left, item.y1, right, item.y2)
            tracks.append(Track(item.net, item.y1, item.y2, left, right))
        tracks_top = y0 + section.w + row.DIFF_TRACK_GAP + strip_count * (row.TRACK + row.TRACK_SPACE)
        tap_y = max(row.tap_row_y(drawn), snap(tracks_top - row.TRACK_SPACE + row.TAP_GAP))
        tracks.append(supply_strip(cell, section.device, section.body, left, right, tap_y))
        for owner in section.owners:
            key = owner or "dummy"
            fingers.setdefault(key, {"fingers": 0, "w": section.w, "l": section.l})
            fingers[key]["fingers"] += 1
        previous = section
    close_well(snap(tap_y + row.TAP_HEIGHT))

    if ring:
        tracks.append(surround(layout, cell, draw.bounds([cell.bbox()])))
    return Block(cell, tracks, fingers)


def surround(layout, cell, frame):
    """p-tap guard ring around `frame` (nm box), its bottom side carried on met2 as a vss track."""
    inner = [frame.left * tech.DBU - RING_MARGIN, frame.bottom * tech.DBU - RING_MARGIN,
             frame.right * tech.DBU + RING_MARGIN, frame.top * tech.DBU + RING_MARGIN]
    inner = [snap(value) for value in inner]
    width, height = snap(inner[2] - inner[0]), snap(inner[3] - inner[1])
    ring_cell = guardring.guard_ring(layout, "p", width, height, RING)
    offset = RING + R("nsd.5a")
    cell.insert(kdb.CellInstArray(ring_cell.cell_index(),
                                  kdb.Trans(draw.nm(snap(inner[0] - offset)), draw.nm(snap(inner[1] - offset)))))
    x1, x2 = snap(inner[0] - RING), snap(inner[2] + RING)
    y1, y2 = snap(inner[1] - RING), inner[1]
    inset = R("via.5a")
    draw.cut_array(cell, "via", x1 + inset, y1 + R("via.4a"), x2 - inset, y2 - R("via.4a"), rows=1)
    draw.rect(cell, "met2", x1, y1, x2, y2)
    return Track("vss", y1, y2, x1, x2)


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

def pair_block(layout, sizes):
    a_name, b_name = PAIR["A"][0], PAIR["B"][0]
    w, l = common_size(sizes, [a_name, b_name])
    if sizes[a_name]["m"] != sizes[b_name]["m"]:
        raise ValueError(f"sizes: {a_name} and {b_name} differ in m")
    total = w * sizes[a_name]["m"]
    fingers, width = pair_fingers(total, sizes[a_name]["m"])
    pair = diffpair.diffpair(layout, "pfet_01v8", width, l, fingers, "cross", DUMMIES, "source")

    cell = layout.create_cell("ota_pair")
    cell.insert(kdb.CellInstArray(pair.cell_index(), kdb.Trans()))
    tracks = []
    for port, box in draw.pin_boxes(pair, "met2").items():
        tracks.append(Track(PAIR_PORTS[port], box.bottom * tech.DBU, box.top * tech.DBU, box.left * tech.DBU,
                            box.right * tech.DBU))
    tracks.append(surround(layout, cell, pair.bbox()))
    report = {a_name: {"fingers": fingers, "w": width, "l": l}, b_name: {"fingers": fingers, "w": width, "l": l},
              "dummy": {"fingers": 4 * DUMMIES, "w": width, "l": l}}
    return Block(cell, tracks, report)


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def array_cell(layout, spec, sizes, rows, columns):
    names = [name for name, _, _ in spec["groups"]]
    w, l = common_size(sizes, names)
    groups = [(sizes[name]["m"], top, bottom) for name, top, bottom in spec["groups"]]
    cell = mimarray.mimarray(layout, w, l, rows, columns, groups, 0, spec["dummy"])
    report = {name: {"units": sizes[name]["m"], "w": w, "l": l} for name in names}
    return cell, report


def array_shape(count):
    """Rows and columns of a core that holds `count` units, as square as the count allows."""
    rows = max(1, int(count ** 0.5))
    while count % rows:
        rows -= 1
    return rows, count // rows


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def net_order(blocks, arrays=()):
    """Nets of the blocks' tracks and the arrays' ports, ports of the OTA first."""
    found = []
    for block in blocks:
        found += [item.net for item in block.tracks if item.net not in LOCAL]
    for ports in arrays:
        found += [JOINED.get(net, net) for net in ports]
    return [net for net in PORTS if net in found] + [net for net in row.order(found) if net not in PORTS]


def switched_pair(top, block, dx, dy, frame, cells):
    """Switched capacitors beside `block`, mirrored about a vss shield, wired on risers at its right.

    Risers run left to right as the a top plate, the a bottom plate, the
    shield, the b bottom plate and the b top plate. Each capacitor's bottom
    joiner faces the shield and its top joiner lies over the outer riser.
    """
    a_cell, b_cell = cells
    width = a_cell.bbox().width() * tech.DBU
    if abs(width - b_cell.bbox().width() * tech.DBU) > 1e-9:
        raise ValueError("layout: the two switched capacitors differ in width")
    a_top, a_bottom = draw.pin_boxes(a_cell, "met5"), draw.pin_boxes(a_cell, "met3")
    b_top, b_bottom = draw.pin_boxes(b_cell, "met5"), draw.pin_boxes(b_cell, "met3")
    top_a, bottom_a = SWITCHED["groups"][0][1:]
    top_b, bottom_b = SWITCHED["groups"][1][1:]
    dummy = SWITCHED["dummy"]

    def centre(box):
        return snap((box.left + box.right) / 2 * tech.DBU)

    # riser places, the a half mirrored into the b half about the shield
    right = frame.right * tech.DBU
    middle = snap(right + RISER_CLEAR + RISER / 2 + width - centre(a_top[top_a]) + SHIELD_GAP)
    a_left = snap(middle - SHIELD_GAP - width)
    riser_x = {top_a: snap(a_left + centre(a_top[top_a])), bottom_a: snap(a_left + centre(a_bottom[bottom_a])),
               dummy: middle}
    riser_x[top_b] = snap(2 * middle - riser_x[top_a])
    riser_x[bottom_b] = snap(2 * middle - riser_x[bottom_a])
    if riser_x[bottom_a] + RISER / 2 + R("met3.2") > middle - RISER / 2 + 1e-9:
        raise ValueError("layout: the bottom joiner of the switched capacitor is too close to the shield")

    # tracks of the switch rows out to their risers
    reach = {net: [] for net in riser_x}
    for item in block.tracks:
        if item.net not in LOCAL:
            continue
        x = riser_x[item.net]
        draw.rect(top, "met2", item.x2 + dx - row.TRACK, item.y1 + dy, x + RISER / 2, item.y2 + dy)
        draw.cut(top, "via2", x, item.middle + dy)
        reach[item.net].append(item.middle + dy)

    # shield tracks between the bottom-plate tracks of each row, and the
    # guard ring's bottom side carried over to the shield riser
    for low, high in shield_places(block):
        draw.rect(top, "met2", right + R("met2.2"), low + dy, middle + RISER / 2, high + dy)
        draw.cut(top, "via2", middle, snap((low + high) / 2 + dy))
        reach[dummy].append(snap((low + high) / 2 + dy))
    ring = block.tracks[-1]
    draw.rect(top, "met2", ring.x2 + dx - row.TRACK, ring.y1 + dy, middle + RISER / 2, ring.y2 + dy)
    draw.cut(top, "via2", middle, ring.middle + dy)
    reach[dummy].append(ring.middle + dy)

    # capacitors, the b one mirrored, in the widest gap between the tracks
    # that leave the block
    spans = [(item.y1 + dy, item.y2 + dy) for item in block.tracks if item.net in LOCAL]
    spans += [(low + dy, high + dy) for low, high in shield_places(block)]
    base = snap(widest_gap(spans, a_cell.bbox().height() * tech.DBU + 2 * SWITCHED_CLEAR) + SWITCHED_CLEAR)
    a_dy = snap(base - a_cell.bbox().bottom * tech.DBU)
    a_dx = snap(a_left - a_cell.bbox().left * tech.DBU)
    b_dx = snap(2 * middle - a_left + b_cell.bbox().left * tech.DBU)
    top.insert(kdb.CellInstArray(a_cell.cell_index(), kdb.Trans(draw.nm(a_dx), draw.nm(a_dy))))
    top.insert(kdb.CellInstArray(b_cell.cell_index(), kdb.Trans(kdb.Trans.M90, draw.nm(b_dx), draw.nm(a_dy))))

    feed_y = snap(base - FEED_DROP)
    cover = R("via4.1") / 2 + R("met5.3")
    pad = R("via4.1") / 2 + R("via4.4")
    # top plates down to their risers below the units
    for net, box in ((top_a, a_top[top_a]), (top_b, b_top[top_b])):
        x = riser_x[net]
        half = snap((box.right - box.left) / 2 * tech.DBU)
        draw.rect(top, "met5", x - half, feed_y - cover, x + half, box.bottom * tech.DBU + a_dy + 0.1)
        draw.rect(top, "via4", x - R("via4.1") / 2, feed_y - R("via4.1") / 2, x + R("via4.1") / 2,
                  feed_y + R("via4.1") / 2)
        draw.rect(top, "met4", x - pad, feed_y - pad, x + pad, feed_y + pad)
        draw.cut(top, "via3", x, feed_y)
        reach[net].append(feed_y)
    for net in (bottom_a, bottom_b):
        reach[net].append(snap(base + a_bottom[bottom_a].bottom * tech.DBU + 0.1))

    # dummy joiners over to the shield on met4, above the bottom joiners
    joiner_top = snap(base + a_bottom[dummy].top * tech.DBU)
    link_y = snap(joiner_top + R("met4.2") + pad)
    for x in (snap(a_left + centre(a_bottom[dummy])), snap(2 * middle - a_left - centre(a_bottom[dummy]))):
        draw.rect(top, "met3", x - RISER / 2, joiner_top - 0.1, x + RISER / 2, link_y + RISER / 2)
        draw.cut(top, "via3", x, link_y)
        draw.rect(top, "met4", min(x, middle) - RISER / 2, link_y - RISER / 2, max(x, middle) + RISER / 2,
                  link_y + RISER / 2)
    draw.cut(top, "via3", middle, link_y)
    reach[dummy].append(link_y)

    # the shield riser reaches past both bottom-plate risers
    reach[dummy] += reach[bottom_a] + reach[bottom_b]

    # risers, each named at its foot
    for net, heights in reach.items():
        x = riser_x[net]
        draw.rect(top, "met3", x - RISER / 2, min(heights) - 0.2, x + RISER / 2, max(heights) + 0.2)
        if net != dummy:
            where = kdb.Point(draw.nm(x), draw.nm(snap(min(heights))))
            top.shapes(draw.layer(top.layout(), "met3.label")).insert(kdb.Text(net, kdb.Trans(where)))
    return riser_x


def widest_gap(spans, need):
    """Bottom of the widest gap between the (y1, y2) spans, which must be at least `need` high."""
    ordered = sorted(spans)
    gaps = [(upper[0] - lower[1], lower[1]) for lower, upper in zip(ordered, ordered[1:])]
    if not gaps:
        raise ValueError("layout: fewer than two CMFB tracks leave the block")
    room, floor = max(gaps)
    if room < need - 1e-9:
        raise ValueError(f"layout: the switched capacitors need {need:.2f} um between the CMFB tracks, "
                         f"and the widest gap is {room:.2f} um")
    return floor


def shield_places(block):
    """(y1, y2) of a free track place between each row's a and b bottom-plate tracks."""
    places = []
    for index, item in enumerate(block.tracks):
        if item.net != SWITCHED["groups"][0][2]:
            continue
        other = next((later for later in block.tracks[index + 1:] if later.net == SWITCHED["groups"][1][2]), None)
        if other is None:
            raise ValueError(f"layout: no {SWITCHED['groups'][1][2]} track above {item.net}")
        places.append((snap(item.y2 + (other.y1 - item.y2 - row.TRACK) / 2),
                       snap(item.y2 + (other.y1 - item.y2 + row.TRACK) / 2)))
    return places


def ota(layout, sizes=None):
    """The OTA region: two stacks of device blocks either side of a met3 channel, sense capacitors on the left."""
    sizes = read_sizes() if sizes is None else sizes
    top = layout.create_cell(NAME)

    right_stack = [
        draw_block(layout, "ota_sinks", group_sections(SINKS, sizes), even=True),
        draw_block(layout, "ota_ncascodes", single_sections(NCASCODES, sizes)),
        draw_block(layout, "ota_pcascodes", single_sections(PCASCODES, sizes)),
        draw_block(layout, "ota_cmfb", cmfb_sections(sizes)),
    ]
    left_stack = [
        draw_block(layout, "ota_sources", group_sections(SOURCES, sizes), even=True),
        pair_block(layout, sizes),
    ]
    blocks = right_stack + left_stack
    sense, sense_report = array_cell(layout, SENSE, sizes, *array_shape(
        sum(sizes[name]["m"] for name, _, _ in SENSE["groups"])))
    switched = [array_cell(layout, {"groups": [group], "dummy": SWITCHED["dummy"]}, sizes, 1, 1)
                for group in SWITCHED["groups"]]
    switched_report = switched[0][1] | switched[1][1]
    arrays = [(sense, draw.pin_boxes(sense, "met5"), draw.pin_boxes(sense, "met3"))]

    # one channel for each stack, nets of both joined below the stacks
    nets = {"left": net_order(left_stack),
            "right": net_order(right_stack, [list(tops) + list(bottoms) for _, tops, bottoms in arrays])}
    column_x, x = {}, CHANNEL_EDGE
    for side in ("left", "right"):
        for net in nets[side]:
            column_x[side, net] = snap(x + COLUMN / 2)
            x = snap(x + COLUMN_PITCH)
        x = snap(x + CHANNEL_SPLIT)
    channel_left = 0.0
    channel_right = snap(x - CHANNEL_SPLIT - COLUMN_PITCH + COLUMN + CHANNEL_EDGE)
    reach = {key: [] for key in column_x}
    shared = [net for net in nets["right"] if net in nets["left"]]
    for index, net in enumerate(shared):
        y = snap(-BRIDGE_CLEAR - index * COLUMN_PITCH)
        draw.rect(top, "met4", column_x["left", net] - COLUMN / 2, y - COLUMN / 2,
                  column_x["right", net] + COLUMN / 2, y + COLUMN / 2)
        for side in ("left", "right"):
            draw.cut(top, "via3", column_x[side, net], y)
            reach[side, net].append(y)

    # device blocks, bottom up, each track carried to its column; the left
    # stack is mirrored so that its tracks open towards the channel
    heights, local = [], []
    for stack, mirrored in ((right_stack, False), (left_stack, True)):
        y = 0.0
        for block in stack:
            frame = block.cell.bbox()
            dy = snap(y - frame.bottom * tech.DBU)
            if mirrored:
                dx = snap(channel_left - CHANNEL_GAP + frame.left * tech.DBU)
                move = kdb.Trans(kdb.Trans.M90, draw.nm(dx), draw.nm(dy))
            else:
                dx = snap(channel_right + CHANNEL_GAP - frame.left * tech.DBU)
                move = kdb.Trans(draw.nm(dx), draw.nm(dy))
            top.insert(kdb.CellInstArray(block.cell.cell_index(), move))
            side = "left" if mirrored else "right"
            if any(item.net in LOCAL for item in block.tracks):
                placed = frame.moved(kdb.Vector(draw.nm(dx), draw.nm(dy)))
                local.append((block, dx, dy, placed))
            for item in block.tracks:
                if item.net in LOCAL:
                    continue
                x = column_x[side, item.net]
                if mirrored:
                    draw.rect(top, "met2", dx - item.x1 - row.TRACK, item.y1 + dy, x + EXTENSION_START, item.y2 + dy)
                else:
                    draw.rect(top, "met2", x - EXTENSION_START, item.y1 + dy, item.x1 + dx + row.TRACK, item.y2 + dy)
                draw.cut(top, "via2", x, item.middle + dy)
                reach[side, item.net].append(item.middle + dy)
            y = snap(y + frame.height() * tech.DBU + BLOCK_GAP)
        heights.append(y)

    # capacitor arrays above the left stack, each fed from below
    y = heights[1]
    for cell, tops, bottoms in arrays:
        frame = cell.bbox()
        feeds = list(tops.items()) + list(bottoms.items())
        base = snap(y + FEED_CLEAR)
        dx = snap(channel_left - ARRAY_GAP - frame.right * tech.DBU)
        dy = snap(base + len(feeds) * FEED_PITCH + FEED_CLEAR - frame.bottom * tech.DBU)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(draw.nm(dx), draw.nm(dy))))
        for index, (port, box) in enumerate(feeds):
            net = JOINED.get(port, port)
            feed_y = snap(base + (len(feeds) - 1 - index) * FEED_PITCH)
            centre = snap((box.left + box.right) / 2 * tech.DBU + dx)
            if port in tops:
                pad = R("via4.1") / 2 + R("via4.4")
                cover = R("via4.1") / 2 + R("met5.3")
                draw.rect(top, "met5", box.left * tech.DBU + dx, feed_y - cover, box.right * tech.DBU + dx,
                          box.bottom * tech.DBU + dy + 0.1)
                draw.rect(top, "via4", centre - R("via4.1") / 2, feed_y - R("via4.1") / 2,
                          centre + R("via4.1") / 2, feed_y + R("via4.1") / 2)
                draw.rect(top, "met4", centre - pad, feed_y - pad, centre + pad, feed_y + pad)
            else:
                draw.rect(top, "met3", box.left * tech.DBU + dx, feed_y - FEED / 2, box.right * tech.DBU + dx,
                          box.bottom * tech.DBU + dy + 0.1)
                draw.cut(top, "via3", centre, feed_y)
            x = column_x["right", net]
            draw.rect(top, "met4", centre - FEED / 2, feed_y - FEED / 2, x + COLUMN / 2 + 0.1, feed_y + FEED / 2)
            draw.cut(top, "via3", x, feed_y)
            reach["right", net].append(feed_y)
        y = snap(dy + frame.top * tech.DBU + ARRAY_STACK_GAP)

    if len(local) != 1:
        raise ValueError(f"layout: the nets {', '.join(LOCAL)} must lie in exactly one block")
    risers = switched_pair(top, *local[0], [cell for cell, _ in switched])

    # channel columns, each net named once on its column
    labelled = set()
    for (side, net), heights in sorted(reach.items(), key=lambda item: item[0][0] == "left"):
        x = column_x[side, net]
        low = min(heights) - 0.2
        high = max(max(heights) + 0.2, low + COLUMN_LEAST)
        column = draw.rect(top, "met3", x - COLUMN / 2, low, x + COLUMN / 2, high)
        if net in labelled:
            continue
        labelled.add(net)
        if net in PORTS:
            draw.label(top, "met3", net, column)
            continue

        # Magic makes a port of a pin-purpose text, which the schematic
        # lacks for an internal net, so its name goes on the label purpose.
        where = kdb.Point(draw.nm(x), draw.nm(snap(min(heights))))
        top.shapes(draw.layer(layout, "met3.label")).insert(kdb.Text(net, kdb.Trans(where)))

    fingers = {}
    for block in blocks:
        for key, value in block.fingers.items():
            if key == "dummy":
                fingers.setdefault(f"dummy:{block.cell.name}", value)
            else:
                fingers[key] = value
    top.set_property("ports", " ".join(PORTS))
    top.set_property("fingers", repr(fingers))
    top.set_property("units", repr(sense_report | switched_report))
    shift = top.bbox().left * tech.DBU
    top.set_property("risers", repr({net: snap(x - shift) for net, x in risers.items()}))
    return draw.to_origin(top)


def report(cell):
    """Instances with their drawn fingers or units, for the build's log and the tests."""
    return ast.literal_eval(cell.property("fingers")), ast.literal_eval(cell.property("units"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the OTA region's GDS.")
    parser.add_argument("--out", default="build/gds", help="folder of the GDS")
    parser.add_argument("--plot", help="also write a PNG of the GDS to this path")
    options = parser.parse_args(argv)
    layout = draw.new_layout()
    cell = ota(layout)
    path = write_gds(layout, cell, options.out, NAME)
    fingers, units = report(cell)
    for name, value in sorted(fingers.items()):
        print(f"  {name:24s} {value['fingers']:4d} fingers  w {value['w']:g}  l {value['l']:g}")
    for name, value in sorted(units.items()):
        print(f"  {name:24s} {value['units']:4d} units    w {value['w']:g}  l {value['l']:g}")
    if options.plot:
        plot_gds(path, options.plot, 900, 1300)
    return 0


if __name__ == "__main__":
    sys.exit(main())
