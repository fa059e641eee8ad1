# ----------------------------------------------------------------------------
# ringcheck.py   guard-ring continuity check
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.db as kdb

from mobstone import tech
from mobstone.checks import gdsfile

RING_LAYERS = ("tap", "li1", "met1")
CONTACTS = ("licon", "mcon")
WIDTH_RULES = {"tap": "difftap.1", "li1": "li.1", "met1": "met1.1"}

# The generator places contacts at their minimum pitch (0.34 um licon,
# 0.36 um mcon), so one missing contact passes and two in a row fail.
PITCH_MAX = 1.0


class RingError(Exception):
    pass


def load(path, cell_name):
    return gdsfile.load(path, cell_name, RingError)


def shapes(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def one_ring(region, name, scale):
    """The ring of one layer as one polygon with one hole; returns its hole."""
    if region.is_empty():
        raise RingError(f"{name}: layer is missing")

    # Shrink by just under half the minimum width first, so that sides joined
    # only at a corner or through a sliver narrower than the rule fall apart.
    inset = int(round(tech.rule(WIDTH_RULES[name]) / 2 / scale)) - 1
    solid = region.merged().sized(-inset).merged()
    polygons = list(solid.each())
    if len(polygons) != 1:
        raise RingError(f"{name}: {len(polygons)} separate pieces, not one closed ring")
    polygon = polygons[0]
    if polygon.holes() != 1:
        raise RingError(f"{name}: {polygon.holes()} holes, not one")
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0)))).sized(-inset)


def positions(region, outer, inner):
    """Distance of each contact along the centre line of a rectangular ring."""
    left = (outer.left + inner.left) / 2
    right = (outer.right + inner.right) / 2
    bottom = (outer.bottom + inner.bottom) / 2
    top = (outer.top + inner.top) / 2
    width, height = right - left, top - bottom
    places = []
    for polygon in region.merged().each():
        centre = polygon.bbox().center()
        x = min(max(centre.x, left), right)
        y = min(max(centre.y, bottom), top)
        side = min(
            (abs(centre.y - bottom), 0),
            (abs(centre.x - right), 1),
            (abs(centre.y - top), 2),
            (abs(centre.x - left), 3),
        )[1]
        along = [x - left, width + (y - bottom), width + height + (right - x),
                 2 * width + height + (top - y)][side]
        places.append(along)
    return sorted(places), 2 * (width + height)


def largest_gap(places, perimeter):
    if not places:
        return perimeter
    gaps = [after - before for before, after in zip(places, places[1:])]
    gaps.append(places[0] + perimeter - places[-1])
    return max(gaps)


def check(path, cell_name, pitch_max=PITCH_MAX):
    """Raise RingError unless the cell's ring is closed on every layer and evenly contacted."""
    layout, cell = load(path, cell_name)
    scale = layout.dbu
    regions = {name: shapes(layout, cell, name) for name in RING_LAYERS}

    guarded = one_ring(regions["tap"], "tap", scale).bbox()
    for name in RING_LAYERS[1:]:
        hole = one_ring(regions[name], name, scale)
        if not (kdb.Region(guarded) - hole).is_empty():
            raise RingError(f"{name}: its hole does not enclose the guarded area")

    outer = regions["tap"].bbox()
    ring = kdb.Region(outer) - kdb.Region(guarded)
    figures = {}
    for name in CONTACTS:
        contacts = shapes(layout, cell, name) & ring
        places, perimeter = positions(contacts, outer, guarded)
        gap = largest_gap(places, perimeter) * scale
        if gap > pitch_max + 1e-9:
            raise RingError(f"{name}: {gap:.3f} um between contacts along the ring, "
                            f"more than {pitch_max} um")
        figures[name] = gap
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that guard rings are closed and contacted.")
    parser.add_argument("layouts", nargs="*", help="GDS files, each holding a ring cell of its own name")
    parser.add_argument("--built", metavar="FOLDER",
                        help="check every guard ring of the catalogue in FOLDER/CELL.gds")
    parser.add_argument("--cell", help="ring cell (default: the file's name)")
    options = parser.parse_args(argv)
    if options.built:
        from mobstone import catalogue
        options.layouts += [str(pathlib.Path(options.built) / f"{name}.gds")
                            for name in catalogue.names(catalogue.RING)]
    if not options.layouts:
        parser.error("no layouts given")

    def measure(path, cell_name):
        pitches = ", ".join(f"{name} {gap:.3f} um" for name, gap in check(path, cell_name).items())
        return f"closed on {', '.join(RING_LAYERS)}; largest contact gap {pitches}"

    jobs = [(path, options.cell or pathlib.Path(path).name.split(".")[0]) for path in options.layouts]
    return gdsfile.report(jobs, measure, RingError, "rings checked")


if __name__ == "__main__":
    sys.exit(main())
