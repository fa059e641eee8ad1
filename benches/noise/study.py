# ----------------------------------------------------------------------------
# study.py   kT/C table of both front ends, analysis and transient
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import subprocess
import sys

import trnoise
import static

from mobstone.integrator import noise
from mobstone.model import loop, table

HERE = trnoise.ROOT / "benches" / "noise"

STATIC_SEEDS    = {"cs": 11, "c4": 12, "c2": 13}
TWIN_SEEDS      = {"cs": 11, "c4": 12, "c2": 13}
TRANSIENT_SEEDS = {"new": 21, "standard": 22}
PERIODS         = 5000
STATIC_LENGTH   = 10e-6

INTERVAL_LIMIT  = 0.05
AGREEMENT_LIMIT = 0.10


def figures(text):
    values = {}
    for line in text.splitlines():
        name, sign, value = line.partition("=")
        if sign:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                pass
    return values


def command(arguments):
    done = subprocess.run([sys.executable] + arguments, cwd=HERE, capture_output=True, text=True)
    if done.returncode != 0:
        raise trnoise.BenchError(f"{' '.join(arguments)} failed\n{done.stderr.strip()}")
    return figures(done.stdout)


def static_case(case):
    return case, command(["static.py", "--case", case, "--seed", str(STATIC_SEEDS[case]),
                          "--duration", f"{STATIC_LENGTH:g}", "--folder", "study_static"])


def twin_case(case):
    return case, command(["static.py", "--twin", "--case", case, "--seed", str(TWIN_SEEDS[case]),
                          "--folder", "study_static"])


def transient(front_end, periods):
    seed = TRANSIENT_SEEDS[front_end]
    return front_end, command(["frontend.py", "--front-end", front_end, "--periods", str(periods),
                               "--seed", str(seed), "--folder", f"study_{front_end}_seed{seed}"])


def within(measured, expected, limit):
    return abs(measured / expected - 1) <= limit


# ----------------------------------------------------------------------------
# Corrections of the transient figures
# ----------------------------------------------------------------------------

def step_factors(values):
    """{front end: {branch: variance kept at the trnoise step}}, each at the branch's own time constant."""
    return {front_end: {name: trnoise.step_factor(trnoise.STEP, tau)
                        for name, tau in noise.time_constants(values, front_end).items()}
            for front_end in noise.FRONT_ENDS}


def stepped(values, front_end, factors):
    """The analysis's figures with every branch scaled by its step factor.

    The integrating phase takes the factor of the branch's sampling time
    constant too, which is an approximation: its network is slower, so its
    loss is smaller.
    """
    share = noise.integrating_share(values, front_end)
    kept = factors[front_end]
    return {"sampling": noise.sampling_phase(values, front_end, kept),
            "share": next(iter(share.values())) * next(iter(kept.values())),
            "bench_ota": noise.in_band(values, front_end, noise.OSR, share, kept)}


def correct(run, analysis, stepped_analysis):
    """A run's figures divided by the step's loss, which is the stepped analysis over the plain one."""
    losses = {"sampling": stepped_analysis["sampling"] / analysis["sampling"],
              "share": stepped_analysis["share"] / analysis["share"],
              "island": stepped_analysis["bench_ota"] / analysis["bench_ota"],
              "output": stepped_analysis["bench_ota"] / analysis["bench_ota"]}
    found = dict(run)
    for name, loss in losses.items():
        for key in (f"{name}_kt_cs", f"{name}_half_kt_cs"):
            if key not in run:
                raise trnoise.BenchError(f"the transient printed no {key}")
            found[key] = run[key] / loss
    return found


def raw(run, key):
    """A monitor-normalised figure taken back to what the run itself gave."""
    if "monitor_factor" not in run or key not in run:
        raise trnoise.BenchError(f"the transient printed no monitor_factor or no {key}")
    return run[key] * run["monitor_factor"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="kT/C study of the new and standard front ends.")
    parser.add_argument("--periods", type=int, default=PERIODS)
    options = parser.parse_args(argv)

    failures = []
    analysis = noise.summary()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        try:
            statics = dict(pool.map(static_case, STATIC_SEEDS))
            twins = dict(pool.map(twin_case, TWIN_SEEDS))
            runs = dict(pool.map(lambda front_end: transient(front_end, options.periods), noise.FRONT_ENDS))
        except trnoise.BenchError as error:
            print(f"study: {error}", file=sys.stderr)
            return 1

    # ------------------------------------------------------------------------
    # Static check: the PWL twin gates, trnoise is a score
    # ------------------------------------------------------------------------
    print(f"Static check, step {trnoise.STEP * 1e12:g} ps. The twin carries a fixed-seed sequence (seeds "
          + ", ".join(f"{case} {seed}" for case, seed in TWIN_SEEDS.items())
          + "); trnoise follows no seed and is a score, divided by its monitor.")
    print(f"{'branch':<8}{'kT/C, V2':>12}{'.noise, V2':>12}{'kept':>8}{'twin/exact':>12}{'twin':>8}"
          f"{'trnoise':>9}{'monitor':>9}{'score':>16}")
    for case in STATIC_SEEDS:
        twin, score = twins[case], statics[case]
        if not within(score["noise_v2"], score["kt_over_c_v2"], 0.01):
            failures.append(f".noise of {case} is off kT/C")
        if twin.get("faults", 1) != 0:
            failures.append(f"the twin of {case} breaks {twin.get('faults', 'its')} limits")
        expected = score["noise_v2"] * score["step_factor"]
        print(f"{case:<8}{score['kt_over_c_v2']:>12.4e}{score['noise_v2']:>12.4e}{score['step_factor']:>8.4f}"
              f"{twin['twin_v2'] / twin['exact_v2']:>12.6f}{twin['twin_ratio']:>8.4f}"
              f"{score['trnoise_v2'] / expected:>9.4f}{score['monitor_factor']:>9.4f}"
              f"{score['score']:>9.4f} +- {score['score_half']:.4f}")
    print("twin and trnoise are over .noise times kept, the step's factor; score is trnoise over the monitor.")
    print()

    # ------------------------------------------------------------------------
    # Step correction of every branch
    # ------------------------------------------------------------------------
    values = noise.project_capacitors()
    factors = step_factors(values)
    print(f"trnoise step {trnoise.STEP * 1e12:g} ps: variance kept by each branch on its own switches")
    print(f"{'front end':<12}{'branch':<8}{'tau, ns':>10}{'kept':>10}")
    for front_end in noise.FRONT_ENDS:
        for name, tau in noise.time_constants(values, front_end).items():
            print(f"{front_end:<12}{name:<8}{tau * 1e9:>10.3f}{factors[front_end][name]:>10.4f}")
    print()

    # ------------------------------------------------------------------------
    # Both front ends
    # ------------------------------------------------------------------------
    corrected = {front_end: correct(runs[front_end], analysis[front_end], stepped(values, front_end, factors))
                 for front_end in noise.FRONT_ENDS}
    print(f"Input-referred kT/C of one half, kT/Cs, transient over {options.periods} periods, 95 % intervals.")
    print("Transient rows are divided by their run's monitor factor and by the step's loss; "
          "the rows 'as run' are neither.")
    rows = [
        ("sampling phase, analysis", lambda f: analysis[f]["sampling"], None),
        ("sampling phase, transient", lambda f: corrected[f]["sampling_kt_cs"], "sampling_half_kt_cs"),
        ("sampling phase, as run", lambda f: raw(runs[f], "sampling_kt_cs"), None),
        ("integrating share, analysis", lambda f: analysis[f]["share"], None),
        ("integrating share, transient", lambda f: corrected[f]["share_kt_cs"], "share_half_kt_cs"),
        ("per sample, ideal OTA", lambda f: analysis[f]["ideal_ota"], None),
        ("per sample, analysis", lambda f: analysis[f]["bench_ota"], None),
        ("per sample, transient", lambda f: corrected[f]["island_kt_cs"], "island_half_kt_cs"),
        ("per sample, as run", lambda f: raw(runs[f], "island_kt_cs"), None),
        ("output density, transient", lambda f: corrected[f]["output_kt_cs"], "output_half_kt_cs"),
        ("monitor factor", lambda f: runs[f]["monitor_factor"], "monitor_half"),
    ]
    print(f"{'figure':<32}{'new':>16}{'standard':>18}{'ratio':>8}")
    for label, value, half in rows:
        cells = []
        for front_end in noise.FRONT_ENDS:
            text = f"{value(front_end):.3f}"
            if half:
                source = runs[front_end] if half == "monitor_half" else corrected[front_end]
                text += f" +- {source[half]:.3f}"
            cells.append(text)
        print(f"{label:<32}{cells[0]:>16}{cells[1]:>18}{value('new') / value('standard'):>8.3f}")

    for front_end in noise.FRONT_ENDS:
        run = corrected[front_end]
        if not run["island_half_kt_cs"] <= INTERVAL_LIMIT * run["island_kt_cs"]:
            failures.append(f"{front_end}: interval wider than {INTERVAL_LIMIT:.0%}")
        for measured, expected, name in ((run["sampling_kt_cs"], analysis[front_end]["sampling"], "sampling phase"),
                                         (run["island_kt_cs"], analysis[front_end]["bench_ota"], "per sample")):
            if not within(measured, expected, AGREEMENT_LIMIT):
                failures.append(f"{front_end}: {name} off the analysis by more than {AGREEMENT_LIMIT:.0%}")
    print()

    # ------------------------------------------------------------------------
    # Equal full scale and SNR
    # ------------------------------------------------------------------------
    fair = analysis["equal_full_scale"]
    print(f"At the full scale of the new front end (standard DAC C5 = C2): "
          f"new {fair['new']:.3f}, standard {fair['standard']:.3f} kT/Cs, ratio {fair['new'] / fair['standard']:.3f}")

    stable, _ = table.largest_stable()
    if stable is None:
        print("study: the model finds no stable input", file=sys.stderr)
        return 1
    step = table.volts_per_step_input()
    cs = noise.project_capacitors()["Cs"]
    print(f"SNR against in-band kT/C at OSR {noise.OSR}, differential, both halves:")
    for label, amplitude in (("largest stable input", stable * step), ("0 dBFS of the model", loop.FULL_SCALE * step)):
        for front_end in noise.FRONT_ENDS:
            for basis, weight in (("analysis", analysis[front_end]["bench_ota"]),
                                  ("ideal OTA", analysis[front_end]["ideal_ota"])):
                print(f"  {label} ({amplitude:.4f} V peak), {front_end}, {basis}: "
                      f"{noise.snr_db(weight, cs, amplitude):.1f} dB")

    for failure in failures:
        print(f"FAIL {failure}")
    print("study: " + ("every check met" if not failures else f"{len(failures)} checks failed"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
