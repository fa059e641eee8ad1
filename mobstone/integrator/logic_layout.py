# ----------------------------------------------------------------------------
# logic_layout.py   layout of the integrator's logic region
# ----------------------------------------------------------------------------

import argparse
import ast
import dataclasses
import sys

import klayout.db as kdb

from mobstone import draw, tech
from mobstone.integrator import sheets, sizing
from mobstone.primitives import row
from mobstone.integrator.region import plot_gds, write_gds

R = tech.rule
snap = draw.snap

REGION = sheets.REGIONS["logic"]
NAME = REGION.cell
PORTS = REGION.ports
REGISTER = "dffr"
REGISTER_PORTS = ("d", "ck", "r", "q")

# ----------------------------------------------------------------------------
# Geometry, um
# ----------------------------------------------------------------------------

# Every gate of the region is a whole number of fingers of these widths
N_FINGER = 1.0
P_FINGER = 2.0
LENGTH = sizing.SWITCH_LENGTH

PIECE_GAP = 0.6
ROW_GAP = 0.4
COLUMN = row.STRIP_METAL
COLUMN_PITCH = 0.5
LANE_EDGE = 0.3
LANE_CLEAR = 0.5
CELL_GAP = 0.4
CHANNEL_CLEAR = 0.5
EDGE = 0.5
PIN_LENGTH = 0.5
STRAP_CLEAR = 0.8
TRACK_PITCH = row.TRACK + row.TRACK_SPACE
VIA_REACH = R("via.1a") / 2 + R("via.5a")

# ----------------------------------------------------------------------------
# Gates of the region
# ----------------------------------------------------------------------------

GATES = {
    "inverter": (lambda size: sheets.inverter("G", "a", "y", size), ("a", "y")),
    "nor":      (lambda size: sheets.nor("G", "a", "b", "y", size), ("a", "b", "y")),
}
SUFFIXES = {"inverter": ("N", "P"), "nor": ("NA", "NB", "PA", "PB")}


@dataclasses.dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    w: float
    l: float


@dataclasses.dataclass
class Placement:
    name: str
    cell: str
    nets: dict


def devices(parts):
    found = []
    for part in parts:
        if "model" not in part.properties:
            raise ValueError(f"{part.name}: {part.symbol} is no transistor")
        pins = part.pins
        found.append(Device(part.name, part.properties["model"], pins["D"], pins["G"], pins["S"],
                            float(part.properties["W"]), float(part.properties["L"])))
    return found


def same_device(template, actual, nets):
    """True where `actual` is `template` under the net map `nets`, source and drain either way round."""
    if (template.model, template.w, template.l) != (actual.model, actual.w, actual.l):
        return False
    if nets.get(template.gate) != actual.gate:
        return False
    ends = {nets.get(template.drain), nets.get(template.source)}
    return ends == {actual.drain, actual.source}


def recognise(name, parts):
    """(kind, size, nets) of one gate of the sheet, from the sizes of GATES that draw it."""
    by_suffix = {part.name[len(name) + 1:]: part for part in parts}
    for kind, suffixes in SUFFIXES.items():
        if set(by_suffix) != set(suffixes):
            continue
        for size in sizing.GATES:
            template = {part.name[2:]: part for part in GATES[kind][0](size)}
            nets = {"vdd": "vdd", "vss": "vss"}
            for suffix in suffixes:
                for pin, net in template[suffix].pins.items():
                    nets.setdefault(net, by_suffix[suffix].pins[pin])
            wanted = devices([template[suffix] for suffix in suffixes])
            drawn = devices([by_suffix[suffix] for suffix in suffixes])
            if all(same_device(a, b, nets) for a, b in zip(wanted, drawn)):
                return kind, size, nets
    raise ValueError(f"{name}: {', '.join(sorted(part.name for part in parts))} is no inverter or nor of "
                     "the gate sizes")


def region_parts(flat=None):
    flat = flat or sheets.flat_integrator()
    return [part for _, found in flat.sections for part in found if part.region == "logic"]


def placements(parts):
    """Every register and gate of the region, each with the cell that draws it and its nets."""
    registers, transistors = [], {}
    for part in parts:
        if part.symbol == f"{REGISTER}.sym":
            registers.append(Placement(part.name, REGISTER, dict(part.pins)))
            continue
        if "model" not in part.properties:
            raise ValueError(f"{part.name}: {part.symbol} cannot be drawn in the logic region")
        stem = part.name[1:]
        name = stem[:-2] if stem[-2:] in SUFFIXES["nor"] else stem[:-1]
        transistors.setdefault(name, []).append(part)
    found = list(registers)
    for name, group in transistors.items():
        kind, size, nets = recognise(name, group)
        ports = GATES[kind][1]
        found.append(Placement(name, f"{kind}_{size}", {port: nets[port] for port in ports}))
    return found


def arranged(found):
    """Placements of the lower and upper rows, left to right.

    The lower row holds the registers of the code and the carry, and the
    upper row every cell that drives an output, with the register of the
    carry's presence and the gates of the carry. The rows are about
    equally long, and only inputs cross the lower row.
    """
    lower, upper = [], ["IP1", "IP1E", "IP2", "IRST"]
    for index, line in enumerate(sheets.CODE, start=1):
        lower += [f"xr{line}", f"IQ{index}"]
        upper += [f"BQ{index}", f"CQ{index}"]
    lower += ["xrcup", "xrcdn"]
    upper += ["IUB", "NUP", "IUP", "IDB", "NDN", "IDN", "NCP", "ICP", "xrs", "IQS", "BQS", "CQS"]
    names = {item.name: item for item in found}
    if set(names) != set(lower + upper) or len(names) != len(found):
        raise ValueError(f"logic: the sheet's gates {sorted(names)} differ from the floorplan's "
                         f"{sorted(lower + upper)}")
    return [names[name] for name in lower], [names[name] for name in upper]


def cell_devices(cell_name):
    """Devices and ports of one cell type, with the nets of its own sheet or template."""
    if cell_name == REGISTER:
        sheet = sheets.flip_flop()
        return devices([part for _, parts in sheet.sections for part in parts]), REGISTER_PORTS
    kind, size = cell_name.split("_", 1)
    build, ports = GATES[kind]
    return devices(build(size)), ports


# ----------------------------------------------------------------------------
# Finger pieces
# ----------------------------------------------------------------------------

def pieces(found, finger):
    """(gates, strips) of the fewest diffusion pieces that draw every finger of `found`.

    Each device becomes w / finger parallel fingers, each finger an edge
    between its strips' nets. The pieces are trails that cover every edge
    once, found as the Euler circuits of the graph with one extra node
    joined to every net of odd degree, cut where they pass that node.
    """
    edges = []
    for item in found:
        count = item.w / finger
        if abs(count - round(count)) > 1e-6 or round(count) < 1:
            raise ValueError(f"{item.name}: w {item.w} um is no whole number of {finger} um fingers")
        edges += [(item.drain, item.source, item.gate)] * round(count)

    extra = object()
    degree = {}
    for a, b, _ in edges:
        degree[a] = degree.get(a, 0) + 1
        degree[b] = degree.get(b, 0) + 1
    odd = [net for net in degree if degree[net] % 2]
    edges += [(extra, net, None) for net in odd]

    around = {}
    for index, (a, b, _) in enumerate(edges):
        around.setdefault(a, []).append(index)
        around.setdefault(b, []).append(index)
    for net in around:
        around[net].sort(reverse=True)
    used = [False] * len(edges)

    def circuit(start):
        stack, path = [(start, None)], []
        while stack:
            node, _ = stack[-1]
            while around[node] and used[around[node][-1]]:
                around[node].pop()
            if around[node]:
                index = around[node].pop()
                used[index] = True
                a, b, _ = edges[index]
                stack.append((b if a == node else a, index))
            else:
                path.append(stack.pop())
        return path[::-1]

    found_pieces = []
    starts = ([extra] if odd else []) + list(degree)
    for start in starts:
        if not any(not used[index] for index in around.get(start, [])):
            continue
        path = circuit(start)
        nets, gates = [path[0][0]], []
        for node, index in path[1:]:
            gate = edges[index][2]
            if gate is None:
                if gates:
                    found_pieces.append((gates, nets))
                nets, gates = [node], []
                continue
            gates.append(gate)
            nets.append(node)
        if gates:
            found_pieces.append((gates, nets))
    found_pieces = [(gates, strips) for gates, strips in found_pieces if strips[0] is not extra]
    if sum(len(gates) for gates, _ in found_pieces) != len(edges) - len(odd):
        raise ValueError("pieces: the fingers were not all placed")
    return sorted(found_pieces, key=lambda piece: -len(piece[0]))


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Frame:
    """Heights shared by every cell of the region, so that their rails line up."""

    n_gates: int
    n_strips: int
    p_gates: int
    p_strips: int
    l: float = LENGTH

    @property
    def levels(self):
        return row.head_levels(self.l, 2)

    @property
    def n_y0(self):
        return snap(row.TAP_HEIGHT + row.TAP_GAP + row.depth(self.l, self.n_gates))

    @property
    def p_y0(self):
        tracks = self.n_strips * TRACK_PITCH - row.TRACK_SPACE
        return snap(self.n_y0 + N_FINGER + row.DIFF_TRACK_GAP + tracks + ROW_GAP + row.depth(self.l, self.p_gates))

    @property
    def n_tap(self):
        tracks = self.p_strips * TRACK_PITCH - row.TRACK_SPACE
        return snap(self.p_y0 + P_FINGER + row.DIFF_TRACK_GAP + tracks + row.TAP_GAP)

    @property
    def top(self):
        return snap(self.n_tap + row.TAP_HEIGHT)


def row_plan(found):
    """(n pieces, p pieces) of a cell's devices."""
    n_side = [item for item in found if item.model.startswith("nfet")]
    p_side = [item for item in found if item.model.startswith("pfet")]
    if len(n_side) + len(p_side) != len(found):
        raise ValueError(f"logic: {', '.join(item.model for item in found)} holds a device that is no fet")
    lengths = {item.l for item in found}
    if lengths != {LENGTH}:
        raise ValueError(f"logic: the lengths {sorted(lengths)} differ from the rows' {LENGTH} um")
    return pieces(n_side, N_FINGER), pieces(p_side, P_FINGER)


def track_nets(plan):
    gates = row.order([net for gates, _ in plan for net in gates])
    strips = row.order([net for _, strips in plan for net in strips])
    return gates, strips


def frame_for(cell_names):
    counts = []
    for name in cell_names:
        n_plan, p_plan = row_plan(cell_devices(name)[0])
        counts.append([len(nets) for plan in (n_plan, p_plan) for nets in track_nets(plan)])
    most = [max(values) for values in zip(*counts)]
    frame = Frame(*most)
    row.tap_sides("nfet_01v8", N_FINGER, below=row.reach_below(frame.l, frame.n_gates), name="n finger")
    row.tap_sides("pfet_01v8", P_FINGER, above=row.reach_above(frame.p_strips), name="p finger")
    return frame


def draw_side(cell, device, width, plan, x0, y0, levels):
    """Pieces of one row side by side on one set of tracks; returns a Row over all of them."""
    tracks = track_nets(plan)
    drawn, x = [], x0
    for gates, strips in plan:
        drawn.append(row.draw_row(cell, device, width, LENGTH, gates, strips, x, y0, tracks=tracks, levels=levels))
        x = snap(drawn[-1].diff[2] + PIECE_GAP)

    # one implant over the gaps, which are narrower than the implant spacing
    implant = tech.DEVICES[device]["implant"]
    left, right = drawn[0].diff[0], drawn[-1].diff[2]
    draw.rect(cell, implant, left - row.IMPLANT, y0 - row.IMPLANT, right + row.IMPLANT, y0 + width + row.IMPLANT)
    return row.Row(x1=drawn[0].x1, x2=drawn[-1].x2, diff=(left, y0, right, y0 + width),
                   gate_tracks=drawn[0].gate_tracks, diff_tracks=drawn[0].diff_tracks,
                   y_low=drawn[0].y_low, y_high=drawn[0].y_high)


def rail_strip(cell, device, x1, x2, y):
    """Tap strip with its via row, for the region's met2 rail above it."""
    metal = row.draw_tap_strip(cell, device, x1, x2, y)
    inset = R("via.5a")
    draw.cut_array(cell, "via", metal.left * tech.DBU + inset, y, metal.right * tech.DBU - inset,
                   snap(y + row.TAP_HEIGHT), rows=1)
    draw.rect(cell, "met2", x1, y, x2, snap(y + row.TAP_HEIGHT))


def logic_cell(layout, name, frame):
    """One register or gate: nfet row over a p-tap, pfet row under an n-tap, ports at a lane on the left.

    Each port's first track runs left into the lane to a via on a met1
    column place of its own, which the region carries to its net. The
    cell's origin is the lane's left edge at the bottom of the p-tap.
    """
    found, ports = cell_devices(name)
    n_plan, p_plan = row_plan(found)
    cell = layout.create_cell(name)
    body = snap(LANE_EDGE + (len(ports) - 1) * COLUMN_PITCH + COLUMN + LANE_CLEAR + row.TRACK_MARGIN)

    low = draw_side(cell, "nfet_01v8", N_FINGER, n_plan, body, frame.n_y0, frame.levels)
    high = draw_side(cell, "pfet_01v8", P_FINGER, p_plan, body, frame.p_y0, frame.levels)
    width = max(low.x2, high.x2)
    low.x2 = high.x2 = width
    ties = {"vss": [snap(row.TAP_HEIGHT / 2)], "vdd": [snap(frame.n_tap + row.TAP_HEIGHT / 2)]}
    left, right = row.finish(cell, [low, high], ties)

    # rails and the well
    rail_strip(cell, "nfet_01v8", left, right, 0.0)
    rail_strip(cell, "pfet_01v8", left, right, frame.n_tap)
    row.draw_well(cell, "pfet_01v8", left, frame.p_y0, right, frame.top)

    # ports out to the lane
    places, tracks = {}, {}
    for item in high.gate_tracks + high.diff_tracks + low.gate_tracks + low.diff_tracks:
        tracks.setdefault(item.net, item)
    for index, port in enumerate(ports):
        if port not in tracks:
            raise ValueError(f"{name}: port {port} has no track")
        item = tracks[port]
        x = snap(LANE_EDGE + COLUMN / 2 + index * COLUMN_PITCH)
        draw.rect(cell, "met2", x - VIA_REACH, item.y1, left, item.y2)
        row.via(cell, x, item.middle)
        draw.rect(cell, "met1", x - COLUMN / 2, item.middle - VIA_REACH, x + COLUMN / 2, item.middle + VIA_REACH)
        places[port] = (x, item.middle)
    inner = {net: (left, item.y1, right, item.y2) for net, item in tracks.items()}

    fingers = {}
    for item in found:
        fingers[item.name] = {"model": item.model, "w": item.w, "l": item.l,
                              "fingers": round(item.w / (N_FINGER if item.model.startswith("nfet") else P_FINGER))}
    cell.set_property("ports", " ".join(ports))
    cell.set_property("places", repr(places))
    cell.set_property("tracks", repr(inner))
    cell.set_property("width", repr(snap(right)))
    cell.set_property("fingers", repr(fingers))
    return cell


def cell_info(cell):
    return {key: ast.literal_eval(cell.property(key)) for key in ("places", "tracks", "width", "fingers")}


# ----------------------------------------------------------------------------
# Region
# ----------------------------------------------------------------------------

def side_of(net):
    """Channel of a net: inputs below the cells, outputs and inner nets above them."""
    if net in REGION.inputs:
        return "below"
    if net in ("vdd", "vss"):
        return "rail"
    return "above"


def pack(spans, below=()):
    """Track index of each (net, x1, x2), counted from the lowest track, and the number of tracks.

    Nets whose spans keep the met2 spacing share a track. Each (net, other)
    of `below` puts other on a lower track than net, because a column that
    comes down to net's track crosses one that rises to other's. A cycle
    of such pairs raises ValueError.
    """
    under = {net: set() for net, _, _ in spans}
    for net, other in below:
        if net in under and other in under and net != other:
            under[net].add(other)
    found, left, tracks = {}, sorted(spans, key=lambda span: (span[1], span[2], span[0])), 0
    while left:
        ready = [span for span in left if under[span[0]] <= set(found)]
        if not ready:
            raise ValueError(f"logic: the channel's columns cross in a cycle among {sorted(span[0] for span in left)}")
        end = None
        for net, x1, x2 in ready:
            if end is None or end + R("met2.2") <= x1 + 1e-9:
                found[net], end = tracks, x2
        left = [span for span in left if span[0] not in found]
        tracks += 1
    return found, tracks


def column(cell, x, y1, y2):
    return draw.rect(cell, "met1", x - COLUMN / 2, min(y1, y2), x + COLUMN / 2, max(y1, y2))


@dataclasses.dataclass
class Place:
    """One column place: a cell port, or a feed through the lower row."""

    net: str
    row: int
    x: float
    y: float = 0.0
    feed: bool = False


def direction(net, row_index):
    """Channel that a port of `net` in row 0 (lower) or 1 (upper) is carried to."""
    if row_index == 0:
        return "below" if net in REGION.inputs else "middle"
    return "above" if net in REGION.outputs else "middle"


def logic(layout, flat=None):
    """The logic region: two rows of cells, each between its rails, routed in channels below, between and above."""
    rows = arranged(placements(region_parts(flat)))
    kinds = row.order([item.cell for items in rows for item in items])
    frame = frame_for(kinds)
    cells = {name: logic_cell(layout, name, frame) for name in kinds}
    info = {name: cell_info(cell) for name, cell in cells.items()}
    top = layout.create_cell(NAME)

    # inputs that the upper row takes, fed through a gap at the lower row's left end
    feeds = [net for net in REGION.inputs if any(net in item.nets.values() for item in rows[1])]
    driven = sorted({net for item in rows[0] for net in item.nets.values() if net in REGION.outputs})
    if driven:
        raise ValueError(f"logic: the lower row drives the outputs {', '.join(driven)}")
    places = [Place(net, 0, snap(LANE_EDGE + COLUMN / 2 + index * COLUMN_PITCH), feed=True)
              for index, net in enumerate(feeds)]

    # cells left to right
    where, ends = {}, []
    for index, items in enumerate(rows):
        x = snap(len(feeds) * COLUMN_PITCH + LANE_EDGE + CELL_GAP) if index == 0 and feeds else 0.0
        for item in items:
            where[item.name] = x
            for port, (px, py) in info[item.cell]["places"].items():
                places.append(Place(item.nets[port], index, snap(x + px), py))
            x = snap(x + info[item.cell]["width"] + CELL_GAP)
        ends.append(snap(x - CELL_GAP))
    right = max(ends)
    reached = {place.net for place in places}
    missing = sorted(set(PORTS) - reached - {"vdd", "vss"})
    if missing:
        raise ValueError(f"logic: no cell reaches the ports {', '.join(missing)}")

    # channel of every place, and the tracks of nets with two or more places in one channel
    def channel(place):
        if place.feed:
            return ("below", "middle")
        if place.net in ("vdd", "vss"):
            return ("rail",)
        return (direction(place.net, place.row),)

    spans = {"below": {}, "middle": {}, "above": {}}
    for place in places:
        for side in channel(place):
            if side != "rail":
                spans[side].setdefault(place.net, []).append(place.x)
    falling = [(place.net, place.x) for place in places if place.row == 1 and channel(place) == ("middle",)]
    rising = [(place.net, place.x) for place in places if place.row == 0 and "middle" in channel(place)]
    crossing = [(net, other) for net, x in falling for other, x_other in rising
                if abs(x - x_other) < COLUMN + R("met1.2") - 1e-9]
    index, counts = {}, {}
    for side, found in spans.items():
        wanted = [(net, snap(min(xs) - VIA_REACH), snap(max(xs) + VIA_REACH)) for net, xs in found.items()
                  if len(xs) > 1]
        index[side], counts[side] = pack(wanted, crossing if side == "middle" else ())
        spans[side] = wanted

    # heights: lower row at 0, the middle channel over it, then the upper row
    middle_base = snap(frame.top + CHANNEL_CLEAR)
    lifted = snap(middle_base + max(counts["middle"] * TRACK_PITCH - row.TRACK_SPACE, 0.0) + CHANNEL_CLEAR)
    bases = (0.0, lifted)
    above_base = snap(lifted + frame.top + CHANNEL_CLEAR)
    upper = snap(above_base + counts["above"] * TRACK_PITCH + EDGE)
    lower = snap(-CHANNEL_CLEAR - counts["below"] * TRACK_PITCH - EDGE)
    heights = {}
    for side, wanted in spans.items():
        for net, x1, x2 in wanted:
            slot = index[side][net]
            if side == "below":
                y1 = snap(-CHANNEL_CLEAR - slot * TRACK_PITCH - row.TRACK)
            else:
                y1 = snap((middle_base if side == "middle" else above_base) + slot * TRACK_PITCH)
            draw.rect(top, "met2", x1, y1, x2, y1 + row.TRACK)
            heights[side, net] = snap(y1 + row.TRACK / 2)
            if net not in PORTS:
                point = kdb.Point(draw.nm(snap((x1 + x2) / 2)), draw.nm(heights[side, net]))
                top.shapes(draw.layer(layout, "met2.label")).insert(kdb.Text(net, kdb.Trans(point)))

    for index_row, items in enumerate(rows):
        for item in items:
            move = kdb.Trans(draw.nm(where[item.name]), draw.nm(bases[index_row]))
            top.insert(kdb.CellInstArray(cells[item.cell].cell_index(), move))

    # rails of both rows, tied at both ends by met1 straps
    rails = {}
    strap = {"vdd": STRAP_CLEAR + COLUMN / 2, "vss": STRAP_CLEAR + COLUMN_PITCH + COLUMN / 2}
    outer = snap(strap["vss"] + VIA_REACH)
    for index_row, base in enumerate(bases):
        rails["vss", index_row] = (base, snap(base + row.TAP_HEIGHT))
        rails["vdd", index_row] = (snap(base + frame.n_tap), snap(base + frame.top))
        for net in ("vss", "vdd"):
            y1, y2 = rails[net, index_row]
            metal = draw.rect(top, "met2", -outer, y1, snap(right + outer), y2)
            if index_row == 0:
                draw.label(top, "met2", net, metal)
        grow = max(R("difftap.8"), R("difftap.10"))
        draw.rect(top, "nwell", -outer - grow, base + frame.p_y0 - grow, right + outer + grow,
                  base + frame.top + grow)
    for net, offset in strap.items():
        middles = [snap(sum(rails[net, index_row]) / 2) for index_row in (0, 1)]
        for x in (-offset, snap(right + offset)):
            for middle in middles:
                row.via(top, x, middle)
            column(top, x, middles[0] - VIA_REACH, middles[1] + VIA_REACH)

    # columns from each place to its tracks, its rail or its pin at the edge
    pinned = set()
    for place in places:
        y = bases[place.row] + place.y
        if place.feed:
            ends = [heights["middle", place.net] + VIA_REACH]
            row.via(top, place.x, heights["middle", place.net])
            if ("below", place.net) in heights:
                row.via(top, place.x, heights["below", place.net])
                ends.append(heights["below", place.net] - VIA_REACH)
            pin = place.net not in pinned and not any(
                other.net == place.net and other.row == 0 and not other.feed for other in places)
            if pin:
                ends.append(lower)
                pinned.add(place.net)
                draw.label(top, "met1", place.net, draw.box(place.x - COLUMN / 2, lower, place.x + COLUMN / 2,
                                                            lower + PIN_LENGTH))
            column(top, place.x, min(ends), max(ends))
            continue
        if place.net in ("vdd", "vss"):
            y1, y2 = rails[place.net, place.row]
            middle = snap((y1 + y2) / 2)
            row.via(top, place.x, middle)
            column(top, place.x, y, middle - VIA_REACH if middle < y else middle + VIA_REACH)
            continue
        side = direction(place.net, place.row)
        sign = -1 if side == "below" or (side == "middle" and place.row == 1) else 1
        ends = []
        if (side, place.net) in heights:
            row.via(top, place.x, heights[side, place.net])
            ends.append(heights[side, place.net] + sign * VIA_REACH)
        pin = place.net in PORTS and side in ("below", "above") and place.net not in pinned
        if pin:
            edge = lower if side == "below" else upper
            ends.append(edge)
            pinned.add(place.net)
            draw.label(top, "met1", place.net, draw.box(place.x - COLUMN / 2, edge - sign * PIN_LENGTH,
                                                        place.x + COLUMN / 2, edge))
        if not ends:
            raise ValueError(f"logic: {place.net} joins no other cell and is no port")
        end = max(ends) if sign > 0 else min(ends)
        column(top, place.x, y - sign * VIA_REACH, end)

    # inner nets that benches read, named on a copy of their track
    for index_row, items in enumerate(rows):
        for item in items:
            if item.cell != REGISTER:
                continue
            x1, y1, x2, y2 = info[item.cell]["tracks"]["m"]
            x, base = where[item.name] + x1, bases[index_row]
            draw.rect(top, "met2", x, base + y1, x + 1.0, base + y2)
            point = kdb.Point(draw.nm(snap(x + 0.5)), draw.nm(snap(base + (y1 + y2) / 2)))
            top.shapes(draw.layer(layout, "met2.label")).insert(kdb.Text(f"{item.name}_m", kdb.Trans(point)))

    fingers = {}
    for items in rows:
        for item in items:
            for device, value in info[item.cell]["fingers"].items():
                key = f"{item.name}.{device}" if item.cell == REGISTER else f"X{item.name}{device[2:]}"
                fingers[key] = value
    top.set_property("ports", " ".join(PORTS))
    top.set_property("fingers", repr(fingers))
    top.set_property("rows", repr([[item.name for item in items] for items in rows]))
    return draw.to_origin(top)


def report(cell):
    return ast.literal_eval(cell.property("fingers"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the logic region's GDS.")
    parser.add_argument("--out", default="build/gds", help="folder of the GDS")
    parser.add_argument("--plot", help="also write a PNG of the GDS to this path")
    options = parser.parse_args(argv)
    layout = draw.new_layout()
    try:
        cell = logic(layout)
    except ValueError as error:
        print(f"logic_layout: {error}", file=sys.stderr)
        return 1
    path = write_gds(layout, cell, options.out, NAME)
    fingers = report(cell)
    print(f"  {len(fingers)} transistors")
    if options.plot:
        plot_gds(path, options.plot, 1600, 500)
    return 0


if __name__ == "__main__":
    sys.exit(main())
