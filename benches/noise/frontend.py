# ----------------------------------------------------------------------------
# frontend.py   transient noise of one half of a front end
# ----------------------------------------------------------------------------

# The switches and capacitors are the only noise sources. Each switch is
# a conductance whose trnoise current follows it, and the OTA is a
# single-pole VCVS with the DC gain and unity-gain frequency of the OTA's
# schematic at tt. The VCVS stands in for the OTA in this study only.
# Every reference is an ideal source at 0 V, because the network is
# linear and its levels move no noise.

import argparse
import sys

import numpy as np

import trnoise

from mobstone.integrator import noise

PERIOD = noise.PERIOD
EDGE   = 0.1e-9
GRID   = 0.5e-9
WARMUP = 4

# p1e opens the top plates 0.5 ns before p1 opens the bottom plates
P1_RISE  = 0.5e-9
P1_HIGH  = 23.8e-9
P1E_HIGH = 23.3e-9
P2_RISE  = 25.5e-9
P2_HIGH  = noise.INTEGRATING

# instants on the output grid, 0.4 ns before an edge
SAMPLED    = 23.5e-9
INTEGRATED = 49.0e-9

POLE_OHM = 1e6


def ota_lines(ota):
    """Single pole: transconductance into R and C, then a unity buffer."""
    transconductance = ota.gain / POLE_OHM
    farads = 1 / (ota.pole * POLE_OHM)
    return [f"Gota 0 pole vg 0 {-transconductance:.6e}",
            f"Rpole pole 0 {POLE_OHM:g} noisy=0",
            f"Cpole pole 0 {farads:.6e}",
            "Eota out 0 pole 0 1"]


def clock_lines():
    return [f"Vp1 p1 0 pulse(0 1 {P1_RISE:g} {EDGE:g} {EDGE:g} {P1_HIGH:g} {PERIOD:g})",
            f"Vp1e p1e 0 pulse(0 1 {P1_RISE:g} {EDGE:g} {EDGE:g} {P1E_HIGH:g} {PERIOD:g})",
            f"Vp2 p2 0 pulse(0 1 {P2_RISE:g} {EDGE:g} {EDGE:g} {P2_HIGH:g} {PERIOD:g})",
            "Vd d 0 dc 1"]


def sampled_branch(prefix, farads, ohms, bottom_in_p1, quiet):
    """Capacitor sampled in p1 (top on p1e) and moved onto the virtual ground in p2."""
    top, bottom = f"{prefix}t", f"{prefix}b"
    return ([f"C{prefix} {bottom} {top} {farads:.6e}"]
            + trnoise.switch(f"{prefix}in", bottom_in_p1, bottom, "p1", ohms, quiet=quiet)
            + trnoise.switch(f"{prefix}cm", top, "0", "p1e", ohms, quiet=quiet)
            + trnoise.switch(f"{prefix}gnd", bottom, "0", "p2", ohms, quiet=quiet)
            + trnoise.switch(f"{prefix}vg", top, "vg", "p2", ohms, quiet=quiet))


def deck(front_end, periods, seed, signal=0.0, quiet=False, ota=None, capacitors=None):
    values = noise.checked(capacitors or noise.project_capacitors())
    ota = ota or noise.Ota()
    parts = noise.branches(values, front_end)
    single = {name: noise.SWITCH_OHM * values["Cs"] / farads for name, (farads, _) in parts.items()}

    lines = [f"* {front_end} front end, one half, transient noise, seed {seed}",
             f"Vin in 0 dc {signal:g}"]
    lines += clock_lines()
    lines += sampled_branch("cs", values["Cs"], single["Cs"], "in", quiet)
    if front_end == "new":
        lines += sampled_branch("c4", values["C4"], single["C4"], "0", quiet)
        lines += [f"Cc2 c2b vg {values['C2']:.6e}"]
        lines += trnoise.switch("c2", "0", "c2b", "d", single["C2"], quiet=quiet)
    else:
        lines += sampled_branch("c5", parts["C5"][0], single["C5"], "0", quiet)
    lines += [f"Cf vg out {values['CF']:.6e}"]
    lines += ota_lines(ota)
    lines += trnoise.monitor(quiet=quiet)

    second = "c4" if front_end == "new" else "c5"
    saved = ["v(out)", "v(vg)", "v(csb)", "v(cst)", f"v({second}b)", f"v({second}t)", f"v({trnoise.MONITOR_NODE})"]
    if front_end == "new":
        saved.append("v(c2b)")
    stop = (WARMUP + periods) * PERIOD
    lines += [".options interp",
              ".control",
              f"set rndseed={seed}",
              "set filetype=binary",
              f"tran {GRID:g} {stop:.9g}",
              f"write frontend.raw {' '.join(saved)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def samples(vectors, front_end, capacitors=None):
    """Per-period charges of one run: trapped at the end of each phase, and on the island."""
    values = noise.checked(capacitors or noise.project_capacitors())
    time = vectors.get("time")
    if time is None:
        raise trnoise.BenchError("raw file has no time vector")
    periods = int(round(time[-1] / PERIOD)) - WARMUP
    if periods < 2:
        raise trnoise.BenchError(f"{periods} periods after the warm-up, 2 at least")
    starts = (WARMUP + np.arange(periods)) * PERIOD
    held = trnoise.at(vectors, starts + SAMPLED)
    end = trnoise.at(vectors, starts + INTEGRATED)

    second = "c4" if front_end == "new" else "c5"
    other = noise.branches(values, front_end)["C4" if front_end == "new" else "C5"][0]
    for name in ("v(out)", "v(vg)", "v(csb)", "v(cst)", f"v({second}b)", f"v({second}t)"):
        if name not in held:
            raise trnoise.BenchError(f"raw file has no {name}")

    def trapped(rows):
        return (values["Cs"] * (rows["v(csb)"] - rows["v(cst)"])
                + other * (rows[f"v({second}b)"] - rows[f"v({second}t)"]))

    # charge on the virtual-ground island: CF, and C2's top plate in the new front end
    island = values["CF"] * (held["v(vg)"] - held["v(out)"])
    if front_end == "new":
        if "v(c2b)" not in held:
            raise trnoise.BenchError("raw file has no v(c2b)")
        island = island + values["C2"] * (held["v(vg)"] - held["v(c2b)"])
    return {"sampling": trapped(held), "integrating": trapped(end), "island": island,
            "output": held["v(out)"], "switched": values["Cs"] + other}


def figures(vectors, front_end, capacitors=None):
    """Input-referred figures of one run, in kT/Cs, each with its 95 % half-width.

    Every figure is divided by the monitor's factor of the same run, which
    is returned as "monitor" with its own half-width.
    """
    values = noise.checked(capacitors or noise.project_capacitors())
    rows = samples(vectors, front_end, values)
    scale, scale_half = trnoise.monitor_factor(vectors, WARMUP * PERIOD)
    unit = noise.BOLTZMANN * noise.TEMPERATURE * values["Cs"] * scale
    ideal = noise.BOLTZMANN * noise.TEMPERATURE * rows["switched"] * scale

    result = {}
    value, half = trnoise.variance(rows["sampling"])
    result["sampling"] = (value / unit, half / unit)
    value, half = trnoise.variance(rows["integrating"])
    result["share"] = (value / ideal, half / ideal)
    value, half = trnoise.variance(np.diff(rows["island"]))
    result["island"] = (value / unit, half / unit)
    value, half = trnoise.white_level(np.diff(rows["output"]) * values["CF"])
    result["output"] = (value / unit, half / unit)
    result["monitor"] = (scale, scale_half)
    return result, len(rows["island"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transient noise of one half of a front end.")
    parser.add_argument("--front-end", choices=noise.FRONT_ENDS, required=True)
    parser.add_argument("--periods", type=int, default=5000)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--signal", type=float, default=0.0, help="DC input on Cs, V")
    parser.add_argument("--quiet", action="store_true", help="trnoise amplitudes at zero")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--within", type=float, default=None,
                        help="fail unless the island figure's half-width is within this fraction")
    options = parser.parse_args(argv)

    folder = trnoise.BUILD / (options.folder or f"{options.front_end}_seed{options.seed}")
    try:
        if options.periods < 2:
            raise ValueError(f"periods = {options.periods} must be at least 2")
        trnoise.run(folder, "frontend", deck(options.front_end, options.periods, options.seed,
                                             options.signal, options.quiet))
        vectors = trnoise.read_raw(folder / "frontend.raw")
        if options.quiet:
            rows = samples(vectors, options.front_end)
            print(f"periods = {len(rows['output'])}")
            print(f"step_v = {float(np.mean(np.diff(rows['output']))):.6e}")
            return 0
        result, periods = figures(vectors, options.front_end)
    except (trnoise.BenchError, ValueError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1

    print(f"periods = {periods}")
    print(f"seed = {options.seed}")
    scale, scale_half = result.pop("monitor")
    print(f"monitor_factor = {scale:.5f}")
    print(f"monitor_half = {scale_half:.5f}")
    for name, (value, half) in result.items():
        print(f"{name}_kt_cs = {value:.5f}")
        print(f"{name}_half_kt_cs = {half:.5f}")
    if options.within is not None:
        value, half = result["island"]
        if not half <= options.within * value:
            print(f"frontend: half-width {half / value:.2%} of the island figure is over "
                  f"{options.within:.0%}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
