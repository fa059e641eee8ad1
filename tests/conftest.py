# ----------------------------------------------------------------------------
# conftest.py   fixtures shared by the bench tests
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_bench(folder, name):
    """Module of a bench script in benches/FOLDER, with that folder on the path for its own imports."""
    benches = ROOT / "benches" / folder
    path = benches / f"{name}.py"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing")
    if str(benches) not in sys.path:
        sys.path.insert(0, str(benches))
    spec = importlib.util.spec_from_file_location(f"{folder}_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    """Deck header of the typical corner from the kit's combined models."""
    from mobstone import kit

    try:
        text = kit.header("tt", 27)
    except kit.KitError as error:
        pytest.fail(str(error))
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Extracted-style netlists
# ----------------------------------------------------------------------------

def magic_renamed(text, top, keep, parasitics=()):
    """Text of .subckt top flattened and renamed as Magic writes an extraction.

    Instances become X0, X1, ... in a shuffled order, and every net that is
    neither a port nor in keep takes a generated name (a_120_340#). Each
    (net, net, farads) of parasitics is added as a coupling capacitor under
    the new names. The circuit stays the same, so every figure must too.
    """
    import random

    from mobstone.integrator import probe, sheets

    flat = probe.flatten(text, top, sheets.SUBCKTS)
    lines = flat.splitlines()
    header = next(line for line in lines if line.lower().startswith(".subckt"))
    ports = header.split()[2:]
    kept = {name.lower() for name in (*ports, *keep, probe.GROUND)}
    body = [line for line in lines[1:] if line.strip() and not line.startswith(("*", ".")) ]

    names = {}

    def rename(net):
        key = net.lower()
        if key in kept:
            return net
        if key not in names:
            count = len(names) + 1
            names[key] = f"a_{120 * count}_{-37 * count}#".replace("-", "n")
        return names[key]

    renamed = []
    for line in body:
        fields = line.split()
        positional = probe.positional([probe.Token(0, 0, 0, field) for field in fields])
        letter = fields[0][0].upper()
        if letter == "X":
            nodes = [rename(field.text) for field in positional[1:-1]]
            rest = fields[len(positional) - 1:]
        else:
            nodes = [rename(field) for field in fields[1:3]]
            rest = fields[3:]
        renamed.append((letter, nodes, rest))

    random.Random(20261220).shuffle(renamed)
    out = [f"* extracted-style copy of {top}", header]
    counts = {}
    for letter, nodes, rest in renamed:
        number = counts.get(letter, 0)
        counts[letter] = number + 1
        out.append(" ".join([f"{letter}{number}", *nodes, *rest]))
    for index, (first, second, farads) in enumerate(parasitics):
        out.append(f"C{counts.get('C', 0) + index} {rename(first)} {rename(second)} {farads:g}")
    out.append(f".ends {top}")
    return "\n".join(out) + "\n", {old: new for old, new in names.items()}


@pytest.fixture(scope="session")
def integrator_netlist(tmp_path_factory):
    """xschem netlist of the integrator's committed sheet."""
    import shutil

    from mobstone.integrator import schematic

    if shutil.which("xschem") is None or shutil.which("ngspice") is None:
        pytest.fail("xschem and ngspice must be on the path")
    return schematic.netlist(ROOT / "cells" / "integrator" / "integrator.sch", tmp_path_factory.mktemp("xschem"))
