# ----------------------------------------------------------------------------
# switches_layout.py   layout of the integrator's switch region
# ----------------------------------------------------------------------------

import argparse
import ast
import dataclasses
import sys

import klayout.db as kdb

from mobstone import draw, tech
from mobstone.integrator import sheets
from mobstone.primitives import guardring, switch
from mobstone.integrator.region import plot_gds, write_gds

R = tech.rule
snap = draw.snap

REGION = "switches"
NAME = sheets.REGIONS[REGION].cell
PORTS = sheets.REGIONS[REGION].ports

# ----------------------------------------------------------------------------
# Geometry, um
# ----------------------------------------------------------------------------

FINGER_WIDTH_MAX = 6.0
GAP              = 1.6
GATE_RISER       = 0.26
ENABLE_RISER     = 1.0
DISABLE_RISER    = 0.45
STUB_REACH       = 0.2
FEED_CLEAR       = 0.45
RISER            = 0.4
RISER_FIRST      = 0.35
RISER_PITCH      = 0.8
BUS              = 0.3
BUS_PITCH        = 0.5
BUS_CLEAR        = 0.8
LINK             = 0.4
LINK_PITCH       = 1.2
LINK_CLEAR       = 0.8
LINK_SPACE       = 0.6
RAIL             = 0.5
RAIL_CLEAR       = 0.4
STRAP            = 1.0
CHANNEL          = 2.2
CENTRE           = 2.5
DOWNLINK         = 0.4
DOWNLINK_SPLIT   = 1.5
SHIELD_MARGIN    = 0.2
PIN              = 1.0
RING             = 0.5
RING_MARGIN      = 1.0

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Half p from its outer edge to the centre. The switches of the bottom
# plates stand outside, the DAC1 switches next, and every switch on vgn or
# on a top plate that joins vgn in p2 stands beside S1 and S4, so that the
# virtual ground's links stay short. A name in parentheses is a channel
# that takes its net down to the OTA.
LINES = len(sheets.CODE)
LEFT = (["SSP", "SHP", "ROP", "(outp)", "SB4RL", "SB4RH"]
        + [name for index in range(LINES, 0, -1) for name in (f"SD{index}PH", f"SD{index}PL")]
        + ["STP", "ST4R", "SIP", "RGP", "S1", "S4"])

# Half n is the mirror image, each place taken by the switch of the same
# sizes, so the vrefp switch of a unit faces the vrefp switch of its twin.
MIRROR = {"SSP": "SSN", "SHP": "SHN", "STP": "STN", "ROP": "RON", "(outp)": "(outn)", "SB4RL": "SB4FH",
          "SB4RH": "SB4FL", "ST4R": "ST4F", "RGP": "RGN", "SIP": "SIN", "S1": "S2", "S4": "S3"}
MIRROR |= {f"SD{index}PH": f"SD{index}NL" for index in range(1, LINES + 1)}
MIRROR |= {f"SD{index}PL": f"SD{index}NH" for index in range(1, LINES + 1)}

CENTRE_NETS = ("vgn", "vgp")
DOWNWARD = ("vgn", "vgp", "outp", "outn")

# Each switch's Z side takes its more sensitive net, because Z has the
# topmost track of the cell and its riser crosses no gate track.
RANK = {"vgn": 0, "vgp": 0, "outp": 1, "outn": 1, "tsp": 2, "tsn": 2, "t4r": 2, "t4f": 2}
QUIET = ("vcmi", "vcmo", "vrefp", "vrefn", "inp", "inn")


@dataclasses.dataclass
class Switch:
    name: str
    a: str
    z: str
    enable: str
    disable: str
    nmos: str
    pmos: str
    wn: float
    wp: float
    ln: float
    lp: float
    fingers: int = 1


# ----------------------------------------------------------------------------
# Switches from the parts list
# ----------------------------------------------------------------------------

def region_parts():
    return [part for _, parts in sheets.flat_integrator().sections for part in parts if part.region == REGION]


def rank(net):
    if net in RANK:
        return RANK[net]
    return 4 if net in QUIET else 3


def finger_count(wn, wp, widest=FINGER_WIDTH_MAX):
    """Fewest common fingers that bring both widths to at most `widest`, on the grid."""
    for fingers in range(1, tech.FINGERS_MAX + 1):
        n_width, p_width = wn / fingers, wp / fingers
        if n_width <= widest + 1e-9 and p_width <= widest + 1e-9 and tech.on_grid(n_width) \
                and tech.on_grid(p_width):
            return fingers
    raise ValueError(f"sizes: no finger count splits wn {wn} and wp {wp} um into widths on the grid")


def read_switches(parts=None):
    """{name: Switch} from the region's parts, one nfet and one pfet a switch."""
    parts = region_parts() if parts is None else parts
    devices = {}
    for part in parts:
        if not part.name.startswith("X") or part.name[-1] not in "NP":
            raise ValueError(f"sizes: {part.name} is no switch device")
        devices.setdefault(part.name[1:-1], {})[part.name[-1]] = part
    found = {}
    for name, pair in devices.items():
        if set(pair) != {"N", "P"}:
            raise ValueError(f"sizes: switch {name} lacks its {'nfet' if 'N' not in pair else 'pfet'}")
        nfet, pfet = pair["N"], pair["P"]
        ends = (nfet.pins["D"], nfet.pins["S"])
        if {pfet.pins["D"], pfet.pins["S"]} != set(ends):
            raise ValueError(f"sizes: switch {name} has its nfet on {sorted(ends)} and its pfet on "
                             f"{sorted((pfet.pins['D'], pfet.pins['S']))}")
        a, z = sorted(ends, key=rank, reverse=True)
        wn, wp = float(nfet.properties["W"]), float(pfet.properties["W"])
        item = Switch(name, a, z, nfet.pins["G"], pfet.pins["G"], nfet.properties["model"],
                      pfet.properties["model"], wn, wp, float(nfet.properties["L"]), float(pfet.properties["L"]))
        item.fingers = finger_count(wn, wp)
        found[name] = item
    return found


def drawn_list(cell):
    return ast.literal_eval(cell.property("switches"))


def compare(drawn, parts):
    """Differences between the drawn switches and the parts list, empty when they agree."""
    wanted = {}
    for part in parts:
        try:
            wanted[part.name] = (part.properties["model"], float(part.properties["W"]),
                                 float(part.properties["L"]), part.pins["G"],
                                 tuple(sorted((part.pins["D"], part.pins["S"]))))
        except (KeyError, ValueError) as error:
            raise ValueError(f"parts: {part.name} has no usable {error}") from error
    found = {}
    for name, item in drawn.items():
        ends = tuple(sorted((item["a"], item["z"])))
        found[f"X{name}N"] = (item["nmos"], round(item["wn"] * item["fingers"], 4), item["ln"], item["enable"], ends)
        found[f"X{name}P"] = (item["pmos"], round(item["wp"] * item["fingers"], 4), item["lp"], item["disable"], ends)
    differences = []
    for name in sorted(set(wanted) | set(found)):
        if name not in found:
            differences.append(f"{name}: not drawn")
        elif name not in wanted:
            differences.append(f"{name}: drawn, not in the parts list")
        elif found[name] != wanted[name]:
            differences.append(f"{name}: drawn {found[name]}, parts list {wanted[name]}")
    return differences


# ----------------------------------------------------------------------------
# Switch cells
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Cell:
    """A switch cell with its tracks and supply strips, in its own um."""

    cell: object
    width: float
    height: float
    tracks: dict
    left: float
    vss: kdb.DBox
    vdd: kdb.DBox


def switch_cell(layout, item, cache):
    """Switch cell of one size, drawn once, with its tracks read back and checked."""
    key = (item.wn, item.wp, item.ln, item.lp, item.fingers, item.nmos, item.pmos)
    if key in cache:
        return cache[key]
    cell = switch.switch(layout, wn=snap(item.wn / item.fingers), wp=snap(item.wp / item.fingers), l=item.ln,
                         fingers=item.fingers, lp=item.lp, nmos=item.nmos, pmos=item.pmos)
    metal = sorted((shape.dbox for shape in cell.shapes(draw.layer(layout, "met2")).each() if shape.is_box()),
                   key=lambda box: box.bottom)
    if len(metal) != 6:
        raise ValueError(f"layout: {cell.name} has {len(metal)} met2 tracks, and six were expected")
    labels = {net: box.to_dtype(tech.DBU) for net, box in (draw.pin_boxes(cell, "met2")
                                                            | draw.pin_boxes(cell, "met1")).items()}
    for label, index in (("EN", 0), ("A", 1), ("Z", 2), ("ENB", 3)):
        if not metal[index].contains(labels[label].center()):
            raise ValueError(f"layout: {cell.name} has its {label} label off track {index}")
    tracks = {"EN": metal[0], "ENB": metal[3], "A": metal[4], "Z": metal[5]}
    frame = cell.dbbox()
    found = Cell(cell, frame.width(), frame.height(), tracks, metal[0].left, labels["VSS"], labels["VDD"])
    cache[key] = found
    return found


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def tracks_for(spans, clear):
    """Track index of each (key, x1, x2), sharing a track where spans lie `clear` apart."""
    ends, found = [], {}
    for key, x1, x2 in sorted(spans, key=lambda span: (span[1], span[2])):
        for index, end in enumerate(ends):
            if x1 >= end + clear - 1e-9:
                ends[index] = x2
                found[key] = index
                break
        else:
            found[key] = len(ends)
            ends.append(x2)
    return found


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Place:
    name: str
    x: float
    mirrored: bool
    cell: Cell = None

    def to_top(self, x):
        """Top x of a cell x."""
        return snap(self.x + self.cell.width - x) if self.mirrored else snap(self.x + x)


def floorplan(switches, cells):
    """Places of the cells and channels, half p from x = 0 and half n mirrored about the centre."""
    planned = {name for name in LEFT if not name.startswith("(")}
    planned |= {MIRROR[name] for name in planned}
    missing = sorted(set(switches) - planned)
    if missing:
        raise ValueError(f"layout: no place for {', '.join(missing)}")
    extra = sorted(planned - set(switches))
    if extra:
        raise ValueError(f"layout: {', '.join(extra)} not in the parts list")
    places, channels = [], {}
    x = 0.0
    for name in LEFT:
        if name.startswith("("):
            channels[name[1:-1]] = snap(x + CHANNEL / 2)
            x = snap(x + CHANNEL)
            continue
        x = snap(x + GAP)
        cell = cells[name]
        places.append(Place(name, x, False, cell))
        x = snap(x + cell.width)
    centre = snap(x + CENTRE)
    for place in list(places):
        twin = MIRROR[place.name]
        cell = cells[twin]
        if cell.cell.name != place.cell.cell.name:
            raise ValueError(f"layout: {place.name} and {twin} differ in size and cannot face each other")
        places.append(Place(twin, snap(2 * centre - place.x - cell.width), True, cell))
    for net, where in list(channels.items()):
        channels[MIRROR[f"({net})"][1:-1]] = snap(2 * centre - where)
    channels["vgn"] = snap(centre - DOWNLINK_SPLIT)
    channels["vgp"] = snap(centre + DOWNLINK_SPLIT)
    return places, channels, centre


# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

def supplies(top, places):
    """vss rail over the p-tap strips, vdd rail above the cells; returns their (low, high) and the vdd box."""
    strip = places[0].cell.vss
    if any(abs(place.cell.vss.bottom - strip.bottom) > 1e-9 or abs(place.cell.vss.top - strip.top) > 1e-9
           for place in places):
        raise ValueError("layout: the switch cells' p-tap strips are not at one height")
    vss = (snap(strip.bottom), snap(strip.top))
    for place in places:
        x1, x2 = sorted((place.to_top(place.cell.vss.left), place.to_top(place.cell.vss.right)))
        draw.cut_array(top, "via", x1 + R("via.5a"), vss[0], x2 - R("via.5a"), vss[1], rows=1)

    # A strap narrower than 3 um keeps the strip clear of the wide-metal
    # spacing of met1.3b, which a strip joined to the rail over its full
    # width would bring onto the cell's own strips 0.25 um below.
    low = snap(max(place.cell.height for place in places) + RAIL_CLEAR)
    vdd = (low, snap(low + RAIL))
    for place in places:
        box = place.cell.vdd
        x = snap(place.to_top((box.left + box.right) / 2))
        draw.rect(top, "met1", x - STRAP / 2, snap(box.top) - 0.1, x + STRAP / 2, vdd[0] + 0.1)
    left = min(place.x for place in places)
    right = max(place.x + place.cell.width for place in places)
    return vss, vdd, draw.rect(top, "met1", left, vdd[0], right, vdd[1])


# ----------------------------------------------------------------------------
# Phases and codes
# ----------------------------------------------------------------------------

def gate_wiring(top, places, switches):
    """Gate risers in each cell's gap, joined on met2 buses below the row and fed from the bottom edge.

    Returns the bottom of the lowest bus.
    """
    risers = []
    for place in places:
        item = switches[place.name]
        for port, net, offset in (("EN", item.enable, ENABLE_RISER), ("ENB", item.disable, DISABLE_RISER)):
            track = place.cell.tracks[port]
            middle = snap((track.bottom + track.top) / 2)
            edge = place.to_top(track.left)
            if place.mirrored:
                x = snap(place.x + place.cell.width + offset)
                draw.rect(top, "met2", edge, track.bottom, x + STUB_REACH, track.top)
            else:
                x = snap(place.x - offset)
                draw.rect(top, "met2", x - STUB_REACH, track.bottom, edge, track.top)
            draw.cut(top, "via", x, middle)
            risers.append((net, x, middle))

    # buses whose spans lie apart share a track
    spans = {}
    for net, x, _ in risers:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    index = tracks_for([(net, low - PIN, high) for net, (low, high) in spans.items()], BUS_PITCH)
    bus_y = {net: snap(-BUS_CLEAR - BUS / 2 - track * BUS_PITCH) for net, track in index.items()}
    reach = R("via.1a") / 2 + R("via.5a")
    for net, x, middle in risers:
        draw.rect(top, "met1", x - GATE_RISER / 2, bus_y[net] - reach, x + GATE_RISER / 2, middle + reach)
        draw.cut(top, "via", x, bus_y[net])
    for net, (low, high) in spans.items():
        y = bus_y[net]
        draw.rect(top, "met2", low - PIN, y - BUS / 2, high + STUB_REACH, y + BUS / 2)
    lowest = snap(min(bus_y.values()) - BUS / 2)
    feeds(top, risers, spans, bus_y, lowest)
    return lowest


def feed_places(risers, spans, bus_y):
    """x of each net's feed from the bottom edge, clear of the other feeds and of the risers of lower buses."""
    found = {}
    for net in sorted(spans, key=lambda name: (spans[name][0], name)):
        low, high = spans[net]
        blocked = [x for other, x, _ in risers if bus_y[other] < bus_y[net]] + list(found.values())
        x = snap(low - PIN + FEED_CLEAR)
        while any(abs(x - other) < FEED_CLEAR - 1e-9 for other in blocked):
            x = snap(x + tech.GRID)
            if x > high:
                raise ValueError(f"layout: no room for the feed of {net} under its bus")
        found[net] = x
    return found


def feeds(top, risers, spans, bus_y, lowest):
    """Each gate bus fed from the bottom edge on met1, crossing the guard ring on met2 where its pin is."""
    reach = R("via.1a") / 2 + R("via.5a")
    turn = snap(lowest - RING_MARGIN / 2)
    edge = snap(lowest - RING_MARGIN - RING - R("nsd.5a"))
    for net, x in feed_places(risers, spans, bus_y).items():
        draw.rect(top, "met1", x - GATE_RISER / 2, turn - reach, x + GATE_RISER / 2, bus_y[net] + reach)
        draw.cut(top, "via", x, bus_y[net])
        draw.cut(top, "via", x, turn)
        draw.rect(top, "met2", x - BUS / 2, edge, x + BUS / 2, turn + reach)
        draw.label(top, "met2", net, draw.box(x - BUS / 2, edge, x + BUS / 2, edge + PIN))


# ----------------------------------------------------------------------------
# Analog nets
# ----------------------------------------------------------------------------

def analog_risers(top, places, switches):
    """(net, x, y) of a via2 on the top A and Z tracks of every cell."""
    risers = []
    for place in places:
        item = switches[place.name]
        for index, (port, net) in enumerate((("A", item.a), ("Z", item.z))):
            track = place.cell.tracks[port]
            x = place.to_top(snap(place.cell.left + RISER_FIRST + index * RISER_PITCH))
            y = snap((track.bottom + track.top) / 2)
            draw.cut(top, "via2", x, y)
            risers.append((net, x, y))
    return risers


def links(top, risers, channels, floor):
    """met4 links joining each net's risers above `floor`; returns the spans and heights of the links.

    The nets that go down to the OTA take the lowest track, so that their
    downlinks cross no other link, and the track above stays empty to keep
    the other links off them.
    """
    spans = {}
    for net, x, _ in risers:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in DOWNWARD:
        low, high = spans[net]
        spans[net] = (min(low, channels[net]), max(high, channels[net]))
    if len(set(tracks_for([(net, *spans[net]) for net in DOWNWARD], LINK_SPACE + LINK).values())) != 1:
        raise ValueError("layout: the links of vgn, vgp, outp and outn overlap on their track")
    others = [(net, low, high) for net, (low, high) in spans.items() if net not in DOWNWARD and high > low]
    index = {net: 0 for net in DOWNWARD}
    index |= {net: track + 2 for net, track in tracks_for(others, LINK_SPACE + LINK).items()}
    heights = {net: snap(floor + LINK_CLEAR + LINK / 2 + track * LINK_PITCH) for net, track in index.items()}
    for net, y in heights.items():
        low, high = spans[net]
        draw.rect(top, "met4", low - LINK / 2, y - LINK / 2, high + LINK / 2, y + LINK / 2)
    return spans, heights


def riser_tops(top, risers, spans, heights, edge):
    """Each riser up to its link, and the one nearest the middle of its net's link up to `edge` with the pin."""
    pinned = {}
    for net, x, _ in risers:
        middle = (spans[net][0] + spans[net][1]) / 2
        if net not in pinned or abs(x - middle) < abs(pinned[net] - middle):
            pinned[net] = x
    for net, x, y in risers:
        high = edge if pinned[net] == x else snap(heights[net] + LINK / 2)
        draw.rect(top, "met3", x - RISER / 2, y - 0.2, x + RISER / 2, high)
        if net in heights:
            draw.cut(top, "via3", x, heights[net])
        if pinned[net] == x:
            draw.label(top, "met3", net, draw.box(x - RISER / 2, high - PIN, x + RISER / 2, high))


def downlinks(top, channels, heights, centre, vss, low, high):
    """vgn, vgp, outp and outn down to the bottom edge on met4, over vss shields on met3.

    The shields cover every gate bus that a downlink crosses and end at
    `high`. A vss line on met4 runs between vgn and vgp at the centre.
    """
    rail = snap((vss[0] + vss[1]) / 2)
    for net in DOWNWARD:
        x = channels[net]
        draw.rect(top, "met4", x - DOWNLINK / 2, low, x + DOWNLINK / 2, heights[net] + LINK / 2)
        if net in CENTRE_NETS:
            continue
        half = DOWNLINK / 2 + SHIELD_MARGIN
        draw.rect(top, "met3", x - half, low, x + half, high)
        draw.cut(top, "via2", x, rail)

    # one shield under both virtual grounds, the vss line over it
    half = DOWNLINK_SPLIT + DOWNLINK / 2 + SHIELD_MARGIN
    draw.rect(top, "met3", centre - half, low, centre + half, high)
    draw.rect(top, "met4", centre - DOWNLINK / 2, low, centre + DOWNLINK / 2,
              max(heights[net] for net in CENTRE_NETS) + LINK / 2)
    for x in (centre - DOWNLINK_SPLIT, centre, centre + DOWNLINK_SPLIT):
        draw.cut(top, "via2", x, rail)
    for y in (snap(low + 0.5), rail, snap(high - 0.3)):
        draw.cut(top, "via3", centre, y)


# ----------------------------------------------------------------------------
# Region
# ----------------------------------------------------------------------------

def region(layout, parts=None):
    """The switch region: one row of switch cells between the gate buses below and the analog links above."""
    switches = read_switches(parts)
    top = layout.create_cell(NAME)
    cache = {}
    cells = {name: switch_cell(layout, item, cache) for name, item in switches.items()}
    places, channels, centre = floorplan(switches, cells)

    for place in places:
        frame = place.cell.cell.bbox()
        if place.mirrored:
            move = kdb.Trans(kdb.Trans.M90, draw.nm(snap(place.x + place.cell.width)), 0)
        else:
            move = kdb.Trans(draw.nm(place.x), 0)
        top.insert(kdb.CellInstArray(place.cell.cell.cell_index(), move * kdb.Trans(-frame.left, -frame.bottom)))

    vss, vdd, vdd_rail = supplies(top, places)
    bus_bottom = gate_wiring(top, places, switches)
    risers = analog_risers(top, places, switches)
    spans, heights = links(top, risers, channels, vdd[1])

    # guard ring round the row, the buses and the links, tied to the vss rail
    row_left = min(place.x for place in places)
    row_right = max(place.x + place.cell.width for place in places)
    inner = [snap(row_left - GAP - RING_MARGIN), snap(bus_bottom - RING_MARGIN),
             snap(row_right + GAP + RING_MARGIN), snap(max(heights.values()) + LINK / 2 + RING_MARGIN)]
    ring_cell = guardring.guard_ring(layout, "p", snap(inner[2] - inner[0]), snap(inner[3] - inner[1]), RING)
    offset = RING + R("nsd.5a")
    top.insert(kdb.CellInstArray(ring_cell.cell_index(),
                                 kdb.Trans(draw.nm(snap(inner[0] - offset)), draw.nm(snap(inner[1] - offset)))))
    outer = [snap(inner[0] - RING), snap(inner[1] - RING), snap(inner[2] + RING), snap(inner[3] + RING)]
    draw.rect(top, "met2", outer[0], vss[0], outer[2], vss[1])
    for x in (outer[0], inner[2]):
        draw.cut_array(top, "via", x + R("via.5a"), vss[0], x + RING - R("via.5a"), vss[1], rows=1)

    # risers and downlinks end on the cell's edge, past the ring's implant
    riser_tops(top, risers, spans, heights, snap(outer[3] + R("nsd.5a")))
    downlinks(top, channels, heights, centre, vss, snap(outer[1] - R("nsd.5a")), vdd[1])
    draw.label(top, "met2", "vss", draw.box(outer[0], vss[0], outer[0] + PIN, vss[1]))
    draw.label(top, "met1", "vdd", vdd_rail)

    # widths as drawn, a finger each
    report = {name: dataclasses.asdict(item) | {"wn": snap(item.wn / item.fingers), "wp": snap(item.wp / item.fingers)}
              for name, item in switches.items()}
    top.set_property("ports", " ".join(PORTS))
    top.set_property("switches", repr(report))
    shift = top.bbox().left * tech.DBU
    top.set_property("places", repr({place.name: (snap(place.x - shift), snap(place.x + place.cell.width - shift),
                                                  place.mirrored, place.cell.cell.name) for place in places}))
    top.set_property("centre", repr(snap(centre - shift)))
    top.set_property("downlinks", repr({net: snap(channels[net] - shift) for net in DOWNWARD}))
    return draw.to_origin(top)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the switch region's GDS.")
    parser.add_argument("--out", default="build/gds", help="folder of the GDS")
    parser.add_argument("--plot", help="also write a PNG of the GDS to this path")
    options = parser.parse_args(argv)
    layout = draw.new_layout()
    cell = region(layout)
    path = write_gds(layout, cell, options.out, NAME)
    for name, item in sorted(drawn_list(cell).items()):
        print(f"  {name:8s} {item['fingers']:3d} fingers  wn {item['wn']:g}  wp {item['wp']:g}  "
              f"ln {item['ln']:g}  lp {item['lp']:g}  {item['nmos']} {item['pmos']}")
    if options.plot:
        plot_gds(path, options.plot, 1600, 700)
    return 0


if __name__ == "__main__":
    sys.exit(main())
