# ----------------------------------------------------------------------------
# table.py   SNDR sweeps, dynamic range table and stable input
# ----------------------------------------------------------------------------

import dataclasses
import numbers

import numpy as np

from mobstone.model import loop, spectrum

SAMPLES = 2 ** 16
SETTLE = 1024
TONE = 127
SEEDS = tuple(range(1, 17))
SIGMA = 0.0025
LEVEL_COUNT = 21
LOWEST_DBFS = -100.0
OSRS = (8, 16, 32, 64)
HEADLINE_OSR = 32
FS = 20e6

# comparison only: fourth-order loop of the reference, Section III-C
REFERENCE_DR = {"ideal": 91, "thermometer": 74, "shaping": 86}

# largest stable input
AMPLITUDES = tuple(np.round(np.arange(2.0, 3.6001, 0.05), 4))
STABLE_SAMPLES = 2 ** 15
U1_BOUND = 4 * loop.FULL_SCALE
U2_BOUND = 2 * loop.FULL_SCALE

# circuit scaling: one DAC step is 2 Cu (vrefp - vrefn) of differential charge
CS = 1e-12
CF = 2e-12
CU = CS / 15
VREF = 0.8


def check_count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < minimum:
        raise ValueError(f"{name}: {value!r} is not a whole number of at least {minimum}")
    return int(value)


def input_levels(count=LEVEL_COUNT):
    """Input levels in dBFS from -100 to 0, `count` of them evenly spaced."""
    count = check_count("levels", count, 3)
    return np.linspace(LOWEST_DBFS, 0.0, count)


def tone_input(amplitudes, samples, tone=TONE):
    """Coherent sines of the given amplitudes, one row each, settling samples first."""
    steps = np.arange(samples + SETTLE)
    return np.outer(amplitudes, np.sin(2 * np.pi * tone / samples * steps))


# ----------------------------------------------------------------------------
# SNDR sweep
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Sweep:
    levels: np.ndarray
    osrs: tuple
    sndr: dict     # DAC -> array of SNDR in dB, seeds by levels by OSRs


def sweep(dacs=loop.DACS, seeds=SEEDS, sigma=SIGMA, levels=LEVEL_COUNT, osrs=OSRS, samples=SAMPLES):
    """SNDR against input level of each DAC, every case in one run of the loop.

    The ideal DAC has no errors, so it runs once. The thermometer and the
    shaping DAC run once a seed with the same unit errors, and the shaping
    DAC's DAC3 takes the seed's own error of the same sigma.
    """
    levels = input_levels(levels)
    osrs = tuple(spectrum.check_osr(osr) for osr in osrs)
    seeds = tuple(seeds)
    if not seeds:
        raise ValueError("seeds: none given")
    loop.kinds(list(dacs), len(dacs))
    units, dac3 = loop.mismatch(seeds, sigma)

    amplitudes, names, unit_rows, dac3_rows, cases = [], [], [], [], []
    for dac in dacs:
        for index in ([0] if dac == "ideal" else range(len(seeds))):
            for level in levels:
                amplitudes.append(loop.FULL_SCALE * 10 ** (level / 20))
                names.append(dac)
                unit_rows.append(np.zeros(loop.ELEMENTS) if dac == "ideal" else units[index])
                dac3_rows.append(dac3[index] if dac == "shaping" else 0.0)
                cases.append((dac, index))

    run = loop.simulate(tone_input(amplitudes, samples), names, np.array(unit_rows), np.array(dac3_rows))
    powers = spectrum.band_powers(run.y[:, SETTLE:], TONE)
    by_osr = np.stack([spectrum.sndr_db(powers, TONE, osr) for osr in osrs], axis=1)

    found = {}
    for dac in dacs:
        rows = [index for index, case in enumerate(cases) if case[0] == dac]
        found[dac] = by_osr[rows].reshape(-1, len(levels), len(osrs))
    return Sweep(levels=levels, osrs=osrs, sndr=found)


def dynamic_ranges(result):
    """DR of every DAC, OSR and seed: {dac: {osr: [(dr or None, reason)]}}."""
    table = {}
    for dac, curves in result.sndr.items():
        table[dac] = {}
        for column, osr in enumerate(result.osrs):
            table[dac][osr] = [spectrum.dynamic_range(result.levels, curve[:, column]) for curve in curves]
    return table


def summary(entries):
    """Median and worst DR over seeds, or the first reason why a seed has none."""
    values = [value for value, _ in entries]
    reasons = [reason for value, reason in entries if value is None]
    if reasons:
        return None, None, reasons[0]
    return float(np.median(values)), float(min(values)), None


# ----------------------------------------------------------------------------
# Largest stable input and circuit scaling
# ----------------------------------------------------------------------------

def largest_stable(seeds=SEEDS, sigma=SIGMA, amplitudes=AMPLITUDES, samples=STABLE_SAMPLES):
    """Largest input amplitude (DAC steps) below which the shaping loop stays bounded for every seed.

    A run is bounded where |u1| stays within 16 and |u2| within 8 steps.
    Returns the amplitude and the peak |u1| over the seeds at it, or
    (None, None) where even the smallest amplitude runs away.
    """
    seeds = tuple(seeds)
    units, dac3 = loop.mismatch(seeds, sigma)
    rows = [(amplitude, index) for amplitude in amplitudes for index in range(len(seeds))]
    run = loop.simulate(tone_input([amplitude for amplitude, _ in rows], samples), "shaping",
                        units[[index for _, index in rows]], dac3[[index for _, index in rows]])
    bounded = (run.u1_peak <= U1_BOUND) & (run.u2_peak <= U2_BOUND)

    best, swing = None, None
    for amplitude in sorted(set(amplitudes)):
        lanes = [lane for lane, (value, _) in enumerate(rows) if value == amplitude]
        if not bounded[lanes].all():
            break
        best, swing = float(amplitude), float(run.u1_peak[lanes].max())
    return best, swing


def volts_per_step_input():
    """Peak differential input, in volts, of one DAC step."""
    return 2 * CU * VREF / CS


def volts_per_step_integrator():
    """Differential first-integrator output, in volts, of one step of u1."""
    return 2 * CU * VREF / CF


# ----------------------------------------------------------------------------
# Ordering of the three DACs
# ----------------------------------------------------------------------------

# Shaped must lie at least 10 dB above unshaped, and no more than 1.5 dB
# above ideal, which is the resolution of the DR estimate.
ABOVE_UNSHAPED_DB = 10.0
ABOVE_IDEAL_DB = 1.5


def ordering(ranges, osr=HEADLINE_OSR):
    """Gaps of the median DRs at one OSR: shaped less unshaped, and shaped less ideal.

    Returns ({"above_unshaped": dB, "above_ideal": dB}, None), or
    (None, reason) where a DAC has no DR at that OSR.
    """
    medians = {}
    for dac in ("ideal", "thermometer", "shaping"):
        if dac not in ranges or osr not in ranges[dac]:
            return None, f"no {dac} DR was computed at OSR {osr}"
        median, _, reason = summary(ranges[dac][osr])
        if median is None:
            return None, f"no DR for {dac} at OSR {osr}: {reason}"
        medians[dac] = median
    return {"above_unshaped": medians["shaping"] - medians["thermometer"],
            "above_ideal": medians["shaping"] - medians["ideal"]}, None
