# ----------------------------------------------------------------------------
# draw.py   rectangles, cut arrays, via stacks and port labels
# ----------------------------------------------------------------------------

import math

import klayout.db as kdb

from mobstone import tech

STEP = tech.to_dbu(tech.GRID)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def nm(value):
    """um to integer nm, which must land on the 5 nm grid."""
    result = tech.to_dbu(value)
    if result % STEP:
        raise ValueError(f"coordinate {value} um is off the {tech.GRID} um grid")
    return result


def down(value_nm):
    return (value_nm // STEP) * STEP


def snap(value):
    """um to the nearest grid point, in um."""
    return round(round(value / tech.GRID) * tech.GRID, 4)


def box(x1, y1, x2, y2):
    """Box in um, corners in any order."""
    return kdb.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def rect(cell, name, x1, y1, x2, y2):
    shape_box = box(x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), name)).insert(shape_box)
    return shape_box


# ----------------------------------------------------------------------------
# Cut arrays
# ----------------------------------------------------------------------------

def cut(cell, name, x, y):
    """One cut of its minimum size centred on (x, y)."""
    half = tech.rule(tech.CUTS[name]["size"]) / 2
    return rect(cell, name, x - half, y - half, x + half, y + half)


def cut_count(span, size, space):
    """Cuts of one size that fit a span, all in um."""
    if span + 1e-9 < size:
        return 0
    return int(math.floor((span - size) / (size + space) + 1e-9)) + 1


def cut_array(cell, cut, x1, y1, x2, y2, rows=None, columns=None):
    """Fill the area (um) with centred cuts; the area is where cut edges may lie."""
    size = tech.rule(tech.CUTS[cut]["size"])
    space = tech.rule(tech.CUTS[cut]["space"])
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    across = cut_count(right - left, size, space)
    up = cut_count(top - bottom, size, space)
    if columns is not None:
        across = min(across, columns)
    if rows is not None:
        up = min(up, rows)
    if across < 1 or up < 1:
        raise ValueError(f"no {cut} fits in {right - left:.3f} x {top - bottom:.3f} um")

    size_nm = nm(size)
    pitch_nm = nm(size + space)
    width_nm = across * size_nm + (across - 1) * (pitch_nm - size_nm)
    height_nm = up * size_nm + (up - 1) * (pitch_nm - size_nm)
    start_x = nm(left) + down((nm(right) - nm(left) - width_nm) // 2)
    start_y = nm(bottom) + down((nm(top) - nm(bottom) - height_nm) // 2)
    shapes = cell.shapes(layer(cell.layout(), cut))
    cuts = []
    for column in range(across):
        for row in range(up):
            x = start_x + column * pitch_nm
            y = start_y + row * pitch_nm
            cut_box = kdb.Box(x, y, x + size_nm, y + size_nm)
            shapes.insert(cut_box)
            cuts.append(cut_box)
    return cuts


def enclosure(cut, metal):
    """(all sides, one direction) enclosure of a cut by a metal, in um."""
    sides, direction = tech.ENCLOSURE[(cut, metal)]
    sides = tech.rule(sides) if isinstance(sides, str) else sides
    direction = tech.rule(direction) if isinstance(direction, str) else direction
    return sides, direction


def bounds(boxes):
    whole = kdb.Box()
    for item in boxes:
        whole += item
    return whole


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------

STACK = ("li1", "met1", "met2", "met3", "met4")
CUT_ABOVE = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


def via_stack(cell, bottom, top, x1, y1, x2, y2, horizontal=True):
    """Connect metal `bottom` to metal `top` over the area (um).

    Each metal is drawn over the whole area. The cuts are centred inside,
    with each metal's one-direction enclosure taken along x when
    `horizontal` is true and along y otherwise.
    """
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for metal in levels:
        rect(cell, metal, x1, y1, x2, y2)
    left, right = sorted((x1, x2))
    low, high = sorted((y1, y2))
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT_ABOVE[lower]
        side_low, direction_low = enclosure(cut, lower)
        side_high, direction_high = enclosure(cut, upper)
        side = max(side_low, side_high)
        direction = max(direction_low, direction_high)
        inset_x, inset_y = (direction, side) if horizontal else (side, direction)
        cut_array(cell, cut, left + inset_x, low + inset_y, right - inset_x, high - inset_y)


def label(cell, metal, text, pin_box):
    """Port on a metal: pin shape and text on the pin purpose, which Magic reads as a port."""
    layout = cell.layout()
    pin_layer = layer(layout, metal + ".pin")
    cell.shapes(pin_layer).insert(pin_box)
    centre = pin_box.center()
    cell.shapes(pin_layer).insert(kdb.Text(text, kdb.Trans(kdb.Point(down(centre.x), down(centre.y)))))


def pin_boxes(cell, metal):
    """{text: pin box in dbu} of the ports that `label` drew on a metal."""
    pin_layer = layer(cell.layout(), metal + ".pin")
    boxes = [shape.box for shape in cell.shapes(pin_layer).each() if shape.is_box()]
    found = {}
    for shape in cell.shapes(pin_layer).each():
        if shape.is_text():
            where = kdb.Point(shape.text.x, shape.text.y)
            found[shape.text.string] = next(box for box in boxes if box.contains(where))
    return found


def to_origin(cell):
    """Move the drawing so that its lower left corner is at the origin."""
    frame = cell.bbox()
    cell.transform(kdb.Trans(-frame.left, -frame.bottom))
    return cell


def fmt(value):
    """1.0 -> 1p0, 0.15 -> 0p15, for cell names."""
    text = f"{value:.3f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return text.replace(".", "p")
