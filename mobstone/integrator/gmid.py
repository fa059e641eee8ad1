# ----------------------------------------------------------------------------
# gmid.py   gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice
# ----------------------------------------------------------------------------

import argparse
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mobstone import kit

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "sizing" / "gmid.sp"
DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.5, 1.0, 2.0)
DRAINS = (0.2, 0.35, 0.6, 0.9, 1.2)
WIDTH = 10.0
VALUES = ("id", "gm", "gds", "vdsat")
CORNERS = {
    "tt":      ("tt", 27),
    "tt_cold": ("tt", -40),
    "tt_hot":  ("tt", 125),
    "ss_cold": ("ss", -40),
    "ss_hot":  ("ss", 125),
    "ff_cold": ("ff", -40),
    "ff_hot":  ("ff", 125),
}


def instance(device, length, drain):
    return f"{device[0]}_{str(length).replace('.', 'p')}_{str(drain).replace('.', 'p')}"


def vector(device, length, drain, value):
    return f"@m.x{instance(device, length, drain)}.msky130_fd_pr__{device}[{value}]"


def deck(corner, out):
    """The sweep deck of one corner, filled in from the template, and its output columns."""
    if corner not in CORNERS:
        raise ValueError(f"corner: {corner!r} is not one of {', '.join(CORNERS)}")
    process, temperature = CORNERS[corner]
    models = "\n".join(kit.section(process))

    lines, saves, columns = [], [], []
    for device in DEVICES:
        for length in LENGTHS:
            for drain in DRAINS:
                name = instance(device, length, drain)
                if device == "nfet_01v8":
                    lines.append(f"X{name} d{name} gn 0 0 sky130_fd_pr__{device} w={WIDTH} l={length}")
                    lines.append(f"V{name} d{name} 0 {drain}")
                else:
                    lines.append(f"X{name} d{name} gp vdd vdd sky130_fd_pr__{device} w={WIDTH} l={length}")
                    lines.append(f"V{name} d{name} vdd {-drain}")
                for value in VALUES:
                    saves.append(f"save {vector(device, length, drain, value)}")
                    columns.append(vector(device, length, drain, value))

    text = DECK.read_text()
    for key, value in (("@MODELS@", models), ("@TEMP@", str(temperature)),
                       ("@DEVICES@", "\n".join(lines)), ("@SAVES@", "\n".join(saves)),
                       ("@OUT@", str(out)), ("@COLUMNS@", " ".join(columns))):
        text = text.replace(key, value)
    return text, columns


def sweep(corner, folder):
    """Run the sweep of one corner in a folder of its own; returns the table."""
    folder = pathlib.Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "sweep.txt"
    raw.unlink(missing_ok=True)
    text, columns = deck(corner, raw.name)
    (folder / "sweep.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.is_file():
        raise RuntimeError(f"gm/ID sweep at {corner} failed, see {folder / 'sweep.log'}")

    data = np.loadtxt(raw, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(columns) + 1:
        raise RuntimeError(f"{raw}: {data.shape[1] if data.ndim == 2 else 0} columns, {len(columns) + 1} expected")
    arrays = {"gate": data[:, 0]}
    for index, column in enumerate(columns):
        arrays[column] = np.abs(data[:, index + 1])
    out = folder.parent / f"{corner}.npz"
    np.savez(out, **arrays)
    return out


def build(folder, corners=tuple(CORNERS), workers=2):
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda corner: sweep(corner, folder), corners))


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

class Table:
    """Operating points of 10 um wide devices at one corner."""

    def __init__(self, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no gm/ID table, run make gmid")
        self.path = path
        self.arrays = dict(np.load(path))

    def curve(self, device, length, drain):
        if device not in DEVICES or length not in LENGTHS or drain not in DRAINS:
            raise ValueError(f"no table of {device} at l {length} um and |vds| {drain} V")
        found = {value: self.arrays[vector(device, length, drain, value)] for value in VALUES}
        found["gate"] = self.arrays["gate"]
        return found

    def at_gmid(self, device, length, drain, gmid):
        """Current density (A per um), |vgs|, vdsat and gm/gds at a gm/ID, strong to moderate inversion."""
        curve = self.curve(device, length, drain)
        usable = curve["id"] > 1e-8
        ratio = curve["gm"][usable] / curve["id"][usable]
        order = np.argsort(ratio)
        if not ratio[order][0] <= gmid <= ratio[order][-1]:
            raise ValueError(f"gm/ID {gmid} is outside {ratio.min():.1f}..{ratio.max():.1f} "
                             f"for {device} l {length} in {self.path.name}")
        pick = {key: float(np.interp(gmid, ratio[order], curve[key][usable][order]))
                for key in ("id", "gate", "vdsat", "gm", "gds")}
        return {"density": pick["id"] / WIDTH, "gate": pick["gate"], "vdsat": pick["vdsat"],
                "intrinsic": pick["gm"] / pick["gds"]}

    def at_density(self, device, length, drain, density):
        """gm/ID, |vgs| and vdsat at a current density (A per um)."""
        curve = self.curve(device, length, drain)
        current = curve["id"] / WIDTH
        usable = current > 1e-12
        if not current[usable][0] <= density <= current[usable][-1]:
            raise ValueError(f"current density {density:.3g} A/um is outside the table of {device} l {length}")
        pick = {key: float(np.interp(density, current[usable], curve[key][usable]))
                for key in ("gm", "id", "gate", "vdsat")}
        return {"gmid": pick["gm"] / pick["id"], "gate": pick["gate"], "vdsat": pick["vdsat"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep nfet_01v8 and pfet_01v8 into gm/ID tables.")
    parser.add_argument("--out", default="build/gmid", help="table folder")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners to sweep")
    options = parser.parse_args(argv)
    try:
        for path in build(options.out, options.corners):
            print(f"wrote {path}")
    except (RuntimeError, ValueError, kit.KitError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
