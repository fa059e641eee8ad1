# ----------------------------------------------------------------------------
# placement.py   common-centroid check of drawn mirrors and pairs
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import pathlib
import sys

import klayout.db as kdb

from mobstone import tech
from mobstone.checks import gdsfile

SOURCE = "S"
DRAINS = {"DA": "A", "DB": "B"}
DEVICES = ("A", "B")
DUMMY = "X"
LIMIT = tech.GRID
TOLERANCE = 1e-9

CONDUCTORS = ("licon", "li1", "mcon", "met1", "via", "met2")
MARKERS = {info["marker"]: info["flavour"] for info in tech.DEVICES.values() if info["marker"]}
STANDARD = "standard"
PIN_LAYERS = {"met1": "met1.pin", "met2": "met2.pin"}

STEP = tech.to_dbu(tech.GRID)


class PlacementError(Exception):
    def __init__(self, message, placement=None):
        super().__init__(message)
        self.placement = placement


@dataclasses.dataclass
class Finger:
    row: int
    index: int
    box: kdb.Box
    device: str = ""
    flavour: str = STANDARD

    def where(self, scale):
        return f"row {self.row} finger {self.index} (x {um(self.box.center().x * scale)} um)"


@dataclasses.dataclass
class Placement:
    fingers: list
    centroids: dict
    pattern: str
    flavour: str = STANDARD

    @property
    def dx(self):
        return self.centroids["B"][0] - self.centroids["A"][0]

    @property
    def dy(self):
        return self.centroids["B"][1] - self.centroids["A"][1]

    def summary(self):
        a, b = self.centroids["A"], self.centroids["B"]
        flavour = "" if self.flavour == STANDARD else f", {self.flavour}"
        return (f"A at {point(a)} um, B at {point(b)} um, "
                f"offset {point((self.dx, self.dy))} um, pattern {self.pattern}{flavour}")


def um(value):
    return f"{round(value, 3) + 0.0:.3f}"


def point(pair):
    return f"({um(pair[0])}, {um(pair[1])})"


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def load(path, cell_name):
    return gdsfile.load(path, cell_name, PlacementError)


def index(layout, name):
    return layout.layer(*tech.LAYERS[name])


def shapes(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(index(layout, name)))


# ----------------------------------------------------------------------------
# Fingers and strips
# ----------------------------------------------------------------------------

def finger_rows(layout, cell):
    """Gate rectangles grouped into rows by their vertical overlap, bottom row first."""
    scale = layout.dbu
    gates = shapes(layout, cell, "diff") & shapes(layout, cell, "poly")
    if gates.is_empty():
        raise PlacementError("no gate fingers (poly over diff)")

    boxes = []
    for polygon in gates.merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            centre = box.to_dtype(scale).center()
            raise PlacementError(f"gate at {point((centre.x, centre.y))} um is not a rectangle")
        boxes.append(box)

    groups = []
    top = None
    for box in sorted(boxes, key=lambda item: (item.bottom, item.left)):
        if top is None or box.bottom >= top:
            groups.append([])
            top = box.top
        groups[-1].append(box)
        top = max(top, box.top)

    rows = []
    for row, group in enumerate(groups, 1):
        ordered = sorted(group, key=lambda item: item.left)
        rows.append([Finger(row, position, box) for position, box in enumerate(ordered, 1)])
    return rows


def side_band(box, side):
    if side == "left":
        return kdb.Box(box.left - STEP, box.bottom, box.left, box.top)
    return kdb.Box(box.right, box.bottom, box.right + STEP, box.top)


def probe_point(strips, finger, side, scale):
    """A point of the strip beside one edge of a finger, in um."""
    pieces = list((strips & kdb.Region(side_band(finger.box, side))).merged().each())
    if not pieces:
        raise PlacementError(f"{finger.where(scale)}: no diffusion strip on its {side}")
    if len(pieces) > 1:
        raise PlacementError(f"{finger.where(scale)}: {len(pieces)} diffusion pieces on its {side}")
    return pieces[0].bbox().to_dtype(scale).center()


def crosses(diff, finger):
    """True when no diffusion continues above or below the gate, so the poly cuts the strips apart."""
    box = finger.box
    above = kdb.Box(box.left, box.top, box.right, box.top + STEP)
    below = kdb.Box(box.left, box.bottom - STEP, box.right, box.bottom)
    return (diff & kdb.Region(above)).is_empty() and (diff & kdb.Region(below)).is_empty()


# ----------------------------------------------------------------------------
# Threshold flavour
# ----------------------------------------------------------------------------

def flavour_of(markers, finger, scale):
    """Flavour of a finger from the marker regions over its gate; a gate partly covered fails."""
    found = STANDARD
    for marker, region in markers.items():
        inside = region & kdb.Region(finger.box)
        if inside.is_empty():
            continue
        if inside.area() != finger.box.area():
            raise PlacementError(f"{finger.where(scale)}: its gate is partly under {marker}")
        if found != STANDARD:
            raise PlacementError(f"{finger.where(scale)}: its gate is under more than one threshold marker")
        found = MARKERS[marker]
    return found


def one_flavour(fingers):
    """The flavour shared by every finger, dummies included; mixed flavours fail."""
    flavours = {}
    for finger in fingers:
        flavours.setdefault(finger.flavour, []).append(finger.device)
    if len(flavours) > 1:
        listed = "; ".join(f"{flavour}: {''.join(sorted(set(devices)))}"
                           for flavour, devices in sorted(flavours.items()))
        raise PlacementError(f"fingers of more than one threshold flavour ({listed})")
    return next(iter(flavours))


def flavour_faults(placement, device):
    """Faults where the drawn flavour is not that of the catalogue device."""
    if device not in tech.DEVICES:
        return [f"device {device!r} is not one of {', '.join(sorted(tech.DEVICES))}"]
    wanted = tech.DEVICES[device]["flavour"] or STANDARD
    if placement.flavour != wanted:
        return [f"fingers drawn {placement.flavour}, {device} is {wanted}"]
    return []


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

def extract(layout, cell):
    """Nets of the drawn wiring from the strips up to met2, named by their pin texts."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(index(layout, name), name) for name in ("diff", "poly") + CONDUCTORS}
    strips = layers["diff"] - layers["poly"]
    l2n.register(strips, "strips")

    chain = [strips] + [layers[name] for name in CONDUCTORS]
    for layer in chain:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    for metal, pins in PIN_LAYERS.items():
        texts = l2n.make_text_layer(index(layout, pins), pins.replace(".", "_"))
        l2n.connect(layers[metal], texts)

    l2n.extract_netlist()
    return l2n, strips


def strip_net(l2n, strips, where, side, probe):
    net = l2n.probe_net(strips, probe)
    if net is None:
        raise PlacementError(f"{where}: no net found on its {side} strip")
    if not net.name:
        raise PlacementError(f"{where}: its {side} strip is on an unlabelled net ({net.expanded_name()})")
    return net.name


def device_of(left, right, where):
    if left == right:
        return DUMMY
    nets = {left, right}
    for drain, device in DRAINS.items():
        if nets == {SOURCE, drain}:
            return device
    raise PlacementError(f"{where}: strips on {left} and {right}, which fit neither device")


# ----------------------------------------------------------------------------
# Centroids and limits
# ----------------------------------------------------------------------------

def centroid(boxes, scale):
    """Area-weighted mean of the gate centres, in um."""
    area = sum(box.area() for box in boxes)
    x = sum(box.area() * (box.left + box.right) / 2 for box in boxes) / area
    y = sum(box.area() * (box.bottom + box.top) / 2 for box in boxes) / area
    return x * scale, y * scale


def within_limit(dx, dy, limit=LIMIT):
    return abs(dx) <= limit + TOLERANCE and abs(dy) <= limit + TOLERANCE


def measure(path, cell_name):
    """Devices of every finger, centroids and drawn pattern of a mirror or pair cell."""
    layout, cell = load(path, cell_name)

    # Flatten the loaded copy so that each strip is probed in the cell
    # itself, where the pin texts are, not in a subcircuit without them.
    cell.flatten(True)
    scale = layout.dbu

    rows = finger_rows(layout, cell)
    diff = shapes(layout, cell, "diff")
    strips = diff - shapes(layout, cell, "poly")
    l2n, deep_strips = extract(layout, cell)

    markers = {marker: shapes(layout, cell, marker) for marker in MARKERS}
    fingers = [finger for row in rows for finger in row]
    for finger in fingers:
        where = finger.where(scale)
        if not crosses(diff, finger):
            raise PlacementError(f"{where}: its poly does not cross the diffusion")
        nets = [strip_net(l2n, deep_strips, where, side, probe_point(strips, finger, side, scale))
                for side in ("left", "right")]
        finger.device = device_of(*nets, where)
        finger.flavour = flavour_of(markers, finger, scale)
    flavour = one_flavour(fingers)

    centroids = {}
    for device in DEVICES:
        boxes = [finger.box for finger in fingers if finger.device == device]
        if not boxes:
            raise PlacementError(f"device {device} has no fingers")
        centroids[device] = centroid(boxes, scale)

    drawn = "/".join("".join(finger.device for finger in row) for row in rows)
    return Placement(fingers, centroids, drawn, flavour)


def check(path, cell_name, pattern=None, limit=LIMIT, device=None):
    """Raise PlacementError unless the centroids of A and B meet within `limit` (um),
    where a generator pattern is given the drawn pattern equals it, and where a
    device is given the fingers have its threshold flavour."""
    placement = measure(path, cell_name)
    faults = []
    if not within_limit(placement.dx, placement.dy, limit):
        faults.append(f"{placement.summary()}; offset more than {limit} um")
    if pattern is not None and placement.pattern != pattern:
        faults.append(f"drawn pattern {placement.pattern} differs from generator pattern {pattern}")
    if device is not None:
        faults += flavour_faults(placement, device)
    if faults:
        raise PlacementError("; ".join(faults), placement)
    return placement


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def generator_pattern(cell_name):
    """Pattern the catalogue generator claims for a cell, or None for a cell it does not hold."""
    from mobstone import catalogue, draw

    entry = catalogue.CELLS.get(cell_name)
    if entry is None:
        return None

    # Keep the layout in a name while the property is read, because a cell
    # of a layout already collected raises "Object has been destroyed".
    # A generator that fails must fail the cell rather than skip the comparison.
    try:
        layout = draw.new_layout()
        pattern = entry.build(layout).property("pattern")
    except Exception as error:
        raise PlacementError(f"generator {entry.generator} failed: {error}") from None
    if not pattern:
        raise PlacementError(f"generator {entry.generator} sets no pattern")
    return pattern


def generator_device(cell_name):
    """Device of a catalogue cell, the generator's default where the entry names none."""
    import inspect

    from mobstone import catalogue

    entry = catalogue.CELLS.get(cell_name)
    if entry is None:
        return None
    if "device" in entry.parameters:
        return entry.parameters["device"]
    return inspect.signature(entry.function()).parameters["device"].default


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the matching placement of mirrors and pairs.")
    parser.add_argument("layouts", nargs="*", help="GDS files, each holding a cell of its own name")
    parser.add_argument("--built", metavar="FOLDER",
                        help="check every mirror and pair of the catalogue in FOLDER/CELL.gds")
    parser.add_argument("--cell", help="cell of the GDS files given (default: the file's name)")
    options = parser.parse_args(argv)

    jobs = [(path, options.cell or pathlib.Path(path).name.split(".")[0]) for path in options.layouts]
    if options.built:
        from mobstone import catalogue
        for name in catalogue.names(catalogue.MIRROR) + catalogue.names(catalogue.PAIR):
            jobs.append((str(pathlib.Path(options.built) / f"{name}.gds"), name))
    if not jobs:
        parser.print_usage(sys.stderr)
        print("placement: no layouts given", file=sys.stderr)
        return 1

    def measure(path, cell_name):
        pattern = generator_pattern(cell_name)
        note = "" if pattern else ", no generator pattern to compare"
        return check(path, cell_name, pattern, device=generator_device(cell_name)).summary() + note

    return gdsfile.report(jobs, measure, PlacementError, "cells checked")


if __name__ == "__main__":
    sys.exit(main())
