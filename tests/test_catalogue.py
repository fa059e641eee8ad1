# ----------------------------------------------------------------------------
# test_catalogue.py   catalogue against sign-off list and schematics
# ----------------------------------------------------------------------------

import collections
import itertools
import pathlib
import re
import tomllib

import klayout.db as kdb
import pytest

from mobstone import catalogue, lef, tech

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "signoff" / "primitives.toml"
SCHEMATICS = ROOT / "cells" / "primitives"

ENTRIES = [pytest.param(entry, id=entry.name) for entry in catalogue.PRIMITIVES]


def signoff_cells():
    """Cells listed for sign-off. A missing or garbled file fails the test."""
    shown = SIGNOFF.relative_to(ROOT)
    if not SIGNOFF.is_file():
        pytest.fail(f"{shown} is missing")
    try:
        with SIGNOFF.open("rb") as stream:
            config = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        pytest.fail(f"{shown} is not valid TOML: {error}")
    library = config.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not all(isinstance(name, str) for name in cells):
        pytest.fail(f"{shown} has no [library] cells list of names")
    return cells


def build(entry):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout, entry.build(layout)


def subckt_lines(text):
    """.subckt lines as token lists, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if line.lower().startswith(".subckt")]


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

def test_names_match_signoff_list():
    listed = set(signoff_cells())
    built = set(catalogue.names())
    assert sorted(built - listed) == [], f"not in {SIGNOFF.relative_to(ROOT)}"
    assert sorted(listed - built) == [], "not in the catalogue"


def test_names_are_unique():
    for names in (catalogue.names(), signoff_cells()):
        repeated = [name for name, count in collections.Counter(names).items() if count > 1]
        assert repeated == []
    assert len(catalogue.CELLS) == len(catalogue.PRIMITIVES)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("entry", ENTRIES)
def test_entry_builds(entry):
    layout, cell = build(entry)
    assert cell.name == entry.name
    assert not cell.bbox().empty()
    assert layout.cells() == 1


@pytest.mark.parametrize("entry", ENTRIES)
def test_schematic_ports_follow_lef(entry):
    layout, cell = build(entry)
    pins = re.findall(r"^  PIN (\S+)$", lef.write(cell), re.MULTILINE)
    assert pins == cell.property("ports").split()

    path = SCHEMATICS / f"{entry.name}.spice"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing"
    matches = [tokens for tokens in subckt_lines(path.read_text())
               if len(tokens) > 1 and tokens[1] == entry.name]
    assert len(matches) == 1, f"{path.relative_to(ROOT)} has no single .subckt {entry.name}"

    # parameters follow the ports as name=value
    ports = list(itertools.takewhile(lambda token: "=" not in token and token.lower() != "params:",
                                     matches[0][2:]))
    assert ports == pins


def schematic_models(path):
    """Models named by the instance lines of a hand-written schematic."""
    models = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() == "x" and len(fields) > 2:
            models.update(field.lower() for field in fields if field.lower().startswith("sky130_fd_pr__"))
    return models


@pytest.mark.parametrize("entry", ENTRIES)
def test_schematic_models_follow_catalogue(entry):
    path = SCHEMATICS / f"{entry.name}.spice"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing"
    wanted = {"sky130_fd_pr__" + item[0] for item in entry.expected()}
    assert schematic_models(path) == wanted
