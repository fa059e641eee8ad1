# ----------------------------------------------------------------------------
# lef.py   LEF abstract of a drawn block
# ----------------------------------------------------------------------------

import klayout.db as kdb

from mobstone import draw, tech

SUPPLIES = {"VDD": "POWER", "VPWR": "POWER", "VSS": "GROUND", "VGND": "GROUND"}


def rectangles(region):
    """Manhattan region as rectangles, in nm."""
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda item: (item.bottom, item.left))


def ports(cell):
    """Port name -> [(metal, region)] from the pin texts and shapes of the top cell."""
    layout = cell.layout()
    found = {}
    for metal in tech.METALS:
        if metal + ".pin" not in tech.LAYERS:
            continue
        pin_layer = draw.layer(layout, metal + ".pin")
        shapes = kdb.Region(cell.shapes(pin_layer))
        for shape in cell.shapes(pin_layer).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found.setdefault(shape.text.string, []).append((metal, shapes.interacting(probe)))
    return found


def write(cell):
    layout = cell.layout()
    frame = cell.bbox()
    if frame.left != 0 or frame.bottom != 0:
        raise ValueError(f"{cell.name}: lower left corner is not at the origin")
    scale = layout.dbu

    def um(value):
        return f"{value * scale:.3f}"

    def rect(item):
        return f"        RECT {um(item.left)} {um(item.bottom)} {um(item.right)} {um(item.top)} ;"

    lines = [
        "VERSION 5.7 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  FOREIGN {cell.name} 0.000 0.000 ;",
        f"  SIZE {um(frame.width())} BY {um(frame.height())} ;",
    ]

    found = ports(cell)
    order = (cell.property("ports") or "").split()
    if sorted(order) != sorted(found):
        raise ValueError(f"{cell.name}: port order {order} does not match the labels {sorted(found)}")

    covered = {metal: kdb.Region() for metal in tech.METALS}
    for port in order:
        pieces = found[port]
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;"]
        lines.append(f"    USE {SUPPLIES.get(port.upper(), 'SIGNAL')} ;")
        lines.append("    PORT")
        for metal, region in pieces:
            covered[metal] += region
            lines.append(f"      LAYER {metal} ;")
            lines += [rect(item) for item in rectangles(region)]
        lines += ["    END", f"  END {port}"]

    lines.append("  OBS")
    for metal in tech.METALS:
        rest = kdb.Region(cell.begin_shapes_rec(draw.layer(layout, metal))) - covered[metal]
        if rest.is_empty():
            continue
        lines.append(f"      LAYER {metal} ;")
        lines += [rect(item) for item in rectangles(rest)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
