# ----------------------------------------------------------------------------
# substitute.py   extracted cell in place of its schematic subcircuit
# ----------------------------------------------------------------------------

import argparse
import collections
import pathlib
import re
import sys

KEY = re.compile(r"^(\w+)=(\S+)$")


class SubstituteError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------

def joined(text):
    """Lines of a SPICE netlist with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise SubstituteError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def block(lines, name):
    """(first, last) line index of .subckt name ... .ends; exactly one must exist."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[:1] == [".subckt"] and line.split()[1:2] == [name]]
    if len(starts) != 1:
        raise SubstituteError(f"{len(starts)} subcircuits named {name!r}, not one")
    for index in range(starts[0] + 1, len(lines)):
        fields = lines[index].split()
        if fields[:1] == [".subckt"]:
            raise SubstituteError(f"subcircuit {name!r} has no .ends before the next .subckt")
        if fields[:1] == [".ends"]:
            return starts[0], index
    raise SubstituteError(f"subcircuit {name!r} has no .ends")


def ports(lines, name):
    first, _ = block(lines, name)
    return [port.lower() for port in lines[first].split()[2:] if "=" not in port]


def kit_devices(lines, name):
    """(fields, lower-case parameters, model) of each kit device of a subcircuit."""
    first, last = block(lines, name)
    for line in lines[first + 1:last]:
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        models = [field.lower() for field in fields[1:] if "=" not in field and field.startswith("sky130_fd_pr__")]
        if models:
            values = {match.group(1).lower(): match.group(2) for match in map(KEY.match, fields) if match}
            yield fields, values, models[-1]


def units(lines, name):
    """Units of each kit device in a subcircuit, m times nf.

    xschem writes a MIM capacitor's count twice, as MF and m, and only m
    multiplies in the kit's model.
    """
    found = collections.Counter()
    for fields, values, model in kit_devices(lines, name):
        count = 1
        for key in ("m", "mult", "nf"):
            if key == "mult" and "m" in values:
                continue
            if key in values:
                try:
                    count *= int(float(values[key]))
                except ValueError:
                    raise SubstituteError(f"{fields[0]}: {key}={values[key]} is no count") from None
        found[model] += count
    return found


def widths(lines, name, active=False):
    """Total drawn width of each (transistor model, length), um.

    With active, a device whose drain and source are one net (a dummy)
    is left out, as LVS leaves it out.
    """
    found = collections.Counter()
    for fields, values, model in kit_devices(lines, name):
        if "fet_" not in model or (active and fields[1] == fields[3]):
            continue
        try:
            width, length = float(values["w"]), float(values["l"])
            multiple = int(float(values.get("m", values.get("mult", "1"))))
        except (KeyError, ValueError):
            raise SubstituteError(f"{fields[0]}: no readable w, l and m") from None
        found[model, round(length, 4)] += width * multiple
    return found


# ----------------------------------------------------------------------------
# Substitution
# ----------------------------------------------------------------------------

def substitute(netlist, extracted, name):
    """Text of netlist with .subckt name replaced by the one of extracted, ports in the same order."""
    outer, inner = joined(netlist), joined(extracted)
    if ports(outer, name) != ports(inner, name):
        raise SubstituteError(f"ports of {name} differ: {ports(outer, name)} against {ports(inner, name)}")
    first, last = block(outer, name)
    start, stop = block(inner, name)
    return "\n".join(outer[:first] + inner[start:stop + 1] + outer[last + 1:]) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Put an extracted cell in place of its schematic subcircuit.")
    parser.add_argument("netlist", type=pathlib.Path, help="schematic netlist holding the subcircuit")
    parser.add_argument("extracted", type=pathlib.Path, help="extracted netlist of the cell")
    parser.add_argument("--cell", default="ota")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    options = parser.parse_args(argv)
    try:
        text = substitute(options.netlist.read_text(), options.extracted.read_text(), options.cell)
    except (OSError, SubstituteError) as error:
        print(f"substitute: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
