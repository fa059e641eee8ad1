# ----------------------------------------------------------------------------
# latchup.py   diffusion-to-tap distance read from a layout
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.db as kdb

from mobstone import tech
from mobstone.checks import gdsfile

# The reach grows from the tap contacts in steps no larger than the nwell
# width (p-taps) or the nwell spacing (n-taps), clipped to the substrate or
# to the nwell after each step, so that it never jumps a well edge. Magic's
# rules for LU.2 and LU.3 grow the same way.
RULES = {
    "LU.2": {"diffusion": "nsdm", "tap": "psdm", "inside": False, "step": "nwell.1"},
    "LU.3": {"diffusion": "psdm", "tap": "nsdm", "inside": True,  "step": "nwell.2a"},
}
SEARCH_MAX = 40.0


class LatchupError(Exception):
    pass


def load(path, cell_name):
    return gdsfile.load(path, cell_name, LatchupError)


def shapes(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# Reach of the tap contacts
# ----------------------------------------------------------------------------

def reach(contacts, well, inside, distance, step):
    """Area within `distance` (dbu) of the contacts, grown in steps of at most `step`."""
    region = contacts.dup()
    left = distance
    while left > 0:
        grow = min(step, left)
        region = region.sized(grow)
        region = region & well if inside else region - well
        left -= grow
    return region.merged()


def distance(targets, contacts, well, inside, step, limit):
    """Smallest distance (dbu) at which the contacts reach every target, or None past `limit`."""
    if not (targets - reach(contacts, well, inside, limit, step)).is_empty():
        return None
    low, high = 0, limit
    while low < high:
        middle = (low + high) // 2
        if (targets - reach(contacts, well, inside, middle, step)).is_empty():
            high = middle
        else:
            low = middle + 1
    return low


def measure(layout, cell, search_max=SEARCH_MAX):
    """Largest distance in um from a diffusion to its nearest tap contact, for each rule.

    A rule with no diffusion of its kind in the cell is left out. A cell
    with such diffusion but no tap contact of the right kind, or with
    diffusion farther than `search_max`, raises LatchupError.
    """
    scale = layout.dbu
    diff = shapes(layout, cell, "diff")
    tap = shapes(layout, cell, "tap")
    licon = shapes(layout, cell, "licon")
    well = shapes(layout, cell, "nwell")
    if diff.is_empty():
        raise LatchupError(f"{cell.name}: no diffusion")

    found = {}
    for rule, kind in RULES.items():
        targets = diff & shapes(layout, cell, kind["diffusion"])
        if targets.is_empty():
            continue
        contacts = licon & (tap & shapes(layout, cell, kind["tap"]))
        if contacts.is_empty():
            raise LatchupError(f"{rule}: no tap contact for the {kind['diffusion']} diffusion")
        step = int(round(tech.rule(kind["step"]) / scale))
        limit = int(round(search_max / scale))
        result = distance(targets, contacts, well, kind["inside"], step, limit)
        if result is None:
            raise LatchupError(f"{rule}: diffusion lies more than {search_max} um from any tap contact")
        found[rule] = round(result * scale, 4)
    if not found:
        raise LatchupError(f"{cell.name}: diffusion has no implant")
    return found


def check(path, cell_name):
    """Distances of the cell in `path`; raises LatchupError where one is past its rule."""
    layout, cell = load(path, cell_name)
    found = measure(layout, cell)
    for rule, value in found.items():
        if value > tech.rule(rule) + 1e-9:
            raise LatchupError(f"{rule}: diffusion {value:.3f} um from a tap contact, "
                               f"more than {tech.rule(rule)} um")
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the diffusion-to-tap distance of layouts.")
    parser.add_argument("layouts", nargs="+", help="GDS files, each holding a cell of its own name")
    parser.add_argument("--cell", help="cell (default: the file's name)")
    options = parser.parse_args(argv)

    def measure(path, cell_name):
        return ", ".join(f"{rule} {value:.3f} um" for rule, value in check(path, cell_name).items())

    jobs = [(path, options.cell or pathlib.Path(path).name.split(".")[0]) for path in options.layouts]
    return gdsfile.report(jobs, measure, LatchupError, "cells measured")


if __name__ == "__main__":
    sys.exit(main())
