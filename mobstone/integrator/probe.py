# ----------------------------------------------------------------------------
# probe.py   move transistor gates of a subcircuit to new ports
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
