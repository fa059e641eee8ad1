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
    return rows_of(shapes(layout, cell, "diff") & shapes(layout, cell, "poly"), layout.dbu)


def rows_of(gates, scale):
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
# Blocks of several devices
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Terminals:
    drain: str
    gate: str
    source: str


@dataclasses.dataclass(frozen=True)
class BlockSpec:
    cell: str
    devices: dict
    groups: tuple


@dataclasses.dataclass(frozen=True)
class Net:
    cluster: int
    names: frozenset

    @property
    def label(self):
        return "/".join(sorted(self.names)) or "an unlabelled net"


@dataclasses.dataclass
class Group:
    devices: tuple
    centroids: dict

    @property
    def name(self):
        return "/".join(self.devices)

    @property
    def offset(self):
        """Spread of the members' centroids in x and in y, in um."""
        xs = [self.centroids[device][0] for device in self.devices]
        ys = [self.centroids[device][1] for device in self.devices]
        return max(xs) - min(xs), max(ys) - min(ys)

    @property
    def size(self):
        return max(self.offset)

    def summary(self):
        placed = ", ".join(f"{device} at {point(self.centroids[device])} um" for device in self.devices)
        return f"{placed}, offset {point(self.offset)} um"


@dataclasses.dataclass
class BlockPlacement:
    cell: str
    fingers: list
    centroids: dict
    groups: list

    @property
    def worst(self):
        return max(self.groups, key=lambda group: group.size)

    def counts(self):
        found = {}
        for finger in self.fingers:
            found[finger.device] = found.get(finger.device, 0) + 1
        return found

    def summary(self):
        return "; ".join(group.summary() for group in self.groups) + f"; worst {self.worst.name}"


# Every metal level and the MIM top plate, because a block's nets may be
# joined and named only in the cell above it
WIRING = ("licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
TEXT_LAYERS = {metal: [name for name in (metal + ".pin", metal + ".label") if name in tech.LAYERS]
               for metal in tech.METALS}


def placements(top):
    """{cell index: [transformation into top]} of every cell placed below top."""
    found = {}

    def walk(cell, into):
        for instance in cell.each_inst():
            child = instance.cell
            for member in instance.cell_inst.each_cplx_trans():
                placed = into * member
                found.setdefault(child.cell_index(), []).append(placed)
                walk(child, placed)

    walk(top, kdb.ICplxTrans())
    return found


class Wiring:
    """Nets of a flattened copy of a cell, each with the texts that sit on it."""

    def __init__(self, path, top_name):
        self.path = path
        self.layout, self.top = load(path, top_name)
        self.scale = self.layout.dbu
        self.placed = placements(self.top)

        # Keep the subcells, because each block's fingers are read from its own cell.
        self.top.flatten(False)
        self.diff = shapes(self.layout, self.top, "diff")
        self.strips = self.diff - shapes(self.layout, self.top, "poly")

        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {name: l2n.make_layer(index(self.layout, name), name)
                  for name in ("diff", "poly", "capm") + WIRING}
        strips = layers["diff"] - layers["poly"]
        l2n.register(strips, "strips")

        # A via3 on the capm lands on the top plate, elsewhere on met3, so
        # the plates of a MIM array are never joined through it.
        on_plate = layers["via3"] & layers["capm"]
        off_plate = layers["via3"] - layers["capm"]
        l2n.register(on_plate, "via3_plate")
        l2n.register(off_plate, "via3_met3")

        chain = [strips] + [off_plate if name == "via3" else layers[name] for name in WIRING]
        for layer in chain + [layers["poly"], layers["capm"], on_plate]:
            l2n.connect(layer)
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(lower, upper)
        l2n.connect(layers["poly"], layers["licon"])
        l2n.connect(layers["capm"], on_plate)
        l2n.connect(on_plate, layers["met4"])
        l2n.extract_netlist()
        self.l2n, self.layers, self.deep_strips = l2n, layers, strips

        # texts at every level, each on the net of the metal under it
        self.names = {}
        for metal, text_layers in TEXT_LAYERS.items():
            for name in text_layers:
                for shape in self.top.shapes(index(self.layout, name)).each(kdb.Shapes.STexts):
                    net = l2n.probe_net(layers[metal], kdb.Point(shape.text.x, shape.text.y))
                    if net is not None:
                        self.names.setdefault(net.cluster_id, set()).add(shape.text.string)

    def net(self, layer, probe, where, what):
        found = self.l2n.probe_net(layer, probe)
        if found is None:
            raise PlacementError(f"{where}: no net found on its {what}")
        return Net(found.cluster_id, frozenset(self.names.get(found.cluster_id, ())))

    def block_rows(self, cell_name):
        """Finger rows of one placed block, in the coordinates of the top cell."""
        cell = self.layout.cell(cell_name)
        if cell is None:
            raise PlacementError(f"{self.path}: no cell {cell_name}")
        if cell.cell_index() == self.top.cell_index():
            into = [kdb.ICplxTrans()]
        else:
            into = self.placed.get(cell.cell_index(), [])
        if len(into) != 1:
            where = "is not placed" if not into else f"is placed {len(into)} times"
            raise PlacementError(f"{self.path}: {cell_name} {where} in {self.top.name}, once expected")
        gates = shapes(self.layout, cell, "diff") & shapes(self.layout, cell, "poly")
        return rows_of(gates.transformed(into[0]), self.scale)


def joins(terminals, source, drain):
    return terminals.source in source.names and terminals.drain in drain.names


def fitting(devices, left, right, gate, where):
    """Device of a finger from the names of its strips and its gate."""
    if left.cluster == right.cluster or left.names & right.names:
        return DUMMY
    for side, net in (("left", left), ("right", right)):
        if not net.names:
            raise PlacementError(f"{where}: its {side} strip is on an unlabelled net")
    if not gate.names:
        raise PlacementError(f"{where}: its gate is on an unlabelled net")

    fits = [device for device, terminals in devices.items()
            if terminals.gate in gate.names and (joins(terminals, left, right) or joins(terminals, right, left))]
    if len(fits) == 1:
        return fits[0]
    if fits:
        raise PlacementError(f"{where}: fits {', '.join(fits)}, one device expected")
    raise PlacementError(f"{where}: strips on {left.label} and {right.label}, gate on {gate.label}, "
                         "which fit no device")


def measure_block(wiring, spec):
    """Device of every finger of a block, each device's centroid and each group's offset."""
    if not spec.groups:
        raise PlacementError(f"{spec.cell}: no groups to compare")
    for members in spec.groups:
        unknown = [device for device in members if device not in spec.devices]
        if unknown:
            raise PlacementError(f"{spec.cell}: group member {', '.join(unknown)} is not a device of the block")

    rows = wiring.block_rows(spec.cell)
    scale = wiring.scale
    fingers = [finger for row in rows for finger in row]
    for finger in fingers:
        where = finger.where(scale)
        if not crosses(wiring.diff, finger):
            raise PlacementError(f"{where}: its poly does not cross the diffusion")
        strips = [wiring.net(wiring.deep_strips, probe_point(wiring.strips, finger, side, scale), where,
                             f"{side} strip") for side in ("left", "right")]
        gate = wiring.net(wiring.layers["poly"], finger.box.center(), where, "gate")
        finger.device = fitting(spec.devices, *strips, gate, where)

    centroids = {}
    for device in spec.devices:
        boxes = [finger.box for finger in fingers if finger.device == device]
        if not boxes:
            raise PlacementError(f"device {device} has no fingers")
        centroids[device] = centroid(boxes, scale)

    groups = [Group(tuple(members), {device: centroids[device] for device in members}) for members in spec.groups]
    return BlockPlacement(spec.cell, fingers, centroids, groups)


def check_block(wiring, spec, limit=LIMIT):
    """Raise PlacementError unless every group's centroids meet within `limit` (um)."""
    placement = measure_block(wiring, spec)
    far = [group for group in placement.groups if not within_limit(*group.offset, limit)]
    if far:
        faults = [f"{group.summary()}, more than {limit} um" for group in far]
        raise PlacementError("; ".join(faults) + f"; worst {placement.worst.name}", placement)
    return placement


# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------

OTA = "ota"
OTA_PAIR = "ota_pair"
OTA_PAIR_DEVICE = "pfet_01v8"

# block cell: (device table of ota_layout, groups that share a centroid)
OTA_BLOCKS = {
    "ota_sinks":   ("SINKS",   (("XNSA", "XNSB"),)),
    "ota_sources": ("SOURCES", (("XPTA", "XPTB"),)),
}


def ota_specs():
    """Blocks of the OTA with the drain, gate and source net of each device."""
    from mobstone.integrator import ota_layout

    specs = []
    for cell, (table, groups) in OTA_BLOCKS.items():
        group = getattr(ota_layout, table)
        devices = {name: Terminals(drain, gate, group["source"]) for name, drain, gate in group["devices"]}
        specs.append(BlockSpec(cell, devices, groups))
    return specs


def ota_pair_cell(path, holder=OTA_PAIR):
    """Name of the pair cell that the OTA's pair block places."""
    layout, cell = load(path, holder)
    found = [layout.cell(child).name for child in cell.each_child_cell()
             if not shapes(layout, layout.cell(child), "poly").is_empty()]
    if len(found) != 1:
        raise PlacementError(f"{path}: {holder} holds {len(found)} cells with gates, one pair expected")
    return found[0]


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
    parser.add_argument("--ota", metavar="GDS",
                        help=f"check the input pair and the mirror groups of the {OTA} cell in GDS")
    options = parser.parse_args(argv)

    jobs = [(path, options.cell or pathlib.Path(path).name.split(".")[0]) for path in options.layouts]
    if options.built:
        from mobstone import catalogue
        for name in catalogue.names(catalogue.MIRROR) + catalogue.names(catalogue.PAIR):
            jobs.append((str(pathlib.Path(options.built) / f"{name}.gds"), name))
    blocks = {}
    if options.ota:
        blocks = {spec.cell: spec for spec in ota_specs()}
        jobs += [(options.ota, name) for name in (OTA_PAIR, *blocks)]
    if not jobs:
        parser.print_usage(sys.stderr)
        print("placement: no layouts given", file=sys.stderr)
        return 1

    traced = {}

    def measure(path, cell_name):
        if path == options.ota and cell_name == OTA_PAIR:
            pair = ota_pair_cell(path)
            return f"{pair}, " + check(path, pair, device=OTA_PAIR_DEVICE).summary()
        if path == options.ota:
            if path not in traced:
                traced[path] = Wiring(path, OTA)
            return check_block(traced[path], blocks[cell_name]).summary()
        pattern = generator_pattern(cell_name)
        note = "" if pattern else ", no generator pattern to compare"
        return check(path, cell_name, pattern, device=generator_device(cell_name)).summary() + note

    return gdsfile.report(jobs, measure, PlacementError, "cells checked")


if __name__ == "__main__":
    sys.exit(main())
