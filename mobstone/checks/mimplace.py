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
REGION_TOLERANCE = 1e-3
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


def plates(path, cell_name):
    """(x, y, top net, bottom net) of every drawn unit, um."""
    layout, cell = load(path, cell_name)
    cell.flatten(True)
    scale = layout.dbu
    capm = kdb.Region(cell.begin_shapes_rec(layer(layout, "capm"))).merged()
    if capm.is_empty():
        raise MimPlacementError("no capm units")
    l2n, capm_layer, met3_layer = extract(layout, cell)
    found = []
    for polygon in capm.each():
        box = polygon.bbox()
        x, y = (box.left + box.right) / 2 * scale, (box.bottom + box.top) / 2 * scale
        where = f"({x:.3f}, {y:.3f}) um"
        probe = box.center()
        found.append((x, y, net_name(l2n, capm_layer, probe, "top", where),
                      net_name(l2n, met3_layer, probe, "bottom", where)))
    return found


def measure(path, cell_name, groups, dummy, ring=None):
    """Group of every drawn unit, the drawn pattern and each group's centroid offset.

    `groups` lists (count, top, bottom) as the generator was given them. A
    unit belongs to the group whose bottom net its bottom plate reaches,
    and its top plate must reach that group's top net. A unit with both
    plates on `dummy` is a dummy. Offsets are from the centre of the core,
    in unit pitches of x and y. The core is the grid less `ring` units at
    each edge, or without a ring given the units that are not dummies.
    """
    by_bottom = {bottom: index for index, (_, _, bottom) in enumerate(groups)}
    units = []
    for x, y, top, bottom in plates(path, cell_name):
        if top == bottom == dummy:
            label = DUMMY
        elif bottom in by_bottom and groups[by_bottom[bottom]][1] == top:
            label = LETTERS[by_bottom[bottom]]
        else:
            raise MimPlacementError(f"unit at ({x:.3f}, {y:.3f}) um: top {top} and bottom {bottom} fit no group")
        units.append((x, y, label))

    xs, pitch_x = grid_of([x for x, _, _ in units], "x")
    ys, pitch_y = grid_of([y for _, y, _ in units], "y")
    if len(xs) * len(ys) != len(units):
        raise MimPlacementError(f"{len(units)} units do not fill a grid of {len(xs)} x {len(ys)}")
    rows = {(round(y, 6), round(x, 6)): label for x, y, label in units}
    pattern = "/".join("".join(rows[(round(y, 6), round(x, 6))] for x in xs) for y in ys)

    core = [(x, y) for x, y, label in units if label != DUMMY]
    if not core:
        raise MimPlacementError("every unit is a dummy")
    if ring is None:
        centre_x = (min(x for x, _ in core) + max(x for x, _ in core)) / 2
        centre_y = (min(y for _, y in core) + max(y for _, y in core)) / 2
    else:
        if 2 * ring >= min(len(xs), len(ys)):
            raise MimPlacementError(f"a ring of {ring} leaves no core in a grid of {len(xs)} x {len(ys)}")
        centre_x = (xs[ring] + xs[-1 - ring]) / 2
        centre_y = (ys[ring] + ys[-1 - ring]) / 2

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


def check(path, cell_name, groups, dummy, pattern, offsets, ring=None):
    """Raise MimPlacementError unless the drawn pattern and offsets equal the generator's report."""
    placement = measure(path, cell_name, groups, dummy, ring)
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
# Capacitor array region of the integrator
# ----------------------------------------------------------------------------

def region_groups():
    """{(top, bottom): instance}, the mirrored instance pairs and the dummy net of the region."""
    from mobstone.integrator import caps_layout

    nets, halves = {}, {}
    for half in caps_layout.HALVES:
        members = [group for group, _, _ in caps_layout.side_groups(half)] + caps_layout.dac_groups(half)
        halves[half] = [name for name, _, _, _ in members]
        nets.update({(top, bottom): name for name, _, top, bottom in members})
    return nets, list(zip(halves["p"], halves["n"])), caps_layout.DUMMY


def region_report(arrangement="rows"):
    """Centroids and unit counts of a freshly drawn region."""
    from mobstone import draw
    from mobstone.integrator import caps_layout

    layout = draw.new_layout()
    return caps_layout.report(caps_layout.caps(layout, arrangement))


def region(path, cell_name, centroids, counts):
    """Raise MimPlacementError unless every group of the region sits where the drawing reports it.

    Every unit is traced to its instance by its two plates. Each
    instance's unit count and centroid (um, within REGION_TOLERANCE) must
    equal the drawing's report, and each instance of half p must mirror
    its half-n instance about the vertical axis through the middle of the
    units, at the same height.
    """
    nets, pairs, dummy = region_groups()
    units = plates(path, cell_name)
    found = {}
    for x, y, top, bottom in units:
        if top == bottom == dummy:
            continue
        name = nets.get((top, bottom))
        if name is None:
            raise MimPlacementError(f"unit at ({x:.3f}, {y:.3f}) um: top {top} and bottom {bottom} fit no group")
        found.setdefault(name, []).append((x, y))
    axis = (min(x for x, _, _, _ in units) + max(x for x, _, _, _ in units)) / 2

    faults = []
    drawn = {}
    for name, count in counts.items():
        places = found.get(name, [])
        if len(places) != count:
            faults.append(f"{name} has {len(places)} units drawn, {count} reported")
            continue
        drawn[name] = (sum(x for x, _ in places) / count, sum(y for _, y in places) / count)
        want_x, want_y = centroids[name]
        if abs(drawn[name][0] - want_x) > REGION_TOLERANCE or abs(drawn[name][1] - want_y) > REGION_TOLERANCE:
            faults.append(f"{name} centroid ({drawn[name][0]:.3f}, {drawn[name][1]:.3f}) um, "
                          f"drawing reports ({want_x:.3f}, {want_y:.3f})")
    for name in sorted(set(found) - set(counts)):
        faults.append(f"{name} is drawn and not reported")
    for left, right in pairs:
        if left not in drawn or right not in drawn:
            continue
        (left_x, left_y), (right_x, right_y) = drawn[left], drawn[right]
        if abs(left_x + right_x - 2 * axis) > REGION_TOLERANCE or abs(left_y - right_y) > REGION_TOLERANCE:
            faults.append(f"{left} at ({left_x:.3f}, {left_y:.3f}) um does not mirror {right} at "
                          f"({right_x:.3f}, {right_y:.3f}) um about x = {axis:.3f} um")
    if faults:
        raise MimPlacementError("; ".join(faults))
    return f"{len(drawn)} groups on their reported centroids, halves mirrored about x = {axis:.3f} um"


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
    return (parameters["groups"], parameters.get("dummy", "D"), cell.property("pattern"),
            parse_offsets(cell.property("offsets")), parameters.get("ring", 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the group centroids of MIM arrays from their wiring.")
    parser.add_argument("--built", metavar="FOLDER",
                        help="check every MIM array of the catalogue in FOLDER/CELL.gds")
    parser.add_argument("--region", metavar="GDS", help="check the integrator's capacitor array region")
    parser.add_argument("--arrangement", default="rows",
                        help="DAC1 arrangement that the region was drawn with (rows or interleaved)")
    options = parser.parse_args(argv)
    if bool(options.built) == bool(options.region):
        parser.error("give exactly one of --built and --region")

    if options.region:
        from mobstone.integrator import caps_layout
        try:
            centroids, counts = region_report(options.arrangement)
        except ValueError as error:
            print(f"mimplace: {error}", file=sys.stderr)
            return 1

        def judge(path, name):
            return region(path, name, centroids, counts)

        return gdsfile.report([(options.region, caps_layout.NAME)], judge, MimPlacementError, "regions checked")

    from mobstone import catalogue
    names = catalogue.names(catalogue.MIM)
    if not names:
        print("mimplace: the catalogue holds no MIM array", file=sys.stderr)
        return 1
    def measure(path, name):
        groups, dummy, pattern, offsets, ring = generator_report(name)
        return check(path, name, groups, dummy, pattern, offsets, ring).summary()

    jobs = [(pathlib.Path(options.built) / f"{name}.gds", name) for name in names]
    return gdsfile.report(jobs, measure, MimPlacementError, "arrays checked")


if __name__ == "__main__":
    sys.exit(main())
