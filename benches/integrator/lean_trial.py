# ----------------------------------------------------------------------------
# lean_trial.py   one settling run in a trial form, for choosing the lean form
# ----------------------------------------------------------------------------

# Runs settling.settling with a given time step and reltol on the header and
# netlist of a settling run that signoff sim left, and writes its figures,
# its time points and its seconds as JSON. With --against, prints the worst
# move of any settling figure from an earlier trial's file. No sign-off or
# test runs this; section 5.1 of doc/integrator.rst gives the trials run.
#
#   lean_trial.py build/signoff/integrator/spec/settling/ss_hot out/ss_hot \
#       --step 0.3e-9 --reltol 2e-4 [--against out/base_ss_hot.json]

import argparse
import dataclasses
import json
import math
import pathlib
import sys
import time

import harness
import settling

NETLIST = pathlib.Path(__file__).resolve().parents[2] / "build" / "xschem" / "integrator.spice"


class TrialError(Exception):
    pass


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def settle_figures(figures):
    """Every settling time against a step's own size: settle_ns and each step's own figure."""
    return {name: value for name, value in figures.items()
            if name.startswith("settle_") and name.endswith("_ns") and not name.endswith("_packet_ns")}


def worst_move(before, after):
    """(move in ns, name) of the settling figure that moved most; a figure missing on either side raises."""
    old, new = settle_figures(before), settle_figures(after)
    if not old:
        raise TrialError("the earlier trial has no settling figures")
    if set(old) != set(new):
        raise TrialError(f"figures differ: {sorted(set(old) ^ set(new))}")
    return max((abs(new[name] - old[name]), name) for name in old)


def trial(source, folder, step, reltol, netlist=NETLIST):
    header = source / "header.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise TrialError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    run = harness.Setting(header.resolve(), netlist.resolve(), folder.resolve(), source.name, 1.8)
    form = dataclasses.replace(settling.LEAN, step=step, reltol=reltol)
    start = time.perf_counter()
    figures = settling.settling(run, form)
    figures["seconds"] = time.perf_counter() - start
    figures["points"] = len(harness.read_wave(folder / "settling_wave.txt"))
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=pathlib.Path, help="a settling run folder of signoff sim")
    parser.add_argument("folder", type=pathlib.Path, help="folder of this trial")
    parser.add_argument("--step", type=positive, required=True, help="largest time step, s")
    parser.add_argument("--reltol", type=positive, required=True)
    parser.add_argument("--against", type=pathlib.Path, help="figures of an earlier trial")
    arguments = parser.parse_args(argv)
    try:
        before = json.loads(arguments.against.read_text()) if arguments.against else None
        figures = trial(arguments.source, arguments.folder, arguments.step, arguments.reltol)
        (arguments.folder / "trial.json").write_text(json.dumps(figures, indent=1))
        print(f"seconds = {figures['seconds']:.1f}")
        print(f"points = {figures['points']}")
        if before is not None:
            move, name = worst_move(before, figures)
            print(f"worst_move_ns = {move:.4f} ({name})")
    except (TrialError, harness.BenchError, OSError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
