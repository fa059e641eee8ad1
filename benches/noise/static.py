# ----------------------------------------------------------------------------
# static.py   trnoise sources against .noise on one switched capacitor
# ----------------------------------------------------------------------------

import argparse
import sys

import trnoise

from mobstone.integrator import noise

GRID  = 0.5e-9
SETTLE = 20e-9

# Branches of the benches: switches in series, ohms each, and the capacitor
CASES = {
    "cs": ("Cs", 2),
    "c4": ("C4", 2),
    "c2": ("C2", 1),
}


def branch(case, capacitors=None):
    """Switch count, ohms per switch and farads of one case."""
    if case not in CASES:
        raise ValueError(f"case {case!r} is not one of {', '.join(CASES)}")
    values = capacitors or noise.project_capacitors()
    name, switches = CASES[case]
    farads = values[name]
    return switches, noise.SWITCH_OHM * values["Cs"] / farads, farads


def noise_deck(case):
    switches, ohms, farads = branch(case)
    nodes = ["in"] + [f"n{index}" for index in range(1, switches)] + ["top"]
    lines = [f"* {case}: .noise of {switches} switch resistances and the capacitor",
             "Vsrc in 0 dc 0 ac 1"]
    lines += [f"R{index} {nodes[index]} {nodes[index + 1]} {ohms:.6g}" for index in range(switches)]
    lines += [f"C1 top 0 {farads:.6e}",
              ".control",
              "set numdgt=10",
              "noise v(top) Vsrc dec 40 1e3 1e13",
              "setplot noise2",
              "let total = onoise_total * onoise_total",
              "echo \"total $&total\" > noise.txt",
              ".endc", ".end", ""]
    return "\n".join(lines)


def transient_deck(case, seed, duration, step=trnoise.STEP):
    switches, ohms, farads = branch(case)
    nodes = ["0"] + [f"n{index}" for index in range(1, switches)] + ["top"]
    lines = [f"* {case}: trnoise of {switches} switch resistances and the capacitor, seed {seed}"]
    for index in range(switches):
        level = trnoise.amplitude(ohms, step)
        lines += [f"Vn{index} {nodes[index]} m{index} dc 0 trnoise({level:.6e} {step:.6e} 0 0)",
                  f"R{index} m{index} {nodes[index + 1]} {ohms:.6g}"]
    lines += [f"C1 top 0 {farads:.6e}",
              ".options interp",
              ".control",
              f"set rndseed={seed}",
              "set filetype=binary",
              f"tran {GRID:g} {SETTLE + duration:.6g}",
              "write static.raw v(top)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_total(path):
    values = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            parts = line.split()
            if len(parts) == 2:
                try:
                    values[parts[0]] = float(parts[1])
                except ValueError:
                    pass
    if "total" not in values:
        raise trnoise.BenchError(f"{path}: no integrated noise")
    return values["total"]


def measure(case, seed, duration, folder):
    """.noise total, trnoise variance with its half-width, and kT/C, all in V^2."""
    folder = trnoise.BUILD / folder
    trnoise.run(folder / f"{case}_noise", "noise", noise_deck(case))
    total = read_total(folder / f"{case}_noise" / "noise.txt")

    trnoise.run(folder / f"{case}_tran", "static", transient_deck(case, seed, duration))
    vectors = trnoise.read_raw(folder / f"{case}_tran" / "static.raw")
    time = vectors["time"]
    kept = vectors["v(top)"][time > SETTLE]
    variance, half = trnoise.variance(kept)
    _, _, farads = branch(case)
    return {"noise_v2": total, "trnoise_v2": variance, "trnoise_half_v2": half,
            "kt_over_c_v2": noise.kt_over(farads)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="trnoise sources against .noise on one branch.")
    parser.add_argument("--case", choices=sorted(CASES), default="cs")
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--duration", type=float, default=10e-6, help="transient after settling, s")
    parser.add_argument("--folder", default="static")
    options = parser.parse_args(argv)
    try:
        figures = measure(options.case, options.seed, options.duration, options.folder)
    except (trnoise.BenchError, ValueError) as error:
        print(f"static: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    print(f"ratio = {figures['trnoise_v2'] / figures['noise_v2']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
