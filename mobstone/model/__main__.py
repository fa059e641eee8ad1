# ----------------------------------------------------------------------------
# __main__.py   dynamic range table of the shaping loop
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys
import time

import numpy as np

from mobstone.model import loop, table

PLOT = pathlib.Path("build") / "model" / "sndr_osr32.png"


def cell(summary):
    median, worst, reason = summary
    if median is None:
        return "no DR"
    return f"{median:5.1f} / {worst:5.1f}"


def print_table(result, ranges, seeds):
    print(f"Dynamic range, dB, median / worst over {len(seeds)} seeds "
          f"(the ideal DAC has no errors and runs once)")
    header = f"{'DAC':<12}" + "".join(f"  {'OSR ' + str(osr):>13}" for osr in result.osrs)
    print(header + f"  {'reference':>9}")
    for dac in result.sndr:
        row = f"{dac:<12}" + "".join(f"  {cell(table.summary(ranges[dac][osr])):>13}" for osr in result.osrs)
        print(row + f"  {table.REFERENCE_DR[dac]:>9}")
    print("The reference column is the fourth-order loop of the reference, for comparison only.")
    for dac in result.sndr:
        for osr in result.osrs:
            reason = table.summary(ranges[dac][osr])[2]
            if reason:
                print(f"no DR for {dac} at OSR {osr}: {reason}")


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    column = result.osrs.index(table.HEADLINE_OSR)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for dac, curves in result.sndr.items():
        axes.plot(result.levels, np.median(curves[:, :, column], axis=0), marker="o", markersize=3, label=dac)
    axes.set_xlabel("input level, dBFS")
    axes.set_ylabel(f"SNDR at OSR {table.HEADLINE_OSR}, dB (median over seeds)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Dynamic range of the mismatch-shaping loop.")
    parser.add_argument("--seeds", type=int, default=len(table.SEEDS), help="mismatch seeds, from 1 up")
    parser.add_argument("--osr", type=int, nargs="+", default=list(table.OSRS), help="oversampling ratios")
    parser.add_argument("--levels", type=int, default=table.LEVEL_COUNT, help="input levels from -100 to 0 dBFS")
    parser.add_argument("--sigma", type=float, default=table.SIGMA, help="relative unit mismatch, sigma")
    parser.add_argument("--plot", type=pathlib.Path, default=PLOT, help="SNDR plot at OSR 32")
    options = parser.parse_args(argv)

    try:
        seeds = tuple(range(1, table.check_count("seeds", options.seeds, 1) + 1))
        start = time.perf_counter()
        result = table.sweep(seeds=seeds, sigma=options.sigma, levels=options.levels, osrs=options.osr)
        ranges = table.dynamic_ranges(result)
        stable, swing = table.largest_stable(seeds=seeds, sigma=options.sigma)
        elapsed = time.perf_counter() - start
    except (ValueError, loop.IdentityError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print_table(result, ranges, seeds)
    print()
    if stable is None:
        print("largest stable input: the loop runs away at every amplitude tried")
        return 1
    level = 20 * math.log10(stable / loop.FULL_SCALE)
    print(f"largest stable input: {stable:.2f} DAC steps peak ({level:.1f} dBFS), shaping DAC, "
          f"{len(seeds)} seeds, |u1| <= {table.U1_BOUND:g} and |u2| <= {table.U2_BOUND:g}")
    print(f"at Cs = 1 pF, CF = 2 pF, Cu = Cs / 15 and vrefp - vrefn = 0.8 V: "
          f"input {stable * table.volts_per_step_input():.3f} V peak differential, "
          f"first integrator {swing * table.volts_per_step_integrator():.3f} V peak differential "
          f"({swing:.2f} steps)")
    if table.HEADLINE_OSR in result.osrs:
        plot(result, options.plot)
        print(f"wrote {options.plot}")
    print(f"simulated in {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
