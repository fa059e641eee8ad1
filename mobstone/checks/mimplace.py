# ----------------------------------------------------------------------------
# mimplace.py   group centroids of drawn MIM arrays
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import pathlib
import sys

import klayout.db as kdb

from mobstone import tech
from mobstone.checks import gdsfile

DUMMY = "X"
LETTERS = "ABCDEFGHIJKLMNOPQRSTUVWYZ"
TOLERANCE = 2e-6
CONDUCTORS = ("met1", "via", "met2", "via2", "met3", "met4", "via4", "met5")
PIN_LAYERS = ("met1", "met2", "met3", "met4", "met5")


class MimPlacementError(Exception):
    pass


@dataclasses.dataclass
class Placement:
    pattern: str
    offsets: dict
    pitch: tuple

    def summary(self):
        offsets = " ".join(f"{label}:{dx:+.6f},{dy:+.6f}" for label, (dx, dy) in self.offsets.items())
        return f"pattern {self.pattern}, centroid offsets {offsets} unit pitches"


def load(path, cell_name):
    return gdsfile.load(path, cell_name, MimPlacementError)


def layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


# ----------------------------------------------------------------------------
# Nets of the plates
# ----------------------------------------------------------------------------

def extract(layout, cell):
    """Nets of the drawn wiring, top plates through capm and bottom plates through met3.

    A via3 on a capm reaches the top plate and one elsewhere reaches met3,
    so the two plates of a unit are never joined through the capm.
    """
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layer(layout, name), name) for name in CONDUCTORS + ("capm", "via3")}
    on_capm = layers["via3"] & layers["capm"]
    off_capm = layers["via3"] - layers["capm"]
    l2n.register(on_capm, "via3_capm")
    l2n.register(off_capm, "via3_met3")

    for name in CONDUCTORS + ("capm",):
        l2n.connect(layers[name])
    l2n.connect(on_capm)
    l2n.connect(off_capm)
    chain = [layers[name] for name in CONDUCTORS[:5]]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["capm"], on_capm)
    l2n.connect(on_capm, layers["met4"])
    l2n.connect(layers["met3"], off_capm)
    l2n.connect(off_capm, layers["met4"])
    l2n.connect(layers["met4"], layers["via4"])
    l2n.connect(layers["via4"], layers["met5"])
    for metal in PIN_LAYERS:
        texts = l2n.make_text_layer(layer(layout, metal + ".pin"), metal + "_pin")
        l2n.connect(layers[metal], texts)

    l2n.extract_netlist()
    return l2n, layers["capm"], layers["met3"]


def net_name(l2n, region, point, what, where):
    net = l2n.probe_net(region, point)
    if net is None or not net.name:
        found = "no net" if net is None else f"an unlabelled net ({net.expanded_name()})"
        raise MimPlacementError(f"unit at {where}: its {what} plate is on {found}")
    return net.name


# ----------------------------------------------------------------------------
# Units, groups and centroids
# ----------------------------------------------------------------------------

def grid_of(values, where):
    """Sorted distinct values and their pitch, which must be constant."""
    places = sorted(set(values))
    steps = {round(after - before, 6) for before, after in zip(places, places[1:])}
    if len(steps) > 1:
        raise MimPlacementError(f"units are not on a regular grid in {where} (steps {sorted(steps)})")
    return places, (steps.pop() if steps else 1.0)


def measure(path, cell_name, groups, dummy):
    """Group of every drawn unit, the drawn pattern and each group's centroid offset.

    `groups` lists (count, top, bottom) as the generator was given them. A
    unit belongs to the group whose bottom net its bottom plate reaches,
    and its top plate must reach that group's top net. A unit with both
    plates on `dummy` is a dummy. Offsets are from the centre of the core
    (the units that are not dummies), in unit pitches of x and y.
    """
    layout, cell = load(path, cell_name)
    cell.flatten(True)
    scale = layout.dbu
    capm = kdb.Region(cell.begin_shapes_rec(layer(layout, "capm"))).merged()
    if capm.is_empty():
        raise MimPlacementError("no capm units")
    l2n, capm_layer, met3_layer = extract(layout, cell)

    by_bottom = {bottom: index for index, (_, _, bottom) in enumerate(groups)}
    units = []
    for polygon in capm.each():
        box = polygon.bbox()
        centre = box.center()
        where = f"({centre.x * scale:.3f}, {centre.y * scale:.3f}) um"
        probe = kdb.Point(centre.x, centre.y)
        top = net_name(l2n, capm_layer, probe, "top", where)
        bottom = net_name(l2n, met3_layer, probe, "bottom", where)
        if top == bottom == dummy:
            label = DUMMY
        elif bottom in by_bottom and groups[by_bottom[bottom]][1] == top:
            label = LETTERS[by_bottom[bottom]]
        else:
            raise MimPlacementError(f"unit at {where}: top {top} and bottom {bottom} fit no group")
        units.append((centre.x * scale, centre.y * scale, label))

    xs, pitch_x = grid_of([x for x, _, _ in units], "x")
    ys, pitch_y = grid_of([y for _, y, _ in units], "y")
    if len(xs) * len(ys) != len(units):
        raise MimPlacementError(f"{len(units)} units do not fill a grid of {len(xs)} x {len(ys)}")
    rows = {(round(y, 6), round(x, 6)): label for x, y, label in units}
    pattern = "/".join("".join(rows[(round(y, 6), round(x, 6))] for x in xs) for y in ys)

    core = [(x, y) for x, y, label in units if label != DUMMY]
    if not core:
        raise MimPlacementError("every unit is a dummy")
    centre_x = (min(x for x, _ in core) + max(x for x, _ in core)) / 2
    centre_y = (min(y for _, y in core) + max(y for _, y in core)) / 2

    offsets = {}
    for index, (count, _, _) in enumerate(groups):
        label = LETTERS[index]
        places = [(x, y) for x, y, found in units if found == label]
        if len(places) != count:
            raise MimPlacementError(f"group {label} has {len(places)} units drawn, {count} asked")
        offsets[label] = (round((sum(x for x, _ in places) / count - centre_x) / pitch_x, 9),
                          round((sum(y for _, y in places) / count - centre_y) / pitch_y, 9))
    return Placement(pattern, offsets, (pitch_x, pitch_y))


def parse_offsets(text):
    """Offsets as the generator writes them: "A:+0.071429,+0.071429 B:..."."""
    found = {}
    for item in (text or "").split():
        label, _, values = item.partition(":")
        parts = values.split(",")
        if len(label) != 1 or len(parts) != 2:
            raise MimPlacementError(f"offsets: {item!r} is not LABEL:DX,DY")
        try:
            found[label] = (float(parts[0]), float(parts[1]))
        except ValueError:
            raise MimPlacementError(f"offsets: {item!r} is not LABEL:DX,DY") from None
    if not found:
        raise MimPlacementError("offsets: none given")
    return found


def check(path, cell_name, groups, dummy, pattern, offsets):
    """Raise MimPlacementError unless the drawn pattern and offsets equal the generator's report."""
    placement = measure(path, cell_name, groups, dummy)
    faults = []
    if placement.pattern != pattern:
        faults.append(f"drawn pattern {placement.pattern} differs from generator pattern {pattern}")
    for label, (dx, dy) in placement.offsets.items():
        if label not in offsets:
            faults.append(f"group {label} has no generator offset")
            continue
        want_x, want_y = offsets[label]
        if abs(dx - want_x) > TOLERANCE or abs(dy - want_y) > TOLERANCE:
            faults.append(f"group {label} centroid offset ({dx:+.6f}, {dy:+.6f}) pitches, "
                          f"generator reports ({want_x:+.6f}, {want_y:+.6f})")
    if faults:
        raise MimPlacementError("; ".join(faults))
    return placement


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def generator_report(cell_name):
    """Parameters and report of a catalogue array: groups, dummy net, pattern and offsets."""
    from mobstone import catalogue, draw

    entry = catalogue.CELLS.get(cell_name)
    if entry is None or entry.generator != catalogue.MIM:
        raise MimPlacementError(f"{cell_name} is no MIM array of the catalogue")
    layout = draw.new_layout()
    cell = entry.build(layout)
    parameters = entry.parameters
    return (parameters["groups"], parameters.get("dummy", "D"),
            cell.property("pattern"), parse_offsets(cell.property("offsets")))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the group centroids of MIM arrays from their wiring.")
    parser.add_argument("--built", metavar="FOLDER", required=True,
                        help="check every MIM array of the catalogue in FOLDER/CELL.gds")
    options = parser.parse_args(argv)

    from mobstone import catalogue
    names = catalogue.names(catalogue.MIM)
    if not names:
        print("mimplace: the catalogue holds no MIM array", file=sys.stderr)
        return 1
    def measure(path, name):
        groups, dummy, pattern, offsets = generator_report(name)
        return check(path, name, groups, dummy, pattern, offsets).summary()

    jobs = [(pathlib.Path(options.built) / f"{name}.gds", name) for name in names]
    return gdsfile.report(jobs, measure, MimPlacementError, "arrays checked")


if __name__ == "__main__":
    sys.exit(main())
