# ----------------------------------------------------------------------------
# probe.py   gate moves and flattening of subcircuit netlists
# ----------------------------------------------------------------------------

import dataclasses
import re

TRANSISTOR = re.compile(r"sky130_fd_pr__\w*[np]fet\w*", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"(?:^|\s)[$;]")
VALUE = r"(?:'[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s'\"{}=])+"
TOKEN = re.compile(r"(?:'[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s'\"{])+|\S+")
PARAMETERS = re.compile(rf"(?:\s*[^\s=]+\s*=\s*{VALUE}(?=\s|$))*\s*")


class NetlistError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Token:
    line: int
    start: int
    end: int
    text: str


# ----------------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------------

def statements(lines):
    """Token lists of the statements in lines, continuation lines joined."""
    found = []
    for index, line in enumerate(lines):
        body = line.rstrip("\r\n")
        comment = INLINE_COMMENT.search(body)
        if comment:
            body = body[:comment.start()]
        stripped = body.lstrip()
        if not stripped or stripped.startswith("*"):
            continue

        tokens = [Token(index, match.start(), match.end(), match.group()) for match in TOKEN.finditer(body)]
        if not stripped.startswith("+"):
            found.append(tokens)
            continue

        if not found:
            raise NetlistError(f"line {index + 1}: continuation line with no statement to continue")
        first = tokens[0]
        if first.text == "+":
            tokens = tokens[1:]
        else:
            tokens[0] = Token(index, first.start + 1, first.end, first.text[1:])
        found[-1].extend(tokens)
    return found


def positional(tokens):
    """Tokens ahead of the first parameter (name=value, name = value or params:)."""
    for index, token in enumerate(tokens):
        following = tokens[index + 1].text if index + 1 < len(tokens) else ""
        if "=" in token.text or following.startswith("=") or token.text.lower() == "params:":
            return tokens[:index]
    return tokens


def parameters_are_well_formed(tokens):
    return PARAMETERS.fullmatch(" ".join(token.text for token in tokens)) is not None


def where(tokens):
    return f"line {tokens[0].line + 1}: {tokens[0].text}"


# ----------------------------------------------------------------------------
# Subcircuit body
# ----------------------------------------------------------------------------

def find_subckt(found, subckt):
    """Index of the .subckt statement and of its .ends."""
    starts = [index for index, tokens in enumerate(found)
              if tokens[0].text.lower() == ".subckt" and len(tokens) > 1 and tokens[1].text.lower() == subckt.lower()]
    if not starts:
        raise NetlistError(f"no .subckt {subckt} in the netlist")
    if len(starts) > 1:
        raise NetlistError(f".subckt {subckt} is defined {len(starts)} times")

    depth = 0
    for index in range(starts[0] + 1, len(found)):
        keyword = found[index][0].text.lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                return starts[0], index
            depth -= 1
    raise NetlistError(f".subckt {subckt} has no .ends")


def own_statements(found, start, end):
    """Statements of the subcircuit itself, nested definitions left out."""
    depth = 0
    for tokens in found[start + 1:end]:
        keyword = tokens[0].text.lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0:
            yield tokens


def transistor(tokens):
    """(instance, gate token) of a sky130 transistor line, or None for any other line."""
    if not tokens[0].text.lower().startswith("x"):
        return None
    if not any(TRANSISTOR.fullmatch(token.text) for token in tokens):
        return None

    nodes = positional(tokens)
    if not TRANSISTOR.fullmatch(nodes[-1].text):
        raise NetlistError(f"{where(tokens)}: the transistor model is not the last field ahead of the parameters")
    if len(nodes) != 6:
        raise NetlistError(f"{where(tokens)}: {len(nodes) - 2} terminals, drain, gate, source and bulk expected")
    if not parameters_are_well_formed(tokens[len(nodes):]):
        raise NetlistError(f"{where(tokens)}: parameters are not all name=value")
    return tokens[0].text, nodes[2]


# ----------------------------------------------------------------------------
# Edit
# ----------------------------------------------------------------------------

def move_gates(text, subckt, ports, expose=()):
    """Move every gate on a net of ports (net -> new port) to its new port.

    The new ports, then the nets of expose, are appended to the .subckt
    line. Returns the edited text and the names of the moved instances.
    """
    ports = {net.lower(): port for net, port in ports.items()}
    expose = list(expose)
    if not ports:
        raise NetlistError("no net to move")
    added = list(ports.values()) + expose
    lowered = [name.lower() for name in added]
    for name in added:
        if not TOKEN.fullmatch(name) or "=" in name or name.startswith(("+", "*")):
            raise NetlistError(f"{name!r} is not a usable port name")
        if lowered.count(name.lower()) > 1:
            raise NetlistError(f"port {name} is named twice")

    lines = text.splitlines(keepends=True)
    found = statements(lines)
    start, end = find_subckt(found, subckt)
    header = positional(found[start])
    existing = {token.text.lower() for token in header[2:]}

    # Nets of the body
    body = list(own_statements(found, start, end))
    nets = set(existing)
    for tokens in body:
        nets.update(token.text.lower() for token in positional(tokens)[1:])
    for port in ports.values():
        if port.lower() in nets:
            raise NetlistError(f"new port {port} is already a net of {subckt}")
    for net in expose:
        if net.lower() in existing:
            raise NetlistError(f"{net} is already a port of {subckt}")
        if net.lower() not in nets:
            raise NetlistError(f"{net} is not a net of {subckt}")

    # Gates
    edits = []
    moved = []
    moved_nets = set()
    for tokens in body:
        device = transistor(tokens)
        if device is None:
            continue
        name, gate = device
        net = gate.text.lower()
        if net in ports:
            edits.append((gate.line, gate.start, gate.end, ports[net]))
            moved.append(name)
            moved_nets.add(net)
    for net in ports:
        if net not in moved_nets:
            raise NetlistError(f"no transistor gate on net {net} in {subckt}")

    # Ports
    last = header[-1]
    edits.append((last.line, last.end, last.end, "".join(f" {name}" for name in added)))

    for line, begin, finish, replacement in sorted(edits, reverse=True):
        lines[line] = lines[line][:begin] + replacement + lines[line][finish:]
    return "".join(lines), moved


def subckt_ports(text, subckt):
    """Ports of subckt, in the order of its .subckt line."""
    found = statements(text.splitlines(keepends=True))
    start, _ = find_subckt(found, subckt)
    return [token.text for token in positional(found[start])[2:]]


def transistors(text, subckt):
    """{instance: model without the kit prefix} of the sky130 transistors of subckt."""
    found = statements(text.splitlines(keepends=True))
    start, end = find_subckt(found, subckt)
    models = {}
    for tokens in own_statements(found, start, end):
        if transistor(tokens) is None:
            continue
        model = positional(tokens)[-1].text.lower()
        models[tokens[0].text.upper()] = model.removeprefix("sky130_fd_pr__")
    return models


# ----------------------------------------------------------------------------
# Flatten
# ----------------------------------------------------------------------------

KIT_PREFIX = "sky130_fd_pr__"
GROUND     = "0"


@dataclasses.dataclass(frozen=True)
class Definition:
    name: str
    ports: tuple
    body: tuple


def definitions(found):
    """{lowered name: Definition} of every .subckt in found."""
    names = []
    for tokens in found:
        if tokens[0].text.lower() == ".subckt":
            header = positional(tokens)
            if len(header) < 2:
                raise NetlistError(f"{where(tokens)} has no name")
            names.append(header[1].text)

    spans = {}
    for name in names:
        spans.setdefault(name.lower(), (name, *find_subckt(found, name)))

    # Nesting and stray .ends
    for name, start, end in spans.values():
        for other, inner, _ in spans.values():
            if start < inner < end:
                raise NetlistError(f".subckt {other} is defined inside .subckt {name}, which is not supported")
    closing = {end for _, _, end in spans.values()}
    for index, tokens in enumerate(found):
        if tokens[0].text.lower() == ".ends" and index not in closing:
            raise NetlistError(f"{where(tokens)} closes no .subckt")

    defined = {}
    for key, (name, start, end) in spans.items():
        tail = positional(found[end])
        if len(tail) > 1 and tail[1].text.lower() != key:
            raise NetlistError(f"{where(found[end])} {tail[1].text} closes .subckt {name}")
        header = positional(found[start])
        if len(header) < len(found[start]):
            raise NetlistError(f"{where(found[start])} {name}: parameters on a .subckt line are not supported")
        ports = tuple(token.text for token in header[2:])
        lowered = [port.lower() for port in ports]
        for port in ports:
            if lowered.count(port.lower()) > 1:
                raise NetlistError(f".subckt {name} names port {port} twice")
        defined[key] = Definition(name, ports, tuple(own_statements(found, start, end)))
    return defined


def joined(path, name):
    return f"{path}_{name}" if path else name


class Flattener:
    """Leaf lines of a hierarchy and the owners of their net and instance names."""

    def __init__(self, defined, transparent=()):
        self.defined = defined
        self.transparent = {name.lower() for name in transparent}
        self.lines = []
        self.nets = {}
        self.instances = {}

    def claim(self, names, name, identity, origin):
        # Two different nets (or instances) that flatten to one name would be
        # shorted together silently, so every name keeps its first owner.
        owner = names.setdefault(name.lower(), (identity, origin))
        if owner[0] != identity:
            kind = "net" if names is self.nets else "instance"
            raise NetlistError(f"flattened {kind} {name} ({origin}) collides with {owner[1]}")

    # A name's owner is its place in the hierarchy (scope), which differs
    # from the path that names it inside a transparent instance.
    def net(self, token, path, binding, scope):
        key = token.text.lower()
        if key in binding:
            return binding[key]
        if key == GROUND:
            return token.text
        name = joined(path, token.text)
        self.claim(self.nets, name, (scope.lower(), key), f"{token.text} in {scope or 'the top'}")
        return name

    def leaf(self, tokens, name, nodes, rest, path, binding, scope):
        self.claim(self.instances, name, (scope.lower(), tokens[0].text.lower()),
                   f"{tokens[0].text} in {scope or 'the top'}")
        fields = [name] + [self.net(node, path, binding, scope) for node in nodes] + [token.text for token in rest]
        self.lines.append(" ".join(fields))

    def expand(self, cell, path, binding, stack, scope=""):
        for tokens in cell.body:
            name = tokens[0].text
            letter = name[0].lower()

            # Dot statements
            if letter == ".":
                raise NetlistError(f"{where(tokens)} inside .subckt {cell.name} is not supported")

            # Subcircuit instances and kit devices
            if letter == "x":
                fields = positional(tokens)
                if len(fields) < 2:
                    raise NetlistError(f"{where(tokens)} has no model")
                model = fields[-1].text
                child = self.defined.get(model.lower())
                if child is None:
                    if not model.lower().startswith(KIT_PREFIX):
                        raise NetlistError(f"{where(tokens)}: model {model} is neither a .subckt of the netlist "
                                           f"nor a {KIT_PREFIX} device")
                    # terminal count of kit transistors
                    transistor(tokens)
                    if len(fields) < 3 or not parameters_are_well_formed(tokens[len(fields):]):
                        raise NetlistError(f"{where(tokens)}: expected nodes, model, then name=value parameters")
                    self.leaf(tokens, joined(path, name), fields[1:-1], tokens[len(fields) - 1:], path, binding,
                              scope)
                    continue

                if len(fields) < len(tokens):
                    raise NetlistError(f"{where(tokens)}: parameters on an instance of .subckt {child.name} "
                                       f"are not supported")
                nodes = fields[1:-1]
                if len(nodes) != len(child.ports):
                    raise NetlistError(f"{where(tokens)}: {len(nodes)} nodes on {name}, "
                                       f".subckt {child.name} has {len(child.ports)} ports")
                if child.name.lower() in (entry.lower() for entry in stack):
                    chain = " -> ".join([*stack, child.name])
                    raise NetlistError(f"{where(tokens)}: recursive instance of .subckt {child.name} ({chain})")
                inner = {port.lower(): self.net(node, path, binding, scope) for port, node in zip(child.ports, nodes)}
                inside = path if child.name.lower() in self.transparent else joined(path, name)
                self.expand(child, inside, inner, [*stack, child.name], joined(scope, name))
                continue

            # Two-terminal elements
            if letter in "rcl":
                nodes = tokens[1:3]
                if len(tokens) < 4 or any("=" in node.text for node in nodes):
                    raise NetlistError(f"{where(tokens)}: expected two nodes and a value")
                if not parameters_are_well_formed(tokens[len(positional(tokens)):]):
                    raise NetlistError(f"{where(tokens)}: parameters are not all name=value")
                if path:
                    name = "_".join(part for part in (name[0], path, name[1:]) if part)
                self.leaf(tokens, name, nodes, tokens[3:], path, binding, scope)
                continue

            raise NetlistError(f"{where(tokens)}: element {name[0]} of {name} inside .subckt {cell.name} "
                               f"is not supported, only X, R, C and L")


def flatten(text, top, transparent=()):
    """Text of .subckt top with every instance of a .subckt of the text expanded.

    A child is copied under the name of the instance that calls it (its
    path, xa_xb for xb inside xa). Its X lines become path_name (xa_xb_XM1),
    and its R, C and L lines keep their letter in front, as letter_path_rest
    (R1 becomes R_xa_xb_1). Ports take the nets of the instance line, ground
    (0) is global, and every other net becomes path_net (xa_xb_n1). Leaves are
    X lines of sky130_fd_pr__ models, and R, C and L lines, written one
    statement a line in depth-first order. An instance of a .subckt named in
    transparent adds nothing to the path, so its devices and inner nets keep
    the names they would have in one flat sheet.
    """
    found = statements(text.splitlines())
    defined = definitions(found)
    root = defined.get(top.lower())
    if root is None:
        raise NetlistError(f"no .subckt {top} in the netlist")

    flattener = Flattener(defined, transparent)
    for port in root.ports:
        flattener.claim(flattener.nets, port, ("", port.lower()), f"port {port} of {root.name}")
    flattener.expand(root, "", {}, [root.name])
    if not flattener.lines:
        raise NetlistError(f".subckt {root.name} holds no devices to flatten")

    header = " ".join([".subckt", root.name, *root.ports])
    return "\n".join([f"* flattened from {root.name}", header, *flattener.lines, f".ends {root.name}"]) + "\n"
