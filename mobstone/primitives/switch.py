# ----------------------------------------------------------------------------
# switch.py   CMOS transmission-gate switch
# ----------------------------------------------------------------------------

from mobstone import draw
from mobstone.primitives import params, row

ROW_GAP = 0.40


def name(wn=1.0, wp=2.0, l=0.15, fingers=1, **_):
    return f"switch_wn{draw.fmt(wn)}_wp{draw.fmt(wp)}_l{draw.fmt(l)}_f{fingers}"


def expected(wn=1.0, wp=2.0, l=0.15, fingers=1, **_):
    return [("nfet_01v8", wn, l, fingers, "A"), ("pfet_01v8", wp, l, fingers, "A")]


def switch(layout, wn=1.0, wp=2.0, l=0.15, fingers=1):
    """Transmission gate between A and Z, ports A Z EN ENB VDD VSS.

    The nfet (gate EN, body VSS) and the pfet (gate ENB, body VDD) each
    have `fingers` fingers of their own width and a common length. The
    nfet row sits over a p-tap strip and the pfet row under an n-tap strip
    in its nwell. Their A and Z strips are joined beside the rows.
    """
    _, wn, l, fingers = params.mos("nfet_01v8", wn, l, fingers, width_name="wn")
    _, wp, _, _ = params.mos("pfet_01v8", wp, l, fingers, width_name="wp")

    strips = ["A" if index % 2 == 0 else "Z" for index in range(fingers + 1)]
    row.tap_sides("nfet_01v8", wn, below=row.reach_below(l, 1, fingers), name="wn")
    row.tap_sides("pfet_01v8", wp, above=row.reach_above(len(row.order(strips))), name="wp")

    cell = layout.create_cell(name(wn, wp, l, fingers))
    low = row.draw_row(cell, "nfet_01v8", wn, l, ["EN"] * fingers, strips, 0.0, 0.0)
    y0 = row.snap(low.y_high + ROW_GAP + row.depth(l, 1, fingers))
    high = row.draw_row(cell, "pfet_01v8", wp, l, ["ENB"] * fingers, strips, 0.0, y0)
    row.finish(cell, [low, high])

    # p-tap below the nfet gate track, n-tap above the pfet tracks
    tap_y = row.tap_below_y(low)
    ground = row.draw_tap_strip(cell, "nfet_01v8", low.x1, low.x2, tap_y)
    draw.label(cell, "met1", "VSS", ground)
    top = row.body_tap(cell, "pfet_01v8", high, "VDD")
    row.draw_well(cell, "pfet_01v8", high.x1, high.diff[1], high.x2, top)

    row.label_tracks(cell, [low, high], ("A", "Z", "EN", "ENB"))
    cell.set_property("ports", "A Z EN ENB VDD VSS")
    return draw.to_origin(cell)
