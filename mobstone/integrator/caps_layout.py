# ----------------------------------------------------------------------------
# caps_layout.py   layout of the integrator's capacitor array region
# ----------------------------------------------------------------------------

import argparse
import ast
import sys

import klayout.db as kdb

from mobstone import draw, tech
from mobstone.integrator import sheets, sizing
from mobstone.integrator.region import write_gds
from mobstone.primitives import mimarray

snap = draw.snap

NAME = sheets.REGIONS["caps"].cell
PORTS = sheets.REGIONS["caps"].ports
DUMMY = "vss"
LINES = len(sheets.CODE)

# ----------------------------------------------------------------------------
# Halves
# ----------------------------------------------------------------------------

# Half p sits left of the DAC1 core and half n right of it, mirrored. Each
# half's capacitors stand in arrays of their own, from the core outward,
# as (instance, units, top, bottom, rows, columns).
HALVES = {
    "p": {"virtual": "vgn",
          "arrays": [("XCFP", "CF", "vgn", "outp", 6, 5), ("XCSP", "Cs", "tsp", "bsp", 5, 3),
                     ("XC4R", "C4", "t4r", "b4r", 4, 2)]},
    "n": {"virtual": "vgp",
          "arrays": [("XCFN", "CF", "vgp", "outn", 6, 5), ("XCSN", "Cs", "tsn", "bsn", 5, 3),
                     ("XC4F", "C4", "t4f", "b4f", 4, 2)]},
}
RING = 1
ARRANGEMENTS = ("rows", "interleaved")

# The interleaved core, rows bottom first, holds the line number of each
# half-p DAC1 unit (0 for a dummy). Half n takes the same line at the place
# mirrored about the core's vertical axis, so the halves' units are also
# point-symmetric as sets. Every DAC1 row lies between rows of dummies.
CORE = (
    (0, 6, 0, 0),
    (0, 0, 0, 0),
    (4, 0, 2, 0),
    (0, 0, 0, 0),
    (0, 7, 0, 0),
    (0, 0, 0, 0),
    (1, 0, 3, 0),
    (0, 0, 0, 0),
    (0, 5, 0, 0),
)

# ----------------------------------------------------------------------------
# Geometry, um
# ----------------------------------------------------------------------------

# The wide bus spaces keep each top and bottom bus's coupling to its
# dummy neighbours low. The DAC1 rows keep the generator's row-bus space,
# because nine bottom buses run under each of them, and its met2 shields,
# because their buses belong to fourteen nets. The arrays of one group
# are drawn without screens. In signoff's extraction of 5a3ae46 that took
# each virtual-ground node (vgn, tsp and t4r) from 178.2 to 143.6 fF and
# each output from 165.2 to 119.6 fF against the screened arrays of 7fee9c9.
BUS_SPACE = 2.0
ROW_SPACE = 1.5
ARRAY_GAP = 2.0
STUB = 2.0
TIE = 1.0
TIE_CLEAR = 1.0
SEPARATOR = mimarray.BOTTOM_JOINER
SEPARATOR_SPACE = mimarray.BOTTOM_JOINER_SPACE

# The interleaved core's channels hold five buses (vgn and vgp between
# three on vss). Of the spaces 0.3, 1.0 and 2.0 um tried in signoff's
# extraction, 1.0 um gave each virtual ground the least wiring.
CORE_BUS_SPACE = 1.0
BRIDGE_CLEAR = 2.0
BRIDGE = mimarray.JOINER


# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------

def unit_side():
    return sizing.unit_capacitor()[0]


def side_groups(half):
    """(instance, units, top, bottom) and core shape of each array of the half, from the core outward."""
    return [((name, sizing.UNITS[kind], top, bottom), rows, columns)
            for name, kind, top, bottom, rows, columns in HALVES[half]["arrays"]]


def dac_groups(half):
    virtual = HALVES[half]["virtual"]
    return [(f"XC{line}{half.upper()}", 1, virtual, f"b{line}{half}") for line in range(1, LINES + 1)]


def array(layout, groups, rows, columns, wide):
    side = unit_side()
    spaces = {"row_space": ROW_SPACE, "screens": False} if wide else {}
    return mimarray.mimarray(layout, side, side, rows, columns, [group[1:] for group in groups], RING, DUMMY,
                             buses="own", bus_space=BUS_SPACE, **spaces)


def core_places():
    """Groups of the interleaved core, half p then half n, and the group index of every core place."""
    groups = dac_groups("p") + dac_groups("n")
    grid = []
    for line in CORE:
        row = [None] * len(line)
        for column, number in enumerate(line):
            if number:
                mirror = len(line) - 1 - column
                if line[mirror] or row[column] is not None:
                    raise ValueError(f"layout: core place {column} and its mirror {mirror} both hold half p")
                row[column] = number - 1
                row[mirror] = LINES + number - 1
        grid.append(row)
    return groups, grid


def core_array(layout):
    groups, grid = core_places()
    halves = {net: half for half in HALVES for _, _, top, bottom in dac_groups(half) for net in (top, bottom)}
    side = unit_side()
    cell = mimarray.mimarray(layout, side, side, len(CORE), len(CORE[0]), [group[1:] for group in groups], RING,
                             DUMMY, halves=halves, buses="own", bus_space=CORE_BUS_SPACE, places=grid)
    return cell, groups


def unit_span(cell):
    """Left edge of the leftmost capm and right edge of the rightmost, dbu."""
    capm = [shape.box for shape in cell.shapes(draw.layer(cell.layout(), "capm")).each()]
    return min(box.left for box in capm), max(box.right for box in capm)


def pin_boxes(cell, metal):
    """{net: (left, bottom, right, top)} of the labels that the generator drew on `metal`, in um."""
    return {net: (box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU, box.top * tech.DBU)
            for net, box in draw.pin_boxes(cell, metal).items()}


class Placed:
    """A generator cell moved by `dx`, or where `mirrored` reflected so that its left edge lands on `dx`."""

    def __init__(self, cell, dx, mirrored):
        self.cell = cell
        self.dx = snap(dx)
        self.mirrored = mirrored
        self.width = cell.bbox().width() * tech.DBU
        self.height = cell.bbox().height() * tech.DBU

    def x(self, value):
        return round(self.dx - value, 4) if self.mirrored else round(self.dx + value, 4)

    def box(self, box):
        left, bottom, right, top = box
        left, right = sorted((self.x(left), self.x(right)))
        return left, bottom, right, top

    def pins(self, metal):
        return {net: self.box(box) for net, box in pin_boxes(self.cell, metal).items()}

    def insert(self, top):
        if self.mirrored:
            move = kdb.Trans(kdb.Trans.M90, draw.nm(self.dx), 0)
        else:
            move = kdb.Trans(draw.nm(self.dx), 0)
        top.insert(kdb.CellInstArray(self.cell.cell_index(), move))

    def left(self):
        return self.x(self.width) if self.mirrored else self.dx

    def right(self):
        return self.dx if self.mirrored else self.x(self.width)

    def units(self, groups):
        """Centre of every unit of every group, um, from the generator's pattern."""
        pattern = self.cell.property("pattern").split("/")
        letters = {mimarray.LETTERS[index]: group[0] for index, group in enumerate(groups)}
        capm = [shape.box for shape in self.cell.shapes(draw.layer(self.cell.layout(), "capm")).each()]
        xs = sorted({(box.left + box.right) / 2 for box in capm})
        ys = sorted({(box.bottom + box.top) / 2 for box in capm})
        if len(xs) != len(pattern[0]) or len(ys) != len(pattern):
            raise ValueError(f"layout: {self.cell.name} has {len(xs)} x {len(ys)} plates, its pattern "
                             f"{len(pattern[0])} x {len(pattern)}")
        found = {}
        for row, line in enumerate(pattern):
            for column, letter in enumerate(line):
                if letter in letters:
                    found.setdefault(letters[letter], []).append(
                        (self.x(xs[column] * tech.DBU), ys[row] * tech.DBU))
        return found


# ----------------------------------------------------------------------------
# Region
# ----------------------------------------------------------------------------

def stub(top, metal, box, bottom, net):
    """`metal` from the foot of a joiner down to the region's edge, named there."""
    left, low, right, _ = box
    draw.label(top, metal, net, draw.rect(top, metal, left, bottom, right, snap(low + 0.1)))


def rows_placed(layout):
    """Each half's arrays, the DAC1 row first, for the arrangement of two DAC1 rows."""
    placed = {half: [] for half in HALVES}

    # the DAC1 rows either side of a vss separator at x = 0, half n's row
    # mirrored so that each unit is point-symmetric with its line's unit of
    # half p
    for half in HALVES:
        groups = dac_groups(half)
        cell = array(layout, groups, 1, LINES, False)
        width = cell.bbox().width() * tech.DBU
        edge = snap(SEPARATOR / 2 + SEPARATOR_SPACE)
        dac = Placed(cell, -edge - width, False) if half == "p" else Placed(cell, edge + width, True)
        placed[half].append((dac, groups))

    # Each half's arrays stand outward from its DAC1 row, reflected on side
    # p so that their top joiners face the core. The feedback array shares
    # the DAC1 row's virtual-ground joiner, which becomes the half's spine.
    for half in HALVES:
        mirrored = half == "p"
        outer = placed[half][0][0]
        for index, (group, rows, columns) in enumerate(side_groups(half)):
            cell = array(layout, [group], rows, columns, True)
            if index == 0:
                spine = outer.pins("met5")[group[2]]
                own = pin_boxes(cell, "met5")[group[2]]
                dx = spine[0] + own[2] if mirrored else spine[0] - own[0]
            elif mirrored:
                dx = outer.left() - ARRAY_GAP
            else:
                dx = outer.right() + ARRAY_GAP
            item = Placed(cell, dx, mirrored)
            placed[half].append((item, [group]))
            outer = item
    return placed


def interleaved_placed(layout):
    """The core first, then each half's arrays, for the interleaved arrangement."""
    cell, groups = core_array(layout)
    left, right = unit_span(cell)
    core = Placed(cell, snap(-(left + right) / 2 * tech.DBU), False)
    twice_axis = round(2 * core.dx + (left + right) * tech.DBU, 4)
    placed = {"core": [(core, groups)], "p": [], "n": []}

    # Half p's arrays are reflected, so their top joiners face the core.
    # Half n's feedback array is reflected too, to keep its vgp joiner away
    # from the core's bottom joiners, because a vgp joiner beside them
    # coupled most to the outermost DAC1 bottom and spread the units far
    # past 33 aF. Each half-n array is placed so that its units mirror half
    # p's about the core's unit axis, at the distance that clears the wider
    # side of the core.
    inner = {"p": core.left(), "n": core.right()}
    for index, ((group_p, rows, columns), (group_n, _, _)) in enumerate(zip(side_groups("p"), side_groups("n"))):
        cell_p = array(layout, [group_p], rows, columns, True)
        cell_n = array(layout, [group_n], rows, columns, True)
        reflected = index == 0
        width = cell_n.bbox().width() * tech.DBU
        low, high = unit_span(cell_n)
        shift = round((low + high) * tech.DBU, 4) if reflected else 0.0
        dx_p = min(inner["p"] - ARRAY_GAP,
                   twice_axis + shift - (width if reflected else 0.0) - inner["n"] - ARRAY_GAP)
        item_p = Placed(cell_p, dx_p, True)
        item_n = Placed(cell_n, round(twice_axis - dx_p + shift, 4), reflected)
        placed["p"].append((item_p, [group_p]))
        placed["n"].append((item_n, [group_n]))
        inner = {"p": item_p.left(), "n": item_n.right()}
    return placed


def bridges(top, placed):
    """met5 over the arrays from each virtual ground's core joiner to its feedback array's joiner."""
    core = placed["core"][0][0]
    height = snap(max(item.height for items in placed.values() for item, _ in items) + BRIDGE_CLEAR)
    for half in HALVES:
        virtual = HALVES[half]["virtual"]
        ends = [core.pins("met5")[virtual], placed[half][0][0].pins("met5")[virtual]]
        for left, bottom, right, _ in ends:
            draw.rect(top, "met5", left, bottom, right, height + BRIDGE)
        draw.rect(top, "met5", min(end[0] for end in ends), height, max(end[2] for end in ends), height + BRIDGE)


def caps(layout, arrangement="rows"):
    """The capacitor array region: the DAC1 units between the two halves' arrays."""
    if arrangement not in ARRANGEMENTS:
        raise ValueError(f"arrangement: {arrangement!r} is not one of {', '.join(ARRANGEMENTS)}")
    top = layout.create_cell(NAME)
    interleaved = arrangement == "interleaved"
    placed = interleaved_placed(layout) if interleaved else rows_placed(layout)

    for items in placed.values():
        for item, _ in items:
            item.insert(top)
    bottom = -STUB

    # virtual-ground spines and the other joiners down to the edge, each
    # port named at its foot
    named = set()
    for half in HALVES:
        virtual = HALVES[half]["virtual"]
        items = placed[half] if interleaved else placed[half][:2]
        feet = [item.pins("met5")[virtual] for item, _ in items if virtual in item.pins("met5")]
        spine = feet[0]
        draw.rect(top, "met5", spine[0], 0.0, spine[2], snap(max(foot[1] for foot in feet) + 0.1))
        draw.label(top, "met5", virtual, draw.rect(top, "met5", spine[0], bottom, spine[2], 0.0))
        named.add(virtual)
    if interleaved:
        bridges(top, placed)
    for items in placed.values():
        for item, _ in items:
            for metal in ("met5", "met3"):
                for net, box in item.pins(metal).items():
                    if net not in named and net != DUMMY:
                        stub(top, metal, box, bottom, net)
                        named.add(net)

    # separator and dummy joiners tied on met3 above the region
    tie_y = snap(max(item.height for items in placed.values() for item, _ in items) + TIE_CLEAR)
    if interleaved:
        left, _, right, _ = placed["core"][0][0].pins("met3")[DUMMY]
        dummies = []
    else:
        left, right = -SEPARATOR / 2, SEPARATOR / 2
        dummies = [(left, right)]
    foot = (left, right)
    for items in placed.values():
        for item, _ in items:
            left, _, right, _ = item.pins("met3")[DUMMY]
            dummies.append((left, right))
    for left, right in dummies:
        draw.rect(top, "met3", left, 0.0, right, tie_y + TIE / 2)
    draw.rect(top, "met3", min(left for left, _ in dummies), tie_y - TIE / 2,
              max(right for _, right in dummies), tie_y + TIE / 2)
    draw.label(top, "met3", DUMMY, draw.rect(top, "met3", foot[0], bottom, foot[1], 0.0))

    # group centroids for the placement check, from the region's left edge
    frame = top.bbox()
    shift_x, shift_y = frame.left * tech.DBU, frame.bottom * tech.DBU
    report, units = {}, {}
    for items in placed.values():
        for item, groups in items:
            for name, places in item.units(groups).items():
                count = next(group[1] for group in groups if group[0] == name)
                if len(places) != count:
                    raise ValueError(f"layout: {name} has {len(places)} units placed, {count} asked")
                report[name] = [round(sum(x for x, _ in places) / count - shift_x, 4),
                                round(sum(y for _, y in places) / count - shift_y, 4)]
                units[name] = count
    top.set_property("ports", " ".join(PORTS))
    top.set_property("centroids", repr(report))
    top.set_property("units", repr(units))
    return draw.to_origin(top)


def report(cell):
    """Centroid (x, y) of every group, um, and its unit count, as drawn."""
    return ast.literal_eval(cell.property("centroids")), ast.literal_eval(cell.property("units"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the capacitor array region's GDS.")
    parser.add_argument("--out", default="build/gds", help="folder of the GDS")
    parser.add_argument("--arrangement", choices=ARRANGEMENTS, default="rows",
                        help="DAC1 units in two rows beside each other, or interleaved in one core")
    options = parser.parse_args(argv)
    layout = draw.new_layout()
    cell = caps(layout, options.arrangement)
    write_gds(layout, cell, options.out, NAME)
    for child in cell.each_child_cell():
        child_cell = layout.cell(child)
        print(f"  {child_cell.name:40s} {child_cell.property('pattern')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
