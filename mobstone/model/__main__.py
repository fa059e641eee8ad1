# ----------------------------------------------------------------------------
# __main__.py   dynamic range tables of the shaping loop
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys
import time

import numpy as np

from mobstone.model import fourth, loop, second, table

PLOT = pathlib.Path("doc") / "figures" / "model_sndr.png"
HAND_SEED_INDEX = 0


def cell(values):
    median, worst = table.summary(values)
    return f"{median:5.1f} / {worst:5.1f}"


def print_ranges(ranges, osrs, spread, reference=True):
    header = f"{'DAC':<12}" + "".join(f"  {'OSR ' + str(osr):>13}" for osr in osrs)
    print(header + (f"  {'reference':>9}" if reference else ""))
    for dac in ranges:
        row = f"{dac:<12}" + "".join(f"  {cell(ranges[dac][osr]):>13}" for osr in osrs)
        print(row + (f"  {table.REFERENCE_DR[dac]:>9}" if reference else ""))
    print(f"{'resolution':<12}" + "".join(f"  {spread[osr]:13.1f}" for osr in osrs))


def second_order(options, seeds):
    stable, swing = table.largest_stable(seeds=seeds, sigma=options.sigma)
    level = table.stable_dbfs(stable)
    found = {tone: table.floors(seeds=seeds, sigma=options.sigma, osrs=options.osr, tone=tone)
             for tone in table.TONES}
    ranges = {tone: table.dynamic_ranges(found[tone], level) for tone in table.TONES}
    spread = {osr: table.resolution(ranges[table.TONES[0]], ranges[table.TONES[1]], osr) for osr in options.osr}
    curves = table.sweep(seeds=seeds, sigma=options.sigma, levels=options.levels, osrs=options.osr)
    return stable, swing, level, found, ranges, spread, curves


def print_second_order(stable, swing, level, found, ranges, spread, curves, seeds):
    print(f"1. Second-order loop: dynamic range, dB, median / worst over {len(seeds)} seeds")
    print(f"   largest stable input {level:.2f} dBFS less the floor over {table.FLOOR_LEVELS[0]:g} to "
          f"{table.FLOOR_LEVELS[-1]:g} dBFS and {table.PHASES} phases, tone at bin {table.TONE}")
    print_ranges(ranges[table.TONE], found[table.TONE].osrs, spread)
    print(f"The resolution is the largest change of a median between tones at bins {table.TONES[0]} and "
          f"{table.TONES[1]}. The reference column is the reference's fourth-order loop, for comparison only.")
    print()

    print("Peak SNDR of the median curve, dB at dBFS (printed only, it sets no DR)")
    print(f"{'DAC':<12}" + "".join(f"  {'OSR ' + str(osr):>13}" for osr in curves.osrs))
    for dac in curves.sndr:
        peaks = [table.peak(curves, dac, osr) for osr in curves.osrs]
        print(f"{dac:<12}" + "".join(f"  {value:5.1f} at {place:4.0f}" for place, value in peaks))
    print()

    for osr, asked in ((table.ORDERING_OSR, table.ABOVE_UNSHAPED_DB),
                       (table.HEADLINE_OSR, table.HEADLINE_ABOVE_UNSHAPED_DB)):
        if osr not in found[table.TONE].osrs:
            continue
        gaps, _ = table.ordering(ranges[table.TONE], osr)
        misses = table.ordering_misses(gaps, spread[osr], asked)
        print(f"ordering at OSR {osr}: shaped - unshaped {gaps['above_unshaped']:.1f} dB (at least {asked:g}), "
              f"shaped - ideal {gaps['above_ideal']:.1f} dB (at most {spread[osr]:.1f}): "
              + ("met" if not misses else "missed, " + "; ".join(misses)))
    print()


def print_hand(found, seeds, sigma):
    result = found[table.TONE]
    osrs = [osr for osr in (32, 64) if osr in result.osrs]
    units = result.units["thermometer"][HAND_SEED_INDEX]
    lanes = len(table.start_phases())
    x = table.tone_input(table.amplitude([-60.0] * lanes), table.SAMPLES, table.TONE, table.start_phases())
    codes = loop.simulate(x, "thermometer", np.repeat(units[None, :], lanes, axis=0), np.zeros(lanes)).y

    print(f"2. Floors against hand estimates, dBFS (thermometer of seed {seeds[HAND_SEED_INDEX]})")
    print(f"{'figure':<52}" + "".join(f"  {'OSR ' + str(osr):>8}" for osr in osrs))
    rows = [
        ("ideal floor, model", [table.floor_dbfs(result, "ideal")[0, result.osrs.index(osr)] for osr in osrs]),
        ("ideal floor at -60 dBFS, model", [table.floor_dbfs(result, "ideal", [-60.0])[0, result.osrs.index(osr)]
                                            for osr in osrs]),
        ("textbook quantization noise", [second.textbook_floor_dbfs(osr) for osr in osrs]),
        ("thermometer floor, model", [table.floor_dbfs(result, "thermometer")[HAND_SEED_INDEX,
                                                                              result.osrs.index(osr)]
                                      for osr in osrs]),
        ("thermometer floor at -60 dBFS, model", [table.floor_dbfs(result, "thermometer", [-60.0])[
            HAND_SEED_INDEX, result.osrs.index(osr)] for osr in osrs]),
        ("hand, code-0 error with a white indicator", [second.unshaped_floor_dbfs(units, osr) for osr in osrs]),
        ("hand, code-0 error with the indicator's own spectrum",
         [second.unshaped_floor_dbfs(units, osr, second.indicator_power(codes[:, table.SETTLE:], osr))
          for osr in osrs]),
    ]
    for name, values in rows:
        print(f"{name:<52}" + "".join(f"  {value:8.1f}" for value in values))
    print(f"median thermometer floor over {len(seeds)} seeds, and sigma^2 / (8 OSR) of white mismatch: "
          + ", ".join(f"OSR {osr} {np.median(table.floor_dbfs(result, 'thermometer')[:, result.osrs.index(osr)]):.1f}"
                      f" and {10 * np.log10(sigma ** 2 / (8 * osr) / second.sine_power()):.1f}"
                      for osr in osrs))
    print()


def print_hump(seeds, sigma, osrs):
    found = table.hump(seeds=seeds, sigma=sigma, osrs=osrs)
    print(f"3. Shaping DAC at mid levels, in-band error in dBFS, median over {len(seeds)} seeds")
    print(f"{'OSR':>4}  {'input':>7}  {'ideal':>7}  {'shaping':>7}  {'DACs':>7}  {'DAC1':>7}  {'DAC3':>7}")
    for osr in osrs:
        parts = found[osr]
        for row, level in enumerate(table.HUMP_LEVELS):
            values = [parts[name][row] for name in ("ideal", "noise", "dac", "dac1", "dac3")]
            print(f"{osr:>4}  {level:7.0f}  " + "  ".join(
                f"{value:7.1f}" if np.isfinite(value) else f"{'none':>7}" for value in values))
    print("DACs is the whole fed-back error; none is a part without a single carry.")
    print()


def fourth_order(seeds, sigma):
    designs = [fourth.design(osr) for osr in table.FOURTH_OSRS]
    scan = table.ideal_ranges(designs, seeds=seeds, sigma=sigma)
    chosen = table.nearest({osr: dr for osr, (dr, _) in scan.items()}, table.REFERENCE_DR["ideal"])
    design = designs[table.FOURTH_OSRS.index(chosen)]
    stable = scan[chosen][1]
    ranges = {tone: table.dynamic_ranges(table.floors(seeds=seeds, sigma=sigma, osrs=(chosen,), tone=tone,
                                                      design=design), stable)
              for tone in table.TONES}
    spread = {chosen: table.resolution(ranges[table.TONES[0]], ranges[table.TONES[1]], chosen)}

    print(f"4. Fourth-order variant: pydsm's NTF (order 4, optimised zeros, H_inf {fourth.H_INF:g}), "
          f"the same first integrator and DACs")
    print(f"{'OSR':>4}  {'ideal DR':>8}  {'stable':>6}  {'||h||_1':>7}  {'STF':>6}")
    for entry in designs:
        dr, level = scan[entry.osr]
        gain = 20 * np.log10(abs(entry.stf(table.TONE / table.SAMPLES)))
        print(f"{entry.osr:>4}  {dr:8.1f}  {level:6.2f}  {entry.h1:7.2f}  {gain:6.2f}")
    print(f"stable in dBFS, STF in dB at the tone. OSR {chosen} has the ideal DR nearest "
          f"{table.REFERENCE_DR['ideal']} dB; coefficients c1 {design.c1:.5f}, g1 {design.g1:.5f}, "
          f"a2 {design.a2:.5f}, a3 {design.a3:.5f}, a4 {design.a4:.5f}, g2 {design.g2:.5f}")
    print(f"Dynamic range at OSR {chosen}, dB, median / worst over {len(seeds)} seeds, "
          f"largest stable input {stable:.2f} dBFS less the floor")
    print_ranges(ranges[table.TONE], (chosen,), spread)
    gaps, _ = table.ordering(ranges[table.TONE], chosen)
    print(f"shaped - unshaped {gaps['above_unshaped']:.1f} dB, shaped - ideal {gaps['above_ideal']:.1f} dB; "
          f"both loop identities held at every sample of every run")
    print()


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    shown = [osr for osr in (32, 64) if osr in curves.osrs]
    figure, axes = pyplot.subplots(1, len(shown), figsize=(9.6, 4.0), sharey=True, squeeze=False)
    for axis, osr in zip(axes[0], shown):
        column = curves.osrs.index(osr)
        for dac, found in curves.sndr.items():
            axis.plot(curves.levels, np.median(found[:, :, column], axis=0), marker="o", markersize=3, label=dac)
        axis.set_title(f"OSR {osr}")
        axis.set_xlabel("input level, dBFS")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("SNDR, dB (median over seeds)")
    axes[0][0].legend()
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Dynamic range of the mismatch-shaping loop.")
    parser.add_argument("--seeds", type=int, default=len(table.SEEDS), help="mismatch seeds, from 1 up")
    parser.add_argument("--osr", type=int, nargs="+", default=list(table.OSRS), help="oversampling ratios")
    parser.add_argument("--levels", type=int, default=table.LEVEL_COUNT, help="SNDR curve levels, -100 to 0 dBFS")
    parser.add_argument("--sigma", type=float, default=table.SIGMA, help="relative unit mismatch, sigma")
    parser.add_argument("--plot", type=pathlib.Path, default=PLOT, help="SNDR plot at OSR 32 and 64")
    options = parser.parse_args(argv)

    start = time.perf_counter()
    try:
        seeds = tuple(range(1, table.check_count("seeds", options.seeds, 1) + 1))
        stable, swing, level, found, ranges, spread, curves = second_order(options, seeds)
        print_second_order(stable, swing, level, found, ranges, spread, curves, seeds)
        print_hand(found, seeds, options.sigma)
        print_hump(seeds, options.sigma, [osr for osr in (32, 64) if osr in options.osr])
        fourth_order(seeds, options.sigma)
    except (ValueError, loop.IdentityError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"largest stable input: {stable:.2f} DAC steps peak ({level:.1f} dBFS), shaping DAC, "
          f"{len(seeds)} seeds, |u1| <= {table.U1_BOUND:g} and |u2| <= {table.U2_BOUND:g}")
    print(f"at Cs = 1 pF, CF = 2 pF, Cu = Cs / 15 and vrefp - vrefn = 0.8 V: "
          f"input {stable * table.volts_per_step_input():.3f} V peak differential, "
          f"first integrator {swing * table.volts_per_step_integrator():.3f} V peak differential "
          f"({swing:.2f} steps)")
    plot(curves, options.plot)
    print(f"wrote {options.plot}")
    print(f"simulated in {time.perf_counter() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
