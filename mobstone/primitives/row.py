# ----------------------------------------------------------------------------
# row.py   finger row with gate and diffusion tracks
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
import math

from mobstone import draw, tech

R = tech.rule

# ----------------------------------------------------------------------------
# Row geometry, um
# ----------------------------------------------------------------------------

CONTACT = R("licon.1")
SD_END = R("licon.5a") + CONTACT + R("licon.11")
SD_MID = 2 * R("licon.11") + CONTACT
STRIP_METAL = R("via.1a") + 2 * R("via.4a")
HEAD_WIDTH = CONTACT + 2 * R("licon.8")
HEAD_HEIGHT = CONTACT + 2 * R("licon.8a")
HEAD_GAP = 0.25
LI_PAD = 0.35
TRACK = 0.30
TRACK_SPACE = 0.20
TRACK_MARGIN = 0.30
GATE_TRACK_GAP = 0.25
DIFF_TRACK_GAP = 0.30
JUMPER_PITCH = 0.50
TAP_HEIGHT = CONTACT + 2 * 0.06
TAP_GAP = 0.25
IMPLANT = R("nsd.5a")


@dataclass
class Track:
    net: str
    y1: float
    y2: float

    @property
    def middle(self):
        return round((self.y1 + self.y2) / 2, 4)


@dataclass
class Row:
    """What a drawn row offers to the cell around it."""

    x1: float
    x2: float
    diff: tuple
    gate_tracks: list = field(default_factory=list)
    diff_tracks: list = field(default_factory=list)
    y_low: float = 0.0
    y_high: float = 0.0


def order(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


snap = draw.snap


def finger_pitch(l):
    return l + SD_MID


def head_levels(l, fingers=2):
    """Adjacent gate heads sit at one level where the pitch allows, else two."""
    if fingers < 2:
        return 1
    return 1 if finger_pitch(l) - max(HEAD_WIDTH, l) >= R("poly.2") else 2


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw_row(cell, device, w, l, gates, strips, x0=0.0, y0=0.0, tracks=None, levels=None):
    """Draw one row of fingers at (x0, y0), the lower left corner of its diffusion.

    `gates` names the gate net of each finger and `strips` the net of each
    source or drain strip, one more than the fingers. Gate nets get met2
    tracks below the row and strip nets met2 tracks above it. The tracks
    themselves are drawn by `finish`, once every row of the cell is known.

    Pieces of diffusion that stand side by side and share their tracks are
    drawn one call each with the same `tracks` (gate nets, strip nets, in
    track order) and the same `levels` of gate heads, which set the tracks
    at one height whatever the piece's own nets and finger count.
    """
    fingers = len(gates)
    if len(strips) != fingers + 1:
        raise ValueError(f"strips: {len(strips)} nets given, {fingers + 1} needed")
    info = tech.DEVICES[device]
    pitch = finger_pitch(l)
    width = snap(2 * SD_END + fingers * l + (fingers - 1) * SD_MID)

    gate_left = [snap(x0 + SD_END + index * pitch) for index in range(fingers)]
    strip_x = [snap(x0 + R("licon.5a") + CONTACT / 2)]
    strip_x += [snap(left + l + SD_MID / 2) for left in gate_left[:-1]]
    strip_x += [snap(x0 + width - R("licon.5a") - CONTACT / 2)]

    # diffusion and implant
    draw.rect(cell, "diff", x0, y0, x0 + width, y0 + w)
    draw.rect(cell, info["implant"], x0 - IMPLANT, y0 - IMPLANT, x0 + width + IMPLANT, y0 + w + IMPLANT)

    # source and drain contacts
    half = CONTACT / 2
    strip_low = []
    for x in strip_x:
        licons = draw.cut_array(cell, "licon", x - half, y0 + R("licon.5c"), x + half, y0 + w - R("licon.5c"))
        span = draw.bounds(licons)
        li_low = min(y0, span.bottom * tech.DBU - R("li.5"))
        li_high = max(y0 + w, span.top * tech.DBU + R("li.5"))
        li_low, li_high = snap(li_low), snap(li_high)
        draw.rect(cell, "li1", x - half, li_low, x + half, li_high)
        mcons = draw.cut_array(cell, "mcon", x - half, li_low, x + half, li_high, columns=1)
        span = draw.bounds(mcons)
        strip_low.append(snap(min(y0, span.bottom * tech.DBU - R("met1.5"))))

    # gate heads
    forced = levels
    if forced and forced < head_levels(l, fingers):
        raise ValueError(f"levels: {fingers} heads of l {l} need {head_levels(l, fingers)} levels, {forced} given")
    levels = levels or head_levels(l, fingers)
    head_top = [snap(y0 - HEAD_GAP - (index % levels) * (HEAD_HEIGHT + R("poly.2")))
                for index in range(fingers)]
    gate_x = []
    for index, left in enumerate(gate_left):
        centre = snap(left + l / 2)
        gate_x.append(centre)
        top = head_top[index]
        bottom = snap(top - HEAD_HEIGHT)
        draw.rect(cell, "poly", left, bottom, left + l, y0 + w + R("poly.8"))

        # A length that is an odd number of grid steps has its centre between
        # grid points, so a long gate's head takes the finger's own edges.
        if l >= HEAD_WIDTH:
            draw.rect(cell, "poly", left, bottom, left + l, top)
        else:
            draw.rect(cell, "poly", centre - HEAD_WIDTH / 2, bottom, centre + HEAD_WIDTH / 2, top)
        middle = snap((top + bottom) / 2)
        draw.rect(cell, "licon", centre - half, middle - half, centre + half, middle + half)
        draw.rect(cell, "li1", centre - half, middle - LI_PAD / 2, centre + half, middle + LI_PAD / 2)
        draw.rect(cell, "mcon", centre - half, middle - half, centre + half, middle + half)
    lowest_head = min(head_top) - HEAD_HEIGHT
    npc_low = snap(lowest_head + R("licon.8a") - R("licon.15"))
    npc_high = snap(max(head_top) - R("licon.8a") + R("licon.15"))
    draw.rect(cell, "npc", gate_x[0] - half - R("licon.15"), npc_low,
              gate_x[-1] + half + R("licon.15"), npc_high)

    # track rows
    gate_nets, strip_nets = (order(gates), order(strips)) if tracks is None else tracks
    missing = (set(gates) - set(gate_nets)) | (set(strips) - set(strip_nets))
    if missing:
        raise ValueError(f"tracks: no track for {', '.join(sorted(missing))}")
    if forced:
        lowest_head = y0 - HEAD_GAP - levels * HEAD_HEIGHT - (levels - 1) * R("poly.2")
    gate_tracks = []
    top = snap(lowest_head - GATE_TRACK_GAP)
    for net in gate_nets:
        gate_tracks.append(Track(net, snap(top - TRACK), top))
        top = snap(top - TRACK - TRACK_SPACE)
    diff_tracks = []
    bottom = snap(y0 + w + DIFF_TRACK_GAP)
    for net in strip_nets:
        diff_tracks.append(Track(net, bottom, snap(bottom + TRACK)))
        bottom = snap(bottom + TRACK + TRACK_SPACE)

    strap = STRIP_METAL / 2
    via_reach = R("via.1a") / 2 + R("via.5a")

    # gate stubs down to their tracks
    for index, centre in enumerate(gate_x):
        track = gate_tracks[gate_nets.index(gates[index])]
        head_middle = snap(head_top[index] - HEAD_HEIGHT / 2)
        draw.rect(cell, "met1", centre - strap, track.middle - via_reach,
                  centre + strap, head_middle + half + R("met1.5"))
        via(cell, centre, track.middle)

    # strips up to their tracks
    for index, x in enumerate(strip_x):
        track = diff_tracks[strip_nets.index(strips[index])]
        draw.rect(cell, "met1", x - strap, strip_low[index], x + strap, track.middle + via_reach)
        via(cell, x, track.middle)

    return Row(x1=snap(x0 - TRACK_MARGIN), x2=snap(x0 + width + TRACK_MARGIN),
               diff=(x0, y0, x0 + width, y0 + w),
               gate_tracks=gate_tracks, diff_tracks=diff_tracks,
               y_low=gate_tracks[-1].y1, y_high=diff_tracks[-1].y2)


def depth(l, gate_nets, fingers=2):
    """Height from the lowest gate track to the bottom of the diffusion."""
    levels = head_levels(l, fingers)
    heads = HEAD_GAP + levels * HEAD_HEIGHT + (levels - 1) * R("poly.2")
    return snap(heads + GATE_TRACK_GAP + gate_nets * TRACK + (gate_nets - 1) * TRACK_SPACE)


def finish(cell, rows, ties=None):
    """Draw every met2 track across the cell and join the pieces of one net.

    A net with more than one track, in one row or several, gets a met1
    jumper beside the rows with a via on each of its tracks. `ties` maps a
    net to the heights of met1 straps (tap strips) that its jumper must
    also reach. Returns the left and right edges of the tracks.
    """
    ties = ties or {}
    tracks = [item for row in rows for item in row.gate_tracks + row.diff_tracks]
    left = min(row.x1 for row in rows)
    right = max(row.x2 for row in rows)
    joined = []
    for net in order([item.net for item in tracks] + list(ties)):
        heights = [item.middle for item in tracks if item.net == net] + list(ties.get(net, ()))
        if len(heights) > 1:
            joined.append((net, heights))

    strap = STRIP_METAL / 2
    via_reach = R("via.1a") / 2 + R("via.5a")
    for index, (net, heights) in enumerate(joined):
        x = snap(right + index * JUMPER_PITCH + strap)
        draw.rect(cell, "met1", x - strap, min(heights) - via_reach, x + strap, max(heights) + via_reach)
        for item in tracks:
            if item.net == net:
                via(cell, x, item.middle)
    if joined:
        right = snap(right + (len(joined) - 1) * JUMPER_PITCH + STRIP_METAL + TRACK_MARGIN)

    for item in tracks:
        draw.rect(cell, "met2", left, item.y1, right, item.y2)
    for row in rows:
        row.x1, row.x2 = left, right
    return left, right


def label_tracks(cell, rows, nets):
    """Label each net on the first of its tracks, across the whole cell."""
    for net in nets:
        track = next((item for drawn in rows for item in drawn.diff_tracks + drawn.gate_tracks
                      if item.net == net), None)
        if track is None:
            raise KeyError(net)
        draw.label(cell, "met2", net, draw.box(rows[0].x1, track.y1, rows[0].x2, track.y2))


def via(cell, x, y):
    half = R("via.1a") / 2
    draw.rect(cell, "via", x - half, y - half, x + half, y + half)


# ----------------------------------------------------------------------------
# Body tie
# ----------------------------------------------------------------------------

def draw_tap_strip(cell, device, x1, x2, y):
    """Body tap strip with li, mcon and met1 from x1 to x2, bottom at y; returns its met1 box."""
    info = tech.DEVICES[device]
    top = snap(y + TAP_HEIGHT)
    draw.rect(cell, "tap", x1, y, x2, top)
    draw.rect(cell, info["tap"], x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, top + IMPLANT)
    half = CONTACT / 2
    middle = snap((y + top) / 2)
    edge = R("licon.7")
    licons = draw.cut_array(cell, "licon", x1 + edge, middle - half, x2 - edge, middle + half)
    span = draw.bounds(licons)
    li_left = snap(span.left * tech.DBU - R("li.5"))
    li_right = snap(span.right * tech.DBU + R("li.5"))
    draw.rect(cell, "li1", li_left, middle - half, li_right, middle + half)
    draw.cut_array(cell, "mcon", li_left, middle - half, li_right, middle + half)
    return draw.rect(cell, "met1", li_left - R("met1.5"), y, li_right + R("met1.5"), top)


def tap_row_y(row):
    return snap(row.y_high + TAP_GAP)


def tap_below_y(row):
    return snap(row.y_low - TAP_GAP - TAP_HEIGHT)


def tap_middles(low, high, sides):
    """Middle heights of the tap strips on `sides`, below `low` and above `high`."""
    middles = []
    if "below" in sides:
        middles.append(snap(tap_below_y(low) + TAP_HEIGHT / 2))
    if "above" in sides:
        middles.append(snap(tap_row_y(high) + TAP_HEIGHT / 2))
    return middles


def body_taps(cell, device, low, high, sides, port="B"):
    """Tap strips below row `low` and above row `high`, as `sides` asks.

    The upper strip is labelled as `port`. A lower strip must be joined to
    it through `finish`, with the heights of `tap_middles` as a tie.
    Returns the bottom and top edges of what the taps enclose.
    """
    bottom = low.diff[1]
    top = high.y_high
    if "below" in sides:
        bottom = tap_below_y(low)
        metal = draw_tap_strip(cell, device, low.x1, low.x2, bottom)
        if port and "above" not in sides:
            draw.label(cell, "met1", port, metal)
    if "above" in sides:
        metal = draw_tap_strip(cell, device, high.x1, high.x2, tap_row_y(high))
        if port:
            draw.label(cell, "met1", port, metal)
        top = snap(tap_row_y(high) + TAP_HEIGHT)
    return bottom, top


def body_tap(cell, device, drawn, port="B"):
    """Tap strip above a row, labelled as `port`; returns its top edge."""
    return body_taps(cell, device, drawn, drawn, ("above",), port)[1]


# ----------------------------------------------------------------------------
# Latch-up
# ----------------------------------------------------------------------------

def reach_above(strip_nets):
    """Diffusion top edge to the contacts of a tap strip above the strip tracks."""
    tracks = strip_nets * TRACK + (strip_nets - 1) * TRACK_SPACE
    return snap(DIFF_TRACK_GAP + tracks + TAP_GAP + (TAP_HEIGHT - CONTACT) / 2)


def reach_below(l, gate_nets, fingers=2):
    """Diffusion bottom edge to the contacts of a tap strip below the gate tracks."""
    return snap(depth(l, gate_nets, fingers) + TAP_GAP + (TAP_HEIGHT - CONTACT) / 2)


def tap_sides(device, w, above=None, below=None, name="w"):
    """Sides of a row that need a tap strip, so that its diffusion stays in reach.

    `above` and `below` are the distances from the diffusion to the contacts
    of a tap strip on that side, None where no strip can go. One strip is
    taken where it reaches across the whole width, else both. A width that
    neither reaches raises ValueError naming the latch-up rule.
    """
    rule = "LU.3" if tech.DEVICES[device]["well"] else "LU.2"
    reach = tech.LATCHUP_REACH
    options = []
    if above is not None:
        options.append((("above",), reach - above))
    if below is not None:
        options.append((("below",), reach - below))
    if above is not None and below is not None:
        options.append((("above", "below"), 2 * reach - above - below))
    for sides, widest in options:
        if w <= widest + 1e-9:
            return sides
    widest = max(widest for _, widest in options)
    widest = round(math.floor(widest / tech.GRID + 1e-6) * tech.GRID, 4)
    raise ValueError(f"{name}: {w} um is above the maximum of {widest} um, beyond which the "
                     f"diffusion lies more than {reach} um from a tap contact ({rule})")


def draw_well(cell, device, x1, y1, x2, y2):
    """Nwell over a pfet region (um), enclosing diff and tap by their rules."""
    if tech.DEVICES[device]["well"] is None:
        return None
    grow = max(R("difftap.8"), R("difftap.10"))
    return draw.rect(cell, "nwell", x1 - grow, y1 - grow, x2 + grow, y2 + grow)


# ----------------------------------------------------------------------------
# Threshold marker
# ----------------------------------------------------------------------------

def draw_marker(cell, device, rows, well=None):
    """Threshold marker (lvtn) over the gates of `rows`, for a device that has one.

    An nfet's marker encloses the diffusion of all its rows by lvtn.4b. A
    pfet's marker is its nwell box `well`, because lvtn.10 wants the nwell
    to enclose lvtn by 0.38 um unless their edges coincide, and the nwell
    already encloses every gate by lvtn.4b. Returns the marker box, or None.
    """
    marker = tech.DEVICES[device]["marker"]
    if marker is None:
        return None
    if tech.DEVICES[device]["well"]:
        if well is None:
            raise ValueError(f"{device}: its {marker} follows the nwell, and no nwell was drawn")
        cell.shapes(draw.layer(cell.layout(), marker)).insert(well)
        return well
    grow = R("lvtn.4b")
    return draw.rect(cell, marker,
                     min(item.diff[0] for item in rows) - grow, min(item.diff[1] for item in rows) - grow,
                     max(item.diff[2] for item in rows) + grow, max(item.diff[3] for item in rows) + grow)
