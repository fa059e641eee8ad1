# ----------------------------------------------------------------------------
# kit.py   model sections of the kit's combined library
# ----------------------------------------------------------------------------

# ngspice reads the files of every section of a library when a deck says
# `.lib FILE NAME`, so each such run of the combined library spends about
# 9 s before it simulates (12.9 s against 3.5 s for the operating-point
# bench at tt). Own decks therefore take the lines of the one section they
# need, with its includes made absolute: the same parameters and model
# files, read once.

import os
import pathlib
import re

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class KitError(Exception):
    pass


def library():
    """Path of the combined library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = pathlib.Path(root) / LIBRARY
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    return path


def section(name, path=None):
    """Lines of `.lib name` ... `.endl name` of the library, each include made absolute.

    A missing section, one without its `.endl`, a nested `.lib` and an
    include whose file is missing raise KitError.
    """
    path = library() if path is None else pathlib.Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    opening = [index for index, line in enumerate(lines) if line.split()[:2] == [".lib", name]]
    if len(opening) != 1:
        raise KitError(f"{path}: {len(opening)} sections named {name!r}, not one")
    body = []
    for line in lines[opening[0] + 1:]:
        fields = line.split()
        if fields[:1] == [".endl"]:
            if fields[1:] not in ([], [name]):
                raise KitError(f"{path}: section {name!r} ends as {line.strip()!r}")
            return body
        if fields[:1] == [".lib"]:
            raise KitError(f"{path}: section {name!r} holds {line.strip()!r}, which is not read here")
        found = INCLUDE.match(line.strip())
        if found:
            target = (path.parent / found.group(1).strip("\"'")).resolve()
            if not target.is_file():
                raise KitError(f"{path}: section {name!r} includes {target}, which is missing")
            line = f".include {target}"
        body.append(line)
    raise KitError(f"{path}: section {name!r} has no .endl")


def header(name, temperature, vdd=1.8, title=None):
    """Deck header of one corner: the section's lines, the temperature and vdd."""
    first = f"* {title or f'header, {name} {temperature:g} C'}"
    return "\n".join([first, *section(name), f".temp {temperature:g}", f".param vdd={vdd:g}"]) + "\n"
