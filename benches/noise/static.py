# ----------------------------------------------------------------------------
# static.py   trnoise sources against .noise on one switched capacitor
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np
import scipy.signal

import trnoise

from mobstone.integrator import noise

GRID   = 0.5e-9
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
    lines += [f"C1 top 0 {farads:.6e}"]
    lines += trnoise.monitor(step)
    lines += [".options interp",
              ".control",
              f"set rndseed={seed}",
              "set filetype=binary",
              f"tran {GRID:g} {SETTLE + duration:.6g}",
              f"write static.raw v(top) v({trnoise.MONITOR_NODE})",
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


def vector(vectors, name):
    if name not in vectors:
        raise trnoise.BenchError(f"raw file has no vector {name}")
    return vectors[name]


def measure(case, seed, duration, folder):
    """.noise total, trnoise variance with its half-width, and kT/C, all in V^2.

    The score is the trnoise variance over .noise times the step factor,
    divided by the monitor's factor of the same run.
    """
    folder = trnoise.BUILD / folder
    trnoise.run(folder / f"{case}_noise", "noise", noise_deck(case))
    total = read_total(folder / f"{case}_noise" / "noise.txt")

    trnoise.run(folder / f"{case}_tran", "static", transient_deck(case, seed, duration))
    vectors = trnoise.read_raw(folder / f"{case}_tran" / "static.raw")
    time = vector(vectors, "time")
    kept = vector(vectors, "v(top)")[time > SETTLE]
    variance, half = trnoise.variance(kept)
    switches, ohms, farads = branch(case)
    factor = trnoise.step_factor(trnoise.STEP, switches * ohms * farads)
    scale, scale_half = trnoise.monitor_factor(vectors, SETTLE)
    return {"noise_v2": total, "trnoise_v2": variance, "trnoise_half_v2": half,
            "kt_over_c_v2": noise.kt_over(farads), "step_factor": factor,
            "monitor_factor": scale, "monitor_half": scale_half,
            "score": variance / (total * factor * scale), "score_half": half / (total * factor * scale)}


# ----------------------------------------------------------------------------
# PWL twin
# ----------------------------------------------------------------------------

# An ngspice 45 run grows as the square of a PWL table's length (two sources
# of 10k knots take 1.0 s, of 40k knots 13.8 s). The twin therefore runs many
# short copies of the branch side by side, not one long branch.
TWIN_SPAN   = 125e-9
TWIN_COPIES = 40

# limits of the twin
WAVEFORM_LIMIT = 1e-3
VARIANCE_LIMIT = 1e-3
SIZING_LIMIT   = 0.05
NOISE_LIMIT    = 0.01


def grid(count, step=trnoise.STEP):
    """Output instants of a twin whose sources carry `count` knots."""
    if count < 2:
        raise ValueError(f"{count} PWL knots, 2 at least expected")
    span = (count - 1) * step
    points = round(span / GRID)
    if abs(points * GRID - span) > 1e-6 * step:
        raise ValueError(f"{count} knots at {step:g} s span {span:g} s, not a multiple of the {GRID:g} s grid")
    return np.arange(points + 1) * GRID


def twin_sequences(case, seed, copies=TWIN_COPIES, step=trnoise.STEP, span=TWIN_SPAN):
    """Knot voltages of every source, [copy, switch, knot], exactly as the deck prints them."""
    switches, ohms, _ = branch(case)
    if copies < 1:
        raise ValueError(f"{copies} copies, 1 at least expected")
    count = round(span / step) + 1
    grid(count, step)  # span on the output grid

    level = trnoise.amplitude(ohms, step)
    draws = np.random.default_rng(seed).standard_normal((copies, switches, count)) * level
    printed = np.array([f"{value:.6e}" for value in draws.ravel()], dtype=float)
    return printed.reshape(draws.shape)


def twin_deck(case, sequences, step=trnoise.STEP):
    switches, ohms, farads = branch(case)
    sequences = np.asarray(sequences, dtype=float)
    if sequences.ndim != 3 or sequences.shape[0] < 1 or sequences.shape[1] != switches:
        raise ValueError(f"{case}: sequences of shape {sequences.shape}, (copies, {switches}, knots) expected")
    if not np.all(np.isfinite(sequences)):
        raise ValueError(f"{case}: sequences not finite")
    copies, _, count = sequences.shape
    instants = grid(count, step)

    times = [f"{index * step:.10g}" for index in range(count)]
    lines = [f"* {case}: PWL twin, {copies} copies of {switches} switch resistances and the capacitor, "
             f"{count} knots at {step:g} s"]
    for copy in range(copies):
        nodes = ["0"] + [f"n{copy}_{index}" for index in range(1, switches)] + [f"top{copy}"]
        for index in range(switches):
            # positive terminal up the chain, so v(top) follows the sum of the sequences
            lines.append(f"Vn{copy}_{index} m{copy}_{index} {nodes[index]} pwl(")
            pairs = [f"{time} {value:.6e}" for time, value in zip(times, sequences[copy, index])]
            lines += ["+ " + " ".join(pairs[start:start + 8]) for start in range(0, count, 8)]
            lines += ["+ )", f"R{copy}_{index} m{copy}_{index} {nodes[index + 1]} {ohms:.6g}"]
        lines.append(f"C{copy} top{copy} 0 {farads:.6e}")
    # At the default timestep the twin misses its exact response by 0.18 % rms,
    # so the step is held to NT / 4, which brings that to 0.005 %.
    lines += [".options interp",
              ".control",
              "set filetype=binary",
              f"tran {GRID:g} {instants[-1]:.10g} 0 {step / 4:.6g}",
              "write twin.raw " + " ".join(f"v(top{copy})" for copy in range(copies)),
              ".endc", ".end", ""]
    return "\n".join(lines)


def pwl_response(sequence, step, tau, instants):
    """Exact voltage of an RC driven by PWL knots every `step`, from its operating point at t = 0.

    Over a segment of length h from u0 to u1, of slope s = (u1 - u0) / h,
    the capacitor goes from y0 to u1 - s tau + (y0 - u0 + s tau) exp(-h / tau).
    """
    sequence = np.asarray(sequence, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if sequence.ndim != 1 or len(sequence) < 2:
        raise ValueError(f"{sequence.size} PWL knots, 2 at least expected")
    if not (step > 0 and tau > 0) or not np.all(np.isfinite(sequence)):
        raise ValueError(f"step {step}, tau {tau} or the knots are not usable")
    end = (len(sequence) - 1) * step
    if instants.size == 0 or np.min(instants) < -1e-6 * step or np.max(instants) > end + 1e-6 * step:
        raise ValueError(f"instants outside the knots, 0 to {end:g} s")

    # knot to knot
    decay = math.exp(-step / tau)
    slope = np.diff(sequence) / step
    drive = sequence[1:] - slope * tau + (slope * tau - sequence[:-1]) * decay
    knots = np.empty_like(sequence)
    knots[0] = sequence[0]
    knots[1:], _ = scipy.signal.lfilter([1.0], [1.0, -decay], drive, zi=[decay * sequence[0]])

    # knot to instant
    segment = np.clip(np.floor(instants / step).astype(int), 0, len(sequence) - 2)
    offset = instants - segment * step
    start = sequence[segment]
    rate = slope[segment]
    return (start + rate * offset - rate * tau
            + (knots[segment] - start + rate * tau) * np.exp(-offset / tau))


def twin_figures(case, sequences, vectors, total, step=trnoise.STEP):
    """Twin against its exact response and against .noise, variances in V^2."""
    switches, ohms, farads = branch(case)
    tau = switches * ohms * farads
    sequences = np.asarray(sequences, dtype=float)
    if sequences.ndim != 3 or sequences.shape[1] != switches:
        raise ValueError(f"{case}: sequences of shape {sequences.shape}, (copies, {switches}, knots) expected")
    instants = grid(sequences.shape[2], step)

    time = vector(vectors, "time")
    if len(time) != len(instants) or np.max(np.abs(time - instants)) > 1e-3 * step:
        raise trnoise.BenchError(f"raw file has {len(time)} points, {len(instants)} on the {GRID:g} s grid expected")

    kept = instants > SETTLE
    simulated = []
    exact = []
    for copy in range(sequences.shape[0]):
        simulated.append(vector(vectors, f"v(top{copy})")[kept])
        exact.append(pwl_response(sequences[copy].sum(axis=0), step, tau, instants)[kept])
    simulated = np.concatenate(simulated)
    exact = np.concatenate(exact)

    twin, half = trnoise.variance(simulated)
    reference, _ = trnoise.variance(exact)
    factor = trnoise.step_factor(step, tau)
    error = np.sqrt(np.mean((simulated - exact) ** 2) / np.mean(exact ** 2))
    return {"noise_v2": total,
            "kt_over_c_v2": noise.kt_over(farads),
            "step_factor": factor,
            "expected_v2": total * factor,
            "exact_v2": reference,
            "twin_v2": twin,
            "twin_half_v2": half,
            "waveform_error": float(error),
            "variance_error": twin / reference - 1,
            "twin_ratio": twin / (total * factor),
            "samples": len(simulated)}


def twin_faults(figures, waveform=WAVEFORM_LIMIT, variance=VARIANCE_LIMIT, sizing=SIZING_LIMIT,
                noise_limit=NOISE_LIMIT):
    """Limits that the twin's figures break, one sentence each."""
    needed = ("noise_v2", "kt_over_c_v2", "step_factor", "exact_v2", "twin_v2", "waveform_error")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ValueError(f"twin figures lack {', '.join(missing)}")
    values = {name: float(figures[name]) for name in needed}
    unusable = [name for name, value in values.items()
                if not math.isfinite(value) or value < 0 or (value == 0 and name != "waveform_error")]
    if unusable:
        raise ValueError(f"twin figures {', '.join(unusable)} are not finite and above zero")

    faults = []
    if values["waveform_error"] > waveform:
        faults.append(f"twin differs from its exact response by {values['waveform_error']:.3%} rms, "
                      f"{waveform:.1%} allowed")
    ratio = values["twin_v2"] / values["exact_v2"]
    if abs(ratio - 1) > variance:
        faults.append(f"twin variance is {ratio:.5f} of the exact response's, 1 +- {variance:g} allowed")
    ratio = values["twin_v2"] / (values["noise_v2"] * values["step_factor"])
    if abs(ratio - 1) > sizing:
        faults.append(f"twin variance is {ratio:.4f} of .noise times the step factor, 1 +- {sizing:g} allowed")
    ratio = values["noise_v2"] / values["kt_over_c_v2"]
    if abs(ratio - 1) > noise_limit:
        faults.append(f".noise total is {ratio:.4f} of kT/C, 1 +- {noise_limit:g} allowed")
    return faults


def measure_twin(case, seed, copies, folder):
    folder = trnoise.BUILD / folder
    trnoise.run(folder / f"{case}_twin_noise", "noise", noise_deck(case))
    total = read_total(folder / f"{case}_twin_noise" / "noise.txt")

    sequences = twin_sequences(case, seed, copies)
    trnoise.run(folder / f"{case}_twin", "twin", twin_deck(case, sequences))
    vectors = trnoise.read_raw(folder / f"{case}_twin" / "twin.raw")
    return twin_figures(case, sequences, vectors, total)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trnoise sources, or their PWL twin, against .noise on one branch.")
    parser.add_argument("--case", choices=sorted(CASES), default="cs")
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--duration", type=float, help="trnoise transient after settling, s (10e-6)")
    parser.add_argument("--twin", action="store_true", help="run the PWL twin instead of trnoise")
    parser.add_argument("--copies", type=int, default=TWIN_COPIES, help="copies of the branch in the twin")
    parser.add_argument("--folder", default="static")
    options = parser.parse_args(argv)
    if options.twin and options.duration is not None:
        parser.error("--duration sets the trnoise run, the twin's length is set by --copies")

    try:
        if options.twin:
            figures = measure_twin(options.case, options.seed, options.copies, options.folder)
            faults = twin_faults(figures)
        else:
            duration = 10e-6 if options.duration is None else options.duration
            figures = measure(options.case, options.seed, duration, options.folder)
    except (trnoise.BenchError, ValueError) as error:
        print(f"static: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    if options.twin:
        print(f"faults = {len(faults)}")
        for fault in faults:
            print(f"static: {fault}", file=sys.stderr)
    else:
        print(f"ratio = {figures['trnoise_v2'] / figures['noise_v2']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
