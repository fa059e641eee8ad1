# ----------------------------------------------------------------------------
# oppoint.py   operating point of the OTA inside the integrator
# ----------------------------------------------------------------------------

import sys

import harness

from mobstone.integrator import match, oppoint, schematic, sizing

REFERENCE = harness.ROOT / "build" / "xschem" / f"{harness.SUBCKT}.spice"
FINGERS   = "oppoint_fingers.txt"
BINDING   = "oppoint_binding.txt"


def bindings(setting, devices):
    """{device: Binding} of the OTA's devices in the netlist under test, and the models of its transistors."""
    if not REFERENCE.is_file():
        raise harness.BenchError(f"{REFERENCE}: no such file, run make schematics")
    prefix = f"{harness.OTA}_"
    try:
        reference = match.transistors(REFERENCE.read_text(), harness.SUBCKT)
    except match.MatchError as error:
        raise harness.BenchError(f"{REFERENCE}: {error}") from None
    try:
        netlist = match.transistors(setting.netlist.read_text(), harness.SUBCKT)
        found = match.bind(reference, netlist, [prefix + name for name in devices])
    except match.MatchError as error:
        raise harness.BenchError(f"{setting.netlist}: {error}") from None
    models = {transistor.name: transistor.kind for transistor in netlist}
    return {name: found[prefix + name] for name in devices}, models


def run(setting):
    lines, _ = harness.circuit(setting)
    expected = oppoint.saturated(schematic.read_sizes(sizing.SCHEMATIC))
    bound, models = bindings(setting, expected)
    fingers = {name: models[name] for binding in bound.values() for name in binding.names}
    (setting.folder / BINDING).write_text(
        "".join(f"{device:<6}  {' '.join(name + ('~' if swapped else '') for name, swapped in binding.fingers)}\n"
                for device, binding in bound.items()))

    # Operating point of every finger
    raw = setting.folder / FINGERS
    raw.unlink(missing_ok=True)
    (setting.folder / oppoint.OUTPUT).unlink(missing_ok=True)
    control = ["set numdgt=10", "op", *oppoint.control(fingers, "xdut.", FINGERS)]
    harness.simulate(setting.folder, "oppoint",
                     harness.deck(f"operating point, corner {setting.corner}", lines, control))
    if not raw.is_file():
        raise harness.BenchError(f"{raw.name} was not written")

    # Fingers back into devices
    try:
        measured = oppoint.parse(raw.read_text())
        points = oppoint.combine(measured, {device: binding.fingers for device, binding in bound.items()})
        verdict = oppoint.judge(points, expected, oppoint.headroom_limit())
    except oppoint.OperatingPointError as error:
        raise harness.BenchError(f"{raw.name}: {error}") from None
    (setting.folder / oppoint.OUTPUT).write_text(oppoint.write(points[name] for name in expected))
    (setting.folder / "oppoint_table.txt").write_text(oppoint.table(points, expected) + "\n")
    print(f"note: least headroom {verdict.worst.name}", file=sys.stderr)
    return {"headroom_mv": verdict.worst.headroom * 1e3}


if __name__ == "__main__":
    sys.exit(harness.main(run))
