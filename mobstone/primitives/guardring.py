# ----------------------------------------------------------------------------
# guardring.py   contacted tap ring around a guarded area
# ----------------------------------------------------------------------------

from mobstone import draw, tech
from mobstone.primitives import params

R = tech.rule

KINDS = {
    "p": {"implant": "psdm", "well": False},
    "n": {"implant": "nsdm", "well": True},
}

# The narrowest ring holds one contact row with 0.06 um of tap on each side.
RING_MIN = R("licon.1") + 2 * 0.06
INNER_MIN = 1.0
INNER_MAX = 1000.0
RING_MAX = 10.0


def name(kind="p", width=10.0, height=5.0, ring=0.5, **_):
    return f"{kind}ring_w{draw.fmt(width)}_h{draw.fmt(height)}_r{draw.fmt(ring)}"


def expected(**_):
    return []


def sides(x1, y1, x2, y2, ring):
    """Bottom, top, left and right of a ring around the inner box, in um."""
    return [
        (x1 - ring, y1 - ring, x2 + ring, y1),
        (x1 - ring, y2, x2 + ring, y2 + ring),
        (x1 - ring, y1, x1, y2),
        (x2, y1, x2 + ring, y2),
    ]


def draw_ring(cell, kind, x1, y1, x2, y2, ring):
    """Tap ring around the inner box (um); returns the met1 box of its bottom side."""
    info = KINDS[kind]
    parts = sides(x1, y1, x2, y2, ring)
    for part in parts:
        for layer_name in ("tap", "li1", "met1"):
            draw.rect(cell, layer_name, *part)

    implant = R("nsd.5a")
    for left, bottom, right, top in sides(x1 + implant, y1 + implant, x2 - implant, y2 - implant,
                                         ring + 2 * implant):
        draw.rect(cell, info["implant"], left, bottom, right, top)
    if info["well"]:
        grow = R("difftap.10")
        draw.rect(cell, "nwell", x1 - ring - grow, y1 - ring - grow, x2 + ring + grow, y2 + ring + grow)

    # contact rows on the centre line
    half = R("licon.1") / 2
    edge = R("licon.7")
    low_middle = draw.snap(y1 - ring / 2)
    high_middle = draw.snap(y2 + ring / 2)
    for middle in (low_middle, high_middle):
        draw.cut_array(cell, "licon", x1 - ring + edge, middle - half, x2 + ring - edge, middle + half)
        draw.cut_array(cell, "mcon", x1 - ring + R("met1.5"), middle - half,
                       x2 + ring - R("met1.5"), middle + half)
    clear_licon = half + R("licon.2")
    clear_mcon = half + R("ct.2")
    for middle in (draw.snap(x1 - ring / 2), draw.snap(x2 + ring / 2)):
        draw.cut_array(cell, "licon", middle - half, low_middle + clear_licon,
                       middle + half, high_middle - clear_licon)
        draw.cut_array(cell, "mcon", middle - half, low_middle + clear_mcon,
                       middle + half, high_middle - clear_mcon)
    return draw.box(*parts[0])


def guard_ring(layout, kind="p", width=10.0, height=5.0, ring=0.5):
    """Tap guard ring with port B.

    A p ring is a p-tap in the substrate and an n ring an n-tap in an nwell
    that also covers the guarded area. `width` and `height` give the inner
    (guarded) area and `ring` the width of the tap, li1 and met1 ring.
    """
    params.choice("kind", kind, tuple(KINDS))
    width = params.length("width", width, INNER_MIN, INNER_MAX)
    height = params.length("height", height, INNER_MIN, INNER_MAX)
    ring = params.length("ring", ring, RING_MIN, RING_MAX)

    cell = layout.create_cell(name(kind, width, height, ring))
    bottom = draw_ring(cell, kind, 0.0, 0.0, width, height, ring)
    draw.label(cell, "met1", "B", bottom)
    cell.set_property("ports", "B")
    return draw.to_origin(cell)
