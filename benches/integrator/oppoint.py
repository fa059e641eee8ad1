# ----------------------------------------------------------------------------
# oppoint.py   operating point of the OTA inside the integrator
# ----------------------------------------------------------------------------

import sys

import harness

from mobstone.integrator import oppoint, probe, schematic, sizing


def run(setting):
    lines, path = harness.circuit(setting)
    prefix = f"{harness.OTA}_".upper()
    try:
        kinds = {name.removeprefix(prefix): kind
                 for name, kind in probe.transistors(path.read_text(), harness.SUBCKT).items()
                 if name.startswith(prefix)}
    except probe.NetlistError as error:
        raise harness.BenchError(f"{path}: {error}") from None
    expected = oppoint.saturated(schematic.read_sizes(sizing.SCHEMATIC))

    output = setting.folder / oppoint.OUTPUT
    output.unlink(missing_ok=True)
    control = ["set numdgt=10", "op", *oppoint.control(kinds, f"xdut.{harness.OTA}_")]
    harness.simulate(setting.folder, "oppoint",
                     harness.deck(f"operating point, corner {setting.corner}", lines, control))
    if not output.is_file():
        raise harness.BenchError(f"{output.name} was not written")

    try:
        points = oppoint.parse(output.read_text())
        verdict = oppoint.judge(points, expected, oppoint.headroom_limit())
    except oppoint.OperatingPointError as error:
        raise harness.BenchError(f"{output.name}: {error}") from None
    (setting.folder / "oppoint_table.txt").write_text(oppoint.table(points, expected) + "\n")
    print(f"note: least headroom {verdict.worst.name}", file=sys.stderr)
    return {"headroom_mv": verdict.worst.headroom * 1e3}


if __name__ == "__main__":
    sys.exit(harness.main(run))
