# ----------------------------------------------------------------------------
# switch.py   CMOS transmission-gate switch
# ----------------------------------------------------------------------------

from mobstone import draw
from mobstone.primitives import params, row

ROW_GAP = 0.40


def flavours(nmos="nfet_01v8", pmos="pfet_01v8"):
    """Flavour part of the name: _lvt where both devices are lvt, else _nlvt or _plvt for one."""
    n_tag = params.flavour_tag(nmos)
    p_tag = params.flavour_tag(pmos)
    if n_tag == p_tag:
        return n_tag
    return "".join(f"_{side}{tag[1:]}" for side, tag in (("n", n_tag), ("p", p_tag)) if tag)


def name(wn=1.0, wp=2.0, l=0.15, fingers=1, lp=None, nmos="nfet_01v8", pmos="pfet_01v8", **_):
    if lp is None or lp == l:
        lengths = f"_l{draw.fmt(l)}"
    else:
        lengths = f"_ln{draw.fmt(l)}_lp{draw.fmt(lp)}"
    return f"switch{flavours(nmos, pmos)}_wn{draw.fmt(wn)}_wp{draw.fmt(wp)}{lengths}_f{fingers}"


def expected(wn=1.0, wp=2.0, l=0.15, fingers=1, lp=None, nmos="nfet_01v8", pmos="pfet_01v8", **_):
    lp = l if lp is None else lp
    return [(nmos, wn, l, fingers, "A"), (pmos, wp, lp, fingers, "A")]


def switch(layout, wn=1.0, wp=2.0, l=0.15, fingers=1, lp=None, nmos="nfet_01v8", pmos="pfet_01v8"):
    """Transmission gate between A and Z, ports A Z EN ENB VDD VSS.

    The nfet `nmos` (gate EN, body VSS, length l) and the pfet `pmos`
    (gate ENB, body VDD, length lp, which defaults to l) each have
    `fingers` fingers of their own width. The nfet row sits over a p-tap
    strip and the pfet row under an n-tap strip in its nwell. Their A and
    Z strips are joined beside the rows.
    """
    _, wn, l, fingers = params.mos(nmos, wn, l, fingers, names=("nmos", "wn", "l"), well=None)
    lp = l if lp is None else lp
    _, wp, lp, _ = params.mos(pmos, wp, lp, fingers, names=("pmos", "wp", "lp"), well="nwell")

    strips = ["A" if index % 2 == 0 else "Z" for index in range(fingers + 1)]
    row.tap_sides(nmos, wn, below=row.reach_below(l, 1, fingers), name="wn")
    row.tap_sides(pmos, wp, above=row.reach_above(len(row.order(strips))), name="wp")

    cell = layout.create_cell(name(wn, wp, l, fingers, lp, nmos, pmos))
    low = row.draw_row(cell, nmos, wn, l, ["EN"] * fingers, strips, 0.0, 0.0)
    y0 = row.snap(low.y_high + ROW_GAP + row.depth(lp, 1, fingers))
    high = row.draw_row(cell, pmos, wp, lp, ["ENB"] * fingers, strips, 0.0, y0)
    row.finish(cell, [low, high])

    # p-tap below the nfet gate track, n-tap above the pfet tracks
    tap_y = row.tap_below_y(low)
    ground = row.draw_tap_strip(cell, nmos, low.x1, low.x2, tap_y)
    draw.label(cell, "met1", "VSS", ground)
    top = row.body_tap(cell, pmos, high, "VDD")
    well = row.draw_well(cell, pmos, high.x1, high.diff[1], high.x2, top)

    row.draw_marker(cell, nmos, [low])
    row.draw_marker(cell, pmos, [high], well)

    row.label_tracks(cell, [low, high], ("A", "Z", "EN", "ENB"))
    cell.set_property("ports", "A Z EN ENB VDD VSS")
    return draw.to_origin(cell)
