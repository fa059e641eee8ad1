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
TRANSIENT_SEEDS = {"new": 21, "standard": 22}
PERIODS         = 5000
STATIC_LENGTH   = 10e-6

STATIC_LIMIT    = 0.05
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


def transient(front_end, periods):
    seed = TRANSIENT_SEEDS[front_end]
    return front_end, command(["frontend.py", "--front-end", front_end, "--periods", str(periods),
                               "--seed", str(seed), "--folder", f"study_{front_end}_seed{seed}"])


def within(measured, expected, limit):
    return abs(measured / expected - 1) <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(description="kT/C study of the new and standard front ends.")
    parser.add_argument("--periods", type=int, default=PERIODS)
    options = parser.parse_args(argv)

    failures = []
    analysis = noise.summary()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        try:
            statics = dict(pool.map(static_case, STATIC_SEEDS))
            runs = dict(pool.map(lambda front_end: transient(front_end, options.periods), noise.FRONT_ENDS))
        except trnoise.BenchError as error:
            print(f"study: {error}", file=sys.stderr)
            return 1

    # ------------------------------------------------------------------------
    # trnoise sources against .noise
    # ------------------------------------------------------------------------
    print("Static check, trnoise step 25 ps, seeds " + ", ".join(f"{case} {seed}" for case, seed in STATIC_SEEDS.items()))
    print(f"{'branch':<8}{'kT/C, V2':>14}{'.noise, V2':>14}{'trnoise, V2':>14}{'95 %':>12}{'ratio':>8}")
    for case, values in statics.items():
        ratio = values["trnoise_v2"] / values["noise_v2"]
        if not within(values["noise_v2"], values["kt_over_c_v2"], 0.01):
            failures.append(f".noise of {case} is off kT/C")
        if not within(values["trnoise_v2"], values["noise_v2"], STATIC_LIMIT):
            failures.append(f"trnoise of {case} is off .noise by more than {STATIC_LIMIT:.0%}")
        print(f"{case:<8}{values['kt_over_c_v2']:>14.4e}{values['noise_v2']:>14.4e}{values['trnoise_v2']:>14.4e}"
              f"{values['trnoise_half_v2']:>12.2e}{ratio:>8.4f}")
    print()

    # ------------------------------------------------------------------------
    # Both front ends
    # ------------------------------------------------------------------------
    print(f"Input-referred kT/C of one half, kT/Cs, transient over {options.periods} periods "
          f"(seeds new {TRANSIENT_SEEDS['new']}, standard {TRANSIENT_SEEDS['standard']}), 95 % intervals")
    rows = [
        ("sampling phase, analysis", lambda f: analysis[f]["sampling"], None),
        ("sampling phase, transient", lambda f: runs[f]["sampling_kt_cs"], "sampling_half_kt_cs"),
        ("integrating share, analysis", lambda f: analysis[f]["share"], None),
        ("integrating share, transient", lambda f: runs[f]["share_kt_cs"], "share_half_kt_cs"),
        ("per sample, ideal OTA", lambda f: analysis[f]["ideal_ota"], None),
        ("per sample, analysis", lambda f: analysis[f]["bench_ota"], None),
        ("per sample, transient", lambda f: runs[f]["island_kt_cs"], "island_half_kt_cs"),
        ("output density, transient", lambda f: runs[f]["output_kt_cs"], "output_half_kt_cs"),
    ]
    print(f"{'figure':<32}{'new':>16}{'standard':>18}{'ratio':>8}")
    for label, value, half in rows:
        cells = []
        for front_end in noise.FRONT_ENDS:
            text = f"{value(front_end):.3f}"
            if half:
                text += f" +- {runs[front_end][half]:.3f}"
            cells.append(text)
        print(f"{label:<32}{cells[0]:>16}{cells[1]:>18}{value('new') / value('standard'):>8.3f}")

    for front_end in noise.FRONT_ENDS:
        run = runs[front_end]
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
