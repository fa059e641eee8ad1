# ----------------------------------------------------------------------------
# mimarray.py   cap_mim_m3_1 unit array with dummy ring
# ----------------------------------------------------------------------------

import math
import re

from mobstone import draw, tech
from mobstone.primitives import params

R = tech.rule
snap = draw.snap

DEVICE = "cap_mim_m3_1"
MODEL = "sky130_fd_pr__cap_mim_m3_1"
UNIT_MAX = 100.0
CORE_MAX = 32
RING_MAX = 4
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
LETTERS = "ABCDEFGHIJKLMNOPQRSTUVWYZ"
DUMMY = "X"
BUSES = ("own", "every")

# ----------------------------------------------------------------------------
# Unit geometry, um
# ----------------------------------------------------------------------------

ENCLOSE = R("capm.3")

# Each bottom plate reaches down at its left edge through via2 and a met2
# island to its met1 row bus. A met2 shield on the dummy net covers the row
# buses in every gap between plates and reaches under the plates, so no
# top-plate metal sees a bottom bus there. The island keeps met2 spacing
# from that shield, and Magic measures capm.8 from the via2 contact (the
# cut grown by via2.4), so the capm starts well right of the plate edge.
SHIELD_UNDER = 0.10
SHIELD_OVER = 0.30
ISLAND = snap(R("via2.1a") + 2 * R("via2.5"))
ISLAND_LEFT = snap(SHIELD_UNDER + R("met2.2"))
VIA2_X = snap(ISLAND_LEFT + ISLAND / 2)
TAB = snap(VIA2_X + R("via2.1a") / 2 + R("via2.4") + R("capm.8"))

# The top plate is reached by two by two via3 at the top edge of the capm,
# the smallest capm contact that Magic accepts. Magic sees no shield in the
# capm, so it couples any top-plate metal over the unit to the bottom plate
# and to the row buses under it. The via3 pad is therefore as small as the
# contact allows, a met4 neck of minimum width crosses the plate's margin,
# and the via4 and the strap start clear of the plate. The row buses keep
# clear of the pad.
CLUSTER = snap(2 * R("via3.1") + R("via3.2"))
CLUSTER_ROWS = 2
CLUSTER_PAD = snap(CLUSTER + 2 * R("met4.3"))
NECK = R("met4.1")
NECK_CLEAR = 0.50
PAD = snap(R("via4.1") + 2 * R("via4.4"))
BUS_MARGIN = 0.30

BUS = PAD
BUS_SPACE = R("met4.2")
BUS_CLEAR = 0.30
ROW_BUS = snap(R("via.1a") + 2 * R("via.4a"))
ROW_BUS_SPACE = R("met1.2")
STRAP = R("met5.1")
JOINER = R("met5.1")
JOINER_CLEAR = 2.0
BOTTOM_JOINER = 0.40
BOTTOM_JOINER_SPACE = R("met3.2")


class Unit:
    """Heights within a unit's pitch, from the bottom edge of its plate."""

    def __init__(self, l, row_space=ROW_BUS_SPACE):
        self.row_space = row_space
        self.cap_bottom = ENCLOSE
        self.cap_top = snap(ENCLOSE + l)
        self.plate_top = snap(l + 2 * ENCLOSE)
        self.cluster_top = snap(self.cap_top - R("capm.4"))
        self.cluster_bottom = snap(self.cluster_top - CLUSTER_ROWS * R("via3.1") - (CLUSTER_ROWS - 1) * R("via3.2"))
        self.pad_bottom = snap(self.cluster_bottom - R("met4.3"))
        self.pad_top = snap(self.cluster_top + R("met4.3"))
        self.strap_via = snap(self.plate_top + NECK_CLEAR + PAD / 2)
        self.via_pad_top = snap(self.strap_via + PAD / 2)
        lowest_landing = self.strap_via + R("via4.1") + R("via4.2")
        self.channel_bottom = snap(max(self.via_pad_top + BUS_SPACE, lowest_landing - BUS / 2))

        # row buses from the bottom of the plate up, islands inside it
        self.first_row_bus = snap(ISLAND / 2)
        self.row_bus_top = snap(self.pad_bottom - BUS_MARGIN)

    def row_bus(self, index):
        return snap(self.first_row_bus + index * (ROW_BUS + self.row_space))

    def room(self, buses):
        """True where `buses` row buses and their islands fit under the plate."""
        return self.row_bus(buses - 1) + ISLAND / 2 <= self.row_bus_top + 1e-9


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def net_name(parameter, value):
    if not isinstance(value, str) or not NET.fullmatch(value):
        raise ValueError(f"{parameter}: {value!r} is not a net name (a letter, then letters, digits or _)")
    return value


def check_groups(groups, cells, dummy):
    """Groups as (count, top, bottom) tuples, each net checked."""
    if not isinstance(groups, (list, tuple)) or not groups:
        raise ValueError(f"groups: {groups!r} is not a list of (count, top, bottom)")
    if len(groups) > len(LETTERS):
        raise ValueError(f"groups: {len(groups)} groups is above the maximum of {len(LETTERS)}")
    checked = []
    for index, group in enumerate(groups):
        where = f"groups[{index}]"
        if not isinstance(group, (list, tuple)) or len(group) != 3:
            raise ValueError(f"{where}: {group!r} is not (count, top, bottom)")
        count = params.count(f"{where} count", group[0], 1, cells)
        top = net_name(f"{where} top", group[1])
        bottom = net_name(f"{where} bottom", group[2])
        checked.append((count, top, bottom))

    tops = {top for _, top, _ in checked}
    bottoms = [bottom for _, _, bottom in checked]
    for index, (_, top, bottom) in enumerate(checked):
        where = f"groups[{index}]"
        if bottoms.count(bottom) > 1:
            raise ValueError(f"{where} bottom: {bottom} is the bottom plate of more than one group")
        if bottom in tops:
            raise ValueError(f"{where} bottom: {bottom} is also a top plate net")
        for role, net in (("top", top), ("bottom", bottom)):
            if net == dummy:
                raise ValueError(f"{where} {role}: {net} is the dummy net")
    total = sum(count for count, _, _ in checked)
    if total > cells:
        raise ValueError(f"groups: {total} units do not fit the core of {cells} units")
    return checked


def check_halves(halves, groups):
    """Half of each named net, every name a net of the groups."""
    if halves is None:
        return {}
    if not isinstance(halves, dict):
        raise ValueError(f"halves: {halves!r} is not a mapping of net to half")
    nets = {net for _, top, bottom in groups for net in (top, bottom)}
    checked = {}
    for net, half in halves.items():
        if net not in nets:
            raise ValueError(f"halves: {net!r} is no top or bottom net of the groups")
        if not isinstance(half, str) or not half:
            raise ValueError(f"halves: {half!r} of {net} is not a half name")
        checked[net] = half
    return checked


def check_places(places, rows, columns, counts):
    """Group index or None of every core place, rows bottom first, each group's count met exactly."""
    shape = f"{rows} rows of {columns} places"
    if not isinstance(places, (list, tuple)) or len(places) != rows:
        raise ValueError(f"places: {places!r} is not {shape}")
    grid = []
    for row, line in enumerate(places):
        if not isinstance(line, (list, tuple)) or len(line) != columns:
            raise ValueError(f"places[{row}]: {line!r} is not a row of {columns} places")
        for index in line:
            if index is not None and (isinstance(index, bool) or not isinstance(index, int)
                                      or not 0 <= index < len(counts)):
                raise ValueError(f"places[{row}]: {index!r} is no group index")
        grid.append(list(line))
    for index, count in enumerate(counts):
        drawn = sum(line.count(index) for line in grid)
        if drawn != count:
            raise ValueError(f"places: group {index} has {drawn} places, its count is {count}")
    return grid


def centroid_offsets(grid, counts):
    """Each group's centroid offset from the core centre, (columns, rows) in unit pitches."""
    rows, columns = len(grid), len(grid[0])
    offsets = []
    for index, count in enumerate(counts):
        cells = [(row, column) for row in range(rows) for column in range(columns) if grid[row][column] == index]
        offsets.append((round(sum(column for _, column in cells) / count - (columns - 1) / 2, 9),
                        round(sum(row for row, _ in cells) / count - (rows - 1) / 2, 9)))
    return offsets


def check(w, l, rows, columns, groups, ring, dummy, halves=None):
    w = params.length("w", w, R("capm.1"), UNIT_MAX)
    l = params.length("l", l, R("capm.1"), UNIT_MAX)
    rows = params.count("rows", rows, 1, CORE_MAX)
    columns = params.count("columns", columns, 1, CORE_MAX)
    ring = params.count("ring", ring, 0, RING_MAX)
    dummy = net_name("dummy", dummy)
    groups = check_groups(groups, rows * columns, dummy)
    halves = check_halves(halves, groups)
    return w, l, rows, columns, groups, ring, dummy, halves


def check_room(l, buses, fullest, row_space=ROW_BUS_SPACE):
    """Refuse a length whose plate cannot hold `buses` row buses and their islands clear of the top contact."""
    if Unit(l, row_space).room(buses):
        return
    lowest = l
    while not Unit(lowest, row_space).room(buses):
        lowest = snap(lowest + tech.GRID)
    under = "the fullest row" if fullest else "each row"
    raise ValueError(f"l: {l} um is below the minimum of {lowest} um for the {buses} bottom-plate "
                     f"buses that run under {under}")


# ----------------------------------------------------------------------------
# Assignment
# ----------------------------------------------------------------------------

def assign(rows, columns, counts):
    """Group index of every core unit, rows bottom first, and each group's centroid offset.

    Units are taken in pairs placed point-symmetric about the core centre,
    so a group of even count has its centroid on the centre. A group of odd
    count takes the centre unit where the core has one, or else shares a
    symmetric pair with another odd group, nearest the centre first and
    smallest groups first, so its centroid lies as close to the centre as
    its count allows. The pairs left over are spread over the groups in
    order of distance from the centre, so every group reaches from the
    middle to the edge. Places that no group needs are left as dummies
    (None), the outermost pairs first. Where no centre unit takes the last
    odd group's single unit, it sits nearest the centre beside a dummy.
    Offsets are (columns, rows) in unit pitches.
    """
    centre = ((rows - 1) / 2, (columns - 1) / 2)

    def mirror(place):
        return (rows - 1 - place[0], columns - 1 - place[1])

    def rank(place):
        dy, dx = place[0] - centre[0], place[1] - centre[1]
        return (round(dx * dx + dy * dy, 9), round(math.atan2(dy, dx), 9))

    places = sorted(((row, column) for row in range(rows) for column in range(columns)), key=rank)
    middle = [place for place in places if mirror(place) == place]
    pairs = []
    for place in places:
        if place != mirror(place) and mirror(place) not in {item for pair in pairs for item in pair}:
            if place not in {item for pair in pairs for item in pair}:
                pairs.append((place, mirror(place)))

    grid = [[None] * columns for _ in range(rows)]
    left = list(counts)
    odd = sorted((index for index, count in enumerate(counts) if count % 2), key=lambda index: counts[index])
    if middle and odd:
        largest = odd.pop()
        grid[middle[0][0]][middle[0][1]] = largest
        left[largest] -= 1
    for first, second in zip(odd[::2], odd[1::2]):
        place, other = pairs.pop(0)
        grid[place[0]][place[1]] = first
        grid[other[0]][other[1]] = second
        left[first] -= 1
        left[second] -= 1
    if len(odd) % 2:
        place, _ = pairs.pop(0)
        grid[place[0]][place[1]] = odd[-1]
        left[odd[-1]] -= 1

    # the remaining pairs, each group's share spread evenly along the
    # innermost of them
    share = [count // 2 for count in left]
    total = sum(share)
    slots = []
    for index, number in enumerate(share):
        for item in range(number):
            slots.append(((item + 0.5) * total / number, index))
    for (place, other), (_, index) in zip(pairs, sorted(slots)):
        grid[place[0]][place[1]] = index
        grid[other[0]][other[1]] = index

    return grid, centroid_offsets(grid, counts)


def pattern_text(grid, ring):
    """Rows bottom first, a letter a group and X a dummy, rows joined by /."""
    columns = len(grid[0]) + 2 * ring
    lines = [DUMMY * columns] * ring
    for row in grid:
        lines.append(DUMMY * ring + "".join(DUMMY if index is None else LETTERS[index] for index in row)
                     + DUMMY * ring)
    lines += [DUMMY * columns] * ring
    return "/".join(lines)


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

def name(w=5.0, l=5.0, rows=3, columns=3, groups=((9, "T", "B"),), ring=1, **_):
    counts = "_".join(str(group[0]) for group in groups)
    text = f"mim{rows}x{columns}_w{draw.fmt(w)}_l{draw.fmt(l)}_g{counts}_r{ring}"
    if len(groups) > 1 and len({group[1] for group in groups}) == 1:
        text += "_sharedtop"
    return text


def expected(w=5.0, l=5.0, groups=((9, "T", "B"),), ring=1, rows=3, columns=3, dummy="D", **_):
    found = [(DEVICE, w, l, count, bottom) for count, _, bottom in groups]
    dummies = (rows + 2 * ring) * (columns + 2 * ring) - sum(group[0] for group in groups)
    if dummies:
        found.append((DEVICE, w, l, dummies, "dummy"))
    return found


def ports(groups, dummy):
    nets = []
    for _, top, bottom in groups:
        for net in (top, bottom):
            if net not in nets:
                nets.append(net)
    return nets + [dummy]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def down_to_bus(cell, x, y):
    """via2, a met2 island and via1 from met3 at (x, y) to the met1 bus below."""
    draw.cut(cell, "via2", x, y)
    draw.rect(cell, "met2", x - ISLAND / 2, y - ISLAND / 2, x + ISLAND / 2, y + ISLAND / 2)
    draw.cut(cell, "via", x, y)


def by_half(nets, halves):
    """Nets in order, those of one half together, halves in order of first appearance."""
    order = []
    for net in nets:
        if halves.get(net) not in order:
            order.append(halves.get(net))
    return sorted(nets, key=lambda net: order.index(halves.get(net)))


def separated(nets, halves, dummy):
    """`nets` with `dummy` between any two neighbours of different halves."""
    found = []
    for net in nets:
        if found and found[-1] in halves and net in halves and halves[found[-1]] != halves[net]:
            found.append(dummy)
        found.append(net)
    return found


def mimarray(layout, w=5.0, l=5.0, rows=3, columns=3, groups=((9, "T", "B"),), ring=1, dummy="D",
             halves=None, buses=None, bus_space=None, row_space=None, screens=True, places=None):
    """Array of cap_mim_m3_1 units in groups, with a ring of dummy units.

    Each group is (count, top net, bottom net). The units of every group
    are placed point-symmetric about the core centre as far as the counts
    allow (`assign`). Every unit, dummies included, is drawn alike. Its top
    plate comes up through via3 to a small met4 pad and a neck, and through
    via4 to a met5 strap that crosses the channel above its row, where it
    lands on the met4 bus of its top net. The channel's outer buses carry the dummy net
    and shield the plates from the signal buses. Its bottom plate reaches
    down to the met1 bus of its net, one of a set that runs under each row,
    shielded in the gaps between plates by met2 on the dummy net. Top buses
    are joined on met5 at the left of the array and bottom buses on met3 at
    the right, so top and bottom wiring never cross. Both plates of every
    dummy sit on `dummy`, and so do the core places that no group needs.

    With `buses` "own" the channel above a row and the set under it carry
    only the buses of the groups that row holds, and each strap stops at
    its own bus. With "every" each row carries every group's buses. The
    default is "every" for a full core with no halves named, which draws
    the arrays signed off before the choice existed, and "own" otherwise.
    `halves` maps nets to the half of the circuit they belong to, and a
    bus or joiner on `dummy` is drawn between any two neighbouring buses or
    joiners of different halves. `bus_space` and `row_space` widen the
    spaces between channel buses and between row buses. Without `screens`
    an array of one group leaves the gaps between plates open and runs its
    top bus at the foot of each channel and its bottom bus at the foot of
    each row, each under a single dummy bus, because every plate that these
    screens kept from its buses is then its own. `places` replaces the
    assignment with a given one, rows bottom first, a group index or None
    for every core place.

    The cell properties "pattern" (rows bottom first, a letter a group, X a
    dummy) and "offsets" (each group's centroid offset from the core
    centre, columns and rows, in unit pitches) report the assignment.
    """
    w, l, rows, columns, groups, ring, dummy, halves = check(w, l, rows, columns, groups, ring, dummy, halves)
    counts = [count for count, _, _ in groups]
    if places is None:
        grid, offsets = assign(rows, columns, counts)
    else:
        grid = check_places(places, rows, columns, counts)
        offsets = centroid_offsets(grid, counts)

    tops = []
    for _, top, _ in groups:
        if top not in tops:
            tops.append(top)
    tops = by_half(tops, halves)

    held = [sorted({index for index in line if index is not None}) for line in grid]
    if buses is None:
        buses = "every" if sum(count for count, _, _ in groups) == rows * columns and not halves else "own"
    if buses not in BUSES:
        raise ValueError(f"buses: {buses!r} is not one of {', '.join(BUSES)}")
    full = buses == "every"
    if not isinstance(screens, bool):
        raise ValueError(f"screens: {screens!r} is not True or False")
    if not screens and (len(groups) != 1 or full):
        raise ValueError("screens: an array without screens holds one group and its own buses")

    # Magic couples the outermost row buses to the top-plate metal beside
    # the row, so both are on the dummy net.
    every = [bottom for _, _, bottom in groups]
    row_nets = []
    for row in range(rows + 2 * ring):
        core_row = row - ring
        if full:
            nets = by_half(every, halves)
        elif 0 <= core_row < rows:
            nets = by_half([groups[index][2] for index in held[core_row]], halves)
        else:
            nets = []
        if nets and not screens:
            row_nets.append(nets + [dummy])
        else:
            row_nets.append([dummy] + separated(nets, halves, dummy) + [dummy])
    row_space = ROW_BUS_SPACE if row_space is None else params.length("row_space", row_space, ROW_BUS_SPACE,
                                                                        UNIT_MAX)
    check_room(l, max(len(nets) for nets in row_nets), not full, row_space)
    bottoms = [dummy] + separated(by_half(every, halves), halves, dummy) + [dummy]

    # pitch
    plate_w = snap(TAB + w + ENCLOSE)
    unit = Unit(l, row_space)
    plate_h = unit.plate_top
    gap = R("capm.2b")
    pitch_x = snap(max(plate_w + gap, STRAP + R("met5.2")))
    channel_buses = [dummy] + separated(tops, halves, dummy) + [dummy]
    channel_nets = []
    for row in range(rows + 2 * ring):
        core_row = row - ring
        if full:
            nets = channel_buses
        elif 0 <= core_row < rows:
            held_tops = []
            for index in held[core_row]:
                if groups[index][1] not in held_tops:
                    held_tops.append(groups[index][1])
            nets = [dummy] + separated(by_half(held_tops, halves), halves, dummy) + [dummy]
            if not screens:
                nets = nets[1:]
        else:
            nets = [dummy, dummy]
        channel_nets.append(nets)
    space = BUS_SPACE if bus_space is None else params.length("bus_space", bus_space, BUS_SPACE, UNIT_MAX)
    most = max(len(nets) for nets in channel_nets)
    buses_height = most * BUS + (most - 1) * space
    pitch_y = snap(max(unit.channel_bottom + buses_height + BUS_CLEAR, plate_h + gap))

    # The strap's place in its column is snapped once. Snapping each capm's
    # midpoint instead rounds a width of odd grid steps differently from
    # column to column, and where the strap rule sets the pitch that leaves
    # neighbouring straps 5 nm inside met5.2.
    strap_offset = snap(TAB + w / 2)

    total_rows = rows + 2 * ring
    total_columns = columns + 2 * ring
    array_right = snap((total_columns - 1) * pitch_x + plate_w)
    cell = layout.create_cell(name(w, l, rows, columns, groups, ring) + ("" if places is None else "_placed"))

    def unit_group(row, column):
        core_row, core_column = row - ring, column - ring
        if 0 <= core_row < rows and 0 <= core_column < columns:
            return grid[core_row][core_column]
        return None

    def bus_y(row, index):
        """Channel bus heights above row `row`, bottom up."""
        base = row * pitch_y + unit.channel_bottom
        return snap(base + index * (BUS + space) + BUS / 2)

    def row_bus_y(row, index):
        """Row bus heights under row `row`, bottom up."""
        return snap(row * pitch_y + unit.row_bus(index))

    def own_bus(row, net):
        return row_bus_y(row, row_nets[row].index(net))

    # units
    for row in range(total_rows):
        for column in range(total_columns):
            index = unit_group(row, column)
            top_net = dummy if index is None else groups[index][1]
            bottom_net = dummy if index is None else groups[index][2]

            x0 = column * pitch_x
            y0 = row * pitch_y
            cap_left = snap(x0 + TAB)
            cap_bottom = snap(y0 + ENCLOSE)
            cap_right = snap(cap_left + w)
            cap_top = snap(cap_bottom + l)

            draw.rect(cell, "met3", x0, y0, x0 + plate_w, y0 + plate_h)
            draw.rect(cell, "capm", cap_left, cap_bottom, cap_right, cap_top)

            # top contact along the capm's top edge, via4 above the plate
            centre_x = snap(x0 + strap_offset)
            inset = R("capm.4")
            draw.cut_array(cell, "via3", max(centre_x - CLUSTER / 2, cap_left + inset), y0 + unit.cluster_bottom,
                           min(centre_x + CLUSTER / 2, cap_right - inset), y0 + unit.cluster_top)
            draw.rect(cell, "met4", centre_x - CLUSTER_PAD / 2, y0 + unit.pad_bottom,
                      centre_x + CLUSTER_PAD / 2, y0 + unit.pad_top)
            strap_via = snap(y0 + unit.strap_via)
            draw.rect(cell, "met4", centre_x - NECK / 2, y0 + unit.pad_top, centre_x + NECK / 2, strap_via)
            draw.rect(cell, "met4", centre_x - PAD / 2, strap_via - PAD / 2, centre_x + PAD / 2, strap_via + PAD / 2)
            draw.cut(cell, "via4", centre_x, strap_via)
            landing = channel_nets[row].index(top_net)
            draw.cut(cell, "via4", centre_x, bus_y(row, landing))
            reach = R("via4.1") / 2 + R("met5.3")
            highest = bus_y(row, len(channel_buses) - 2 if full else landing)
            draw.rect(cell, "met5", centre_x - STRAP / 2, strap_via - reach, centre_x + STRAP / 2, highest + reach)

            # bottom plate down to its row bus
            down_to_bus(cell, snap(x0 + VIA2_X), own_bus(row, bottom_net))

    # shields over the row buses between plates, on the dummy net
    dummy_index = 0
    for row in range(total_rows if screens else 0):
        low = snap(row * pitch_y - SHIELD_OVER)
        high = snap(row * pitch_y + plate_h + SHIELD_OVER)
        for column in range(total_columns - 1):
            left = snap(column * pitch_x + plate_w - SHIELD_UNDER)
            right = snap((column + 1) * pitch_x + SHIELD_UNDER)
            draw.rect(cell, "met2", left, low, right, high)
            draw.cut(cell, "via", snap((left + right) / 2), row_bus_y(row, dummy_index))

    # joiner places, tops on met5 to the left and bottoms on met3 to the
    # right, with a dummy joiner between any two of different halves
    joiner_pitch = JOINER + R("met5.2")
    joiner_x, top_separators = {}, []
    for index, top in enumerate(reversed(channel_buses[1:-1])):
        x = snap(-JOINER_CLEAR - JOINER / 2 - index * joiner_pitch)
        if top == dummy:
            top_separators.append(x)
        else:
            joiner_x[top] = x
    bottom_left = snap(array_right + gap)
    bottom_x, bottom_separators = {}, []
    for index, net in enumerate(bottoms[:-1]):
        x = snap(bottom_left + BOTTOM_JOINER / 2 + index * (BOTTOM_JOINER + BOTTOM_JOINER_SPACE))
        if net == dummy and index:
            bottom_separators.append(x)
        else:
            bottom_x[net] = x

    def reached(row, net, top):
        """Columns of the row whose unit has `net` as its top (or bottom) net."""
        found = []
        for column in range(total_columns):
            index = unit_group(row, column)
            if index is not None and groups[index][1 if top else 2] == net:
                found.append(column)
        return found

    # channel buses, real tops to the left, dummies to the right; the real
    # ones stop at the last strap, away from the bottom buses' exits, and
    # with own buses at the last strap of their own net
    reach = R("via4.1") / 2 + R("via4.4")
    last_strap = snap((total_columns - 1) * pitch_x + strap_offset)
    landings = {}
    for row in range(total_rows):
        for index, net in enumerate(channel_nets[row]):
            y = bus_y(row, index)
            if net == dummy:
                x = bottom_x[dummy]
                start = 0.0
                if top_separators and index == len(channel_nets[row]) - 1:
                    start = min(top_separators) - reach
                    for separator in top_separators:
                        draw.cut(cell, "via4", separator, y)
                draw.rect(cell, "met4", start, y - BUS / 2, x + BOTTOM_JOINER / 2, y + BUS / 2)
                draw.cut(cell, "via3", x, y)
            else:
                x = joiner_x[net]
                end = last_strap if full else snap(max(reached(row, net, True)) * pitch_x + strap_offset)
                draw.rect(cell, "met4", x - reach, y - BUS / 2, end + reach, y + BUS / 2)
                draw.cut(cell, "via4", x, y)
                landings.setdefault(net, []).append(y)

    # row buses, from under the first plate to the right, shielded where they
    # leave the array
    for row in range(total_rows):
        for index, net in enumerate(row_nets[row]):
            y = row_bus_y(row, index)
            x = bottom_x[net]
            down_to_bus(cell, x, y)
            if bottom_separators and index == len(row_nets[row]) - 1:
                for separator in bottom_separators:
                    down_to_bus(cell, separator, y)
                x = max(bottom_separators)
            start = ISLAND_LEFT
            if not full and net != dummy:
                start = snap(min(reached(row, net, False)) * pitch_x + ISLAND_LEFT)
            draw.rect(cell, "met1", start, y - ROW_BUS / 2, x + ISLAND / 2, y + ROW_BUS / 2)
        low = snap(row * pitch_y - SHIELD_OVER)
        high = snap(row * pitch_y + plate_h + SHIELD_OVER)
        draw.rect(cell, "met2", array_right - SHIELD_UNDER, low, bottom_x[dummy] + ISLAND / 2, high)

    # joiners
    low_bus = bus_y(0, 1)
    high_bus = bus_y(total_rows - 1, len(channel_buses) - 2)
    margin = BUS / 2 + R("met5.3") - R("via4.4")
    shortest = R("met5.4") / JOINER
    high_joiner = max(high_bus + margin, snap(low_bus - margin + math.ceil(shortest / tech.GRID) * tech.GRID))
    for top, x in joiner_x.items():
        if not full:
            low_bus = min(landings[top])
            high_joiner = max(max(landings[top]) + margin,
                              snap(low_bus - margin + math.ceil(shortest / tech.GRID) * tech.GRID))
        box = draw.rect(cell, "met5", x - JOINER / 2, low_bus - margin, x + JOINER / 2, high_joiner)
        draw.label(cell, "met5", top, box)
    for x in top_separators:
        outer = [bus_y(row, len(channel_nets[row]) - 1) for row in (0, total_rows - 1)]
        draw.rect(cell, "met5", x - JOINER / 2, outer[0] - margin, x + JOINER / 2,
                  max(outer[1] + margin, snap(outer[0] - margin + math.ceil(shortest / tech.GRID) * tech.GRID)))
    low_row = snap(row_bus_y(0, 0) - ISLAND / 2)
    high_row = max(row_bus_y(total_rows - 1, max(len(nets) for nets in row_nets) - 1) + ISLAND / 2,
                   bus_y(total_rows - 1, len(channel_nets[-1]) - 1) + BUS / 2)
    for net, x in bottom_x.items():
        box = draw.rect(cell, "met3", x - BOTTOM_JOINER / 2, low_row, x + BOTTOM_JOINER / 2, high_row)
        draw.label(cell, "met3", net, box)
    for x in bottom_separators:
        draw.rect(cell, "met3", x - BOTTOM_JOINER / 2, low_row, x + BOTTOM_JOINER / 2, high_row)

    cell.set_property("pattern", pattern_text(grid, ring))
    cell.set_property("offsets", " ".join(f"{LETTERS[index]}:{dx:+.6f},{dy:+.6f}"
                                          for index, (dx, dy) in enumerate(offsets)))
    cell.set_property("ports", " ".join(ports(groups, dummy)))
    return draw.to_origin(cell)
