# ----------------------------------------------------------------------------
# schematic.py   xschem netlist and device sizes of the OTA
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

from mobstone.checks import devices

RCFILE  = pathlib.Path("sky130A/libs.tech/xschem/xschemrc")

# The MIM symbol has no mult, its multiplier is MF
MULTIPLIER = {
    "sky130_fd_pr/nfet_01v8.sym":    "mult",
    "sky130_fd_pr/pfet_01v8.sym":    "mult",
    "sky130_fd_pr/nfet_01v8_lvt.sym": "mult",
    "sky130_fd_pr/pfet_01v8_lvt.sym": "mult",
    "sky130_fd_pr/cap_mim_m3_1.sym": "MF",
}
# spiceprefix of the PDK symbol templates
DEFAULT_PREFIX = "X"
SIZE_KEYS      = ("w", "l", "m")

# xschem exits with 0 on a garbled file or a missing symbol, so its log is
# searched for these messages as well, the most telling first.
LOG_PROBLEMS = (
    (re.compile(r"unable to open file: (\S+)"),               "cannot open {}"),
    (re.compile(r"malformed \{\.\.\.\} string input, (.*)"),  "malformed file, {}"),
    (re.compile(r"Symbol not found: (\S+)"),                  "symbol {} not found"),
    (re.compile(r"^SKIP RECORD\n(.*)", re.MULTILINE),         "unreadable record {!r}"),
    (re.compile(r"^Error: (.*)", re.MULTILINE),               "{}"),
)
LOG_NOISE      = ("Using run time directory", "Sourcing ")
TRANSCRIPT_MAX = 30

RECORD_BLOCKS = {"v": 1, "G": 1, "K": 1, "V": 1, "S": 1, "E": 1, "F": 1,
                 "L": 1, "B": 1, "P": 1, "A": 1, "N": 1, "T": 2, "C": 2,
                 "[": 0, "]": 0}
ATTRIBUTE = re.compile(r'([A-Za-z_][\w.]*)=("(?:\\.|[^"\\])*"|[^\s"]*)')
FIELD     = re.compile(r"""(?:[^\s'"]|'[^']*'|"[^"]*")+""")


@dataclasses.dataclass(frozen=True)
class Device:
    model: str
    nodes: tuple
    parameters: dict


@dataclasses.dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: dict


# ----------------------------------------------------------------------------
# Schematic records
# ----------------------------------------------------------------------------

def brace_block(text, start, where):
    """End of the {...} block opening at start, one past its closing brace."""
    depth = 0
    position = start
    while position < len(text):
        character = text[position]
        if character == "\\":
            position += 2
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position + 1
        position += 1
    raise ValueError(f"{where}: unbalanced braces from offset {start}")


def records(text, where):
    """(kind, bare fields, [(start, end) inside each block]) of each record in a .sch or .sym."""
    found = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return found

        kind = text[position]
        if kind not in RECORD_BLOCKS:
            line = text.count("\n", 0, position) + 1
            raise ValueError(f"{where}:{line}: {kind!r} does not start an xschem record")
        position += 1

        fields, blocks = [], []
        while len(blocks) < RECORD_BLOCKS[kind]:
            start = position
            while position < len(text) and text[position] not in "{\n":
                position += 1
            fields += text[start:position].split()
            if position >= len(text) or text[position] != "{":
                line = text.count("\n", 0, position) + 1
                raise ValueError(f"{where}:{line}: {kind} record is cut short")
            end = brace_block(text, position, where)
            blocks.append((position + 1, end - 1))
            position = end
        found.append((kind, fields, blocks))


def attributes(text, offset=0):
    """{key: (value, start, end)} of an xschem property string, quotes removed."""
    found = {}
    for match in ATTRIBUTE.finditer(text):
        value = match[2]
        if value.startswith('"'):
            value = re.sub(r"\\(.)", r"\1", value[1:-1])
        found[match[1]] = (value, offset + match.start(2), offset + match.end(2))
    return found


def instances(sch):
    """Text of a .sch and {netlist name: (multiplier key, attributes, end of properties)}."""
    sch = pathlib.Path(sch)
    if not sch.is_file():
        raise FileNotFoundError(f"{sch}: no such file")
    text = sch.read_text()

    found = {}
    for kind, _, blocks in records(text, sch):
        if kind != "C":
            continue
        (symbol_start, symbol_end), (start, end) = blocks
        symbol = text[symbol_start:symbol_end].strip()
        if symbol not in MULTIPLIER:
            continue
        properties = attributes(text[start:end], start)
        if "name" not in properties:
            raise ValueError(f"{sch}: a {symbol} instance has no name")
        prefix = properties["spiceprefix"][0] if "spiceprefix" in properties else DEFAULT_PREFIX
        name = prefix + properties["name"][0]
        if name in found:
            raise ValueError(f"{sch}: {name} is placed twice")
        found[name] = (MULTIPLIER[symbol], properties, end)
    if not found:
        raise ValueError(f"{sch}: no nfet, pfet or MIM instances")
    return text, found


# ----------------------------------------------------------------------------
# Sizes in the schematic
# ----------------------------------------------------------------------------

def positive(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}={text} is not a number") from None
    if value <= 0:
        raise ValueError(f"{what}={text} is not positive")
    return value


def count(value, what):
    value = positive(value, what)
    if not value.is_integer():
        raise ValueError(f"{what}={value} is not a whole number")
    return int(value)


def read_sizes(sch):
    _, found = instances(sch)
    sizes = {}
    for name, (multiplier, properties, _) in found.items():
        missing = [key for key in ("W", "L", multiplier) if key not in properties]
        if missing:
            raise ValueError(f"{sch}: {name} has no {', '.join(missing)}")
        sizes[name] = {
            "w": positive(properties["W"][0], f"{sch}: {name} W"),
            "l": positive(properties["L"][0], f"{sch}: {name} L"),
            "m": count(properties[multiplier][0], f"{sch}: {name} {multiplier}"),
        }
    return sizes


def write_sizes(sch, sizes):
    text, found = instances(sch)
    unknown = sorted(set(sizes) - set(found))
    if unknown:
        raise KeyError(f"{sch}: no instance {', '.join(unknown)}")

    edits = []
    for name, values in sizes.items():
        extra = sorted(set(values) - set(SIZE_KEYS))
        if extra:
            raise ValueError(f"{name}: {', '.join(extra)} is not one of w, l, m")
        multiplier, properties, end = found[name]
        for key, attribute in zip(SIZE_KEYS, ("W", "L", multiplier)):
            if key not in values:
                continue
            if key == "m":
                value = str(count(values[key], f"{name} {attribute}"))
            else:
                value = f"{positive(values[key], f'{name} {attribute}'):.12g}"
            if attribute in properties:
                _, start, stop = properties[attribute]
                edits.append((start, stop, value))
            else:
                edits.append((end, end, f" {attribute}={value}"))

    for start, stop, value in sorted(edits, reverse=True):
        text = text[:start] + value + text[stop:]
    pathlib.Path(sch).write_text(text)


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------

def parse_netlist(spice):
    """First subcircuit of a SPICE netlist with its X instances."""
    spice = pathlib.Path(spice)
    name, ports, found = None, None, {}
    for line_number, statement in devices.statements(spice):
        where = f"{spice}:{line_number}"
        fields = FIELD.findall(statement)
        keyword = fields[0].lower()

        if keyword == ".subckt":
            if name is not None:
                raise ValueError(f"{where}: second .subckt, one expected")
            if len(fields) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            name, ports = fields[1], tuple(field for field in fields[2:] if "=" not in field)
        elif keyword == ".ends":
            break
        elif keyword.startswith("."):
            continue
        elif name is None:
            raise ValueError(f"{where}: {fields[0]} outside any .subckt")
        elif keyword.startswith("x"):
            first = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
            positional, named = fields[1:first], fields[first:]
            stray = [field for field in named if "=" not in field]
            if stray:
                raise ValueError(f"{where}: {fields[0]}: {stray[0]} follows the parameters")
            if len(positional) < 2:
                raise ValueError(f"{where}: {fields[0]}: nodes and a model expected")
            if fields[0] in found:
                raise ValueError(f"{where}: {fields[0]} appears twice")
            parameters = {}
            for field in named:
                key, _, value = field.partition("=")
                parameters[key.lower()] = value
            found[fields[0]] = Device(positional[-1], tuple(positional[:-1]), parameters)
        else:
            raise ValueError(f"{where}: {fields[0]} is not an X instance")

    if name is None:
        raise ValueError(f"{spice}: no .subckt")
    return Subcircuit(name, ports, found)


def netlist_sizes(spice):
    subcircuit = parse_netlist(spice)
    sizes = {}
    for name, device in subcircuit.devices.items():
        if not device.model.startswith(devices.PREFIX):
            continue
        missing = [key for key in SIZE_KEYS if key not in device.parameters]
        if missing:
            raise ValueError(f"{spice}: {name} has no {', '.join(missing)}")
        sizes[name] = {
            "w": positive(device.parameters["w"], f"{spice}: {name} W"),
            "l": positive(device.parameters["l"], f"{spice}: {name} L"),
            "m": count(device.parameters["m"], f"{spice}: {name} m"),
        }
    if not sizes:
        raise ValueError(f"{spice}: no {devices.PREFIX} devices")
    return sizes


# ----------------------------------------------------------------------------
# xschem
# ----------------------------------------------------------------------------

def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, the sky130A xschemrc cannot be found")
    path = pathlib.Path(root) / RCFILE
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file, PDK_ROOT holds no sky130A xschem setup")
    return path


def netlist(sch, out_folder):
    sch = pathlib.Path(sch).resolve()
    if not sch.is_file():
        raise FileNotFoundError(f"{sch}: no such file")
    program = shutil.which("xschem")
    if program is None:
        raise RuntimeError("xschem is not on the PATH")
    settings = rcfile()

    out_folder = pathlib.Path(out_folder).resolve()
    out_folder.mkdir(parents=True, exist_ok=True)
    spice = out_folder / f"{sch.stem}.spice"
    spice.unlink(missing_ok=True)

    # Each run gets a throwaway HOME, so that the files xschem keeps under
    # .xschem neither come from nor end up in the user's own.
    with tempfile.TemporaryDirectory(prefix="xschem") as home:
        home = pathlib.Path(home)
        (home / ".xschem").mkdir()
        log = home / "xschem.log"
        command = [
            program, "-n", "-s", "-q", "-x",
            "-l", str(log),
            "--rcfile", str(settings),
            "--tcl", f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{sch.parent}",
            "-o", str(out_folder),
            "-N", spice.name,
            str(sch),
        ]
        environment = dict(os.environ, HOME=str(home))
        result = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        log_text = log.read_text() if log.is_file() else ""

    lines = [line for part in (result.stdout, result.stderr, log_text) for line in part.splitlines()
             if line.strip() and not line.startswith(LOG_NOISE)]
    if len(lines) > TRANSCRIPT_MAX:
        lines[TRANSCRIPT_MAX:] = [f"... {len(lines) - TRANSCRIPT_MAX} more lines"]
    transcript = "\n".join(lines)

    def failure(reason):
        return RuntimeError(f"xschem failed to netlist {sch}: {reason}\n{transcript}".rstrip())

    for pattern, reason in LOG_PROBLEMS:
        match = pattern.search(log_text)
        if match:
            raise failure(reason.format(match[1].strip()))
    if result.returncode != 0:
        raise failure(f"exit status {result.returncode}")
    if not spice.is_file():
        raise failure(f"no {spice.name} written")
    if "IS MISSING" in spice.read_text():
        raise failure("a symbol is missing")
    try:
        subcircuit = parse_netlist(spice)
    except ValueError as error:
        raise failure(str(error)) from None
    if subcircuit.name != sch.stem or not subcircuit.ports or not subcircuit.devices:
        raise failure(f"no .subckt {sch.stem} with ports and devices in {spice}")
    return spice


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Netlist an xschem schematic as a subcircuit.")
    parser.add_argument("schematic", help="xschem .sch file")
    parser.add_argument("--out", default="build/xschem", help="folder for the netlist")
    options = parser.parse_args(argv)

    try:
        path = netlist(options.schematic, options.out)
    except (FileNotFoundError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
