# ----------------------------------------------------------------------------
# match.py   schematic transistors found in a renamed netlist
# ----------------------------------------------------------------------------

import collections
import dataclasses
import math
import re

from mobstone.integrator import probe, sheets

WIDTH_TOLERANCE  = 0.01
LENGTH_TOLERANCE = 1e-6

SCALES    = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
             "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER    = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
PARAMETER = re.compile(rf"([^\s=]+)\s*=\s*({probe.VALUE})")


class MatchError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    length: float
    width: float     # W x m, every finger of the line
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def kind(self):
        return self.model.removeprefix(probe.KIT_PREFIX)

    def describe(self):
        return (f"{self.name} ({self.kind} L={self.length:g} W total {self.width:g}, "
                f"d {self.drain} g {self.gate} s {self.source} b {self.bulk})")


@dataclasses.dataclass(frozen=True)
class Binding:
    device: str
    fingers: tuple   # (netlist instance, drain and source swapped against the device)

    @property
    def names(self):
        return [name for name, _ in self.fingers]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def number(text, where):
    value = text
    if len(value) > 1 and (value[0], value[-1]) in (("'", "'"), ('"', '"'), ("{", "}")):
        value = value[1:-1].strip()
    found = NUMBER.fullmatch(value)
    if not found:
        raise MatchError(f"{where} is not a number")
    scale = SCALES[found.group(2).lower()] if found.group(2) else 1.0
    result = float(found.group(1)) * scale
    if not math.isfinite(result) or result <= 0:
        raise MatchError(f"{where} is not a positive number")
    return result


def read(tokens):
    """Transistor of one flattened kit transistor line."""
    probe.transistor(tokens)
    nodes = probe.positional(tokens)
    name = tokens[0].text
    text = " ".join(token.text for token in tokens[len(nodes):])
    values = {}
    for found in PARAMETER.finditer(text):
        key = found.group(1).lower()
        if key in values:
            raise MatchError(f"{name}: {key} is given twice")
        values[key] = found.group(2)
    for key in ("w", "l"):
        if key not in values:
            raise MatchError(f"{name}: no {key}")

    width = number(values["w"], f"{name}: w={values['w']}")
    length = number(values["l"], f"{name}: l={values['l']}")
    # ngspice multiplies by m alone, mult only scales the mismatch, and W
    # already spans the nf fingers of a BSIM4 line.
    multiplier = number(values["m"], f"{name}: m={values['m']}") if "m" in values else 1.0
    if "mult" in values:
        mult = number(values["mult"], f"{name}: mult={values['mult']}")
        if not math.isclose(mult, multiplier):
            raise MatchError(f"{name}: mult={values['mult']} and m={values.get('m', '1')} disagree")

    drain, gate, source, bulk = (token.text.lower() for token in nodes[1:5])
    return Transistor(name, nodes[5].text.lower(), length, width * multiplier, drain, gate, source, bulk)


def transistors(text, top):
    """Kit transistors of .subckt top, flattened, in netlist order."""
    try:
        flat = probe.flatten(text, top, sheets.SUBCKTS)
        found = probe.statements(flat.splitlines())
        devices = [read(tokens) for tokens in found
                   if tokens[0].text.lower().startswith("x") and probe.transistor(tokens) is not None]
    except probe.NetlistError as error:
        raise MatchError(str(error)) from None
    if not devices:
        raise MatchError(f".subckt {top} holds no transistors")
    return devices


# ----------------------------------------------------------------------------
# Binding
# ----------------------------------------------------------------------------

def close(value, wanted, tolerance):
    return abs(value - wanted) <= tolerance * abs(wanted)


def terminal_nets(devices):
    return {net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)}


@dataclasses.dataclass
class Group:
    first: Transistor
    options: list        # (first swapped against the device, nets it would fix)
    members: list        # (transistor, swapped against first)

    @property
    def width(self):
        return sum(member.width for member, _ in self.members)

    def names(self):
        return " ".join(member.name for member, _ in self.members)


class Matcher:
    def __init__(self, reference, netlist):
        self.reference = reference
        self.known = {net: net for net in terminal_nets(reference) & terminal_nets(netlist)}
        self.owners = dict(self.known)
        self.free = {device.name: device for device in netlist}
        self.by_net = collections.defaultdict(dict)
        for device in netlist:
            for net in (device.drain, device.gate, device.source):
                self.by_net[net][device.name] = device
        self.bound = {}

    def assign(self, pairs):
        """Nets that pairs of (reference net, netlist net) would add, or None where they clash."""
        added, owners = {}, {}
        for wanted, net in pairs:
            image = self.known.get(wanted, added.get(wanted))
            if image is not None:
                if image != net:
                    return None
                continue
            if self.owners.get(net, owners.get(net, wanted)) != wanted:
                return None
            added[wanted] = net
            owners[net] = wanted
        return added

    def options(self, device, candidate):
        found = []
        for swapped in (False, True):
            drain, source = (candidate.source, candidate.drain) if swapped else (candidate.drain, candidate.source)
            added = self.assign([(device.gate, candidate.gate), (device.bulk, candidate.bulk),
                                 (device.drain, drain), (device.source, source)])
            if added is not None:
                found.append((swapped, added))
        return found

    def pool(self, device):
        for terminal in (device.gate, device.drain, device.source):
            if terminal in self.known:
                return [device for name, device in self.by_net[self.known[terminal]].items() if name in self.free]
        return list(self.free.values())

    def groups(self, device):
        """Free netlist transistors that fit the device's model, length and known nets, by their nets."""
        grouped = {}
        for candidate in self.pool(device):
            if candidate.model != device.model or not close(candidate.length, device.length, LENGTH_TOLERANCE):
                continue
            key = (candidate.gate, candidate.bulk, frozenset((candidate.drain, candidate.source)))
            group = grouped.get(key)
            if group is None:
                options = self.options(device, candidate)
                if options:
                    grouped[key] = Group(candidate, options, [(candidate, False)])
                continue
            group.members.append((candidate, candidate.drain != group.first.drain))
        for group in grouped.values():
            group.members.sort(key=lambda member: member[0].name)
        return sorted(grouped.values(), key=lambda group: group.names())

    def fits(self, device):
        found = self.groups(device)
        return found, [group for group in found if close(group.width, device.width, WIDTH_TOLERANCE)]

    def take(self, device, group):
        # With drain and source both unknown, either way round fits, so only
        # the nets that both ways agree on are fixed here.
        options = [added for _, added in group.options]
        fixed = {net: image for net, image in options[0].items() if all(other.get(net) == image for other in options)}
        for net, image in fixed.items():
            self.known[net] = image
            self.owners[image] = net
        for member, _ in group.members:
            del self.free[member.name]
        self.bound[device.name] = group

    def run(self):
        progress = True
        while progress:
            progress = False
            for device in self.reference:
                if device.name in self.bound:
                    continue
                _, fitting = self.fits(device)
                if len(fitting) == 1:
                    self.take(device, fitting[0])
                    progress = True

    def orientation(self, device, group):
        """Whether the group's first transistor has drain and source swapped against the device."""
        first = group.first
        drain, source = self.known.get(device.drain), self.known.get(device.source)
        if drain == first.drain or source == first.source:
            return False
        if drain == first.source or source == first.drain:
            return True
        # Neither net was ever fixed, so the first transistor's own way round
        # stands. Only vgs of the swapped fingers can be off then.
        return False

    def binding(self, device):
        group = self.bound[device.name]
        first = self.orientation(device, group)
        fingers = []
        for member, swapped in group.members:
            reverse = first != swapped
            drain, source = (member.source, member.drain) if reverse else (member.drain, member.source)
            pairs = ((device.drain, drain), (device.gate, member.gate), (device.source, source),
                     (device.bulk, member.bulk))
            clash = [f"{wanted} on {net}" for wanted, net in pairs if self.known.get(wanted, net) != net]
            if clash:
                raise MatchError(f"{device.name} is bound to {group.names()}, but {member.name} has "
                                 f"{', '.join(clash)}, against the nets bound elsewhere")
            fingers.append((member.name, reverse))
        return Binding(device.name, tuple(fingers))


def bind(reference, netlist, targets):
    """Bindings of the target transistors of reference to groups of netlist transistors.

    Nets named alike in both netlists seed the correspondence. A reference
    transistor is bound to the one group of free netlist transistors of its
    model and length, on the same nets as each other (drain and source either
    way), whose gate, bulk, drain and source agree with the nets known so far
    and whose total width is within WIDTH_TOLERANCE of its own. Each binding
    fixes the nets it settles, and the passes repeat until nothing more
    binds. A target left unbound or fitting more than one group raises.
    """
    if not targets:
        raise MatchError("no transistors to bind")
    by_name = {device.name.lower(): device for device in reference}
    absent = [name for name in targets if name.lower() not in by_name]
    if absent:
        raise MatchError(f"not transistors of the reference: {' '.join(absent)}")

    matcher = Matcher(reference, netlist)
    matcher.run()

    problems = []
    for name in targets:
        device = by_name[name.lower()]
        if device.name in matcher.bound:
            continue
        found, fitting = matcher.fits(device)
        if len(fitting) > 1:
            problems.append(f"{device.describe()} is ambiguous between "
                            + " / ".join(group.names() for group in fitting))
        elif found:
            widths = ", ".join(f"{group.names()} W total {group.width:g}" for group in found)
            problems.append(f"{device.describe()} is unbound: its terminals fit {widths}, "
                            f"none within {WIDTH_TOLERANCE:.0%} of W total {device.width:g}")
        else:
            problems.append(f"{device.describe()} is unbound: no free transistor of its model and length "
                            f"fits its terminals")
    if problems:
        raise MatchError(f"{len(problems)} of {len(targets)} transistors not bound:\n  " + "\n  ".join(problems))
    return {name: matcher.binding(by_name[name.lower()]) for name in targets}
