# ----------------------------------------------------------------------------
# devices.py   transistors of an extracted netlist
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import pathlib
import re
import sys

from mobstone import catalogue, tech

PREFIX = "sky130_fd_pr__"
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
CAPACITOR = re.compile(r"sky130_fd_pr__cap_mim_m3_1", re.IGNORECASE)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
TOLERANCE = 0.01

# models of the library, each transistor with its well
TRANSISTORS = {info["model"]: info["well"] for info in tech.DEVICES.values()}
KNOWN = {name[len(PREFIX):] for name in TRANSISTORS} | {"cap_mim_m3_1"}

SCALE = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "mil": 25.4e-6,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}

HEADINGS = ("model", "gate", "terminals", "bulk", "w (um)", "l (um)", "fingers")
TEXT_COLUMNS = 4


@dataclasses.dataclass(frozen=True)
class Device:
    model: str
    gate: str
    terminals: tuple
    bulk: str
    w: float
    l: float
    fingers: int


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def number(text):
    """Value of a SPICE number and whether it carried an SI suffix, or None."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match[1])
    if match[2]:
        return value * SCALE[match[2].lower()], True
    return value, False


def statements(path):
    """(line number, text) of each statement, continuations joined."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    if not text.strip():
        raise ValueError(f"{path}: empty file")

    found = []
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith("+"):
            if not found:
                raise ValueError(f"{path}:{line_number}: continuation line with no statement to continue")
            start, previous = found[-1]
            found[-1] = (start, f"{previous} {line[1:].strip()}")
        else:
            found.append((line_number, line))
    return found


def length(text, key, where):
    # A bare w or l is read in microns, as Magic writes it for the sky130
    # models. A value with an SI suffix (0.5u, 500n) is in metres.
    value, suffixed = number(text)
    if suffixed:
        value *= 1e6

    # Rounded to 1 pm so that 0.5, 0.5u and 500n group as one device
    value = round(value, 6)
    if value <= 0:
        raise ValueError(f"{where}: {key}={text} is not a positive length")
    return value


def instance(fields, where):
    """Grouping key (model, gate, terminals, bulk, w, l) of one transistor or MIM line.

    A transistor's drain and source are sorted, because they are
    interchangeable. A capacitor keeps its top plate first and has no gate
    or bulk ("-").
    """
    name = fields[0]
    nets = []
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or number(value) is None:
                raise ValueError(f"{where}: {name}: {field} is not a numeric parameter")
            parameters[key.lower()] = value
        elif parameters:
            raise ValueError(f"{where}: {name}: {field} follows the parameters")
        else:
            nets.append(field)

    model = nets.pop() if nets else "(none)"
    if TRANSISTOR.fullmatch(model):
        if model.lower() not in TRANSISTORS:
            known = ", ".join(sorted(TRANSISTORS))
            raise ValueError(f"{where}: {name}: model {model} is not a transistor of the library ({known})")
        if len(nets) != 4:
            raise ValueError(f"{where}: {name}: {len(nets)} terminals, drain, gate, source and bulk expected")
    elif CAPACITOR.fullmatch(model):
        if len(nets) != 2:
            raise ValueError(f"{where}: {name}: {len(nets)} terminals, top and bottom plate expected")
    else:
        raise ValueError(f"{where}: {name}: model {model} is not a {PREFIX} nfet, pfet or cap_mim_m3_1")
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"{where}: {name}: no {key}")

    # The finger or unit count is the number of lines, so lines that stand
    # for several devices are refused rather than counted once.
    for key in ("m", "mult", "nf"):
        if key in parameters and number(parameters[key])[0] != 1:
            raise ValueError(f"{where}: {name}: {key}={parameters[key]} is not supported, one line a device expected")

    if len(nets) == 2:
        terminals, gate, bulk = tuple(nets), "-", "-"
    else:
        drain, gate, source, bulk = nets
        terminals = tuple(sorted((drain, source)))
    return (
        model.lower(),
        gate,
        terminals,
        bulk,
        length(parameters["w"], "w", where),
        length(parameters["l"], "l", where),
    )


def passive(fields, where):
    """Check one capacitor or resistor line: name, two nodes and a value."""
    name = fields[0]
    for field in fields[1:]:
        if "=" in field:
            raise ValueError(f"{where}: {name}: {field} is a parameter, a bare value expected")
    if len(fields) != 4:
        raise ValueError(f"{where}: {name}: {len(fields) - 1} fields, two nodes and a value expected")

    parsed = number(fields[3])
    if parsed is None:
        raise ValueError(f"{where}: {name}: value {fields[3]} is not a number")
    if parsed[0] <= 0:
        raise ValueError(f"{where}: {name}: value {fields[3]} is not positive")


def read(path):
    """Devices of a flat extracted netlist, parallel fingers merged."""
    path = pathlib.Path(path)
    found = statements(path)
    if not any(text.split()[0].lower() == ".subckt" for _, text in found):
        raise ValueError(f"{path}: no .subckt")

    subcircuit = None
    opened = False
    fingers = {}
    for line_number, text in found:
        where = f"{path}:{line_number}"
        fields = text.split()
        keyword = fields[0].lower()

        if keyword == ".subckt":
            if subcircuit is not None:
                raise ValueError(f"{where}: .subckt inside .subckt {subcircuit}")
            if opened:
                raise ValueError(f"{where}: second .subckt, a flat netlist holds one")
            if len(fields) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            subcircuit = fields[1]
            opened = True
        elif keyword == ".ends":
            if subcircuit is None:
                raise ValueError(f"{where}: .ends outside any .subckt")
            subcircuit = None
        elif keyword == ".end" and subcircuit is None:
            break
        elif subcircuit is None:
            raise ValueError(f"{where}: {fields[0]} outside any .subckt")
        elif keyword[0] in "cr":
            passive(fields, where)
        elif keyword[0] in "xm":
            key = instance(fields, where)
            fingers[key] = fingers.get(key, 0) + 1
        else:
            raise ValueError(f"{where}: {fields[0]} is not a transistor, MIM, capacitor or resistor")

    if subcircuit is not None:
        raise ValueError(f"{path}: .subckt {subcircuit} has no .ends")
    if not fingers:
        raise ValueError(f"{path}: no transistors or MIM capacitors")
    return [Device(*key, fingers=count) for key, count in fingers.items()]


# ----------------------------------------------------------------------------
# Report and comparison
# ----------------------------------------------------------------------------

def table(devices):
    rows = [HEADINGS]
    for device in devices:
        rows.append((
            device.model,
            device.gate,
            " ".join(device.terminals),
            device.bulk,
            f"{device.w:.3f}",
            f"{device.l:.3f}",
            str(device.fingers),
        ))
    widths = [max(len(row[column]) for row in rows) for column in range(len(HEADINGS))]

    lines = []
    for row in rows:
        cells = []
        for column, (text, width) in enumerate(zip(row, widths)):
            cells.append(text.ljust(width) if column < TEXT_COLUMNS else text.rjust(width))
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)


def report(path):
    return table(read(path))


DUMMY = "dummy"


def is_dummy(device):
    """A dummy has its channel or its plates shorted, both on one net."""
    return device.terminals[0] == device.terminals[1]


def model_name(device):
    """Model of a catalogue device name, with or without the kit's prefix."""
    model = device.lower() if isinstance(device, str) else ""
    if model.startswith(PREFIX):
        model = model[len(PREFIX):]
    if model not in KNOWN:
        raise ValueError(f"device: {device!r} is not one of {', '.join(sorted(KNOWN))}")
    return PREFIX + model


def flavour_hint(devices, model, net):
    """Devices of the other threshold flavours where the entry found none, as a note, else empty."""
    if model not in TRANSISTORS:
        return ""
    others = sorted(other for other, well in TRANSISTORS.items()
                    if well == TRANSISTORS[model] and other != model and claimed(devices, other, net))
    return f"; {' and '.join(others)} found instead" if others else ""


def claimed(devices, device, net=None):
    """Devices that one catalogue entry stands for, whatever their size.

    With `net` the entry is the device whose drain, source or plate is that net,
    or with "dummy" the shorted dummies. Without it the entry is every
    device of its model.
    """
    model = model_name(device)
    matching = [item for item in devices if item.model == model]
    if net == DUMMY:
        return [item for item in matching if is_dummy(item)]
    if net is not None:
        return [item for item in matching if not is_dummy(item) and net in item.terminals]
    return matching


def compare(devices, device, w, l, fingers, net=None):
    """Mismatches between the devices read and one catalogue entry.

    The entry must claim exactly one device, except that the shorted
    dummies are counted together as one.
    """
    model = model_name(device)
    matching = claimed(devices, device, net)
    if net == DUMMY:
        if not matching:
            return [f"no shorted {model} dummies, {fingers} expected{flavour_hint(devices, model, net)}"]
        first = matching[0]
        if any((item.w, item.l) != (first.w, first.l) for item in matching):
            return [f"{model} dummies of more than one size"]
        matching = [dataclasses.replace(first, fingers=sum(item.fingers for item in matching))]
    if len(matching) != 1:
        where = f" on {net}" if net else ""
        hint = flavour_hint(devices, model, net) if not matching else ""
        return [f"{len(matching)} {model} devices{where}, exactly one expected{hint}"]

    found = matching[0]
    problems = []
    for key, value, asked in (("w", found.w, w), ("l", found.l, l)):
        if abs(value - asked) > TOLERANCE * asked:
            problems.append(f"{key} {value:g} um, catalogue {asked:g} um")
    if found.fingers != fingers:
        problems.append(f"{found.fingers} fingers, catalogue {fingers}")
    return problems


def mismatches(devices, expected):
    """Problems of every catalogue entry, then of every device no entry claims."""
    problems = []
    taken = set()
    for device, w, l, fingers, *net in expected:
        problems += compare(devices, device, w, l, fingers, *net)
        taken.update(claimed(devices, device, *net))

    for item in devices:
        if item not in taken:
            problems.append(
                f"{item.model} gate {item.gate} terminals {' '.join(item.terminals)}"
                f" w {item.w:g} um l {item.l:g} um {item.fingers} fingers,"
                " no catalogue entry claims it"
            )
    return problems


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def check(folder):
    """Compare every catalogue cell that holds transistors with its netlist in folder."""
    width = max(len(name) for name in catalogue.names())
    failed = 0
    for name in catalogue.names():
        path = folder / f"{name}.spice"
        expected = catalogue.CELLS[name].expected()
        if not expected:
            print(f"{name:<{width}}  no transistors in the cell, not compared")
            continue
        try:
            problems = mismatches(read(path), expected)
        except FileNotFoundError as error:
            problems = [f"{error}, run make to extract it"]
        except ValueError as error:
            problems = [str(error)]

        if problems:
            failed += 1
        for problem in problems or ["ok"]:
            print(f"{name:<{width}}  {problem}")

    print(f"{len(catalogue.names())} cells read, {failed} failed")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Report the transistors of extracted netlists.")
    parser.add_argument("netlists", nargs="*", help="extracted SPICE netlists")
    parser.add_argument("--check", action="store_true", help="compare every catalogue cell with its netlist")
    parser.add_argument("--folder", default="build/extracted", help="extracted netlists for --check")
    options = parser.parse_args(argv)

    if options.check:
        if options.netlists:
            parser.error("--check takes no netlists, it reads the folder")
        return check(pathlib.Path(options.folder))
    if not options.netlists:
        parser.error("no netlists given")

    status = 0
    for index, path in enumerate(options.netlists):
        try:
            text = report(path)
        except (FileNotFoundError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        if index:
            print()
        print(path)
        print(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
