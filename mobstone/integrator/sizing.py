# ----------------------------------------------------------------------------
# sizing.py   capacitors and OTA device sizes of the front end
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys

import numpy

from mobstone import tech
from mobstone.integrator import gmid

ROOT = pathlib.Path(__file__).resolve().parents[2]
TABLES = ROOT / "build" / "gmid"
SCHEMATIC = ROOT / "cells" / "integrator" / "ota.sch"
CAPACITOR_PARAMETERS = "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"

# ----------------------------------------------------------------------------
# Capacitors, in units of Cu
# ----------------------------------------------------------------------------

CS = 1e-12
CF = 2e-12
UNITS = {"Cs": 15, "CF": 30, "C2": 7, "C4": 8}
CMFB_UNITS = {"sense": 2}
# The switched CMFB capacitors kick the common mode at every phase edge,
# and at a full unit that kick set a slow tail on the settling at ss and
# -40 C. A quarter of a unit's area keeps the kick small.
CMFB_SWITCHED_AREA = 0.25


def mim_coefficients(path=None):
    """Area coefficient (F per um2) and width offset (um) of cap_mim_m3_1 in the combined models."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuntimeError("PDK_ROOT is not set")
        path = pathlib.Path(root) / CAPACITOR_PARAMETERS
    text = pathlib.Path(path).read_text()
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
        if not match:
            raise ValueError(f"{path}: no {name}")
        found[name] = float(match.group(1))
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def unit_capacitor(path=None):
    """Square cap_mim_m3_1 unit nearest Cs / 15 on the grid: side (um) and value (F)."""
    area, offset = mim_coefficients(path)
    wanted = CS / UNITS["Cs"]
    exact = math.sqrt(wanted / area) - offset
    best = None
    for steps in (math.floor(exact / tech.GRID), math.ceil(exact / tech.GRID)):
        side = round(steps * tech.GRID, 4)
        value = area * (side + offset) ** 2
        if best is None or abs(value - wanted) < abs(best[1] - wanted):
            best = (side, value)
    return best


def fraction_side(fraction, path=None):
    """Side (um, on the grid) of a square cap_mim_m3_1 with fraction of the unit's area."""
    if not 0 < fraction <= 1:
        raise ValueError(f"area fraction {fraction} is not in (0, 1]")
    side, _ = unit_capacitor(path)
    _, offset = mim_coefficients(path)
    exact = (side + offset) * math.sqrt(fraction) - offset
    return round(round(exact / tech.GRID) * tech.GRID, 4)


def capacitors(path=None):
    side, unit = unit_capacitor(path)
    return {"unit_side_um": side, "unit_f": unit,
            **{name: count * unit for name, count in UNITS.items()}}


# ----------------------------------------------------------------------------
# Switches and logic of the front end, (nfet width, pfet width) in um
# ----------------------------------------------------------------------------

SWITCH_LENGTH = 0.15
SWITCHES = {
    "sample":        (10.0, 20.0),
    "share":         (10.0, 20.0),
    "top":           (6.0, 2.0),
    "integrate":     (6.0, 2.0),
    "carry":         (16.0, 8.0),
    "carry_high":    (12.0, 48.0),
    "carry_low":     (24.0, 12.0),
    "unit_high":     (1.0, 4.0),
    "unit_low":      (2.0, 1.0),
    "reset_ground":  (2.0, 1.0),
    "reset_output":  (2.0, 4.0),
}
# Switches on the inputs' 0.9 V common mode take low-threshold devices. At
# ss and -40 C a standard switch of 10 um a side reads 14 kohm at 1.05 V,
# where both devices sit near threshold with their body effect.
LOW_THRESHOLD = {"sample", "share", "unit_high", "carry_high"}
LOW_THRESHOLD_LENGTH = {"nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35}

GATES = {
    "phase":     (2.0, 4.0),
    "logic":     (1.0, 2.0),
    "carry":     (4.0, 8.0),
    "carry_first": (4.0, 8.0),
    "carry_line":  (16.0, 32.0),
    "flip_flop": (1.0, 2.0),
    "slave_nor": (1.0, 4.0),
}


# ----------------------------------------------------------------------------
# Budget of the OTA
# ----------------------------------------------------------------------------

VDD = 1.8
BIAS = 20e-6
# The bias branches inside the OTA run at half the input's current, and
# the 30 uA that this saves goes to the tail and the top sources
BRANCH_BIAS = 10e-6
TAIL = 420e-6
BRANCH = TAIL / 2

# PMOS cascode bias: its diode sets the cascode gate so that the top
# sources keep about this much across them. NMOS cascode bias: its diode
# sets the folding node near this voltage at tt.
TOP_VDS = 0.35
FOLD = 0.33
# The table has the cascode's source on the rail, while in the circuit it
# sits on the folding node, so its threshold is raised by about this much.
BODY_ALLOWANCE = 0.04


@dataclasses.dataclass
class Device:
    kind: str        # nfet_01v8 or pfet_01v8
    length: float
    finger: float    # width of one finger, um
    current: float   # A, at the operating point
    gmid: float      # least gm/ID at every corner
    drain: float     # |vds| for the table, V
    ratio: int = 0   # fingers fixed by a mirror ratio, 0 where free


def width_for(device, tables):
    """Total width that keeps gm/ID at or above the target at every corner."""
    worst = 0.0
    for table in tables.values():
        point = table.at_gmid(device.kind, device.length, device.drain, device.gmid)
        worst = max(worst, device.current / point["density"])
    return worst


def grid_up(value, step=0.5):
    return round(math.ceil(value / step - 1e-9) * step, 4)


def load_tables(folder=TABLES):
    return {corner: gmid.Table(pathlib.Path(folder) / f"{corner}.npz") for corner in gmid.CORNERS}


def design(tables):
    """Every OTA instance: {name: {"w", "l", "m"}} and the targets behind it."""
    sizes = {}
    notes = {}

    # input pair, own nwell on the tail
    pair = Device("pfet_01v8", 0.5, 10.0, BRANCH, 10.5, 0.9)
    fingers = math.ceil(width_for(pair, tables) / pair.finger)
    for name in ("XPIP", "XPIN"):
        sizes[name] = {"w": pair.finger, "l": pair.length, "m": fingers}
    notes["pair"] = pair

    # folding sinks, the input's diode and the bias branches, in fingers of
    # one size that each carry BRANCH_BIAS
    sink = Device("nfet_01v8", 2.0, 0.0, TAIL, 7.9, 0.35, ratio=round(TAIL / BRANCH_BIAS))
    finger = grid_up(width_for(sink, tables) / sink.ratio)
    for name in ("XNSA", "XNSB"):
        sizes[name] = {"w": finger, "l": sink.length, "m": sink.ratio}
    sizes["XNB0"] = {"w": finger, "l": sink.length, "m": round(BIAS / BRANCH_BIAS)}
    for name in ("XNB1", "XNB3"):
        sizes[name] = {"w": finger, "l": sink.length, "m": 1}
    notes["sink"] = sink

    # NMOS cascodes
    cascode = Device("nfet_01v8", 1.0, 20.0, BRANCH, 14.0, 0.6)
    fingers = math.ceil(width_for(cascode, tables) / cascode.finger)
    for name in ("XNCA", "XNCB"):
        sizes[name] = {"w": cascode.finger, "l": cascode.length, "m": fingers}
    notes["ncascode"] = cascode

    # PMOS cascodes, own nwell on their sources
    pcascode = Device("pfet_01v8", 1.0, 20.0, BRANCH, 10.0, 0.6)
    fingers = math.ceil(width_for(pcascode, tables) / pcascode.finger)
    for name in ("XPCA", "XPCB"):
        sizes[name] = {"w": pcascode.finger, "l": pcascode.length, "m": fingers}
    notes["pcascode"] = pcascode

    # top sources, tail and their 20 uA reference, in whole fingers of one size
    top = Device("pfet_01v8", 2.0, 0.0, BRANCH, 9.2, 0.35, ratio=round(BRANCH / BRANCH_BIAS))
    finger = grid_up(width_for(top, tables) / top.ratio)
    for name in ("XPTA", "XPTB"):
        sizes[name] = {"w": finger, "l": top.length, "m": top.ratio}
    sizes["XPT"] = {"w": finger, "l": top.length, "m": 2 * top.ratio}
    for name in ("XPB1", "XPB3"):
        sizes[name] = {"w": finger, "l": top.length, "m": 1}
    notes["top"] = top

    # cascode bias diodes, from their voltages at tt
    typical = tables["tt"]
    p_width = pcascode.finger * sizes["XPCA"]["m"]
    vsg_cascode = typical.at_density("pfet_01v8", 1.0, 0.6, BRANCH / p_width)["gate"]
    pb2 = (VDD - TOP_VDS) - vsg_cascode
    sizes["XPB2"] = {"w": diode_width(typical, "pfet_01v8", 1.0, VDD - pb2), "l": 1.0, "m": 1}

    n_width = cascode.finger * sizes["XNCA"]["m"]
    vgs_cascode = typical.at_density("nfet_01v8", 1.0, 0.6, BRANCH / n_width)["gate"] + BODY_ALLOWANCE
    sizes["XNB4"] = {"w": diode_width(typical, "nfet_01v8", 2.0, FOLD + vgs_cascode), "l": 2.0, "m": 1}

    # phase inverters and CMFB switches, small and fixed
    for name in ("XNI1", "XNI2") + tuple(f"XS{index}N" for index in range(1, 9)):
        sizes[name] = {"w": 1.0, "l": 0.15, "m": 1}
    for name in ("XPI1", "XPI2") + tuple(f"XS{index}P" for index in range(1, 9)):
        sizes[name] = {"w": 2.0, "l": 0.15, "m": 1}

    # CMFB capacitors of the unit size
    side, _ = unit_capacitor()
    for name in ("XCCA", "XCCB"):
        sizes[name] = {"w": side, "l": side, "m": CMFB_UNITS["sense"]}
    switched = fraction_side(CMFB_SWITCHED_AREA)
    for name in ("XCSA", "XCSB"):
        sizes[name] = {"w": switched, "l": switched, "m": 1}
    return sizes, notes


def diode_width(table, kind, length, gate):
    """Width (0.05 um steps) at which BRANCH_BIAS flows at this |vgs|, with the drain on the gate."""
    drain = min(gmid.DRAINS, key=lambda value: abs(value - gate))
    curve = table.curve(kind, length, drain)
    density = float(numpy.interp(gate, curve["gate"], curve["id"])) / gmid.WIDTH
    if density <= 0:
        raise ValueError(f"{kind} l {length} carries no current at {gate:.3f} V")
    return max(grid_up(BRANCH_BIAS / density, 0.05), 0.5)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def report(sizes):
    lines = [f"{'instance':<8}  {'w, um':>6}  {'l, um':>6}  {'fingers':>7}  {'width, um':>9}"]
    for name in sorted(sizes):
        size = sizes[name]
        lines.append(f"{name:<8}  {size['w']:>6g}  {size['l']:>6g}  {size['m']:>7d}  {size['w'] * size['m']:>9g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the OTA and capacitors of the front end.")
    parser.add_argument("--tables", default=str(TABLES), help="gm/ID tables of make gmid")
    parser.add_argument("--write", action="store_true", help="write the sizes into the OTA schematic")
    options = parser.parse_args(argv)
    try:
        sizes, _ = design(load_tables(options.tables))
    except (FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    values = capacitors()
    print(f"Cu = {values['unit_f'] * 1e15:.2f} fF, w = l = {values['unit_side_um']} um; "
          + ", ".join(f"{name} = {values[name] * 1e12:.3f} pF" for name in UNITS))
    print(report(sizes))
    if options.write:
        from mobstone.integrator import schematic
        schematic.write_sizes(SCHEMATIC, sizes)
        print(f"wrote {SCHEMATIC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
