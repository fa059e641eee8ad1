# ----------------------------------------------------------------------------
# mos.py   MOS finger device with its own body tie
# ----------------------------------------------------------------------------

import klayout.db as kdb

from mobstone import draw
from mobstone.primitives import params, row

GATE_SIDES = ("bottom", "top")
BODIES = ("tap", "none")


def name(device="nfet_01v8", w=1.0, l=0.15, fingers=1, gate="bottom", body="tap", **_):
    prefix = device.split("_")[0] + params.flavour_tag(device)
    text = f"{prefix}_w{draw.fmt(w)}_l{draw.fmt(l)}_f{fingers}"
    if gate != "bottom":
        text += f"_{gate}"
    if body != "tap":
        text += "_untied"
    return text


def expected(device="nfet_01v8", w=1.0, l=0.15, fingers=1, **_):
    return [(device, w, l, fingers, "D")]


def mos(layout, device="nfet_01v8", w=1.0, l=0.15, fingers=1, gate="bottom", body="tap"):
    """Finger device with ports D, G, S and B.

    Fingers share their source and drain strips, starting and ending on a
    source where the count is even. Gates are joined on a met2 track on the
    `gate` side, and sources and drains on met2 tracks on the other. With
    body "tap" a contacted tap strip (in an nwell for the pfet) lies beyond
    the source and drain tracks, and a second one beyond the gate track
    where the width needs it for latch-up. With "none" the level above ties
    the body. An lvt device is drawn under its lvtn marker.
    """
    info, w, l, fingers = params.mos(device, w, l, fingers)
    params.choice("gate", gate, GATE_SIDES)
    params.choice("body", body, BODIES)

    strips = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    sides = ()
    if body == "tap":
        sides = row.tap_sides(device, w, above=row.reach_above(len(row.order(strips))),
                              below=row.reach_below(l, 1, fingers))

    cell = layout.create_cell(name(device, w, l, fingers, gate, body))
    drawn = row.draw_row(cell, device, w, l, ["G"] * fingers, strips)
    row.finish(cell, [drawn], {"B": row.tap_middles(drawn, drawn, sides)})

    bottom, top = row.body_taps(cell, device, drawn, drawn, sides)
    well = row.draw_well(cell, device, drawn.x1, bottom, drawn.x2, top)
    row.draw_marker(cell, device, [drawn], well)

    row.label_tracks(cell, [drawn], ("D", "S", "G"))

    cell.set_property("ports", "D G S B" if body == "tap" else "D G S")
    if gate == "top":
        cell.transform(kdb.Trans(kdb.Trans.M0))
    return draw.to_origin(cell)
